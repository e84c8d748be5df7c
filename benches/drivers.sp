* drivers bench

* supplies
Vin vin 0 {vdd}
Vout vhold 0 1.5
Rout vhold vout 20
Vdin vin vdin 0
Vdout vout vdout 0

* clock at 6 MHz and a fire that rises 15 ns after each clock edge
Vclk clks 0 PULSE(0 1.5 20n 1n 1n 82.33n 166.67n)
Rclk clks clk 1k
Vfire fires 0 PULSE(0 1.5 35n 1n 1n 150.67n 166.67n)
Rfire fires fire 1k

* drivers under test on the real power stage
Xdrv vdin vdout 0 clk fire rdyhv g1 g2 g3 g4 g5 g6 g7 drivers
Xps vin vout 0 g1 g2 g3 g4 g5 g6 g7 rdyhv rdy power_stage

* two more copies held not ready, shifter latches started on and off
Vnr nr 0 0
Xdra vin vout 0 clk fire nr a1 a2 a3 a4 a5 a6 a7 drivers
Xpa vin vout 0 a1 a2 a3 a4 a5 a6 a7 rdya rdyalv power_stage
Xdrb vin vout 0 clk fire nr b1 b2 b3 b4 b5 b6 b7 drivers
Xpb vin vout 0 b1 b2 b3 b4 b5 b6 b7 rdyb rdyblv power_stage
.ic v(xdra.p1h)={vdd} v(xdra.p1hn)=0 v(xdra.p2h)={vdd} v(xdra.p2hn)=0
.ic v(xdrb.p1h)=0 v(xdrb.p1hn)={vdd} v(xdrb.p2h)=0 v(xdrb.p2hn)={vdd}

.control
set num_threads=1
save v(vin) v(vout) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(rdyhv) i(vdin) i(vdout) i(vin) i(vout)
+ v(xps.c1b) v(xps.c2b) v(xps.c2t) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7)
tran 0.1n 870n

* conduction by gate threshold, 0.5 V past each switch's highest source
let vi = v(vin)
let vo = v(vout)
let p1on = (v(g1) lt vi-0.5) or (v(g3) lt vi-0.5) or (v(g2) lt vo-0.5) or (v(g4) lt vo-0.5)
let p2on = (v(g5) gt 0.5) or (v(g6) gt 0.5) or (v(g7) lt vi-0.5)
let both = p1on and p2on
meas tran overlap max both from=10n to=870n

* gaps in the fourth and fifth cycles
meas tran t1off when p1on=0.5 fall=4
meas tran t2on when p2on=0.5 rise=4
meas tran t2off when p2on=0.5 fall=4
meas tran t1on when p1on=0.5 rise=5
let d12 = (t2on - t1off)*1e9
let d21 = (t1on - t2off)*1e9
echo "dead12_ns = $&d12"
echo "dead21_ns = $&d21"

* energy per cycle over cycles three to five
* Take the drivers' own supply charge, and charge each 0.2 pF bottom plate load
* over its measured swing from vout. The charge moved through C1 and C2 is the
* output, so it is not counted.
meas tran qdin integ i(vdin) from=353.3n to=853.3n
meas tran qdout integ i(vdout) from=353.3n to=853.3n
meas tran c1bmax max v(xps.c1b) from=353.3n to=853.3n
meas tran c1bmin min v(xps.c1b) from=353.3n to=853.3n
meas tran c2bmax max v(xps.c2b) from=353.3n to=853.3n
meas tran c2bmin min v(xps.c2b) from=353.3n to=853.3n
let ebp = 0.2e-12*(c1bmax - c1bmin + c2bmax - c2bmin)*vo[0]
let edrv = (qdin*vi[0] + qdout*vo[0])/3
let epj = (edrv + ebp)*1e12
echo "energy_pj = $&epj"
let edrv_pj = edrv*1e12
echo "driver_energy_pj = $&edrv_pj"

* C2 top against vin at the start of phase 2, and the bottom plate excursions
meas tran c2tmax max v(xps.c2t) from=353.3n to=853.3n
let c2t_over = c2tmax - vi[0]
echo "c2top_over_vin_v = $&c2t_over"
echo "c1b_below_gnd_v = $&c1bmin"

* off states with ready_hv low, from 100 ns after each latch start
meas tran ma1 min v(a1) from=100n to=870n
meas tran ma3 min v(a3) from=100n to=870n
meas tran ma7 min v(a7) from=100n to=870n
meas tran ma2 min v(a2) from=100n to=870n
meas tran ma4 min v(a4) from=100n to=870n
meas tran ma5 max v(a5) from=100n to=870n
meas tran ma6 max v(a6) from=100n to=870n
meas tran mb1 min v(b1) from=100n to=870n
meas tran mb3 min v(b3) from=100n to=870n
meas tran mb7 min v(b7) from=100n to=870n
meas tran mb2 min v(b2) from=100n to=870n
meas tran mb4 min v(b4) from=100n to=870n
meas tran mb5 max v(b5) from=100n to=870n
meas tran mb6 max v(b6) from=100n to=870n
let forced = (ma1 gt vi[0]-0.3) and (ma3 gt vi[0]-0.3) and (ma7 gt vi[0]-0.3) and (ma2 gt vo[0]-0.3) and (ma4 gt vo[0]-0.3) and (ma5 lt 0.3) and (ma6 lt 0.3)
let forced = forced and (mb1 gt vi[0]-0.3) and (mb3 gt vi[0]-0.3) and (mb7 gt vi[0]-0.3) and (mb2 gt vo[0]-0.3) and (mb4 gt vo[0]-0.3) and (mb5 lt 0.3) and (mb6 lt 0.3)
echo "forced_off = $&forced"
echo "overlap = $&overlap"
.endc
.end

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

* Hold ready_hv from the bench, because the detector drops it near 1.15 V and
* the brown-out runs must keep switching.
Vrdy rdys 0 {vdd}
Rrdy rdys rdyhv 1k

* drivers under test on the real power stage
Xdrv vdin vdout 0 clk fire rdyhv g1 g2 g3 g4 g5 g6 g7 drivers
Xps vin vout 0 g1 g2 g3 g4 g5 g6 g7 rdyps rdy power_stage

* a copy held not ready with both shifter latches started on
Vnr nr 0 0
Xdra vin vout 0 clk fire nr a1 a2 a3 a4 a5 a6 a7 drivers
Xpa vin vout 0 a1 a2 a3 a4 a5 a6 a7 rdya rdyalv power_stage
.ic v(xdra.p1h)={vdd} v(xdra.p1hn)=0 v(xdra.p2h)={vdd} v(xdra.p2hn)=0

.control
set num_threads=1
save v(vin) v(vout) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) i(vdin) i(vdout)
+ v(xps.c1b) v(xps.c2b) v(xps.c2t) v(xps.c1t) v(xps.w2) v(xps.w4) v(xps.w7) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7)
+ v(xdrv.p1h) v(xdrv.p1hn) v(xdrv.p2h) v(xdrv.p2hn)
tran 0.25n 870n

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

* worst forward bias of each switch's drain and source junctions, cycles three to five
let j1 = v(xps.c1t) - vi
let j3 = v(xps.c2t) - vi
let j2a = v(xps.c1b) - v(xps.w2)
let j2b = vo - v(xps.w2)
let j4a = v(xps.c2b) - v(xps.w4)
let j4b = vo - v(xps.w4)
let j5 = -v(xps.c1b)
let j6a = -v(xps.c1t)
let j6b = -v(xps.c2b)
let j7a = vo - v(xps.w7)
let j7b = v(xps.c2t) - v(xps.w7)
meas tran fj1 max j1 from=353.3n to=853.3n
meas tran fj3 max j3 from=353.3n to=853.3n
meas tran fj2a max j2a from=353.3n to=853.3n
meas tran fj2b max j2b from=353.3n to=853.3n
meas tran fj4a max j4a from=353.3n to=853.3n
meas tran fj4b max j4b from=353.3n to=853.3n
meas tran fj5 max j5 from=353.3n to=853.3n
meas tran fj6a max j6a from=353.3n to=853.3n
meas tran fj6b max j6b from=353.3n to=853.3n
meas tran fj7a max j7a from=353.3n to=853.3n
meas tran fj7b max j7b from=353.3n to=853.3n
* Report a junction that stays reverse biased as 0
let fwd_s1 = max(0, fj1)
let fwd_s2 = max(0, max(fj2a, fj2b))
let fwd_s3 = max(0, fj3)
let fwd_s4 = max(0, max(fj4a, fj4b))
let fwd_s5 = max(0, fj5)
let fwd_s6 = max(0, max(fj6a, fj6b))
let fwd_s7 = max(0, max(fj7a, fj7b))
echo "fwd_s1_v = $&fwd_s1"
echo "fwd_s2_v = $&fwd_s2"
echo "fwd_s3_v = $&fwd_s3"
echo "fwd_s4_v = $&fwd_s4"
echo "fwd_s5_v = $&fwd_s5"
echo "fwd_s6_v = $&fwd_s6"
echo "fwd_s7_v = $&fwd_s7"
let fwd_worst = max(max(max(fwd_s1, fwd_s2), max(fwd_s3, fwd_s4)), max(max(fwd_s5, fwd_s6), fwd_s7))
echo "fwd_max_v = $&fwd_worst"

* off states with ready_hv low, from 100 ns after the latch start
meas tran ma1 min v(a1) from=100n to=870n
meas tran ma3 min v(a3) from=100n to=870n
meas tran ma7 min v(a7) from=100n to=870n
meas tran ma2 min v(a2) from=100n to=870n
meas tran ma4 min v(a4) from=100n to=870n
meas tran ma5 max v(a5) from=100n to=870n
meas tran ma6 max v(a6) from=100n to=870n
let forced = (ma1 gt vi[0]-0.3) and (ma3 gt vi[0]-0.3) and (ma7 gt vi[0]-0.3) and (ma2 gt vo[0]-0.3) and (ma4 gt vo[0]-0.3) and (ma5 lt 0.3) and (ma6 lt 0.3)
echo "forced_off = $&forced"
echo "overlap = $&overlap"

* repeat at the brown-out edge and at the top of the output range
* Scale clk and fire with vout, because the sequencer drives them from it.
foreach level 1.15 1.6
  alter vout dc = $level
  alter @vclk[pulse] = [ 0 $level 20n 1n 1n 82.33n 166.67n ]
  alter @vfire[pulse] = [ 0 $level 35n 1n 1n 150.67n 166.67n ]
  tran 0.25n 700n
  let vi = v(vin)
  let vo = v(vout)
  let p1on = (v(g1) lt vi-0.5) or (v(g3) lt vi-0.5) or (v(g2) lt vo-0.5) or (v(g4) lt vo-0.5)
  let p2on = (v(g5) gt 0.5) or (v(g6) gt 0.5) or (v(g7) lt vi-0.5)
  let both = p1on and p2on
  meas tran ovl max both from=10n to=700n
  meas tran u1off when p1on=0.5 fall=3
  meas tran u2on when p2on=0.5 rise=3
  meas tran u2off when p2on=0.5 fall=3
  meas tran u1on when p1on=0.5 rise=4
  let e12 = (u2on - u1off)*1e9
  let e21 = (u1on - u2off)*1e9

  * measure each gate against its rail late in both phases of cycle three
  meas tran r1vi find v(vin) at=430n
  meas tran r1vo find v(vout) at=430n
  meas tran r2vi find v(vin) at=510n
  meas tran r2vo find v(vout) at=510n
  meas tran r11 find v(g1) at=430n
  meas tran r12 find v(g2) at=430n
  meas tran r13 find v(g3) at=430n
  meas tran r14 find v(g4) at=430n
  meas tran r15 find v(g5) at=430n
  meas tran r16 find v(g6) at=430n
  meas tran r17 find v(g7) at=430n
  meas tran r21 find v(g1) at=510n
  meas tran r22 find v(g2) at=510n
  meas tran r23 find v(g3) at=510n
  meas tran r24 find v(g4) at=510n
  meas tran r25 find v(g5) at=510n
  meas tran r26 find v(g6) at=510n
  meas tran r27 find v(g7) at=510n
  let rail = vector(14)
  let rail[0] = r11
  let rail[1] = r12
  let rail[2] = r13
  let rail[3] = r14
  let rail[4] = r15
  let rail[5] = r16
  let rail[6] = r17 - r1vi
  let rail[7] = r21 - r2vi
  let rail[8] = r22 - r2vo
  let rail[9] = r23 - r2vi
  let rail[10] = r24 - r2vo
  let rail[11] = r25 - r2vo
  let rail[12] = r26 - r2vi
  let rail[13] = r27
  let rail_mv = 1000*vecmax(abs(rail))
  if $level eq 1.15
    echo "overlap_1v15 = $&ovl"
    echo "dead12_1v15_ns = $&e12"
    echo "dead21_1v15_ns = $&e21"
    echo "rail_error_1v15_mv = $&rail_mv"
  else
    echo "overlap_1v6 = $&ovl"
    echo "dead12_1v6_ns = $&e12"
    echo "dead21_1v6_ns = $&e21"
    echo "rail_error_1v6_mv = $&rail_mv"
  end
end

* hold each phase for 200 us at the brown-out edge, as the slowest clock code does
alter vout dc = 1.15
alter @vclk[pulse] = [ 0 1.15 20n 1n 1n 200u 400u ]
alter @vfire[pulse] = [ 1.15 1.15 0 1n 1n 1 2 ]
tran 1u 400u

* Average each node over 10 us windows, early and late in each phase. Trapezoidal
* integration rings a few tens of mV from point to point on the larger gates at
* these long steps, and the average cancels it.
meas tran vi1 avg v(vin) from=189u to=199u
meas tran vo1 avg v(vout) from=189u to=199u
meas tran vi2 avg v(vin) from=389u to=399u
meas tran vo2 avg v(vout) from=389u to=399u
meas tran a_g1_1 avg v(g1) from=5u to=15u
meas tran z_g1_1 avg v(g1) from=189u to=199u
meas tran a_g2_1 avg v(g2) from=5u to=15u
meas tran z_g2_1 avg v(g2) from=189u to=199u
meas tran a_g3_1 avg v(g3) from=5u to=15u
meas tran z_g3_1 avg v(g3) from=189u to=199u
meas tran a_g4_1 avg v(g4) from=5u to=15u
meas tran z_g4_1 avg v(g4) from=189u to=199u
meas tran a_g5_1 avg v(g5) from=5u to=15u
meas tran z_g5_1 avg v(g5) from=189u to=199u
meas tran a_g6_1 avg v(g6) from=5u to=15u
meas tran z_g6_1 avg v(g6) from=189u to=199u
meas tran a_g7_1 avg v(g7) from=5u to=15u
meas tran z_g7_1 avg v(g7) from=189u to=199u
meas tran a_p1h_1 avg v(xdrv.p1h) from=5u to=15u
meas tran z_p1h_1 avg v(xdrv.p1h) from=189u to=199u
meas tran a_p1hn_1 avg v(xdrv.p1hn) from=5u to=15u
meas tran z_p1hn_1 avg v(xdrv.p1hn) from=189u to=199u
meas tran a_p2h_1 avg v(xdrv.p2h) from=5u to=15u
meas tran z_p2h_1 avg v(xdrv.p2h) from=189u to=199u
meas tran a_p2hn_1 avg v(xdrv.p2hn) from=5u to=15u
meas tran z_p2hn_1 avg v(xdrv.p2hn) from=189u to=199u
meas tran a_g1_2 avg v(g1) from=205u to=215u
meas tran z_g1_2 avg v(g1) from=389u to=399u
meas tran a_g2_2 avg v(g2) from=205u to=215u
meas tran z_g2_2 avg v(g2) from=389u to=399u
meas tran a_g3_2 avg v(g3) from=205u to=215u
meas tran z_g3_2 avg v(g3) from=389u to=399u
meas tran a_g4_2 avg v(g4) from=205u to=215u
meas tran z_g4_2 avg v(g4) from=389u to=399u
meas tran a_g5_2 avg v(g5) from=205u to=215u
meas tran z_g5_2 avg v(g5) from=389u to=399u
meas tran a_g6_2 avg v(g6) from=205u to=215u
meas tran z_g6_2 avg v(g6) from=389u to=399u
meas tran a_g7_2 avg v(g7) from=205u to=215u
meas tran z_g7_2 avg v(g7) from=389u to=399u
meas tran a_p1h_2 avg v(xdrv.p1h) from=205u to=215u
meas tran z_p1h_2 avg v(xdrv.p1h) from=389u to=399u
meas tran a_p1hn_2 avg v(xdrv.p1hn) from=205u to=215u
meas tran z_p1hn_2 avg v(xdrv.p1hn) from=389u to=399u
meas tran a_p2h_2 avg v(xdrv.p2h) from=205u to=215u
meas tran z_p2h_2 avg v(xdrv.p2h) from=389u to=399u
meas tran a_p2hn_2 avg v(xdrv.p2hn) from=205u to=215u
meas tran z_p2hn_2 avg v(xdrv.p2hn) from=389u to=399u
let drift = vector(22)
let drift[0] = z_g1_1 - a_g1_1
let drift[1] = z_g2_1 - a_g2_1
let drift[2] = z_g3_1 - a_g3_1
let drift[3] = z_g4_1 - a_g4_1
let drift[4] = z_g5_1 - a_g5_1
let drift[5] = z_g6_1 - a_g6_1
let drift[6] = z_g7_1 - a_g7_1
let drift[7] = z_p1h_1 - a_p1h_1
let drift[8] = z_p1hn_1 - a_p1hn_1
let drift[9] = z_p2h_1 - a_p2h_1
let drift[10] = z_p2hn_1 - a_p2hn_1
let drift[11] = z_g1_2 - a_g1_2
let drift[12] = z_g2_2 - a_g2_2
let drift[13] = z_g3_2 - a_g3_2
let drift[14] = z_g4_2 - a_g4_2
let drift[15] = z_g5_2 - a_g5_2
let drift[16] = z_g6_2 - a_g6_2
let drift[17] = z_g7_2 - a_g7_2
let drift[18] = z_p1h_2 - a_p1h_2
let drift[19] = z_p1hn_2 - a_p1hn_2
let drift[20] = z_p2h_2 - a_p2h_2
let drift[21] = z_p2hn_2 - a_p2hn_2
let hold = vector(22)
let hold[0] = z_g1_1
let hold[1] = z_g2_1
let hold[2] = z_g3_1
let hold[3] = z_g4_1
let hold[4] = z_g5_1
let hold[5] = z_g6_1
let hold[6] = z_g7_1 - vi1
let hold[7] = z_p1h_1 - vi1
let hold[8] = z_p1hn_1
let hold[9] = z_p2h_1
let hold[10] = z_p2hn_1 - vi1
let hold[11] = z_g1_2 - vi2
let hold[12] = z_g2_2 - vo2
let hold[13] = z_g3_2 - vi2
let hold[14] = z_g4_2 - vo2
let hold[15] = z_g5_2 - vo2
let hold[16] = z_g6_2 - vi2
let hold[17] = z_g7_2
let hold[18] = z_p1h_2
let hold[19] = z_p1hn_2 - vi2
let hold[20] = z_p2h_2 - vi2
let hold[21] = z_p2hn_2
let drift_mv = 1000*vecmax(abs(drift))
let hold_mv = 1000*vecmax(abs(hold))
echo "slow_clock_drift_mv = $&drift_mv"
echo "slow_clock_rail_mv = $&hold_mv"
.endc
.end

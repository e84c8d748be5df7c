* switches bench

* supplies
Vin vin 0 {vdd}
Vo146 vo146 0 1.46

* phase 1 on, 10 uA drawn from each flying capacitor node
Xp1 vin vo146 0 0 0 0 0 0 0 vin rdy1hv rdy1 power_stage
I1t xp1.c1t 0 10u
I1b xp1.c1b 0 10u
I2t xp1.c2t 0 10u
I2b xp1.c2b 0 10u

* phase 2 on, C1 top held at vout/2, 10 uA pushed into each node
Xp2 vin vo146 0 vin vo146 vin vo146 vo146 vin 0 rdy2hv rdy2 power_stage
Vmid xp2.c1t 0 0.73
I5 0 xp2.c1b 10u
I6 0 xp2.c2b 10u
I7 0 xp2.c2t 10u

* start-up path, output brought up from zero to 1.2 V so that ready stays low
Vo12 vo12 0 PWL(0 0 1m 1.2)
Xst vin vo12 0 vin vo12 vin vo12 0 0 vin rdysthv rdyst power_stage

* ready at vout 1.5 V, path off, supply measured alone
Vinr vinr 0 {vdd}
Vo15 vo15 0 1.5
Xrd vinr vo15 0 vinr vo15 vinr vo15 0 0 vinr rdyrdhv rdyrd power_stage

* slow output ramp for the ready thresholds
Vhalf vhalf 0 {vdd/2}
Vramp vramp 0 PWL(0 1.0 20m 1.6 40m 1.0)
Xrp vin vramp 0 vin vramp vin vramp 0 0 vin rdyrphv rdyrp power_stage

.control
set num_threads=1
save v(vin) v(vo146) v(xp1.c1t) v(xp1.c1b) v(xp1.c2t) v(xp1.c2b) v(xp2.c1b) v(xp2.c2b) v(xp2.c2t)
+ v(vhalf) v(vramp) v(rdyrphv) i(vo12) i(vinr) @m.xrd.xup.msky130_fd_pr__pfet_g5v0d10v5[id] v(rdyrd) v(rdyrdhv) v(rdysthv)
op
let r1 = (v(vin) - v(xp1.c1t))/10u
let r2 = (v(vo146) - v(xp1.c1b))/10u
let r3 = (v(vin) - v(xp1.c2t))/10u
let r4 = (v(vo146) - v(xp1.c2b))/10u
let r5 = v(xp2.c1b)/10u
let r6 = (v(xp2.c2b) - 0.73)/10u
let r7 = (v(xp2.c2t) - v(vo146))/10u
echo "ron_s1_ohm = $&r1"
echo "ron_s2_ohm = $&r2"
echo "ron_s3_ohm = $&r3"
echo "ron_s4_ohm = $&r4"
echo "ron_s5_ohm = $&r5"
echo "ron_s6_ohm = $&r6"
echo "ron_s7_ohm = $&r7"
let tau1 = (r1 + r2)*10e-12*1e9
let tau2 = (r5 + r6 + r7)*5e-12*1e9
echo "tau1_ns = $&tau1"
echo "tau2_ns = $&tau2"

* start-up path off, detector current
let ilk = abs(@m.xrd.xup.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
echo "ileak_na = $&ilk"
let idet = -i(vinr)*1e9
echo "idet_na = $&idet"

* thresholds from the slow ramp
tran 10u 40m
meas tran ready_rise_v find v(vramp) when v(rdyrphv)=v(vhalf) rise=1
meas tran ready_fall_v find v(vramp) when v(rdyrphv)=v(vhalf) fall=1
echo "ready_rise_v = $&ready_rise_v"
echo "ready_fall_v = $&ready_fall_v"
meas tran istart find i(vo12) at=2m
meas tran startready max v(rdysthv) from=0 to=2m
let ist = istart*1e6
echo "istart_ua = $&ist"
.endc
.end

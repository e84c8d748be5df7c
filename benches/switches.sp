* switches bench

* supplies
Vin vin 0 {vdd}
Vhalf vhalf 0 {vdd/2}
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
Vramp vramp 0 PWL(0 1.0 8m 1.6 24m 0.8)
Xrp vin vramp 0 vin vramp vin vramp 0 0 vin rdyrphv rdyrp power_stage

* output steps across both thresholds for the reaction times
Vstep vstep 0 PWL(0 1.0 2m 1.0 2.001m 1.5 6m 1.5 6.001m 1.0)
Xsp vin vstep 0 vin vstep vin vstep 0 0 vin rdysphv rdysp power_stage

* Bring the output up first with the input too low for ready, then ramp the
* input. An output charged before the input arrives can power the latch up set.
Vinup vinup 0 PWL(0 2.0 1.5m 2.0 12m 3.4)
Vo145 vo145 0 PWL(0 0 1m 1.45)
Vo16 vo16 0 PWL(0 0 1m 1.6)
Xh145 vinup vo145 0 vinup vo145 vinup vo145 0 0 vinup rdyh145hv rdyh145 power_stage
Xh16 vinup vo16 0 vinup vo16 vinup vo16 0 0 vinup rdyh16hv rdyh16 power_stage

* battery connected at t = 0, output free with a 10 uA load until the hand-over
Vinsu vinsu 0 PWL(0 0 20u {vdd})
Xsu vinsu vosu 0 vinsu vosu vinsu vosu 0 0 vinsu rdysuhv rdysu power_stage
Iload vosu 0 PWL(0 10u 100u 10u 110u 0)

.control
set num_threads=1
save v(vin) v(vo146) v(xp1.c1t) v(xp1.c1b) v(xp1.c2t) v(xp1.c2b) v(xp2.c1b) v(xp2.c2b) v(xp2.c2t)
+ v(vhalf) v(vramp) v(rdyrphv) i(vo12) i(vinr) @m.xrd.xup.msky130_fd_pr__pfet_g5v0d10v5[id]
+ v(vstep) v(rdysphv) v(vinup) v(rdyh145hv) v(rdyh16hv) v(vinsu) v(vosu) v(rdysuhv) v(rdysthv)

* switch resistance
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

* path leakage and detector supply while ready
let ilk = abs(@m.xrd.xup.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
echo "ileak_na = $&ilk"
let idet = -i(vinr)*1e9
echo "idet_na = $&idet"

* hand-over after a battery connection, on a fine step
tran 0.1u 200u
let upsu = (time gt 20u)*(v(rdysuhv) gt v(vhalf))
let tsu = vecmin(time*upsu + 1*(1 - upsu))
let startup_ready_us = tsu*1e6
echo "startup_ready_us = $&startup_ready_us"
let before = time lt tsu
let vsu = vecmax(v(vosu)*before)
let handover_v = vsu
echo "handover_v = $&handover_v"

tran 10u 24m

* Find every edge from the first sample past a given time, so that a missing
* edge prints an out-of-range value instead of voiding the run.
let up = v(rdyrphv) gt v(vhalf)
let risepart = (time lt 8m)*up
let rise = vecmin(v(vramp)*risepart + 9*(1 - risepart))
let ready_rise_v = rise
echo "ready_rise_v = $&ready_rise_v"
let fallpart = (time gt 8m)*up
let fall = vecmin(v(vramp)*fallpart + 9*(1 - fallpart))
let ready_fall_v = fall
if ready_fall_v gt 8
  let ready_fall_v = 9
end
echo "ready_fall_v = $&ready_fall_v"

* reaction time to the output steps
let upstep = (time gt 2m)*(v(rdysphv) gt v(vhalf))
let trise = vecmin(time*upstep + 1*(1 - upstep))
let ready_rise_us = (trise - 2m)*1e6
echo "ready_rise_us = $&ready_rise_us"
let downstep = (time gt 6m)*(v(rdysphv) lt v(vhalf))
let tfall = vecmin(time*downstep + 1*(1 - downstep))
let ready_fall_us = (tfall - 6m)*1e6
echo "ready_fall_us = $&ready_fall_us"

* input needed for ready against 1.5 vout + 0.3 V
let up145 = (time gt 1.5m)*(v(rdyh145hv) gt v(vinup)/2)
let vin145 = vecmin(v(vinup)*up145 + 9*(1 - up145))
let up16 = (time gt 1.5m)*(v(rdyh16hv) gt v(vinup)/2)
let vin16 = vecmin(v(vinup)*up16 + 9*(1 - up16))
let margin145 = vin145 - 2.475
let margin16 = vin16 - 2.7
echo "ready_vin_margin_1v45_v = $&margin145"
echo "ready_vin_margin_1v6_v = $&margin16"

* start-up current
meas tran istart find i(vo12) at=2m
let ist = istart*1e6
echo "istart_ua = $&ist"
.endc
.end

ilmcap converter at 20 uA and the centre trim code

.include circuits/ilmcap.spice

* battery and bench references
vbattery battery 0 {vdd}
rbattery battery vin 0.5
vreference reference 0 {vref}
rreference reference vref 10k
creference vref 0 20p
ibias_source vin ibias {ibias}

xdut vin vout 0 vref ibias trim3 trim2 trim1 trim0 floor3 floor2 floor1 floor0 ready ilmcap

* centre trim code 8, floor 0
rtrim3 trim3 vout 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
rfloor3 floor3 0 10k
rfloor2 floor2 0 10k
rfloor1 floor1 0 10k
rfloor0 floor0 0 10k

iload vout 0 20u

.ic v(vout)=1.5

* Run long enough for 35 fires at 20 uA with margin
.param stop_time={1.3*38*30p*(vdd - 2.25)/20u + 5u}
* Use Gear integration, since trapezoidal ringing at long steps upsets the comparator
.options method=gear
.tran 20n {stop_time}

.control
save vout vin battery xdut.g1 xdut.code3 xdut.code2 xdut.code1 xdut.code0 i(vbattery)
run

* Measure over fires 15 to 35, once the loop has settled. Count a fire where S1's gate falls,
* since short pulses on the comparator's output start no switching cycle.
let code = 8*v(xdut.code3) + 4*v(xdut.code2) + 2*v(xdut.code1) + v(xdut.code0)
meas tran t_first when v(xdut.g1)=1 fall=15
meas tran t_last when v(xdut.g1)=1 fall=35
meas tran vout_mean avg v(vout) from=t_first to=t_last
meas tran vout_high max v(vout) from=t_first to=t_last
meas tran vout_low min v(vout) from=t_first to=t_last
meas tran code_high max code from=t_first to=t_last
meas tran code_low min code from=t_first to=t_last
meas tran iin_mean avg i(vbattery) from=t_first to=t_last
meas tran vbattery_mean avg v(battery) from=t_first to=t_last

* Print the figures
let ripple = 1000*(vout_high - vout_low)
let span = floor(code_high + 0.5) - floor(code_low + 0.5) + 1
let highest = floor(code_high + 0.5)
let efficiency = 100*vout_mean*20e-6/(-iin_mean*vbattery_mean)
let fire_rate = 20/(t_last - t_first)
echo "vout_v = $&vout_mean"
echo "code_span = $&span"
echo "code_highest = $&highest"
echo "ripple_mv = $&ripple"
echo "eff_pct = $&efficiency"
echo "fire_rate_hz = $&fire_rate"
.endc
.end

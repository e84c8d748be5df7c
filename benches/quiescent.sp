ilmcap quiescent input current at zero load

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

* Start regulated
.ic v(vout)=1.5

* Use Gear integration and a long step, since the clock period is tens of microseconds
.options method=gear
.tran 500n 4m

.control
save vout xdut.g1 xdut.code3 xdut.code2 xdut.code1 xdut.code0 i(vbattery)
run

* Count the fires where S1's gate falls
let fired = v(xdut.g1) lt 1
let samples = length(fired)
let later = fired[1,samples-1]
let earlier = fired[0,samples-2]
let rising = (later - earlier) gt 0.5
let fires = mean(rising)*length(rising)
let first = fires - 3

* Average over the last three whole pulse intervals
let code = 8*v(xdut.code3) + 4*v(xdut.code2) + 2*v(xdut.code1) + v(xdut.code0)
meas tran t_first when v(xdut.g1)=1 fall=$&first
meas tran t_last when v(xdut.g1)=1 fall=LAST
meas tran iin_mean avg i(vbattery) from=t_first to=t_last
meas tran code_high max code from=t_first to=t_last
let iin = -1e9*iin_mean
let interval = 1e6*(t_last - t_first)/3
let highest = floor(code_high + 0.5)
echo "iin_na = $&iin"
echo "interval_us = $&interval"
echo "code_highest = $&highest"
echo "fires = $&fires"
.endc
.end

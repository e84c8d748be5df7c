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

* Start regulated, with the sequencer passing through reset
.ic v(vout)=1.5 v(ready)=0

.control
save vout xdut.fire xdut.code3 xdut.code2 xdut.code1 xdut.code0 i(vbattery)
tran 10n 8m

* Average over the three pulse intervals after fire 16
let code = 8*v(xdut.code3) + 4*v(xdut.code2) + 2*v(xdut.code1) + v(xdut.code0)
meas tran t_first when v(xdut.fire)=0.75 rise=16
meas tran t_last when v(xdut.fire)=0.75 rise=19
meas tran iin_mean avg i(vbattery) from=t_first to=t_last
meas tran code_high max code from=t_first to=t_last
let iin = -1e9*iin_mean
let interval = 1e6*(t_last - t_first)/3
let highest = floor(code_high + 0.5)
echo "iin_na = $&iin"
echo "interval_us = $&interval"
echo "code_highest = $&highest"
.endc
.end

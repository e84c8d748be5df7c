* ilmcap divider tap bench


.param vctl = 1.5
.param vtop = 1.5
.param code = 8
.param period = 200n
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8)}

* Output under test on the divider, controller rail on the rest
Vdiv vdiv 0 {vtop}
Vcmp vcmp 0 {vctl}
Vlog vlog 0 {vctl}

* Trim bits from standard cells
Vbit0 bitraw0 0 {vctl*bit0}
Vbit1 bitraw1 0 {vctl*bit1}
Vbit2 bitraw2 0 {vctl*bit2}
Vbit3 bitraw3 0 {vctl*bit3}
Xbuf0 bitraw0 0 0 vlog vlog trim0 sky130_fd_sc_hd__buf_1
Xbuf1 bitraw1 0 0 vlog vlog trim1 sky130_fd_sc_hd__buf_1
Xbuf2 bitraw2 0 0 vlog vlog trim2 sky130_fd_sc_hd__buf_1
Xbuf3 bitraw3 0 0 vlog vlog trim3 sky130_fd_sc_hd__buf_1

Xdiv vdiv 0 trim3 trim2 trim1 trim0 fb divider

* Reference through its source impedance
Vref vrefsrc 0 {vref}
Rref vrefsrc inp 100k

* Clock from a standard cell, rising at 100 and 300 ns
Vclkraw clkraw 0 PULSE(0 {vctl} {period/2} 1n 1n {period/2 - 1n} {period})
Xclkbuf clkraw 0 0 vlog vlog clk sky130_fd_sc_hd__buf_2

Xcmp vcmp 0 clk inp fb fire comparator

* Next stages, a driver input and the sequencer's input cell
Xdriver fire 0 0 vlog vlog driverin sky130_fd_sc_hd__inv_2
Xsequencer fire 0 0 vlog vlog sequencerin sky130_fd_sc_hd__buf_2

* Start the string near its divided values, since the poly resistor model can settle on a false operating point
.nodeset v(xdiv.tap0)={0.6290*vtop} v(xdiv.tap1)={0.6254*vtop} v(xdiv.tap2)={0.6218*vtop} v(xdiv.tap3)={0.6181*vtop} v(xdiv.tap4)={0.6145*vtop}
+ v(xdiv.tap5)={0.6109*vtop} v(xdiv.tap6)={0.6073*vtop} v(xdiv.tap7)={0.6036*vtop} v(xdiv.tap8)={0.6000*vtop} v(xdiv.tap9)={0.5964*vtop} v(xdiv.tap10)={0.5927*vtop} v(xdiv.tap11)={0.5891*vtop} v(xdiv.tap12)={0.5855*vtop}
+ v(xdiv.tap13)={0.5818*vtop} v(xdiv.tap14)={0.5782*vtop} v(xdiv.tap15)={0.5746*vtop} v(xdiv.lower)={0.4788*vtop} v(fb)={0.6*vtop}

* Start the output latch cleared, since the operating point can leave it in either state or between them
.ic v(xcmp.held)=0 v(xcmp.heldn)={vctl}

.control
set num_threads=1
save v(fb) v(vdiv) v(vrefsrc) v(fire) v(vlog)
setplot const
let ratios = vector(16)
let code = 0
let reference = 0

* Read the ratio of every code from its operating point
while const.code lt 16
  set codevalue = "$&const.code"
  alterparam code = $codevalue
  reset
  op
  let const.ratios[const.code] = v(fb)/v(vdiv)
  let const.reference = v(vrefsrc)
  let const.code = const.code + 1
end

* Search the output for the comparator's trip point at the centre code, one decision at the second edge per trial
alterparam code = 8
setplot const
let lower = 1.44
let upper = 1.56
let middle = 0
let trial = 0
while const.trial lt 8
  let const.middle = (const.lower + const.upper)/2
  set middle = "$&const.middle"
  alterparam vtop = $middle
  reset
  tran 0.4n 400n 0 0.4n
  meas tran rail find v(vlog) at=10n
  meas tran decision find v(fire) at=390n
  if decision gt rail/2
    let const.lower = const.middle
  else
    let const.upper = const.middle
  end
  let const.trial = const.trial + 1
end

* Refer the setpoint to every code and pick the code nearest 1.5 V
setplot const
let setpoint_v = (lower + upper)/2
let setpoints = setpoint_v*ratios[8]/ratios
let errors = abs(setpoints - 1.5)
let trim_error_mv = 1e3*vecmin(errors)
let trim_code = 0
let k = 0
while k lt 16
  if errors[k] eq vecmin(errors)
    let trim_code = k
  end
  let k = k + 1
end
let offset_out_mv = 1e3*(setpoint_v - reference/ratios[8])
let trim_low_v = setpoints[0]
let trim_high_v = setpoints[15]
let ratio_code0 = ratios[0]
let ratio_code8 = ratios[8]
let ratio_code15 = ratios[15]
echo "ratio_code0 = $&ratio_code0"
echo "ratio_code8 = $&ratio_code8"
echo "ratio_code15 = $&ratio_code15"
echo "setpoint_v = $&setpoint_v"
echo "offset_out_mv = $&offset_out_mv"
echo "trim_low_v = $&trim_low_v"
echo "trim_high_v = $&trim_high_v"
echo "trim_code = $&trim_code"
echo "trim_error_mv = $&trim_error_mv"
.endc

.end

* ilmcap divider bench


.param vctl = 1.5
.param vstep = 0
.param code = 8
.param final = 8
.param tcode = 1u
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8)}
.param fbit0 = {final - 2*floor(final/2)}
.param fbit1 = {floor(final/2) - 2*floor(final/4)}
.param fbit2 = {floor(final/4) - 2*floor(final/8)}
.param fbit3 = {floor(final/8)}

* Controller rail, stepped by vstep at tcode
Vdiv vdiv 0 PWL(0 {vctl - vstep} {tcode} {vctl - vstep} {tcode + 100n} {vctl})
Vlog vlog 0 {vctl}

* Trim bits from standard cells, switched from code to final at tcode
Vbit0 bitraw0 0 PWL(0 {vctl*bit0} {tcode} {vctl*bit0} {tcode + 1n} {vctl*fbit0})
Vbit1 bitraw1 0 PWL(0 {vctl*bit1} {tcode} {vctl*bit1} {tcode + 1n} {vctl*fbit1})
Vbit2 bitraw2 0 PWL(0 {vctl*bit2} {tcode} {vctl*bit2} {tcode + 1n} {vctl*fbit2})
Vbit3 bitraw3 0 PWL(0 {vctl*bit3} {tcode} {vctl*bit3} {tcode + 1n} {vctl*fbit3})
Xbuf0 bitraw0 0 0 vlog vlog trim0 sky130_fd_sc_hd__buf_1
Xbuf1 bitraw1 0 0 vlog vlog trim1 sky130_fd_sc_hd__buf_1
Xbuf2 bitraw2 0 0 vlog vlog trim2 sky130_fd_sc_hd__buf_1
Xbuf3 bitraw3 0 0 vlog vlog trim3 sky130_fd_sc_hd__buf_1

Xdut vdiv 0 trim3 trim2 trim1 trim0 fb divider

* Comparator input load, its input device and its kickback cancel device
Xloadpair loaddrain fb loadsource 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadcancel loadcancel fb loadcancel 0 sky130_fd_pr__nfet_01v8 w=1.8 l=2 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Vloaddrain loaddrain 0 {vctl}
Vloadsource loadsource 0 0.3
Vloadcancel loadcancel 0 0

* Start the string near its divided values, since the poly resistor model can settle on a false operating point
.nodeset v(xdut.tap0)={0.6290*vctl} v(xdut.tap1)={0.6254*vctl} v(xdut.tap2)={0.6218*vctl} v(xdut.tap3)={0.6181*vctl} v(xdut.tap4)={0.6145*vctl}
+ v(xdut.tap5)={0.6109*vctl} v(xdut.tap6)={0.6073*vctl} v(xdut.tap7)={0.6036*vctl} v(xdut.tap8)={0.6000*vctl} v(xdut.tap9)={0.5964*vctl} v(xdut.tap10)={0.5927*vctl} v(xdut.tap11)={0.5891*vctl} v(xdut.tap12)={0.5855*vctl}
+ v(xdut.tap13)={0.5818*vctl} v(xdut.tap14)={0.5782*vctl} v(xdut.tap15)={0.5746*vctl} v(xdut.lower)={0.4788*vctl} v(fb)={0.6*vctl}

.control
set num_threads=1
save v(fb) v(vdiv) i(vdiv)

* Read the ratio of every code from its operating point
* Keep the results in the constant plot, which every later plot can read.
setplot const
let ratios = vector(16)
let idiv = vector(2)
let code = 0
while code < 16
  set codevalue = "$&code"
  alterparam code = $codevalue
  alterparam final = $codevalue
  reset
  op
  let ratios[$codevalue] = v(fb)/v(vdiv)
  if code = 8
    let idiv[0] = -i(vdiv)
  end
  let code = code + 1
end

let code = 0
while code < 16
  let value = ratios[code]
  echo "ratio_code$&code = $&value"
  let code = code + 1
end

* Output steps between adjacent codes for vref 0.9 V
let outputs = 0.9/ratios
let steps = 1e3*(outputs[1,15] - outputs[0,14])
let step_mv_min = vecmin(steps)
let step_mv_max = vecmax(steps)
let idiv_na = 1e9*idiv[0]
echo "step_mv_min = $&step_mv_min"
echo "step_mv_max = $&step_mv_max"
echo "idiv_na = $&idiv_na"
let value = ratios[0]
set ratio0 = "$&value"
let value = ratios[15]
set ratio15 = "$&value"

* Apply code 0 from code 8 with a 100 mV rail step, and time fb into 1 mV of its final value
alterparam code = 8
alterparam final = 0
alterparam vstep = 0.1
reset
tran 10n 6u
let error = abs(v(fb) - $ratio0*v(vdiv))
let late = (error gt 1e-3)*(time gt 1e-6)
let settle_us_code0 = 1e6*(vecmax(late*time) - 1e-6)
echo "settle_us_code0 = $&settle_us_code0"

* Apply code 15 the same way
alterparam final = 15
reset
tran 10n 6u
let error = abs(v(fb) - $ratio15*v(vdiv))
let late = (error gt 1e-3)*(time gt 1e-6)
let settle_us_code15 = 1e6*(vecmax(late*time) - 1e-6)
echo "settle_us_code15 = $&settle_us_code15"
.endc

.end

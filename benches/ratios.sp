* ilmcap oscillator ratio bench


.param code=11 vsup=1.5 window=7
.param sel0={(0 < 7 - code) ? vsup : 0} sel1={(1 < 7 - code) ? vsup : 0}
.param sel2={(2 < 7 - code) ? vsup : 0} sel3={(3 < 7 - code) ? vsup : 0}
.param sel4={(4 < 7 - code) ? vsup : 0} sel5={(5 < 7 - code) ? vsup : 0}
.param sel6={(6 < 7 - code) ? vsup : 0}
.param mir0={(code >= 8) ? vsup : 0} mir1={(code >= 9) ? vsup : 0}
.param mir2={(code >= 10) ? vsup : 0} mir3={(code >= 11) ? vsup : 0}

* Supplies
vout vout 0 {vsup}
vwindow window 0 {window}
vlogic vlogic 0 {vsup}
ibias 0 ibias {ibias}

* Static selects
* Each code is held for a whole run, so the selects come straight from sources. The sequencer's buffers would add a third to the run time and nothing that a static select sees.
vsel6 c6 0 {sel6}
vsel5 c5 0 {sel5}
vsel4 c4 0 {sel4}
vsel3 c3 0 {sel3}
vsel2 c2 0 {sel2}
vsel1 c1 0 {sel1}
vsel0 c0 0 {sel0}
vmir3 m3 0 {mir3}
vmir2 m2 0 {mir2}
vmir1 m1 0 {mir1}
vmir0 m0 0 {mir0}

* Ready high, as once the output is up, from the power stage's output inverter
rready vlogic ready 10k

xosc vout 0 ibias ready c6 c5 c4 c3 c2 c1 c0 m3 m2 m1 m0 clk oscillator

* Clock loads
* 30 fF stands for the comparator's clock gates (estimated load).
cstrongarm clk 0 30f
xdriver clk 0 0 vlogic vlogic driver_in sky130_fd_sc_hd__inv_2
xbridge clk 0 0 vlogic vlogic bridge_in sky130_fd_sc_hd__buf_2

* Start the ramp at a third of the rail, near the lower threshold, so the first edge comes within a period
.ic v(xosc.ramp)={vsup/3}

* Gear integration, with the truncation error tolerance at 1 in place of 7:
* at steps near 1 us the trapezoidal rule rang where the trigger's direction
* node a switches, and steps of 45 ns there still made false clock edges at
* low codes.
.options method=gear trtol=1

.control
set num_threads=1
save v(clk) v(window)
op
let span = v(window)
set span = "$&span"
setplot const
let freqs = vector(12)
let code = 0
let guess = 0.28e-6 * 1.93^11
let window = $span + 5

* Time two periods of each code after two from the start
* Code 0 gets a wide first window, and each later code's window follows from the periods of the code below, in units of that period over 1.7, so a slow mismatch sample still shows five falling edges. Brown-out runs compress the low-code ratios and set a wider window through the window parameter. The step is capped near 1/180 of the period, with Gear at trtol 1: halving it moved no ratio by more than 0.0125 in two samples, where trapezoidal steps of 1/100 had moved single ratios by up to 0.06.
while const.code lt 12
  set codevalue = "$&const.code"
  let tstop = const.window * const.guess
  let tmax = const.guess / 200
  alterparam code = $codevalue
  reset
  tran $&tmax $&tstop 0 $&tmax
  meas tran top max v(clk)
  let half = top/2
  meas tran tfirst when v(clk)=$&half fall=3
  meas tran tlast when v(clk)=$&half fall=5
  let const.freqs[const.code] = 2/(tlast - tfirst)
  let const.guess = (tlast - tfirst)/3.4
  let const.window = $span
  let const.code = const.code + 1
end

* Report the code 11 frequency and every adjacent ratio
setplot const
let freq_code11_hz = freqs[11]
echo "freq_code11_hz = $&freq_code11_hz"
let ratios = freqs[1,11]/freqs[0,10]
let k = 1
while k lt 12
  let value = ratios[k - 1]
  echo "ratio_code$&k = $&value"
  let k = k + 1
end
let ratio_min = vecmin(ratios)
let ratio_max = vecmax(ratios)
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
.endc

.end

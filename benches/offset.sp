* ilmcap comparator offset bench


.param vctl = 1.5
.param ratio = 0.6
.param period = 200n
.param shift = 0

* Controller rail, with the comparator on its own source
Vcmp vcmp 0 {vctl}
Vlog vlog 0 {vctl}

* Reference through its source impedance
Vref vrefsrc 0 {vref}
Rref vrefsrc inp 100k

* Divider equivalent at vref + shift, 75 Mohm string and the divider's ratio capacitors
Vtop vtop 0 {(vref + shift)/ratio}
Rtop vtop inn 30Meg
Rbot inn 0 45Meg
Xctop vtop inn sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5
Xcbot inn 0 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6

* Clock from a standard cell, rising at 100 and 300 ns
Vclkraw clkraw 0 PULSE(0 {vctl} {period/2} 1n 1n {period/2 - 1n} {period})
Xclkbuf clkraw 0 0 vlog vlog clk sky130_fd_sc_hd__buf_2

Xdut vcmp 0 clk inp inn fire comparator

* Next stages, a driver input and the sequencer's input cell
Xdriver fire 0 0 vlog vlog driverin sky130_fd_sc_hd__inv_2
Xsequencer fire 0 0 vlog vlog sequencerin sky130_fd_sc_hd__buf_2

* Start the output latch cleared, since the operating point can leave it in either state or between them
.ic v(xdut.held)=0 v(xdut.heldn)={vctl}

.control
set num_threads=1
save v(clk) v(fire) v(xdut.decb) v(vlog)
setplot const
let lower = -15e-3
let upper = 15e-3
let trial = 0
let middle = 0

* Search the tap for the trip point, one decision at the second edge per trial
* Each trial starts from the operating point, so the tap holds its level while the first edge brings the latches and the cancel clock into their running state.
while const.trial lt 12
  let const.middle = (const.lower + const.upper)/2
  set middle = "$&const.middle"
  alterparam shift = $middle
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
let trip = (const.lower + const.upper)/2
let offset_mv = -1e3*trip
echo "offset_mv = $&offset_mv"

* Decide 1 mV on each side of the trip point and time both decisions
let fireside = trip - 1e-3
let quietside = trip + 1e-3
set fireside = "$&fireside"
set quietside = "$&quietside"
alterparam shift = $fireside
reset
tran 0.1n 400n 0 0.1n
meas tran rail find v(vlog) at=10n
let half = rail/2
meas tran firelevel find v(fire) at=390n
meas tran tdfire trig v(clk) val=$&half td=290n rise=1 targ v(fire) val=$&half td=290n rise=1
set firelevel = "$&firelevel"
set tdfire = "$&tdfire"
set half = "$&half"
alterparam shift = $quietside
reset
tran 0.1n 400n 0 0.1n
meas tran quietlevel find v(fire) at=390n
meas tran tdquiet trig v(clk) val=$half td=290n rise=1 targ v(xdut.decb) val=$half td=290n rise=1
let decisions_ok = ($firelevel gt $half) and (quietlevel lt $half)
let tdecide_ns = 1e9*max($tdfire, tdquiet)
echo "decisions_ok = $&decisions_ok"
echo "tdecide_ns = $&tdecide_ns"
.endc

.end

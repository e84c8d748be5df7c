* ilmcap core bench


.param vsup = 1.5
.param ratio = 0.6
.param overdrive = 1m
.param tstep = 1.7u
.csparam tstep = {tstep}

* Supplies
* The select buffers and the next stages run from their own copy of the rail.
vout vout 0 {vsup}
vlogic vlogic 0 {vsup}
ibias 0 ibias {ibias}

* Code 11 selects, all capacitor bits off and every mirror bit on
vcap cap 0 0
vmirror mirror 0 {vsup}
rcap cap capr 1k
rmirror mirror mirrorr 1k
xbuf6 capr 0 0 vlogic vlogic c6 sky130_fd_sc_hd__buf_2
xbuf5 capr 0 0 vlogic vlogic c5 sky130_fd_sc_hd__buf_2
xbuf4 capr 0 0 vlogic vlogic c4 sky130_fd_sc_hd__buf_2
xbuf3 capr 0 0 vlogic vlogic c3 sky130_fd_sc_hd__buf_2
xbuf2 capr 0 0 vlogic vlogic c2 sky130_fd_sc_hd__buf_2
xbuf1 capr 0 0 vlogic vlogic c1 sky130_fd_sc_hd__buf_2
xbuf0 capr 0 0 vlogic vlogic c0 sky130_fd_sc_hd__buf_2
xbufm3 mirrorr 0 0 vlogic vlogic m3 sky130_fd_sc_hd__buf_2
xbufm2 mirrorr 0 0 vlogic vlogic m2 sky130_fd_sc_hd__buf_2
xbufm1 mirrorr 0 0 vlogic vlogic m1 sky130_fd_sc_hd__buf_2
xbufm0 mirrorr 0 0 vlogic vlogic m0 sky130_fd_sc_hd__buf_2

* Reference through its source impedance
vref vrefsrc 0 {vref}
rref vrefsrc inp 100k

* Divider equivalent
* The string top steps at tstep, which carries the tap through the ratio capacitors from 1 mV below vref to 1 mV above it.
vtop vtop 0 pwl(0 {(vref - overdrive) / ratio} {tstep} {(vref - overdrive) / ratio} {tstep + 20n} {(vref + overdrive) / ratio})
rtop vtop inn 30Meg
rbot inn 0 45Meg
xctop vtop inn sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5
xcbot inn 0 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6

* Ready high, as once the output is up, from the power stage's output inverter
rready vlogic ready 10k

xdut vout 0 ibias ready c6 c5 c4 c3 c2 c1 c0 m3 m2 m1 m0 inp inn fire clk core

* Next stages, the drivers' and the sequencer's inputs on clk and fire
xclkdriver clk 0 0 vlogic vlogic clkdriver sky130_fd_sc_hd__inv_2
xclksequencer clk 0 0 vlogic vlogic clksequencer sky130_fd_sc_hd__buf_2
xfiredriver fire 0 0 vlogic vlogic firedriver sky130_fd_sc_hd__inv_2
xfiresequencer fire 0 0 vlogic vlogic firesequencer sky130_fd_sc_hd__buf_2

* Start from an empty ramp and a cleared hold latch
.ic v(xdut.xoscillator.ramp)=0 v(xdut.xcomparator.held)=0 v(xdut.xcomparator.heldn)={vsup}

.control
set num_threads=1
save v(clk) v(fire) v(inn) v(inp)

* Cap the step at 0.2 ns, because with a 2 ns cap the latch resolved 1 mV the wrong way in half the cycles.
tran 0.1n 2.8u 0 0.2n
rusage time

* Measure the clock over three periods before the step
meas tran ta when v(clk)=0.75 rise=1 td=0.6u
meas tran tb when v(clk)=0.75 rise=4 td=0.6u
let freq = 3 / (tb - ta)
let period = 1 / freq
echo "freq_code11_hz = $&freq"

* Check every decision on either side of the step
* fire is sampled 40% into each high half and again just before the next rising edge, where the hold latch must still show the decision.
let tend = time[length(time) - 1]
let wrong = 0
let decisions = 0
let tdecide = 0
set k = 1
while $k < 40
  meas tran edge when v(clk)=0.75 rise=$k td=0.6u
  if edge > tend - period
    break
  end
  let early = edge + 0.4 * period
  let late = edge + 0.95 * period
  meas tran firehigh find v(fire) at=$&early
  meas tran firelate find v(fire) at=$&late
  if edge < tstep - period
    let decisions = decisions + 1
    if (firehigh < 0.75) or (firelate < 0.75)
      let wrong = wrong + 1
    end
    let before = edge - 5n
    meas tran delay trig v(clk) val=0.75 td=$&before rise=1 targ v(fire) val=0.75 td=$&before rise=1
    if delay > tdecide
      let tdecide = delay
    end
  end
  if edge > tstep
    let decisions = decisions + 1
    if (firehigh > 0.75) or (firelate > 0.75)
      let wrong = wrong + 1
    end
  end
  let next = $k + 1
  set k = "$&next"
end
let decided_mhz = (wrong = 0) * freq * 1e-6
let decision_ns = tdecide * 1e9
echo "decisions = $&decisions"
echo "wrong_decisions = $&wrong"
echo "decision_ns = $&decision_ns"
echo "decided_mhz = $&decided_mhz"
.endc

.end

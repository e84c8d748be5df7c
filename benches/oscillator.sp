* ilmcap oscillator bench


.param code=11 vsup=1.5 release=0 vstep=0 tup=1 tdown=2
.param sel0={(0 < 7 - code) ? vsup : 0} sel1={(1 < 7 - code) ? vsup : 0}
.param sel2={(2 < 7 - code) ? vsup : 0} sel3={(3 < 7 - code) ? vsup : 0}
.param sel4={(4 < 7 - code) ? vsup : 0} sel5={(5 < 7 - code) ? vsup : 0}
.param sel6={(6 < 7 - code) ? vsup : 0}
.param mir0={(code >= 8) ? vsup : 0} mir1={(code >= 9) ? vsup : 0}
.param mir2={(code >= 10) ? vsup : 0} mir3={(code >= 11) ? vsup : 0}

* Supplies
* The select logic and the clock loads run from their own copy of the rail so
* that the measured current is the oscillator's alone. Both rails take the
* same 20 mV steps as the converter's phases.
vout vout 0 pwl(0 {vsup} {tup} {vsup} {tup + 30n} {vsup + vstep} {tdown} {vsup + vstep} {tdown + 30n} {vsup})
vlogic vlogic 0 pwl(0 {vsup} {tup} {vsup} {tup + 30n} {vsup + vstep} {tdown} {vsup + vstep} {tdown + 30n} {vsup})
ibias 0 ibias {ibias}

* Static selects
vsel6 s6 0 {sel6}
vsel5 s5 0 {sel5}
vsel4 s4 0 {sel4}
vsel3 s3 0 {sel3}
vsel2 s2 0 {sel2}
vsel1 s1 0 {sel1}
vsel0 s0 0 {sel0}
vmir3 t3 0 {mir3}
vmir2 t2 0 {mir2}
vmir1 t1 0 {mir1}
vmir0 t0 0 {mir0}
rsel6 s6 s6r 1k
rsel5 s5 s5r 1k
rsel4 s4 s4r 1k
rsel3 s3 s3r 1k
rsel2 s2 s2r 1k
rsel1 s1 s1r 1k
rsel0 s0 s0r 1k
rmir3 t3 t3r 1k
rmir2 t2 t2r 1k
rmir1 t1 t1r 1k
rmir0 t0 t0r 1k

* Code stepper
* Held in reset except in the step run. A Johnson counter clocked every
* second falling clock edge moves the code from 9 through 10, 11 and 10 back
* to 9, one bit at a time. It is event-driven logic with 10 ps delays, since
* transistor flip-flops lost states at the step run's 1.5 ns time step.
vreset rstb 0 pwl(0 0 1u 0 1.01u {release})
aclock [clk rstb] [clockd releasedd] sense
.model sense adc_bridge(in_low=0.5 in_high=1.0 rise_delay=1e-11 fall_delay=1e-11)
aclockn clockd clocknd invert
aresetn releasedd resetd invert
.model invert d_inverter(rise_delay=1e-11 fall_delay=1e-11)
ahalf halfnd clocknd null resetd halfd halfnd flop
ajohnson0 j1nd halfd null resetd j0d j0nd flop
ajohnson1 j0d halfd null resetd j1d j1nd flop
.model flop d_dff(clk_delay=1e-11 set_delay=1e-11 reset_delay=1e-11 ic=0 rise_delay=1e-11 fall_delay=1e-11)
aup2 [j0d j1d] step2d either
.model either d_or(rise_delay=1e-11 fall_delay=1e-11)
aup3 [j0d j1d] step3d both
.model both d_and(rise_delay=1e-11 fall_delay=1e-11)
adrive [step2d step3d] [step2 step3] drive
.model drive dac_bridge(out_low=0 out_high={vsup} out_undef={vsup / 2} t_rise=2e-10 t_fall=2e-10)
xmerge2 t2r step2 0 0 vlogic vlogic t2m sky130_fd_sc_hd__or2_1
xmerge3 t3r step3 0 0 vlogic vlogic t3m sky130_fd_sc_hd__or2_1

* Select buffers
xbuf6 s6r 0 0 vlogic vlogic c6 sky130_fd_sc_hd__buf_2
xbuf5 s5r 0 0 vlogic vlogic c5 sky130_fd_sc_hd__buf_2
xbuf4 s4r 0 0 vlogic vlogic c4 sky130_fd_sc_hd__buf_2
xbuf3 s3r 0 0 vlogic vlogic c3 sky130_fd_sc_hd__buf_2
xbuf2 s2r 0 0 vlogic vlogic c2 sky130_fd_sc_hd__buf_2
xbuf1 s1r 0 0 vlogic vlogic c1 sky130_fd_sc_hd__buf_2
xbuf0 s0r 0 0 vlogic vlogic c0 sky130_fd_sc_hd__buf_2
xbufm3 t3m 0 0 vlogic vlogic m3 sky130_fd_sc_hd__buf_2
xbufm2 t2m 0 0 vlogic vlogic m2 sky130_fd_sc_hd__buf_2
xbufm1 t1r 0 0 vlogic vlogic m1 sky130_fd_sc_hd__buf_2
xbufm0 t0r 0 0 vlogic vlogic m0 sky130_fd_sc_hd__buf_2

* Ready high, as once the output is up, from the power stage's output inverter
rready vlogic ready 10k

* Oscillator
xosc vout 0 ibias ready c6 c5 c4 c3 c2 c1 c0 m3 m2 m1 m0 clk oscillator

* Clock loads
* 30 fF stands for the comparator's clock gates (estimated load).
cstrongarm clk 0 30f
xdriver clk 0 0 vlogic vlogic driver_in sky130_fd_sc_hd__inv_2
xbridge clk 0 0 vlogic vlogic bridge_in sky130_fd_sc_hd__buf_2

* Start charging from an empty ramp
.ic v(xosc.ramp)=0

* Gear integration, with the truncation error tolerance at 1 in place of 7:
* at steps near 1 us the trapezoidal rule rang where the trigger's direction
* node a switches, and steps of 45 ns there still made false clock edges at
* low codes.
.options method=gear trtol=1

.control
set num_threads=1
save v(clk) i(vout) v(m2) v(m3)
set fprev = 0
let ratio_lo = 100
let ratio_hi = 0

* Step through the codes
* Each run skips two clock periods and measures the next two. The step is
* capped at 1/400 of the expected period: at 1/160 it made false edges at
* codes 0 and 1.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let period_guess = 0.31e-6 * 1.93^(11 - $k)
  let tstop = 7.5 * period_guess
  let tmax = period_guess / 400
  alterparam code = $k
  reset
  tran $&tmax $&tstop
  let tfirst = 0
  let tlast = 0
  let trise = 0
  let tfall = 0
  meas tran tfirst when v(clk)=0.75 fall=3
  meas tran trise when v(clk)=0.75 rise=4
  meas tran tfall when v(clk)=0.75 fall=4
  meas tran tlast when v(clk)=0.75 fall=5
  let freq = 0
  let current = 0
  let duty = 0
  if tlast > tfirst
    let freq = 2 / (tlast - tfirst)
    meas tran iavg avg i(vout) from=$&tfirst to=$&tlast
    let current = -iavg * 1e9
    let duty = (tfall - trise) * freq
  end
  echo "freq_code{$k}_hz = $&freq"
  if $k = 0
    echo "ivout_code0_na = $&current"
  end
  if $k = 7
    echo "ivout_code7_na = $&current"
  end
  if $k = 11
    echo "ivout_code11_na = $&current"
    echo "duty_code11 = $&duty"
  end
  if $fprev > 0
    let ratio = freq / $fprev
    echo "ratio_code{$k} = $&ratio"
    if ratio < const.ratio_lo
      let const.ratio_lo = ratio
    end
    if ratio > const.ratio_hi
      let const.ratio_hi = ratio
    end
  end
  set fprev = "$&freq"
  if $k > 7
    let period = 1 / freq
    set period{$k} = "$&period"
  end
end
echo "ratio_min = $&const.ratio_lo"
echo "ratio_max = $&const.ratio_hi"

* Step the code every two periods
* The first full period after each change is held against the static period
* of its code, over two rounds of 9, 10, 11, 10. A period that the next
* change cuts short is left out.
alterparam code = 9
alterparam release = 1.5
let step_max = $period11 / 200
reset
tran $&step_max 16u
let perr_max = 0
let runts = 0
let steps = 0
let prev_code = 0
let tend = 16u - 2.5 * $period9
set i = 2
while $i < 80
  let next = $i + 1
  meas tran ra when v(clk)=0.75 rise=$i
  if ra gt tend
    break
  end
  meas tran rb when v(clk)=0.75 rise=$&next
  meas tran fa when v(clk)=0.75 fall=1 td=$&ra
  meas tran m2a find v(m2) at=$&ra
  meas tran m3a find v(m3) at=$&ra
  meas tran m2b find v(m2) at=$&rb
  meas tran m3b find v(m3) at=$&rb
  let now_code = 9 + (m2a gt 0.75) + (m3a gt 0.75)
  let end_code = 9 + (m2b gt 0.75) + (m3b gt 0.75)
  if now_code = 9
    let static = $period9
  end
  if now_code = 10
    let static = $period10
  end
  if now_code = 11
    let static = $period11
  end
  if (fa - ra lt 0.1 * static) or (rb - fa lt 0.1 * static)
    let runts = runts + 1
  end
  if (prev_code gt 0) and (now_code ne prev_code) and (end_code eq now_code)
    let perr = 100 * abs(rb - ra - static) / static
    echo "step to code $&now_code at $&ra s, period error $&perr percent"
    let steps = steps + 1
    if perr gt perr_max
      let perr_max = perr
    end
  end
  let prev_code = now_code
  set i = "$&next"
end
echo "code_steps = $&steps"
echo "period_error_pct_max = $&perr_max"
echo "runt_count = $&runts"

* Step the supply by 20 mV
* Each run steps vout up after three periods and down after six, and holds
* every later period against the first.
foreach k 11 8
  if $k = 11
    let period_guess = $period11
  else
    let period_guess = $period8
  end
  let tup = 3.3 * period_guess + 1u
  let tdown = 6.6 * period_guess + 1u
  let tstop = 9.5 * period_guess + 1u
  set stop = "$&tstop"
  let tmax = period_guess / 200
  set guess = "$&period_guess"
  alterparam code = $k
  alterparam release = 0
  alterparam vstep = 0.02
  alterparam tup = $&tup
  alterparam tdown = $&tdown
  reset
  tran $&tmax $&tstop
  let tend = $stop - 1.5 * $guess
  let first = 0
  let verr_max = 0
  set i = 2
  while $i < 40
    let next = $i + 1
    meas tran ra when v(clk)=0.75 rise=$i
    if ra gt tend
      break
    end
    meas tran rb when v(clk)=0.75 rise=$&next
    if first = 0
      let first = rb - ra
    else
      let verr = 100 * abs(rb - ra - first) / first
      if verr gt verr_max
        let verr_max = verr
      end
    end
    set i = "$&next"
  end
  echo "vstep_period_error_pct_code{$k} = $&verr_max"
end
.endc

.end

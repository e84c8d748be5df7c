* ilmcap oscillator bench

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param code=11 vsup=1.5
.param sel0={(0 < 7 - code) ? vsup : 0} sel1={(1 < 7 - code) ? vsup : 0}
.param sel2={(2 < 7 - code) ? vsup : 0} sel3={(3 < 7 - code) ? vsup : 0}
.param sel4={(4 < 7 - code) ? vsup : 0} sel5={(5 < 7 - code) ? vsup : 0}
.param sel6={(6 < 7 - code) ? vsup : 0}
.param mir0={(code >= 8) ? vsup : 0} mir1={(code >= 9) ? vsup : 0}
.param mir2={(code >= 10) ? vsup : 0} mir3={(code >= 11) ? vsup : 0}

* Supplies
* The select buffers and the clock loads run from their own copy of the rail so
* that the measured current is the oscillator's alone.
vout vout 0 {vsup}
vlogic vlogic 0 {vsup}
ibias 0 ibias {ibias}

* Select drivers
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
xbuf6 s6r 0 0 vlogic vlogic c6 sky130_fd_sc_hd__buf_2
xbuf5 s5r 0 0 vlogic vlogic c5 sky130_fd_sc_hd__buf_2
xbuf4 s4r 0 0 vlogic vlogic c4 sky130_fd_sc_hd__buf_2
xbuf3 s3r 0 0 vlogic vlogic c3 sky130_fd_sc_hd__buf_2
xbuf2 s2r 0 0 vlogic vlogic c2 sky130_fd_sc_hd__buf_2
xbuf1 s1r 0 0 vlogic vlogic c1 sky130_fd_sc_hd__buf_2
xbuf0 s0r 0 0 vlogic vlogic c0 sky130_fd_sc_hd__buf_2
xbufm3 t3r 0 0 vlogic vlogic m3 sky130_fd_sc_hd__buf_2
xbufm2 t2r 0 0 vlogic vlogic m2 sky130_fd_sc_hd__buf_2
xbufm1 t1r 0 0 vlogic vlogic m1 sky130_fd_sc_hd__buf_2
xbufm0 t0r 0 0 vlogic vlogic m0 sky130_fd_sc_hd__buf_2

* Oscillator
xosc vout 0 ibias c6 c5 c4 c3 c2 c1 c0 m3 m2 m1 m0 clk oscillator

* Clock loads
* 30 fF stands for the comparator's clock gates (estimated load).
cstrongarm clk 0 30f
xdriver clk 0 0 vlogic vlogic driver_in sky130_fd_sc_hd__inv_2
xbridge clk 0 0 vlogic vlogic bridge_in sky130_fd_sc_hd__buf_2

* Start charging from an empty ramp
.ic v(xosc.ramp)=0

.control
set num_threads=1
save v(clk) i(vout)
set fprev = 0
let ratio_lo = 100
let ratio_hi = 0

* Step through the codes
* Each run skips two clock periods and measures the next three. The step is
* capped at 1/400 of a period because coarser steps moved the low-code
* frequencies by up to 10%.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let period_guess = 0.5e-6 * 2^(11 - $k)
  let tstop = 7 * period_guess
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
  meas tran tlast when v(clk)=0.75 fall=6
  let freq = 0
  let current = 0
  let duty = 0
  if tlast > tfirst
    let freq = 3 / (tlast - tfirst)
    meas tran iavg avg i(vout) from=$&tfirst to=$&tlast
    let current = -iavg * 1e9
    let duty = (tfall - trise) * freq
  end
  echo "freq_code{$k}_hz = $&freq"
  if $k = 0
    echo "ivout_code0_na = $&current"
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
end
echo "ratio_min = $&const.ratio_lo"
echo "ratio_max = $&const.ratio_hi"
.endc

.end

* ilmcap core clock bench
* The drawn core's clock at codes 5 to 7, where the ramp is slow and the
* trigger's starved sources carry 15 nA. A clock edge that couples back into
* the trigger while the ramp crosses a threshold makes a burst of short clock
* periods. This bench counts them.

.param code=7 vsup=1.5
.param sel0={(0 < 7 - code) ? vsup : 0} sel1={(1 < 7 - code) ? vsup : 0}
.param sel2={(2 < 7 - code) ? vsup : 0} sel3={(3 < 7 - code) ? vsup : 0}
.param sel4={(4 < 7 - code) ? vsup : 0} sel5={(5 < 7 - code) ? vsup : 0}
.param sel6={(6 < 7 - code) ? vsup : 0}

* Supplies
* The select buffers and the next stages run from their own copy of the rail.
vout vout 0 {vsup}
vlogic vlogic 0 {vsup}
ibias 0 ibias {ibias}

* Selects of codes 0 to 7: capacitor bits by code, every mirror bit off
vsel6 s6 0 {sel6}
vsel5 s5 0 {sel5}
vsel4 s4 0 {sel4}
vsel3 s3 0 {sel3}
vsel2 s2 0 {sel2}
vsel1 s1 0 {sel1}
vsel0 s0 0 {sel0}
vmirror mirror 0 0
xbuf6 s6 0 0 vlogic vlogic c6 sky130_fd_sc_hd__buf_2
xbuf5 s5 0 0 vlogic vlogic c5 sky130_fd_sc_hd__buf_2
xbuf4 s4 0 0 vlogic vlogic c4 sky130_fd_sc_hd__buf_2
xbuf3 s3 0 0 vlogic vlogic c3 sky130_fd_sc_hd__buf_2
xbuf2 s2 0 0 vlogic vlogic c2 sky130_fd_sc_hd__buf_2
xbuf1 s1 0 0 vlogic vlogic c1 sky130_fd_sc_hd__buf_2
xbuf0 s0 0 0 vlogic vlogic c0 sky130_fd_sc_hd__buf_2
xbufm3 mirror 0 0 vlogic vlogic m3 sky130_fd_sc_hd__buf_2
xbufm2 mirror 0 0 vlogic vlogic m2 sky130_fd_sc_hd__buf_2
xbufm1 mirror 0 0 vlogic vlogic m1 sky130_fd_sc_hd__buf_2
xbufm0 mirror 0 0 vlogic vlogic m0 sky130_fd_sc_hd__buf_2

* Route of each select from its buffer, about 100 um at 0.1 fF/um, as in the converter
cs6 c6 0 10f
cs5 c5 0 10f
cs4 c4 0 10f
cs3 c3 0 10f
cs2 c2 0 10f
cs1 c1 0 10f
cs0 c0 0 10f

* Reference through its source impedance
vref vrefsrc 0 {vref}
rref vrefsrc inp 100k

* Divider equivalent
* The string's top holds the tap 5 mV under the reference, so that the
* comparator decides a fire on every rising edge, as in a burst of cycles.
vtop vtop 0 {(vref - 5m) / 0.6}
rtop vtop inn 30Meg
rbot inn 0 45Meg
xctop vtop inn sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5
xcbot inn 0 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6

* Ready high, as once the output is up, from the power stage's output inverter
rready vlogic ready 10k

xdut vout 0 ibias ready c6 c5 c4 c3 c2 c1 c0 m3 m2 m1 m0 inp inn fire clk core

* Next stages: the drivers' and the sequencer's inputs on clk and fire, and
* the run of clk to the drivers (its wire load in the drivers' schematic)
cclkroute clk 0 15.4f
xclkdriver clk 0 0 vlogic vlogic clkdriver sky130_fd_sc_hd__inv_2
xclksequencer clk 0 0 vlogic vlogic clksequencer sky130_fd_sc_hd__buf_2
xfiredriver fire 0 0 vlogic vlogic firedriver sky130_fd_sc_hd__inv_2
xfiresequencer fire 0 0 vlogic vlogic firesequencer sky130_fd_sc_hd__buf_2

* Start the ramp and the capacitor bits below the lower threshold, as the converter runs do
.ic v(xdut.xoscillator.ramp)=0.3 v(xdut.xoscillator.ctop0)=0.3 v(xdut.xoscillator.ctop1)=0.3
+ v(xdut.xoscillator.ctop2)=0.3 v(xdut.xoscillator.ctop3)=0.3 v(xdut.xoscillator.ctop4)=0.3
+ v(xdut.xoscillator.ctop5)=0.3 v(xdut.xoscillator.ctop6)=0.3

* The whole-converter runs' integration and charge tolerance
.options method=gear chgtol=1e-16

.control
set num_threads=1
save v(clk)
let short = 0
* Each code runs for four to five periods of the drawn core at fast_hot
* (5.3, 10.3 and 17.5 us at codes 7, 6 and 5), at the 10 ns step of the 1 uA runs.
foreach k 7 6 5
  let tstop = 24e-6 * 2^(7 - $k)
  alterparam code = $k
  reset
  tran 1n $&tstop 0 10n
  let t = time
  let v = v(clk)
  let n = length(t)
  let rises = 0
  let shortest = 1
  let longest = 0
  let last = -1
  let i = 1
  while i < n
    if (v[i - 1] < 0.75) and (v[i] >= 0.75)
      let rises = rises + 1
      if last >= 0
        let gap = t[i] - last
        if gap < shortest
          let shortest = gap
        end
        if gap > longest
          let longest = gap
        end
      end
      let last = t[i]
    end
    let i = i + 1
  end
  * A period shorter than half the longest one is a short period
  let count = 0
  let last = -1
  let i = 1
  while i < n
    if (v[i - 1] < 0.75) and (v[i] >= 0.75)
      if last >= 0
        if t[i] - last < 0.5 * longest
          let count = count + 1
        end
      end
      let last = t[i]
    end
    let i = i + 1
  end
  let shortest_us = shortest * 1e6
  let longest_us = longest * 1e6
  echo "rises_code{$k} = $&rises"
  echo "shortest_us_code{$k} = $&shortest_us"
  echo "longest_us_code{$k} = $&longest_us"
  echo "short_code{$k} = $&count"
  let short = short + count
  if rises < 3
    * Fewer than two whole periods leave nothing to judge, and the row fails
    let short = short + 1000
  end
end
echo "short_periods = $&short"
.endc

.end

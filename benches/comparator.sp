* ilmcap comparator bench


.param vctl = 1.5
.param ratio = 0.6
.param period = 200n
.param span = 12m
.param shift = 0
.param tramp0 = 2u
.param tramp1 = 34u
.param tstop = 36u
.param thold = 38u

* Controller rail, with the comparator on its own source
Vcmp vcmp 0 {vctl}
Vlog vlog 0 {vctl}

* Reference through its source impedance
Vref vrefsrc 0 {vref}
Rref vrefsrc inp 100k

* Divider equivalent, 75 Mohm string and the divider's ratio capacitors
* The string top follows a ramp, so the tap moves through both the resistors and the capacitors as it would with vout.
Vtop vtop 0 PWL(0 {(vref + span + shift)/ratio} {tramp0} {(vref + span + shift)/ratio} {tramp1} {(vref - span + shift)/ratio})
Rtop vtop inn 30Meg
Rbot inn 0 45Meg
Xctop vtop inn sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5
Xcbot inn 0 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6

* Clock from a standard cell, stopped low at tstop and held high from thold
Vclkraw clkraw 0 PULSE(0 {vctl} {period/2} 1n 1n {period/2 - 1n} {period})
Vrun run 0 PWL(0 {vctl} {tstop} {vctl} {tstop + 1n} 0)
Vhold hold 0 PWL(0 0 {thold} 0 {thold + 1n} {vctl})
Xclkgate clkraw run hold 0 0 vlog vlog clk sky130_fd_sc_hd__a21o_1

Xdut vcmp 0 clk inp inn fire comparator

* Next stages, a driver input and the sequencer's input cell
Xdriver fire 0 0 vlog vlog driverin sky130_fd_sc_hd__inv_2
Xsequencer fire 0 0 vlog vlog sequencerin sky130_fd_sc_hd__buf_2

* Replica of the input pair at the decision's bias, for the noise estimate only
* The inductors hold each drain at its bias at DC and open at the noise frequencies, so they add no noise.
Vnoisetail noisetailgate 0 {vctl}
Vnoisedrain noisedrain 0 {vctl - 0.25}
Vnoiseplus noiseinp 0 DC {vref} AC 1
Vnoiseminus noiseinn 0 {vref}
Lnoiseplus noisedrain noiseplus 1
Lnoiseminus noisedrain noiseminus 1
Xnoiseinp noiseplus noiseinp noisetail 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnoiseinn noiseminus noiseinn noisetail 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnoisetail noisetail noisetailgate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start the output latch cleared, since the operating point can leave it in either state or between them
.ic v(inp)={vref} v(inn)={vref + span + shift} v(xdut.held)=0 v(xdut.heldn)={vctl}

* Solve with the sparse package, since KLU breaks the noise analysis
.options sparse

.control
set num_threads=1
save v(clk) v(fire) v(inn) v(inp) v(xdut.decb) v(xdut.clkb) v(xdut.dinp) v(xdut.dinn) i(vcmp) v(noiseplus) v(noiseminus)

* Ramp the tap down through vref and find the first fire
tran 0.5n 35u
meas tran tfirst when v(fire)=0.75 rise=1 td=1u
let period = 200e-9
let edge = period*floor((tfirst - 0.5*period)/period) + 0.5*period
let tapnom = 0.9 + 12e-3 - 24e-3*(edge - 2e-6)/32e-6
let offset = 0.9 - tapnom
let offset_mv = offset*1e3
echo "offset_mv = $&offset_mv"

* Keep both tap settings as variables, since vectors stay behind in the ramp's plot
let fireside = -offset - 1e-3
let quietside = -offset + 1e-3
set fireside = "$&fireside"
set quietside = "$&quietside"

* Hold the tap 1 mV on the fire side of the trip point
* Limit the step to 0.1 ns, since at 0.5 ns the energy and decision time scatter by several percent with any change to the netlist.
alterparam span = 0
alterparam shift = $fireside
alterparam tstop = 2.4u
alterparam thold = 4.4u
reset
tran 0.1n 6.4u 0 0.1n
meas tran tdfire trig v(clk) val=0.75 td=1.85u rise=1 targ v(fire) val=0.75 td=1.85u rise=1
meas tran tclkb when v(xdut.clkb)=0.75 rise=1 td=2.09u
meas tran tdropplus when v(xdut.dinp)=1.0 fall=1 td=2.09u
meas tran tdropminus when v(xdut.dinn)=1.0 fall=1 td=2.09u
meas tran qcycle integ i(vcmp) from=2.099u to=2.299u
meas tran tapbefore find v(inn) at=2.099u
meas tran tapmax max v(inn) from=2.099u to=2.299u
meas tran tapmin min v(inn) from=2.099u to=2.299u
meas tran ilow avg i(vcmp) from=3.4u to=4.4u
meas tran ihigh avg i(vcmp) from=5.4u to=6.4u
let energy_pj = -1e12*qcycle*1.5
let kickback_mv = 1e3*max(tapmax - tapbefore, tapbefore - tapmin)
let ileak_na = 1e9*max(abs(ilow), abs(ihigh))
echo "energy_pj = $&energy_pj"
echo "kickback_mv = $&kickback_mv"
echo "ileak_na = $&ileak_na"
set tdfire = "$&tdfire"
let integration = min(tdropplus, tdropminus) - tclkb
let bandwidth = 0.5/integration
set integration = "$&integration"
set bandwidth = "$&bandwidth"

* Hold the tap 1 mV on the quiet side
alterparam shift = $quietside
reset
tran 0.1n 2.4u 0 0.1n
meas tran tdquiet trig v(clk) val=0.75 td=1.85u rise=1 targ v(xdut.decb) val=0.75 td=1.85u rise=1
let tdecide_ns = 1e9*max($tdfire, tdquiet)
echo "tdecide_ns = $&tdecide_ns"

* Estimate the input noise from the replica pair
* ngspice has no periodic noise analysis, so the pair's noise density is integrated up to 1/(2 Tint), where Tint runs from the tail edge until a pair drain has fallen 0.5 V and the latch takes over. The latch's own noise is left out.
noise v(noiseplus, noiseminus) vnoiseplus dec 20 1k $bandwidth
let noise_uv_rms = 1e6*inoise_total
let integration_ns = 1e9*$integration
echo "integration_ns = $&integration_ns"
echo "noise_uv_rms = $&noise_uv_rms"
.endc

.end

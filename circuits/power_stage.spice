* ilmcap power stage

.subckt power_stage vin vout vss g1 g2 g3 g4 g5 g6 g7 ready_hv ready

* phase 1 switches
XS1 c1t g1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* W 4: 7.5 kohm um at Vsg 2.7 V slow_cold, so 1.9 kohm; bench 1.92 kohm typical, 1.88 kohm slow_cold, tau1_ns 35.3 slow_cold (pfet_g5v0d10v5 table, L 0.5). Cut from W 6 for energy_pj, since less gate charge on g1 and g3 and a smaller bottom plate overshoot took fast_hot from 3.10 to 2.96 pJ
XS2 c1b g2 vout w2 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
* W 16: 25.4 kohm um at Vsg 1.5 V slow_cold, so 1.59 kohm; bench 1.38 kohm typical, 1.65 kohm slow_cold (pfet_g5v0d10v5 table, L 0.5)
XS3 c2t g3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* W 6: as S1
XS4 c2b g4 vout w4 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
* W 16: as S2

* phase 2 switches
XS5 c1b g5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
* W 16: 4.9 kohm um at Vgs 1.5 V slow_cold, so 0.31 kohm (nfet_g5v0d10v5 table, L 0.5). A small share of the phase 2 loop keeps C1's bottom plate within 0.13 V of ground at Vin 3.3 V; W 6 let it reach 0.51 V below at fast_hot (drivers bench fwd_s5_v)
XS6 c1t g6 c2b vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* W 2: about 3.3 kohm um at Vgs 2 V and Vsb 0.75 V slow_cold, so 1.7 kohm (nfet_g5v0d10v5 table, L 0.5); halved with S7 to pay for the gate wire loads, tau2_ns 25.6 slow_cold
XS7 vout g7 c2t w7 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
* W 8: 25.4 kohm um at Vsg 1.5 V slow_cold, so 3.2 kohm (pfet_g5v0d10v5 table, L 0.5); W 16 cost 0.16 pJ a cycle in gate charge at 3.3 V for a phase 2 time constant far inside 40 ns

* body selectors for the wells that see a node above vout
XB2a w2 vout c1b w2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: 22 kohm at Vsg 1.5 V typical, enough for a well (pfet_g5v0d10v5 table, L 0.5)
XB2b w2 c1b vout w2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XB2a
XB4a w4 vout c2b w4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XB2a
XB4b w4 c2b vout w4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XB2a
XB4c w4 g7 vout w4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XB2a. In phase 2 C2's bottom plate is only 0.75 V under vout, too little for XB4a at slow_cold, so g7 (low in phase 2 alone) ties the well to vout; without it S4's source junction was 0.40 V forward biased (drivers bench fwd_s4_v, slow_cold)
XB7a w7 vout c2t w7 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XB2a
XB7b w7 c2t vout w7 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XB2a

* flying and output capacitors
XC1 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
* 70.6 um square at 2 fF/um2: 10.0 pF
XC2 c2t c2b sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
* 70.6 um square at 2 fF/um2: 10.0 pF
XCout vout vss sky130_fd_pr__cap_mim_m3_1 w=632.4 l=632.4
* 632.4 um square at 2 fF/um2: 800 pF

* bottom plate wire load estimate, 2% of C1 and C2
Cw1 c1b vss 0.2p
Cw2 c2b vss 0.2p

* detector bias, always on
XDref pref vss vss vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=10 ad=1.25 as=1.25 pd=6 ps=6
* W 2.5 L 10: zero-Vgs 1.34 nA/um typical, 20 pA/um slow_cold at L 4, about 0.4 of that at L 10 (nfet_05v0_nvt table); bench idet_na 4.9 typical
XDpref pref pref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 4: mirror input, VTH 1.05 V typical, deep subthreshold at 1 nA (pfet_g5v0d10v5 table, L 4)

* bias boost while not ready
XDrefb pboost vss vss vss sky130_fd_pr__nfet_05v0_nvt w=22 l=2 ad=11 as=11 pd=45 ps=45
* W 22 L 2: zero-Vgs 3.13 nA/um typical, 46 pA/um slow_cold, so 69 nA and 1 nA while not ready (nfet_05v0_nvt table, L 2)
XDrefs pref nready pboost vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: switch only

* rise sense, vout above the ready level
XDpa na pref pa vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 4: 1:1 copy of the bias, matched to XDpref
XDsa pa ready_hv vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: switch only
XDca vin na sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* 3 um square, 18 fF: holds na at vin while vin ramps up
XDn1 na vout xa vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=8 as=8 pd=33 ps=33
* W 16 L 1: VTH 0.77 V typical (nfet_g5v0d10v5 table, L 1); kept narrow, since its drain capacitance on na outweighs XDca at slow_cold
XDn2 xa xa sa vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
* W 40 L 1: diode under XDn1, wider to keep the level under the clamp; bench ready_rise_v 1.327 typical, 1.327 slow_cold, 1.317 fast_hot
XDsn sa nready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* W 2: 12 kohm um at Vgs 1.5 V typical, a few mV at 69 nA (nfet_g5v0d10v5 table, L 0.5)
XDna na rdn vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size: holds oka low while ready, so a brown-out never leaves a stale set

* fall sense, vout below the brown-out level
XDfref pfall vss vss vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=10 ad=1.25 as=1.25 pd=6 ps=6
* W 2.5 L 10: as XDref; its own bias, so that the boost cannot move the fall level at the set (nfet_05v0_nvt table)
XDpfref pfall pfall vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 4: as XDpref
XDpf nf pfall vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 4: 1:1 copy of the fall bias
XDf1 nf vout xf vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
* W 2 L 1: VTH 0.77 V typical (nfet_g5v0d10v5 table, L 1); bench ready_fall_v 1.195 typical, 1.169 slow_cold, 1.156 fast_hot. At L 1 more of the trip is overdrive, which rises with temperature against the falling threshold; W 1 L 0.6 gave 1.150, 1.169 and 1.069
XDf2 xf xf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
* W 2 L 1: diode under XDf1

* input headroom sense against two thirds of vin
XT1 t1 t1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* W 4 L 2: 0.45 to 0.55 V each, deep subthreshold, 0.46 pA at 2.7 V slow_cold and 0.49 nA at 3.3 V fast_hot (DC sweep); own well for an equal split
XT2 tap tap t1 t1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* as XT1
XT3 t3 t3 tap tap sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* as XT1
XT4 t4 t4 t3 t3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* as XT1
XT5 t5 t5 t4 t4 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* as XT1
XT6 vss vss t5 t5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* as XT1
XDct vin tap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 10 um square, 200 fF: with XDcb a 2:1 divider that holds the tap at two thirds of vin through ramps, which the picoampere string cannot follow
XDcb tap vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* 7.07 um square, 100 fF: lower half of the divider, which also takes most of the charge that the vout ramp couples through XDnb's gate
XDpb nb nb pb vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 4: mirror input
XDsb pb ready_hv vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: switch only
XDnb nb tap vout vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 4: small, so that XDpb stays well inside vin - vout at the trip and XDnb sets the current, and its gate couples little of the vout ramp onto the tap. At W 22 L 2 it sat in triode and the trip followed vin - vout. Bench ready_vin_margin_1v45_v 0.044 typical, 0.135 slow_cold, 0.044 fast_hot
XDpbm nbo nb pb vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 m=4 mult=4
* four W 1 L 4 units: trips when XDnb carries a quarter of the reference, which takes about 0.09 V off the late trip of the two-thirds tap; one W 4 device did not scale in a DC sweep
XDbr nbo vss bs vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 4: zero-Vgs reference, 1.34 nA typical, 20 pA slow_cold (nfet_05v0_nvt table, L 4), equal to XDnb
XDbs bs nready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: switch only
XDbz nbo rdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size: holds nbo low while ready, else it floats and the buffer draws 1 uA

* Return the headroom sense current to ground. XDnb's source is vout, so its
* current would otherwise lift an unloaded output above the clamp (2.1 V at
* fast_hot) and keep the headroom condition from ever being met.
XDpc nc nb pb vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 4: copy of XDpb, carries the XDnb current
XDnc nc nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
* W 2 L 4: mirror input
XDnk vout nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 ad=1.5 as=1.5 pd=7 ps=7
* W 3 L 4: sinks 1.5 times the XDnb current, so the sense draws net current from vout instead of feeding it

* sense buffers
XDia_p oka na vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.8 ps=1.8
* W 0.42 L 4: 73 kohm um at Vsg 2.7 V typical, slow and low crowbar (pfet_g5v0d10v5 table, L 4)
XDia_n oka na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.8 ps=1.8
* W 0.42 L 4: as XDia_p
XDib_p nbn nbo vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.8 ps=1.8
* W 0.42 L 4: as XDia_p
XDib_n nbn nbo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.8 ps=1.8
* W 0.42 L 4: as XDia_p
XDjb_p okb nbn vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDjb_n okb nbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDif_p okf nf vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.8 ps=1.8
* W 0.42 L 4: as XDia_p
XDif_n okf nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.8 ps=1.8
* W 0.42 L 4: as XDia_p

* set and hold latch, nready = not((oka and okb) or (ready_hv and okf))
XDl_p1 lp oka vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDl_p2 lp okb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDl_p3 nready ready_hv lp vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDl_p4 nready okf lp vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDl_n1 nready oka lna vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDl_n2 lna okb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDl_n3 nready ready_hv lnf vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDl_n4 lnf okf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDcl vin nready sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* 3 um square, 18 fF: holds nready at vin while vin ramps up
XDr_p ready_hv nready vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: 8.5 kohm at Vsg 2.7 V typical, drives the shifter force devices and the start-up path (pfet_g5v0d10v5 table, L 0.5)
XDr_n ready_hv nready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XDr_p

* Release the set inputs (XDna, XDbz) only once ready_hv is past the latch
* midpoint. Driven from nready they released it first, and the latch could settle
* half way (ready_rise_us 32.7 against 12.1 slow_cold).
XDd1_p rdn ready_hv vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* W 2 against XDd1_n: trips at 1.24 V slow_cold, 1.35 V typical at vin 2.4 V, above the latch midpoint of 1.05 V (DC sweep)
XDd1_n rdn ready_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.8 ps=1.8
* W 0.42 L 2: weak pull-down, raises the trip point
XDd2_p rdd rdn vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDd2_n rdd rdn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size

* copy of ready in the vout domain
XDo_p ready nready vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: gate swings to vin, so a 5 V device, off with its gate above vout
XDo_n ready nready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size

* Start-up path. The follower stops the output near the clamp while not ready,
* otherwise the output would follow vin and the headroom sense could never pass.
XUp m ready_hv vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 1: VTH 1.02 V typical (pfet_g5v0d10v5 table, L 1); bench istart_ua 54.9 typical, 43.0 slow_cold, 68.2 fast_hot
XUf m vg vout vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=15 as=15 pd=61 ps=61
* W 30 L 0.5: bench istart_ua 43.0 slow_cold. Its gate capacitance carries the output ramp onto vg, and at W 100 the clamp let vout reach 1.58 V (100 us ramp to 3.3 V, slow_cold)
XUl vg vg vout vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.8 ps=1.8
* W 0.42 L 20: at the nA bias it holds vg just above what XUf needs at 45 uA slow_cold, so the clamp has little swing to pull down
XUn ub vss us vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2 ad=50 as=50 pd=201 ps=201
* W 100 L 2: zero-Vgs 3.13 nA/um typical, 46 pA/um slow_cold (nfet_05v0_nvt table, L 2); with XUnb, 490 nA typical, 6.7 nA slow_cold, 4.7 uA fast_hot while not ready
XUnb ub vss us vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2 ad=50 as=50 pd=201 ps=201
* as XUn, the widest bin of the device
XUs us nready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* W 2: switch only
XUpd ub ub vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
* W 2 L 1: mirror input
XUpm vg ub vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
* W 2 L 1: 1:1 into the clamp stack

* clamp sense, a faster copy of the level sense that sets the follower gate
XUc1 vg vout r2 vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=40 as=40 pd=161 ps=161
* W 80 L 1: VTH 0.77 V typical (nfet_g5v0d10v5 table, L 1); clamp 1.44 V typical, 1.39 V slow_cold, 1.44 V fast_hot unloaded, 60 mV or more above ready_rise_v (slow_ramp bench)
XUc2 r2 r2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=40 as=40 pd=161 ps=161
* W 80 L 1: diode under XUc1

* Wire loads
* Each net carries 1 fF of local route plus 0.2 fF for every transistor terminal
* past the second, and a net that leaves the block carries 0.1 fF/um of planned
* route in place of the 1 fF (ready_hv 100 um to the drivers, ready 200 um to the
* sequencer). The drivers carry the loads of g1 to g7.
Cw_bs bs vss 1.0f
Cw_lna lna vss 1.0f
Cw_lnf lnf vss 1.0f
Cw_lp lp vss 1.4f
Cw_m m vss 1.0f
Cw_na na vss 1.6f
Cw_nb nb vss 2.2f
Cw_nbn nbn vss 1.4f
Cw_nbo nbo vss 2.2f
Cw_nc nc vss 1.4f
Cw_nf nf vss 1.4f
Cw_nready nready vss 3.0f
Cw_oka oka vss 1.4f
Cw_okb okb vss 1.4f
Cw_okf okf vss 1.4f
Cw_pa pa vss 1.0f
Cw_pb pb vss 2.0f
Cw_pboost pboost vss 1.0f
Cw_pfall pfall vss 1.4f
Cw_pref pref vss 1.6f
Cw_r2 r2 vss 1.2f
Cw_rdd rdd vss 1.2f
Cw_rdn rdn vss 1.6f
Cw_sa sa vss 1.0f
Cw_t1 t1 vss 1.2f
Cw_t3 t3 vss 1.2f
Cw_t4 t4 vss 1.2f
Cw_t5 t5 vss 1.2f
Cw_tap tap vss 1.8f
Cw_ub ub vss 1.6f
Cw_us us vss 1.2f
Cw_vg vg vss 1.6f
Cw_w2 w2 vss 1.0f
Cw_w4 w4 vss 1.2f
Cw_w7 w7 vss 1.0f
Cw_xa xa vss 1.2f
Cw_xf xf vss 1.2f
Cw_ready ready vss 20.0f
Cw_ready_hv ready_hv vss 12.2f

.ends power_stage

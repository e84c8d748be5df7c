* ilmcap power stage

.subckt power_stage vin vout vss g1 g2 g3 g4 g5 g6 g7 ready_hv ready

* phase 1 switches
XS1 c1t g1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
* W 6: 7.5 kohm um at Vsg 2.7 V slow_cold, so 1.25 kohm; bench 1.26 kohm typical, 1.21 kohm slow_cold (pfet_g5v0d10v5 table, L 0.5)
XS2 c1b g2 vout w2 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
* W 16: 25.4 kohm um at Vsg 1.5 V slow_cold, so 1.59 kohm; bench 1.38 kohm typical, 1.65 kohm slow_cold (pfet_g5v0d10v5 table, L 0.5)
XS3 c2t g3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
* W 6: as S1
XS4 c2b g4 vout w4 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
* W 16: as S2

* phase 2 switches
XS5 c1b g5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
* W 6: 4.9 kohm um at Vgs 1.5 V slow_cold, so 0.82 kohm; bench 0.90 kohm typical, 0.82 kohm slow_cold (nfet_g5v0d10v5 table, L 0.5)
XS6 c1t g6 c2b vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* W 4: about 3.3 kohm um at Vgs 2 V and Vsb 0.75 V slow_cold, so 0.83 kohm; bench 0.81 kohm typical, 0.83 kohm slow_cold (nfet_g5v0d10v5 table, L 0.5)
XS7 vout g7 c2t w7 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
* W 16: 25.4 kohm um at Vsg 1.5 V slow_cold; bench 1.35 kohm typical, 1.57 kohm slow_cold (pfet_g5v0d10v5 table, L 0.5)

* body selectors for the wells that see a node above vout
XB2a w2 vout c1b w2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: 22 kohm at Vsg 1.5 V typical, enough for a well (pfet_g5v0d10v5 table, L 0.5)
XB2b w2 c1b vout w2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XB2a
XB4a w4 vout c2b w4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XB2a
XB4b w4 c2b vout w4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XB2a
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
* W 16 L 1: VTH 0.77 V typical (nfet_g5v0d10v5 table, L 1); bench ready_rise_v 1.397 typical, 1.382 slow_cold, 1.400 fast_hot
XDn2 xa xa sa vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=8 as=8 pd=33 ps=33
* W 16 L 1: diode under XDn1, doubles the level
XDsn sa nready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* W 2: 12 kohm um at Vgs 1.5 V typical, a few mV at 69 nA (nfet_g5v0d10v5 table, L 0.5)
XDna na nready vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size: holds oka low while ready, so a brown-out never leaves a stale set

* fall sense, vout below the brown-out level
XDfref pfall vss vss vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=10 ad=1.25 as=1.25 pd=6 ps=6
* W 2.5 L 10: as XDref; its own bias, so that the boost cannot move the fall level at the set (nfet_05v0_nvt table)
XDpfref pfall pfall vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 4: as XDpref
XDpf nf pfall vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 4: 1:1 copy of the fall bias
XDf1 nf vout xf vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.6: VTH 0.71 V typical (nfet_g5v0d10v5 table, L 0.5); bench ready_fall_v 1.150 typical, 1.176 slow_cold, 1.074 fast_hot
XDf2 xf xf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.6 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.6: diode under XDf1

* input headroom sense against three quarters of vin
XT1 tap tap vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.8 ps=1.8
* W 0.42 L 20: 0.75 V each, under the 1.05 V threshold, pA (pfet_g5v0d10v5 table, L 4); own well for an equal split
XT2 t2 t2 tap tap sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.8 ps=1.8
* as XT1
XT3 t3 t3 t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.8 ps=1.8
* as XT1
XT4 vss vss t3 t3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.8 ps=1.8
* as XT1
XDpb nb nb pb vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 4: mirror input
XDsb pb ready_hv vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: switch only
XDnb nb tap vout vss sky130_fd_pr__nfet_05v0_nvt w=22 l=2 ad=11 as=11 pd=45 ps=45
* W 22 L 2: VTH 0.12 V typical (nfet_05v0_nvt table, L 2); with body effect, bench ready_vin_margin_1v45_v 0.004 typical, 0.080 slow_cold, 0.153 fast_hot
XDpbm nbo nb pb vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 4: as XDpb
XDbr nbo vss bs vss sky130_fd_pr__nfet_05v0_nvt w=22 l=2 ad=11 as=11 pd=45 ps=45
* W 22 L 2: zero-Vgs reference, 69 nA typical, 1 nA slow_cold (nfet_05v0_nvt table, L 2), equal to XDnb
XDbs bs nready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: switch only
XDbz nbo ready_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size: holds nbo low while ready, else it floats and the buffer draws 1 uA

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

* copy of ready in the vout domain
XDo_p ready nready vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: gate swings to vin, so a 5 V device, off with its gate above vout
XDo_n ready nready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size

* Start-up path. The follower stops the output near the clamp while not ready,
* otherwise the output would follow vin and the headroom sense could never pass.
XUp m ready_hv vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 1: VTH 1.02 V typical (pfet_g5v0d10v5 table, L 1); bench istart_ua 58.7 typical, 44.6 slow_cold, 74.5 fast_hot
XUf m vg vout vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=50 as=50 pd=201 ps=201
* W 100 L 0.5: VTH 0.71 V typical, keeps its gate below vin at 45 uA, slow_cold, 2.7 V (nfet_g5v0d10v5 table, L 0.5)
XUn ub vss us vss sky130_fd_pr__nfet_05v0_nvt w=100 l=2 ad=50 as=50 pd=201 ps=201
* W 100 L 2: zero-Vgs 3.13 nA/um typical, 46 pA/um slow_cold, so 313 nA and 4.6 nA (nfet_05v0_nvt table, L 2)
XUs us nready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* W 2: switch only
XUpd ub ub vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
* W 2 L 1: mirror input
XUpm vg ub vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
* W 2 L 1: 1:1 into the clamp stack

* clamp sense, a faster copy of the level sense that sets the follower gate
XUc1 vg vout r2 vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=1 ad=14 as=14 pd=57 ps=57
* W 28 L 1: VTH 0.77 V typical (nfet_g5v0d10v5 table, L 1); clamp about 1.50 V typical, 1.42 V slow_cold, 1.51 V fast_hot at 10 uA
XUc2 r2 r2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=1 ad=14 as=14 pd=57 ps=57
* W 28 L 1: diode under XUc1

.ends power_stage

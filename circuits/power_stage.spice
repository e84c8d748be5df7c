* ilmcap power stage

.subckt power_stage vin vout vss g1 g2 g3 g4 g5 g6 g7 ready_hv ready

* phase 1 switches
XS1 c1t g1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
* W 6: Ron 1.2 kohm at slow_cold, Vsg 2.7 V (pfet_g5v0d10v5 table, L 0.5)
XS2 c1b g2 vout w2 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
* W 16: Ron 1.8 kohm at slow_cold, Vsg 1.46 V, gate 0 to vout (pfet_g5v0d10v5 table, L 0.5)
XS3 c2t g3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
* W 6: as S1
XS4 c2b g4 vout w4 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
* W 16: as S2

* phase 2 switches
XS5 c1b g5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
* W 6: Ron 0.9 kohm at slow_cold, Vgs 1.46 V, gate 0 to vout (nfet_g5v0d10v5 table, L 0.5)
XS6 c1t g6 c2b vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* W 4: Ron 0.85 kohm at slow_cold, Vgs 2 V at a 0.73 V source (nfet_g5v0d10v5 table, L 0.5)
XS7 vout g7 c2t w7 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
* W 16: Ron 1.8 kohm at slow_cold, Vsg 1.46 V (pfet_g5v0d10v5 table, L 0.5)

* body selectors for the wells that see a node above vout
XB2a w2 vout c1b w2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: charges only the S2 well
XB2b w2 c1b vout w2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XB2a
XB4a w4 vout c2b w4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: charges only the S4 well
XB4b w4 c2b vout w4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XB4a
XB7a w7 vout c2t w7 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: charges only the S7 well
XB7b w7 c2t vout w7 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XB7a

* flying and output capacitors
XC1 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
* 70.6 um square: 10.0 pF
XC2 c2t c2b sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
* 70.6 um square: 10.0 pF
XCout vout vss sky130_fd_pr__cap_mim_m3_1 w=632.4 l=632.4
* 632.4 um square: 800 pF

* bottom plate wire load estimate, 2% of C1 and C2
Cw1 c1b vss 0.2p
Cw2 c2b vss 0.2p

* detector bias
XDref pref vss vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 10: zero-Vgs current 0.4 nA typical, 7 pA slow_cold (nfet_05v0_nvt table)
XDpref pref pref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 4: mirror input, subthreshold at 0.4 nA

* output level sense
XDpa na pref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 4: copy of the bias into the sense node
XDca vin na sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 5 um square, 60 fF
XDn1 na vout xa vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=14 ad=1 as=1 pd=5 ps=5
* W 2 L 14: static rising threshold 1.39 V typical, 1.33 V slow_cold, 1.43 V fast_hot
XDn2 xa xa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=14 ad=1 as=1 pd=5 ps=5
* W 2 L 14: diode under the sense device, doubles the threshold

* hysteresis while ready
XDn1h na vout yh vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
* W 5 L 1: 35x the sense device, lowers the threshold to 1.15 V
XDhen yh ready_hv xa vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: switch only

* input headroom sense
XDpb nb vout vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2
* W 0.5 L 20: conducts the bias once vin exceeds vout by 0.85 V (0.83 to 0.88 V over corners)
XDnb nb vss vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=10 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 10: zero-Vgs sink, equal to the bias

* sense buffers
XDia_p oka na vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.8 ps=1.8
* L 4: limits crowbar current while na slews
XDia_n oka na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.8 ps=1.8
* L 4: as XDia_p
XDib_p nbn nb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.8 ps=1.8
* L 4: limits crowbar current while nb slews
XDib_n nbn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.8 ps=1.8
* L 4: as XDib_p
XDjb_p okb nbn vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDjb_n okb nbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size

* set and hold latch, nready = not(oka and (okb or ready_hv))
XDl_p1 nready oka vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDl_p2 lp okb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDl_p3 nready ready_hv lp vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDl_n1 nready oka ln vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDl_n2 ln okb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDl_n3 ln ready_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size
XDr_p ready_hv nready vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: drives the shifter force devices and the start-up path
XDr_n ready_hv nready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XDr_p

* copy of ready in the vout domain
XDo_p ready nready vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: gate swings to vin, so a 5 V device; off with its gate above vout
XDo_n ready nready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
* minimum size

* Start-up path. The follower stops the output near the clamp while not ready,
* otherwise the output would follow vin and the headroom sense could never pass.
XUp m ready_hv vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
* W 4 L 1: current limit, 180 uA at vout 1.2 V, slow_cold, vin 2.7 V
XUf m vg vout vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=50 as=50 pd=201 ps=201
* W 100 L 0.5: wide, so that its gate stays below vin at slow_cold, vin 2.7 V, 20 uA
XUn ub vss us vss sky130_fd_pr__nfet_05v0_nvt w=100 l=5 ad=50 as=50 pd=201 ps=201
* W 100 L 5: 200x the detector bias at a long length that tracks it, only while not ready
XUs us nready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* W 2: enable switch
XUpd ub ub vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
* W 2 L 1: mirror input
XUpm vg ub vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
* W 2 L 1: mirror output into the clamp stack

* clamp sense, a faster copy of the level sense that sets the follower gate
XUc1 vg vout r2 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=5 ad=24 as=24 pd=97 ps=97
* W 48 L 5: holds the output near 1.53 V typical while not ready
XUc2 r2 r2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=5 ad=24 as=24 pd=97 ps=97
* W 48 L 5: as XUc1

.ends power_stage

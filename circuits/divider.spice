* ilmcap divider

.subckt divider vout vss trim3 trim2 trim1 trim0 fb

* String above the trim taps
* Every segment above a ratio of about 0.5 sits on an n-well tied to vout, the rest on the substrate. Its poly capacitance then splits roughly in the ratio of the string, so a vout step moves the string nearly as it moves fb.
Xupper0 vout upper1 vout sky130_fd_pr__res_xhigh_po_0p35 l=940.16
* L 940: 6.934 Mohm, a quarter of the string above code 0, 0.3% short for the poly's substrate-voltage term
Xupper1 upper1 upper2 vout sky130_fd_pr__res_xhigh_po_0p35 l=940.16
* L 940: 6.934 Mohm, a quarter of the string above code 0, 0.3% short for the poly's substrate-voltage term
Xupper2 upper2 upper3 vout sky130_fd_pr__res_xhigh_po_0p35 l=940.16
* L 940: 6.934 Mohm, a quarter of the string above code 0, 0.3% short for the poly's substrate-voltage term
Xupper3 upper3 tap0 vout sky130_fd_pr__res_xhigh_po_0p35 l=940.16
* L 940: 6.934 Mohm, a quarter of the string above code 0, 0.3% short for the poly's substrate-voltage term

* Trim segments
* Equal segments give equal ratio steps, which the binary trim capacitors can follow exactly. The output step grows from 8.2 to 9.9 mV across the range.
Xtrim0 tap0 tap1 vout sky130_fd_pr__res_xhigh_po_0p35 l=36.94
* L 36.9: 272.2 kohm, ratio 0.62904 to 0.62541
Xtrim1 tap1 tap2 vout sky130_fd_pr__res_xhigh_po_0p35 l=36.94
* L 36.9: 272.3 kohm, ratio 0.62541 to 0.62178
Xtrim2 tap2 tap3 vout sky130_fd_pr__res_xhigh_po_0p35 l=36.94
* L 36.9: 272.3 kohm, ratio 0.62178 to 0.61815
Xtrim3 tap3 tap4 vout sky130_fd_pr__res_xhigh_po_0p35 l=36.94
* L 36.9: 272.3 kohm, ratio 0.61815 to 0.61452
Xtrim4 tap4 tap5 vout sky130_fd_pr__res_xhigh_po_0p35 l=36.94
* L 36.9: 272.3 kohm, ratio 0.61452 to 0.61089
Xtrim5 tap5 tap6 vout sky130_fd_pr__res_xhigh_po_0p35 l=36.94
* L 36.9: 272.2 kohm, ratio 0.61089 to 0.60726
Xtrim6 tap6 tap7 vout sky130_fd_pr__res_xhigh_po_0p35 l=36.94
* L 36.9: 272.3 kohm, ratio 0.60726 to 0.60363
Xtrim7 tap7 tap8 vout sky130_fd_pr__res_xhigh_po_0p35 l=36.94
* L 36.9: 272.3 kohm, ratio 0.60363 to 0.60000
Xtrim8 tap8 tap9 vout sky130_fd_pr__res_xhigh_po_0p35 l=36.94
* L 36.9: 272.3 kohm, ratio 0.60000 to 0.59637
Xtrim9 tap9 tap10 vout sky130_fd_pr__res_xhigh_po_0p35 l=36.94
* L 36.9: 272.3 kohm, ratio 0.59637 to 0.59274
Xtrim10 tap10 tap11 vout sky130_fd_pr__res_xhigh_po_0p35 l=36.94
* L 36.9: 272.2 kohm, ratio 0.59274 to 0.58911
Xtrim11 tap11 tap12 vout sky130_fd_pr__res_xhigh_po_0p35 l=36.94
* L 36.9: 272.3 kohm, ratio 0.58911 to 0.58548
Xtrim12 tap12 tap13 vout sky130_fd_pr__res_xhigh_po_0p35 l=36.94
* L 36.9: 272.3 kohm, ratio 0.58548 to 0.58185
Xtrim13 tap13 tap14 vout sky130_fd_pr__res_xhigh_po_0p35 l=36.94
* L 36.9: 272.3 kohm, ratio 0.58185 to 0.57822
Xtrim14 tap14 tap15 vout sky130_fd_pr__res_xhigh_po_0p35 l=36.94
* L 36.9: 272.3 kohm, ratio 0.57822 to 0.57459

* String below the trim taps
Xlower0 tap15 lower1 vout sky130_fd_pr__res_xhigh_po_0p35 l=973.79
* L 974: 7.182 Mohm, a sixth of the 43.09 Mohm below code 15 at 7.38 kohm/um
Xlower1 lower1 lower2 vss sky130_fd_pr__res_xhigh_po_0p35 l=973.79
* L 974: 7.182 Mohm, a sixth of the 43.09 Mohm below code 15 at 7.38 kohm/um
Xlower2 lower2 lower3 vss sky130_fd_pr__res_xhigh_po_0p35 l=973.79
* L 974: 7.182 Mohm, a sixth of the 43.09 Mohm below code 15 at 7.38 kohm/um
Xlower3 lower3 lower4 vss sky130_fd_pr__res_xhigh_po_0p35 l=973.79
* L 974: 7.182 Mohm, a sixth of the 43.09 Mohm below code 15 at 7.38 kohm/um
Xlower4 lower4 lower5 vss sky130_fd_pr__res_xhigh_po_0p35 l=973.79
* L 974: 7.182 Mohm, a sixth of the 43.09 Mohm below code 15 at 7.38 kohm/um
Xlower5 lower5 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=973.79
* L 974: 7.182 Mohm, a sixth of the 43.09 Mohm below code 15 at 7.38 kohm/um

* Trim bit buffers
* trimN drives the 0 side of each mux level and the far plates of the trim capacitors. trimP is the buffered bit.
Xinvn0 trimn0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1: static, so long devices cut the leakage at fast_hot
Xinvp0 trimn0 trim0 vout vout sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hvt L 1: holds the far plates at vout with little leakage
Xbufn0 trimp0 trimn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1: static, low leakage
Xbufp0 trimp0 trimn0 vout vout sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hvt L 1: static, low leakage

Xinvn1 trimn1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1: static, so long devices cut the leakage at fast_hot
Xinvp1 trimn1 trim1 vout vout sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hvt L 1: holds the far plates at vout with little leakage
Xbufn1 trimp1 trimn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1: static, low leakage
Xbufp1 trimp1 trimn1 vout vout sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hvt L 1: static, low leakage

Xinvn2 trimn2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1: static, so long devices cut the leakage at fast_hot
Xinvp2 trimn2 trim2 vout vout sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hvt L 1: holds the far plates at vout with little leakage
Xbufn2 trimp2 trimn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1: static, low leakage
Xbufp2 trimp2 trimn2 vout vout sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hvt L 1: static, low leakage

Xinvn3 trimn3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1: static, so long devices cut the leakage at fast_hot, still switches 116 fF of trim capacitance in 10 ns
Xinvp3 trimn3 trim3 vout vout sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hvt L 1: holds the far plates at vout with little leakage
Xbufn3 trimp3 trimn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1: static, low leakage
Xbufp3 trimp3 trimn3 vout vout sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hvt L 1: static, low leakage

* Tap mux, a binary tree of native switches
* A 1.8 V gate at vout leaves 0.56 V of drive on a 0.9 V tap at slow_cold, so every switch is a native device, which is still fully on there and off with its gate at ground.
* Level 0, trim0
Xmux0_0 mux1_0 trimn0 tap0 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux0_1 mux1_0 trimp0 tap1 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux0_2 mux1_1 trimn0 tap2 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux0_3 mux1_1 trimp0 tap3 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux0_4 mux1_2 trimn0 tap4 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux0_5 mux1_2 trimp0 tap5 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux0_6 mux1_3 trimn0 tap6 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux0_7 mux1_3 trimp0 tap7 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux0_8 mux1_4 trimn0 tap8 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux0_9 mux1_4 trimp0 tap9 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux0_10 mux1_5 trimn0 tap10 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux0_11 mux1_5 trimp0 tap11 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux0_12 mux1_6 trimn0 tap12 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux0_13 mux1_6 trimp0 tap13 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux0_14 mux1_7 trimn0 tap14 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux0_15 mux1_7 trimp0 tap15 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)

* Level 1, trim1
Xmux1_0 mux2_0 trimn1 mux1_0 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux1_1 mux2_0 trimp1 mux1_1 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux1_2 mux2_1 trimn1 mux1_2 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux1_3 mux2_1 trimp1 mux1_3 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux1_4 mux2_2 trimn1 mux1_4 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux1_5 mux2_2 trimp1 mux1_5 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux1_6 mux2_3 trimn1 mux1_6 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux1_7 mux2_3 trimp1 mux1_7 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)

* Level 2, trim2
Xmux2_0 mux3_0 trimn2 mux2_0 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux2_1 mux3_0 trimp2 mux2_1 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux2_2 mux3_1 trimn2 mux2_2 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux2_3 mux3_1 trimp2 mux2_3 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)

* Level 3, trim3
Xmux3_0 fb trimn3 mux3_0 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)
Xmux3_1 fb trimp3 mux3_1 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3
* W 1 L 0.9: 20 kohm at slow_cold with its gate at 1.46 V and a 0.9 V tap, above 9 Gohm with its gate at ground (nfet_05v0_nvt sweep)

* Ratio capacitors, all of one unit cell
* The far plate of each trim capacitor sits at vout for a 0 bit and at ground for a 1 bit, so the capacitive ratio follows the tap and a vout step reaches fb at once for every code.
* Every capacitor is a copy of one square cell, since the MIM edge term moves between corners and would skew a ratio of unequal shapes by several percent.
Xcaptop0 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 1 of 158 to vout, ratio 0.5743 at code 15
Xcaptop1 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 2 of 158 to vout, ratio 0.5743 at code 15
Xcaptop2 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 3 of 158 to vout, ratio 0.5743 at code 15
Xcaptop3 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 4 of 158 to vout, ratio 0.5743 at code 15
Xcaptop4 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 5 of 158 to vout, ratio 0.5743 at code 15
Xcaptop5 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 6 of 158 to vout, ratio 0.5743 at code 15
Xcaptop6 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 7 of 158 to vout, ratio 0.5743 at code 15
Xcaptop7 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 8 of 158 to vout, ratio 0.5743 at code 15
Xcaptop8 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 9 of 158 to vout, ratio 0.5743 at code 15
Xcaptop9 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 10 of 158 to vout, ratio 0.5743 at code 15
Xcaptop10 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 11 of 158 to vout, ratio 0.5743 at code 15
Xcaptop11 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 12 of 158 to vout, ratio 0.5743 at code 15
Xcaptop12 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 13 of 158 to vout, ratio 0.5743 at code 15
Xcaptop13 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 14 of 158 to vout, ratio 0.5743 at code 15
Xcaptop14 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 15 of 158 to vout, ratio 0.5743 at code 15
Xcaptop15 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 16 of 158 to vout, ratio 0.5743 at code 15
Xcaptop16 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 17 of 158 to vout, ratio 0.5743 at code 15
Xcaptop17 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 18 of 158 to vout, ratio 0.5743 at code 15
Xcaptop18 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 19 of 158 to vout, ratio 0.5743 at code 15
Xcaptop19 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 20 of 158 to vout, ratio 0.5743 at code 15
Xcaptop20 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 21 of 158 to vout, ratio 0.5743 at code 15
Xcaptop21 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 22 of 158 to vout, ratio 0.5743 at code 15
Xcaptop22 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 23 of 158 to vout, ratio 0.5743 at code 15
Xcaptop23 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 24 of 158 to vout, ratio 0.5743 at code 15
Xcaptop24 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 25 of 158 to vout, ratio 0.5743 at code 15
Xcaptop25 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 26 of 158 to vout, ratio 0.5743 at code 15
Xcaptop26 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 27 of 158 to vout, ratio 0.5743 at code 15
Xcaptop27 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 28 of 158 to vout, ratio 0.5743 at code 15
Xcaptop28 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 29 of 158 to vout, ratio 0.5743 at code 15
Xcaptop29 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 30 of 158 to vout, ratio 0.5743 at code 15
Xcaptop30 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 31 of 158 to vout, ratio 0.5743 at code 15
Xcaptop31 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 32 of 158 to vout, ratio 0.5743 at code 15
Xcaptop32 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 33 of 158 to vout, ratio 0.5743 at code 15
Xcaptop33 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 34 of 158 to vout, ratio 0.5743 at code 15
Xcaptop34 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 35 of 158 to vout, ratio 0.5743 at code 15
Xcaptop35 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 36 of 158 to vout, ratio 0.5743 at code 15
Xcaptop36 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 37 of 158 to vout, ratio 0.5743 at code 15
Xcaptop37 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 38 of 158 to vout, ratio 0.5743 at code 15
Xcaptop38 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 39 of 158 to vout, ratio 0.5743 at code 15
Xcaptop39 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 40 of 158 to vout, ratio 0.5743 at code 15
Xcaptop40 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 41 of 158 to vout, ratio 0.5743 at code 15
Xcaptop41 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 42 of 158 to vout, ratio 0.5743 at code 15
Xcaptop42 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 43 of 158 to vout, ratio 0.5743 at code 15
Xcaptop43 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 44 of 158 to vout, ratio 0.5743 at code 15
Xcaptop44 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 45 of 158 to vout, ratio 0.5743 at code 15
Xcaptop45 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 46 of 158 to vout, ratio 0.5743 at code 15
Xcaptop46 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 47 of 158 to vout, ratio 0.5743 at code 15
Xcaptop47 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 48 of 158 to vout, ratio 0.5743 at code 15
Xcaptop48 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 49 of 158 to vout, ratio 0.5743 at code 15
Xcaptop49 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 50 of 158 to vout, ratio 0.5743 at code 15
Xcaptop50 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 51 of 158 to vout, ratio 0.5743 at code 15
Xcaptop51 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 52 of 158 to vout, ratio 0.5743 at code 15
Xcaptop52 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 53 of 158 to vout, ratio 0.5743 at code 15
Xcaptop53 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 54 of 158 to vout, ratio 0.5743 at code 15
Xcaptop54 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 55 of 158 to vout, ratio 0.5743 at code 15
Xcaptop55 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 56 of 158 to vout, ratio 0.5743 at code 15
Xcaptop56 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 57 of 158 to vout, ratio 0.5743 at code 15
Xcaptop57 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 58 of 158 to vout, ratio 0.5743 at code 15
Xcaptop58 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 59 of 158 to vout, ratio 0.5743 at code 15
Xcaptop59 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 60 of 158 to vout, ratio 0.5743 at code 15
Xcaptop60 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 61 of 158 to vout, ratio 0.5743 at code 15
Xcaptop61 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 62 of 158 to vout, ratio 0.5743 at code 15
Xcaptop62 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 63 of 158 to vout, ratio 0.5743 at code 15
Xcaptop63 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 64 of 158 to vout, ratio 0.5743 at code 15
Xcaptop64 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 65 of 158 to vout, ratio 0.5743 at code 15
Xcaptop65 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 66 of 158 to vout, ratio 0.5743 at code 15
Xcaptop66 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 67 of 158 to vout, ratio 0.5743 at code 15
Xcaptop67 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 68 of 158 to vout, ratio 0.5743 at code 15
Xcaptop68 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 69 of 158 to vout, ratio 0.5743 at code 15
Xcaptop69 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 70 of 158 to vout, ratio 0.5743 at code 15
Xcaptop70 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 71 of 158 to vout, ratio 0.5743 at code 15
Xcaptop71 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 72 of 158 to vout, ratio 0.5743 at code 15
Xcaptop72 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 73 of 158 to vout, ratio 0.5743 at code 15
Xcaptop73 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 74 of 158 to vout, ratio 0.5743 at code 15
Xcaptop74 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 75 of 158 to vout, ratio 0.5743 at code 15
Xcaptop75 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 76 of 158 to vout, ratio 0.5743 at code 15
Xcaptop76 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 77 of 158 to vout, ratio 0.5743 at code 15
Xcaptop77 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 78 of 158 to vout, ratio 0.5743 at code 15
Xcaptop78 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 79 of 158 to vout, ratio 0.5743 at code 15
Xcaptop79 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 80 of 158 to vout, ratio 0.5743 at code 15
Xcaptop80 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 81 of 158 to vout, ratio 0.5743 at code 15
Xcaptop81 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 82 of 158 to vout, ratio 0.5743 at code 15
Xcaptop82 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 83 of 158 to vout, ratio 0.5743 at code 15
Xcaptop83 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 84 of 158 to vout, ratio 0.5743 at code 15
Xcaptop84 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 85 of 158 to vout, ratio 0.5743 at code 15
Xcaptop85 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 86 of 158 to vout, ratio 0.5743 at code 15
Xcaptop86 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 87 of 158 to vout, ratio 0.5743 at code 15
Xcaptop87 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 88 of 158 to vout, ratio 0.5743 at code 15
Xcaptop88 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 89 of 158 to vout, ratio 0.5743 at code 15
Xcaptop89 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 90 of 158 to vout, ratio 0.5743 at code 15
Xcaptop90 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 91 of 158 to vout, ratio 0.5743 at code 15
Xcaptop91 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 92 of 158 to vout, ratio 0.5743 at code 15
Xcaptop92 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 93 of 158 to vout, ratio 0.5743 at code 15
Xcaptop93 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 94 of 158 to vout, ratio 0.5743 at code 15
Xcaptop94 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 95 of 158 to vout, ratio 0.5743 at code 15
Xcaptop95 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 96 of 158 to vout, ratio 0.5743 at code 15
Xcaptop96 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 97 of 158 to vout, ratio 0.5743 at code 15
Xcaptop97 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 98 of 158 to vout, ratio 0.5743 at code 15
Xcaptop98 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 99 of 158 to vout, ratio 0.5743 at code 15
Xcaptop99 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 100 of 158 to vout, ratio 0.5743 at code 15
Xcaptop100 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 101 of 158 to vout, ratio 0.5743 at code 15
Xcaptop101 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 102 of 158 to vout, ratio 0.5743 at code 15
Xcaptop102 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 103 of 158 to vout, ratio 0.5743 at code 15
Xcaptop103 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 104 of 158 to vout, ratio 0.5743 at code 15
Xcaptop104 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 105 of 158 to vout, ratio 0.5743 at code 15
Xcaptop105 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 106 of 158 to vout, ratio 0.5743 at code 15
Xcaptop106 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 107 of 158 to vout, ratio 0.5743 at code 15
Xcaptop107 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 108 of 158 to vout, ratio 0.5743 at code 15
Xcaptop108 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 109 of 158 to vout, ratio 0.5743 at code 15
Xcaptop109 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 110 of 158 to vout, ratio 0.5743 at code 15
Xcaptop110 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 111 of 158 to vout, ratio 0.5743 at code 15
Xcaptop111 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 112 of 158 to vout, ratio 0.5743 at code 15
Xcaptop112 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 113 of 158 to vout, ratio 0.5743 at code 15
Xcaptop113 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 114 of 158 to vout, ratio 0.5743 at code 15
Xcaptop114 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 115 of 158 to vout, ratio 0.5743 at code 15
Xcaptop115 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 116 of 158 to vout, ratio 0.5743 at code 15
Xcaptop116 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 117 of 158 to vout, ratio 0.5743 at code 15
Xcaptop117 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 118 of 158 to vout, ratio 0.5743 at code 15
Xcaptop118 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 119 of 158 to vout, ratio 0.5743 at code 15
Xcaptop119 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 120 of 158 to vout, ratio 0.5743 at code 15
Xcaptop120 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 121 of 158 to vout, ratio 0.5743 at code 15
Xcaptop121 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 122 of 158 to vout, ratio 0.5743 at code 15
Xcaptop122 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 123 of 158 to vout, ratio 0.5743 at code 15
Xcaptop123 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 124 of 158 to vout, ratio 0.5743 at code 15
Xcaptop124 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 125 of 158 to vout, ratio 0.5743 at code 15
Xcaptop125 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 126 of 158 to vout, ratio 0.5743 at code 15
Xcaptop126 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 127 of 158 to vout, ratio 0.5743 at code 15
Xcaptop127 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 128 of 158 to vout, ratio 0.5743 at code 15
Xcaptop128 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 129 of 158 to vout, ratio 0.5743 at code 15
Xcaptop129 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 130 of 158 to vout, ratio 0.5743 at code 15
Xcaptop130 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 131 of 158 to vout, ratio 0.5743 at code 15
Xcaptop131 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 132 of 158 to vout, ratio 0.5743 at code 15
Xcaptop132 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 133 of 158 to vout, ratio 0.5743 at code 15
Xcaptop133 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 134 of 158 to vout, ratio 0.5743 at code 15
Xcaptop134 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 135 of 158 to vout, ratio 0.5743 at code 15
Xcaptop135 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 136 of 158 to vout, ratio 0.5743 at code 15
Xcaptop136 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 137 of 158 to vout, ratio 0.5743 at code 15
Xcaptop137 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 138 of 158 to vout, ratio 0.5743 at code 15
Xcaptop138 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 139 of 158 to vout, ratio 0.5743 at code 15
Xcaptop139 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 140 of 158 to vout, ratio 0.5743 at code 15
Xcaptop140 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 141 of 158 to vout, ratio 0.5743 at code 15
Xcaptop141 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 142 of 158 to vout, ratio 0.5743 at code 15
Xcaptop142 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 143 of 158 to vout, ratio 0.5743 at code 15
Xcaptop143 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 144 of 158 to vout, ratio 0.5743 at code 15
Xcaptop144 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 145 of 158 to vout, ratio 0.5743 at code 15
Xcaptop145 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 146 of 158 to vout, ratio 0.5743 at code 15
Xcaptop146 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 147 of 158 to vout, ratio 0.5743 at code 15
Xcaptop147 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 148 of 158 to vout, ratio 0.5743 at code 15
Xcaptop148 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 149 of 158 to vout, ratio 0.5743 at code 15
Xcaptop149 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 150 of 158 to vout, ratio 0.5743 at code 15
Xcaptop150 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 151 of 158 to vout, ratio 0.5743 at code 15
Xcaptop151 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 152 of 158 to vout, ratio 0.5743 at code 15
Xcaptop152 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 153 of 158 to vout, ratio 0.5743 at code 15
Xcaptop153 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 154 of 158 to vout, ratio 0.5743 at code 15
Xcaptop154 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 155 of 158 to vout, ratio 0.5743 at code 15
Xcaptop155 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 156 of 158 to vout, ratio 0.5743 at code 15
Xcaptop156 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 157 of 158 to vout, ratio 0.5743 at code 15
Xcaptop157 fb vout sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 158 of 158 to vout, ratio 0.5743 at code 15
Xcapbottom0 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 1 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom1 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 2 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom2 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 3 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom3 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 4 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom4 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 5 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom5 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 6 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom6 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 7 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom7 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 8 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom8 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 9 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom9 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 10 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom10 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 11 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom11 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 12 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom12 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 13 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom13 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 14 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom14 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 15 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom15 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 16 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom16 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 17 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom17 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 18 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom18 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 19 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom19 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 20 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom20 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 21 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom21 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 22 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom22 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 23 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom23 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 24 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom24 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 25 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom25 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 26 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom26 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 27 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom27 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 28 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom28 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 29 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom29 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 30 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom30 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 31 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom31 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 32 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom32 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 33 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom33 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 34 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom34 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 35 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom35 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 36 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom36 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 37 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom37 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 38 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom38 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 39 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom39 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 40 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom40 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 41 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom41 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 42 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom42 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 43 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom43 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 44 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom44 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 45 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom45 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 46 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom46 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 47 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom47 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 48 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom48 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 49 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom49 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 50 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom50 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 51 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom51 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 52 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom52 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 53 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom53 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 54 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom54 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 55 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom55 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 56 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom56 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 57 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom57 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 58 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom58 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 59 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom59 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 60 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom60 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 61 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom61 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 62 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom62 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 63 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom63 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 64 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom64 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 65 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom65 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 66 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom66 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 67 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom67 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 68 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom68 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 69 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom69 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 70 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom70 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 71 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom71 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 72 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom72 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 73 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom73 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 74 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom74 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 75 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom75 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 76 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom76 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 77 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom77 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 78 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom78 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 79 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom79 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 80 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom80 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 81 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom81 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 82 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom82 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 83 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom83 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 84 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom84 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 85 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom85 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 86 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom86 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 87 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom87 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 88 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom88 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 89 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom89 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 90 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom90 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 91 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom91 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 92 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom92 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 93 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom93 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 94 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom94 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 95 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom95 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 96 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom96 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 97 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcapbottom97 fb vss sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* unit 98 of 98 to vss, 4 pF in all at fb with the comparator input, about 60 fF, so its kickback stays near 1 mV
Xcaptrim0_0 fb trimn0 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* 14.5 fF: one unit, ratio step 0.00363 of 4 pF
Xcaptrim1_0 fb trimn1 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* 14.5 fF: unit 1 of 2 for trim1
Xcaptrim1_1 fb trimn1 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* 14.5 fF: unit 2 of 2 for trim1
Xcaptrim2_0 fb trimn2 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* 14.5 fF: unit 1 of 4 for trim2
Xcaptrim2_1 fb trimn2 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* 14.5 fF: unit 2 of 4 for trim2
Xcaptrim2_2 fb trimn2 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* 14.5 fF: unit 3 of 4 for trim2
Xcaptrim2_3 fb trimn2 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* 14.5 fF: unit 4 of 4 for trim2
Xcaptrim3_0 fb trimn3 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* 14.5 fF: unit 1 of 8 for trim3
Xcaptrim3_1 fb trimn3 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* 14.5 fF: unit 2 of 8 for trim3
Xcaptrim3_2 fb trimn3 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* 14.5 fF: unit 3 of 8 for trim3
Xcaptrim3_3 fb trimn3 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* 14.5 fF: unit 4 of 8 for trim3
Xcaptrim3_4 fb trimn3 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* 14.5 fF: unit 5 of 8 for trim3
Xcaptrim3_5 fb trimn3 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* 14.5 fF: unit 6 of 8 for trim3
Xcaptrim3_6 fb trimn3 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* 14.5 fF: unit 7 of 8 for trim3
Xcaptrim3_7 fb trimn3 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
* 14.5 fF: unit 8 of 8 for trim3

.ends divider

* ilmcap switch drivers

.subckt drivers_invh a y vdd vss wn=0.42 wp=0.84 l=0.5
* thick inverter for nodes that swing to vin
XP y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={wp*0.5} as={wp*0.5} pd={2*(wp+0.5)} ps={2*(wp+0.5)}
* W from the instance
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={wn*0.5} as={wn*0.5} pd={2*(wn+0.5)} ps={2*(wn+0.5)}
* W from the instance
.ends drivers_invh

.subckt drivers_invl a y vdd vss wn=0.42 wp=0.84
* thin inverter in the vout domain
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* W from the instance
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* W from the instance
.ends drivers_invl

.subckt drivers_shifter in inb out outb vin vss ready_hv nready_hv
* latch pair
XPa outb out vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* W 0.42 L 1: 45 uA/um at Vsg 2.7 V slow_cold, so 19 uA against the input pair (pfet_g5v0d10v5 table, L 1); L 2 tried, slower edges raised energy_pj to 3.50 at fast_hot
XPb out outb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* W 0.42 L 1: as XPa

* input pair, gates at vout level
XNa outb in sa vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* W 2: 15 uA/um at Vgs 1.16 V slow_cold, so 30 uA, 1.6 times XPa at brown-out (nfet_g5v0d10v5 table, L 0.5); it sets dead12_1v15_ns at brown-out (drivers bench)
XNb out inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* W 2: as XNa

* off state while not ready
XNen sa ready_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* W 4: 2.1 kohm um at Vgs 2.7 V slow_cold, so 0.5 kohm, a tenth of the input device at 1.15 V (nfet_g5v0d10v5 table, L 0.5)
XNf out nready_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: 2.1 kohm against 36 kohm of XPb at slow_cold (nfet_g5v0d10v5 and pfet_g5v0d10v5 tables); bench forced_off 1

* Wire loads
* Each net inside the shifter carries 1 fF of local route plus 0.2 fF for every
* transistor terminal past the second.
Cw_sa sa vss 1.0f

.ends drivers_shifter

.subckt drivers vin vout vss clk fire ready_hv g1 g2 g3 g4 g5 g6 g7

* ready in both domains
Xnrdy ready_hv nrdy vin vss drivers_invh wn=0.42 wp=0.42
* minimum size, ready_hv changes only at start-up and brown-out
XRp rdy nrdy vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: thick because its gate swings to vin. 133 kohm um at Vsg 1.2 V slow_cold, enough for a static node (pfet_g5v0d10v5 table, L 0.5)
XRn rdy nrdy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* minimum size, 2.1 kohm um at Vgs 2.7 V slow_cold (nfet_g5v0d10v5 table, L 0.5)

* phase requests
Xclkb clk clkb vout vss drivers_invl
* minimum size, 12 kohm um and 1.4 kohm um at 1.2 V slow_cold (pfet_01v8 and nfet_01v8 tables, L 0.15)
XA1p req1n clk vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, 13 uA/um at Vsg 1.16 V slow_cold (pfet_01v8 table, L 0.15)
XA1q req1n fire vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, as XA1p
XA1r req1n rdy vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, as XA1p
XA1a req1n clk a1x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: 1.4 kohm um at Vgs 1.2 V slow_cold, so 4.9 kohm for three in series (nfet_01v8 table, L 0.15)
XA1b a1x fire a1y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: as XA1a
XA1c a1y rdy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: as XA1a
XA2p req2n clkb vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, as XA1p
XA2q req2n fire vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, as XA1p
XA2r req2n rdy vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, as XA1p
XA2a req2n clkb a2x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: as XA1a
XA2b a2x fire a2y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: as XA1a
XA2c a2y rdy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: as XA1a

* Sense each switch at its own gate, so that the dead time includes the shifter
* and buffer delays. Each detector conducts where its switch starts to.
XD13p on13 g1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: 7.5 kohm um at Vsg 2.7 V slow_cold against 18 kohm for the series pair, so on13 falls only near the S1 threshold of 1.10 V below vin (pfet_g5v0d10v5 table, L 0.5); bench overlap 0
XD13q on13 g3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XD13p
XD13a on13 g1 d13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* L 1: 3.9 kohm um at Vgs 2.7 V slow_cold, 9.2 kohm each (nfet_g5v0d10v5 table, L 1)
XD13b d13 g3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* L 1: as XD13a
XD24p on24 g2 vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: 7.5 kohm um at Vsg 1.2 V typical, 8.9 kohm against 18 kohm for the series pair, trips near the S2 threshold (pfet_01v8 table, L 0.15)
XD24q on24 g4 vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: as XD24p
XD24a on24 g2 d24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* L 0.5: 3.7 kohm um at Vgs 1.2 V typical, 8.9 kohm each (nfet_01v8 table, L 0.5)
XD24b d24 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* L 0.5: as XD24a
Xg6n g6 g6n vin vss drivers_invh wn=1 wp=0.42 l=0.5
* wn 1 against wp 0.42: 2.1 against 18 kohm at 2.7 V slow_cold, so g6n rises only near the S6 threshold of 0.87 V (nfet_g5v0d10v5 and pfet_g5v0d10v5 tables, L 0.5)
XD67p on67 g6n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XD13p
XD67q on67 g7 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XD13p, trips near the S7 threshold
XD67a on67 g6n d67 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* L 1: as XD13a
XD67b d67 g7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* L 1: as XD13a

* Put the thick PMOS of each enable NOR at the top of its stack. It then sees
* the whole of vout, which at 1.15 V is only 50 mV past its slow_cold threshold.

* phase 1 enable, nor(req1n, on67, g5)
XE1r e1x on67 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* W 2: thick because its gate swings to vin. VTH 1.10 V slow_cold, 133 kohm um at Vsg 1.2 V, so 66 kohm at brown-out (pfet_g5v0d10v5 table, L 0.5); bench dead21_1v15_ns 16.5 slow_cold
XE1p e1y req1n e1x vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1: 12 kohm um at Vsg 1.2 V slow_cold, a fifth of XE1r (pfet_01v8 table, L 0.15)
XE1q en1 g5 e1y vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1: as XE1p
XE1a en1 req1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, 1.4 kohm um at Vgs 1.2 V slow_cold, 3.3 kohm (nfet_01v8 table, L 0.15)
XE1b en1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, as XE1a
XE1c en1 on67 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* minimum thick size, 2.1 kohm um at Vgs 2.7 V slow_cold (nfet_g5v0d10v5 table, L 0.5)

* phase 2 enable, nor(req2n, on13, on24)
XE2r e2x on13 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* W 2: as XE1r. At the bottom of the stack it gave dead12_1v15_ns 10.75 against 10.25 at slow_cold
XE2p e2y req2n e2x vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1: as XE1p
XE2q en2 on24 e2y vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1: as XE1p
XE2a en2 req2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, as XE1a
XE2b en2 on24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, as XE1a
XE2c en2 on13 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* minimum thick size, as XE1c

* vout domain gates
Xen1n en1 en1n vout vss drivers_invl
* minimum size, drives one shifter input
Xg2 en1 g2 vout vss drivers_invl wn=1 wp=1
* W 1: S2 gate about 30 fF, 12 kohm pull-up at 1.2 V slow_cold, 0.4 ns time constant to turn it off (pfet_01v8 table, L 0.15); bench dead12_ns 1.51 slow_cold
Xg4 en1 g4 vout vss drivers_invl wn=1 wp=1
* W 1: as Xg2
Xen2n en2 en2n vout vss drivers_invl
* minimum size, drives one shifter input and Xg5
Xg5 en2n g5 vout vss drivers_invl wn=0.84 wp=1.68
* wn 0.84: S5 gate about 32 fF, 1.6 kohm pull-down at 1.2 V slow_cold (nfet_01v8 table, L 0.15); bench dead21_ns 14.8 slow_cold

* shifters and vin domain gates
Xls1 en1 en1n p1h p1hn vin vss ready_hv nrdy drivers_shifter
Xg1 p1h g1 vin vss drivers_invh wn=0.6 wp=1
* wp 1: S1 gate about 24 fF, 7.5 kohm pull-up at 2.7 V slow_cold, 0.18 ns to turn it off (pfet_g5v0d10v5 table, L 0.5). wn 0.6, 3.5 kohm, turns it on. Cutting wn from 1 and wp from 2, here and in Xg7, took energy_pj at fast_hot from 3.30 to 2.98, from less load and crowbar on the shifter outputs. wp 0.84 gave only 2.96
Xg3 p1h g3 vin vss drivers_invh wn=0.6 wp=1
* as Xg1
Xls2 en2 en2n p2h p2hn vin vss ready_hv nrdy drivers_shifter
Xg7 p2h g7 vin vss drivers_invh wn=1 wp=1
* wp 1: S7 gate about 15 fF, 7.5 kohm pull-up at 2.7 V slow_cold, 0.12 ns to turn it off (pfet_g5v0d10v5 table, L 0.5). wn 1, 2.1 kohm, turns it on, one stage from the shifter so that S7 leads S6. Cutting wn from 2, with Xg6 wp from 2, took energy_pj at fast_hot from 3.44 to 3.30
Xg6 p2hn g6 vin vss drivers_invh wn=1 wp=0.42
* wn 1: S6 gate about 4 fF, 2.1 kohm pull-down at 2.7 V slow_cold (nfet_g5v0d10v5 table, L 0.5). Fed from p2hn, which switches first, in place of a
* second inverter after p2h that cost 0.13 pJ at fast_hot. wp 0.42 slows the rise so that S7 still leads S6 on; wp 1 raised c2top_over_vin_v from 0.062 to 0.094 V at fast_hot

* Wire loads
* Each net carries 1 fF of local route plus 0.2 fF for every transistor terminal
* past the second, and a net that leaves the block carries 0.1 fF/um of planned
* route in place of the 1 fF (g1 to g7 30 um from the drivers beside the switch
* cluster, clk and fire 150 um from the comparator and oscillator).
Cw_a1x a1x vss 1.0f
Cw_a1y a1y vss 1.0f
Cw_a2x a2x vss 1.0f
Cw_a2y a2y vss 1.0f
Cw_clkb clkb vss 1.4f
Cw_d13 d13 vss 1.0f
Cw_d24 d24 vss 1.0f
Cw_d67 d67 vss 1.0f
Cw_e1x e1x vss 1.0f
Cw_e1y e1y vss 1.0f
Cw_e2x e2x vss 1.0f
Cw_e2y e2y vss 1.0f
Cw_en1 en1 vss 2.8f
Cw_en1n en1n vss 1.2f
Cw_en2 en2 vss 2.0f
Cw_en2n en2n vss 1.6f
Cw_g6n g6n vss 1.4f
Cw_nrdy nrdy vss 1.8f
Cw_on13 on13 vss 1.6f
Cw_on24 on24 vss 1.6f
Cw_on67 on67 vss 1.6f
Cw_p1h p1h vss 2.2f
Cw_p1hn p1hn vss 1.2f
Cw_p2h p2h vss 1.8f
Cw_p2hn p2hn vss 1.6f
Cw_rdy rdy vss 1.8f
Cw_req1n req1n vss 1.8f
Cw_req2n req2n vss 1.8f
Cw_clk clk vss 15.4f
Cw_fire fire vss 15.4f
Cw_g1 g1 vss 3.6f
Cw_g2 g2 vss 3.6f
Cw_g3 g3 vss 3.6f
Cw_g4 g4 vss 3.6f
Cw_g5 g5 vss 3.6f
Cw_g6 g6 vss 3.6f
Cw_g7 g7 vss 3.8f

.ends drivers

* ilmcap switch drivers

.subckt drivers_invh a y vdd vss wn=0.42 wp=0.84 l=0.5
* thick inverter for nodes that swing to vin
XP y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={wp*0.5} as={wp*0.5} pd={2*(wp+0.5)} ps={2*(wp+0.5)}
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={wn*0.5} as={wn*0.5} pd={2*(wn+0.5)} ps={2*(wn+0.5)}
.ends drivers_invh

.subckt drivers_invl a y vdd vss wn=0.42 wp=0.84
* thin inverter in the vout domain
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends drivers_invl

.subckt drivers_shifter in inb out outb vin vss ready_hv nready_hv
* latch pair
XPa outb out vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* W 0.42 L 1: weak enough for the input pair at vout 1.15 V, slow_cold
XPb out outb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* W 0.42 L 1: as XPa

* input pair, gates at vout level
XNa outb in sa vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* W 2: overpowers XPa with 1.15 V on its gate, slow_cold
XNb out inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* W 2: as XNa

* off state while not ready
XNen sa ready_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* W 4: series enable, keeps the input pair from setting the latch while not ready
XNf out nready_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: holds out low against XPb
.ends drivers_shifter

.subckt drivers vin vout vss clk fire ready_hv g1 g2 g3 g4 g5 g6 g7

* ready in both domains
Xnrdy ready_hv nrdy vin vss drivers_invh wn=0.42 wp=0.42
* minimum size, drives four gates
XRp rdy nrdy vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: thick device, its gate swings to vin
XRn rdy nrdy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* minimum size

* phase requests
Xclkb clk clkb vout vss drivers_invl
* minimum size
XA1p req1n clk vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
XA1q req1n fire vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
XA1r req1n rdy vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
XA1a req1n clk a1x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: three in series
XA1b a1x fire a1y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: three in series
XA1c a1y rdy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: three in series
XA2p req2n clkb vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
XA2q req2n fire vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
XA2r req2n rdy vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
XA2a req2n clkb a2x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: three in series
XA2b a2x fire a2y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: three in series
XA2c a2y rdy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: three in series

* Sense each switch at its own gate, so that the dead time includes the shifter
* and buffer delays. Each detector conducts where its switch starts to.
XD13p on13 g1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: strong against the series pair, trips near the S1 threshold
XD13q on13 g3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: as XD13p
XD13a on13 g1 d13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* L 1: weak series pair
XD13b d13 g3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* L 1: weak series pair
XD24p on24 g2 vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: strong against the series pair, trips near the S2 threshold
XD24q on24 g4 vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 0.84: as XD24p
XD24a on24 g2 d24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* L 0.5: weak series pair
XD24b d24 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* L 0.5: weak series pair
Xg6n g6 g6n vin vss drivers_invh wn=1 wp=0.42 l=0.5
* strong pull-down, trips low near the S6 threshold
XD67p on67 g6n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: strong against the series pair
XD67q on67 g7 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* W 1: trips near the S7 threshold
XD67a on67 g6n d67 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* L 1: weak series pair
XD67b d67 g7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* L 1: weak series pair

* phase 1 enable, nor(req1n, on67, g5)
XE1p e1x req1n vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1: three in series
XE1q e1y g5 e1x vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1: three in series
XE1r en1 on67 e1y vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* W 2: thick, its gate swings to vin
XE1a en1 req1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
XE1b en1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
XE1c en1 on67 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* minimum thick size

* phase 2 enable, nor(req2n, on13, on24)
XE2p e2x req2n vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1: three in series
XE2q e2y on24 e2x vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1: three in series
XE2r en2 on13 e2y vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* W 2: thick, its gate swings to vin
XE2a en2 req2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
XE2b en2 on24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size
XE2c en2 on13 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* minimum thick size

* vout domain gates
Xen1n en1 en1n vout vss drivers_invl
* minimum size
Xg2 en1 g2 vout vss drivers_invl wn=1 wp=1
* W 1: S2 gate, about 30 fF
Xg4 en1 g4 vout vss drivers_invl wn=1 wp=1
* W 1: S4 gate, about 30 fF
Xen2n en2 en2n vout vss drivers_invl
* minimum size
Xg5 en2n g5 vout vss drivers_invl wn=0.84 wp=1.68
* W 0.84: S5 gate, about 12 fF

* shifters and vin domain gates
Xls1 en1 en1n p1h p1hn vin vss ready_hv nrdy drivers_shifter
Xg1 p1h g1 vin vss drivers_invh wn=1 wp=2
* W 2: S1 gate, about 12 fF
Xg3 p1h g3 vin vss drivers_invh wn=1 wp=2
* W 2: S3 gate, about 12 fF
Xls2 en2 en2n p2h p2hn vin vss ready_hv nrdy drivers_shifter
Xg7 p2h g7 vin vss drivers_invh wn=2 wp=2
* W 2: S7 gate, about 30 fF, one stage from the shifter so that S7 leads S6
Xg6b p2h g6i vin vss drivers_invh wn=0.42 wp=0.84
* minimum size
Xg6 g6i g6 vin vss drivers_invh wn=1 wp=2
* W 2: S6 gate, about 8 fF

.ends drivers

* ilmcap oscillator

.subckt oscillator vout vss ibias c6 c5 c4 c3 c2 c1 c0 m3 m2 m1 m0 clk

* Bias input
* W 4 L 8: four units of 2.5 nA, Vgs about 0.45 V typical (nfet_01v8 sweep)
Xnbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Code-scaled reference
* W 1 L 8: one unit, 2.5 nA reference at codes 0 to 7
Xnref pk ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1 L 8: 1 unit, 8 um2 per unit for about 3% mirror mismatch
Xnbit0 pk ibias mbit0 vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, carries at most 20 nA
Xnsel0 mbit0 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 2 L 8: 2 units, 8 um2 per unit for about 3% mirror mismatch
Xnbit1 pk ibias mbit1 vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum, carries at most 20 nA
Xnsel1 mbit1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 4 L 8: 4 units, 8 um2 per unit for about 3% mirror mismatch
Xnbit2 pk ibias mbit2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum, carries at most 20 nA
Xnsel2 mbit2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 8 L 8: 8 units, 8 um2 per unit for about 3% mirror mismatch
Xnbit3 pk ibias mbit3 vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* minimum, carries at most 20 nA
Xnsel3 mbit3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.5 L 2 lvt: Vsg 0.3 V at 2.5 nA typical, 0.55 V slow_cold (pfet_01v8_lvt sweep)
Xpref pk pk vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W 0.5 L 2 lvt: one unit, copies the reference to the discharge side
Xpnref nk pk vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W 0.5 L 2: one unit, short so the discharge device stays small
Xnkdiode nk nk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Ramp current
* minimum, switches the source so the ramp sees no charge sharing
Xpdir psrc a vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 2 L 2 lvt: four units, 10 nA to 160 nA, small gate for little channel charge
Xpramp ramp pk psrc vout sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum, switches the source
Xndir nsrc a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 2 L 2: four units, small gate for little channel charge
Xnramp ramp nk nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Starved Schmitt trigger
* W 1 L 2 lvt: two units, 5 nA at codes 0 to 7, 80 nA at code 11
Xptop st pk vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1 L 2: two units
Xnbot sb nk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small input, little ramp load
Xpin1 y ramp st vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: switches at lower overdrive, so less overshoot at code 11
Xpin2 sch ramp y vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode drop, raises the lower threshold to about 0.45 V
Xpdrop vss vss yd vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, hysteresis feedback
Xpfb yd sch y vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* small input
Xnin1 x ramp sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: switches at lower overdrive, so less overshoot at code 11
Xnin2 sch ramp x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode drop, lowers the upper threshold to about 1.15 V
Xndrop vout vout xd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, hysteresis feedback
Xnfb xd sch x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output chain
* L 0.35: short PMOS leaks nanoamperes at fast_hot
Xpinv1 a sch vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, light load on the Schmitt output
Xninv1 a sch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.35: short PMOS leaks nanoamperes at fast_hot
Xpinv2 b a vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
Xninv2 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 3: clock edge of about 1 ns into 45 fF
Xpinv4 clk b vout vout sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* W 1.5: clock edge of about 1 ns into 45 fF
Xninv4 clk b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Hold level for idle capacitor bits
* same type as the Schmitt inputs, so vmid sits inside the band
Xpmid vmid vmid vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same type as the Schmitt inputs
Xnmid vmid vmid vmsrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.5 L 8: 1.25 nA
Xnmidbias vmsrc ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Capacitor bank
* 5 fF: one unit less about 17 fF of ramp node parasitics
Xcbase ramp vss sky130_fd_pr__cap_mim_m3_1 w=1.431 l=1.431
* minimum
Xpcinv0 cn0 c0 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
Xncinv0 cn0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: stays on at mid-ramp at slow_cold
Xncon0 ramp c0 ctop0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt L 0.5: stays on at slow_cold, leaks little when off at fast_hot
Xpcon0 ramp cn0 ctop0 vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, holds an idle bit inside the hysteresis band
Xnhold0 ctop0 cn0 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 unit of 22 fF
Xcbit0 ctop0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
* minimum
Xpcinv1 cn1 c1 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
Xncinv1 cn1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: stays on at mid-ramp at slow_cold
Xncon1 ramp c1 ctop1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt L 0.5: stays on at slow_cold, leaks little when off at fast_hot
Xpcon1 ramp cn1 ctop1 vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, holds an idle bit inside the hysteresis band
Xnhold1 ctop1 cn1 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 units of 22 fF
Xcbit1 ctop1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=5.151
* minimum
Xpcinv2 cn2 c2 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
Xncinv2 cn2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: stays on at mid-ramp at slow_cold
Xncon2 ramp c2 ctop2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt L 0.5: stays on at slow_cold, leaks little when off at fast_hot
Xpcon2 ramp cn2 ctop2 vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, holds an idle bit inside the hysteresis band
Xnhold2 ctop2 cn2 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 4 units of 22 fF
Xcbit2 ctop2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=10.452
* minimum
Xpcinv3 cn3 c3 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
Xncinv3 cn3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: stays on at mid-ramp at slow_cold
Xncon3 ramp c3 ctop3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt L 0.5: stays on at slow_cold, leaks little when off at fast_hot
Xpcon3 ramp cn3 ctop3 vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, holds an idle bit inside the hysteresis band
Xnhold3 ctop3 cn3 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 8 units of 22 fF
Xcbit3 ctop3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=21.055
* minimum
Xpcinv4 cn4 c4 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
Xncinv4 cn4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: stays on at mid-ramp at slow_cold
Xncon4 ramp c4 ctop4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt L 0.5: stays on at slow_cold, leaks little when off at fast_hot
Xpcon4 ramp cn4 ctop4 vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, holds an idle bit inside the hysteresis band
Xnhold4 ctop4 cn4 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 16 units of 22 fF
Xcbit4 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=42.260
* minimum
Xpcinv5 cn5 c5 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
Xncinv5 cn5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: stays on at mid-ramp at slow_cold
Xncon5 ramp c5 ctop5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt L 0.5: stays on at slow_cold, leaks little when off at fast_hot
Xpcon5 ramp cn5 ctop5 vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, holds an idle bit inside the hysteresis band
Xnhold5 ctop5 cn5 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 32 units of 22 fF
Xcbit5 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=84.669
* minimum
Xpcinv6 cn6 c6 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
Xncinv6 cn6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: stays on at mid-ramp at slow_cold
Xncon6 ramp c6 ctop6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt L 0.5: stays on at slow_cold, leaks little when off at fast_hot
Xpcon6 ramp cn6 ctop6 vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, holds an idle bit inside the hysteresis band
Xnhold6 ctop6 cn6 vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 64 units of 22 fF
Xcbit6 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=169.489

.ends oscillator

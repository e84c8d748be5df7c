* ilmcap oscillator

.subckt oscillator vout vss ibias ready c6 c5 c4 c3 c2 c1 c0 m3 m2 m1 m0 clk

* Bias input
* W 4 L 8: 10 nA at 2.5 nA/um, Vgs 0.41 V, gm/ID 25 (nfet_01v8 typical table, L 4 is its longest)
Xnbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 pF: a bit that switches moves the bias gate by under 1 mV, as gm is only 0.25 uS at 10 nA and gm/ID 25 (nfet_01v8 typical table, L 4)
Xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* Bias precharge while not ready
* The bias alone takes about 0.2 ms to charge Xcbias from 0 V on power-up, and a
* hand-over before then leaves code 11 too slow to carry the load. While ready is
* low, a follower charges the bias node until Xnlimit's copy of the bias density
* matches the stack's current, a little above its operating point.
* W 0.42 L 15, two in series: 92, 113 and 145 nA at Vsg 1.4 V, slow_cold, typical and fast_hot (DC sweep); one alone at L 20 has no valid slow_cold model bin
Xpprecharge1 prechargemid ready vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as Xpprecharge1
Xpprecharge2 precharge ready prechargemid vout sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 16 L 4: W/L eight times Xnbias's, so the follower stops 4, 18 and 35 mV above the bias node's operating point at slow_cold, typical and fast_hot (scratch runs, vout 1.4 V, ready held low); a narrower device puts the node higher, and the clock then runs faster for its first periods after hand-over
Xnlimit precharge ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* W 0.42 L 2: about 5 uA at Vgs 1.1 V (DC sweep), which charges the 4 pF to 0.5 V in under 1 us
Xnfollower vout precharge ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, holds the follower off while ready
Xnrelease precharge ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Code-scaled reference
* W 4 L 8: as Xnbias, 10 nA at every code into the four reference diodes, wide so that the select bits' mismatch counts for less in the ratios (ratios bench, 40 samples)
Xnref pk ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* First mirror bit
* Switch it at both drain and source. A source switch alone lets the branch
* tail on for microseconds while its source node charges, and a drain switch
* alone brings the drain up from ground and pulls pk down at turn-on.
* W 4.32 L 8: Xnref and 8%, which holds code 11 above 3 MHz at every corner and mismatch sample, 35 um2 (nfet_01v8 typical table, L 4)
Xnbit0 mbit0 ibias sbit0 vss sky130_fd_pr__nfet_01v8 w=4.32 l=8 nf=1 ad=1.253 as=1.253 pd=9.22 ps=9.22
* minimum, 2.3 kohm at Vgs 1.5 V, 954 ohm um (nfet_01v8 typical summary, L 0.15)
Xndrain0 pk m0 mbit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm at Vgs 1.5 V, 954 ohm um (nfet_01v8 typical summary, L 0.15)
Xnsource0 sbit0 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Steered mirror bits
* From code 8 up the idle bits run into a dummy diode at the reference's
* voltage instead of stopping. Their drains then barely move when a bit
* changes side, so neither the reference nor the bias gate gets a kick.
* Below code 8, m0 opens their sources too, and they draw nothing.
* W 0.5 L 2 lvt, four units: as the reference diodes, Vsg 0.33 V at 5 nA/um (pfet_01v8_lvt typical table, L 2)
Xpdump1 dump dump vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpdump2 dump dump vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpdump3 dump dump vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpdump4 dump dump vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpm0inv m0n m0 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 28 pA/um off at fast_hot (nfet_01v8 fast_hot table, L 0.15)
Xnm0inv m0n m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 8.4 L 8: 1.94 times bit 0, a little under binary, which takes code 9's ratio from 2.08 to 2.03 at typical (ratios bench, 40 samples)
Xnbit1 mbit1 ibias sbit1 vss sky130_fd_pr__nfet_01v8 w=8.4 l=8 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
* minimum, 2.3 kohm at Vgs 1.5 V, 954 ohm um (nfet_01v8 typical summary, L 0.15)
Xnsource1 sbit1 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm at Vgs 1.5 V, 954 ohm um (nfet_01v8 typical summary, L 0.15)
Xnsteer1 pk m1 mbit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm at Vgs 1.5 V, 954 ohm um (nfet_01v8 typical summary, L 0.15)
Xndump1 dump idle1 mbit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpidlea1 idlep1 m1 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpidleb1 idle1 m0n idlep1 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 28 pA/um off at fast_hot (nfet_01v8 fast_hot table, L 0.15)
Xnidlea1 idle1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 28 pA/um off at fast_hot (nfet_01v8 fast_hot table, L 0.15)
Xnidleb1 idle1 m0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 16.76 L 8: 3.88 times bit 0, a little under binary, as bit 1
Xnbit2 mbit2 ibias sbit2 vss sky130_fd_pr__nfet_01v8 w=16.76 l=8 nf=1 ad=4.86 as=4.86 pd=34.1 ps=34.1
* minimum, 2.3 kohm at Vgs 1.5 V, 954 ohm um (nfet_01v8 typical summary, L 0.15)
Xnsource2 sbit2 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm at Vgs 1.5 V, 954 ohm um (nfet_01v8 typical summary, L 0.15)
Xnsteer2 pk m2 mbit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm at Vgs 1.5 V, 954 ohm um (nfet_01v8 typical summary, L 0.15)
Xndump2 dump idle2 mbit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpidlea2 idlep2 m2 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpidleb2 idle2 m0n idlep2 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 28 pA/um off at fast_hot (nfet_01v8 fast_hot table, L 0.15)
Xnidlea2 idle2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 28 pA/um off at fast_hot (nfet_01v8 fast_hot table, L 0.15)
Xnidleb2 idle2 m0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 34.56 L 8: 8 units of bit 0 (nfet_01v8 typical table, L 4)
Xnbit3 mbit3 ibias sbit3 vss sky130_fd_pr__nfet_01v8 w=34.56 l=8 nf=1 ad=10.02 as=10.02 pd=69.7 ps=69.7
* minimum, 2.3 kohm at Vgs 1.5 V, 954 ohm um (nfet_01v8 typical summary, L 0.15)
Xnsource3 sbit3 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm at Vgs 1.5 V, 954 ohm um (nfet_01v8 typical summary, L 0.15)
Xnsteer3 pk m3 mbit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm at Vgs 1.5 V, 954 ohm um (nfet_01v8 typical summary, L 0.15)
Xndump3 dump idle3 mbit3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpidlea3 idlep3 m3 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpidleb3 idle3 m0n idlep3 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 28 pA/um off at fast_hot (nfet_01v8 fast_hot table, L 0.15)
Xnidlea3 idle3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 28 pA/um off at fast_hot (nfet_01v8 fast_hot table, L 0.15)
Xnidleb3 idle3 m0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Reference diodes
* W 0.5 L 2 lvt, four units: 2.5 nA each at 5 nA/um, Vsg 0.33 V typical and 0.56 V slow_cold, gm/ID 20 (pfet_01v8_lvt tables, L 2)
* Four diodes, each its own instance, average their mismatch against the ramp and
* trigger mirrors. With one, that mismatch moved the adjacent ratios of codes 8 to
* 11 by 0.06 rms and code 11 from 3.0 to 5.3 MHz over 40 samples. One W 2 diode
* has other narrow-width behaviour and ran code 11 19% slower at slow_cold.
Xpref1 pk pk vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpref2 pk pk vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpref3 pk pk vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpref4 pk pk vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W 0.5 L 2 lvt: one diode unit, copies the reference to the discharge side (pfet_01v8_lvt typical table, L 2)
Xpnref nk pk vout vout sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W 0.5 L 2: 5 nA/um, Vgs 0.43 V, gm/ID 25 (nfet_01v8 typical table, L 2)
Xnkdiode nk nk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Ramp current
* minimum, about 26 kohm at Vsg 1.5 V between the L 0.15 and L 0.5 rows (pfet_01v8 typical summary), 4 mV at 160 nA
Xpdir psrc a vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 3 L 2 lvt: six units, 5 nA/um at codes 0 to 7 and 80 nA/um at code 11, Vsg 0.33 to 0.49 V (pfet_01v8_lvt typical table, L 2)
* The drawn ramp carries 11 fF of wiring against the 4.8 fF estimate, which held the extracted core's code 11 at 2.66 MHz at fast_hot with four units, and five and a half gave 3.17 MHz with the boost below. The sixth unit makes up for the wider band of the low-Vt Xnfb.
Xpramp ramp pk psrc vout sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* minimum, 2.3 kohm at Vgs 1.5 V (nfet_01v8 typical summary, L 0.15)
Xndir nsrc a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 3 L 2: six units, as Xpramp, 80 nA/um at code 11, Vgs 0.54 V (nfet_01v8 typical table, L 2)
Xnramp ramp nk nsrc vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Starved Schmitt trigger
* W 1 L 2 lvt: two units, 5 nA at codes 0 to 7 and 80 nA at code 11 (pfet_01v8_lvt typical table, L 2)
Xptop st pk vout vout sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1 L 2: two units, gm/ID 25 at 5 nA/um (nfet_01v8 typical table, L 2)
Xnbot sb nk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Starve boost from codes 5 and 6 up
* The wire loads on the trigger's nodes slow its output swing, which then takes a large share of the short periods, so code 11 fell to 2.2 MHz at fast_hot and code 7 lost its full swing at slow_cold. Raising the starve current from code 5 up restores both, and codes 0 to 4, where the 1 uA and zero-load runs sit, keep the 5 nA trigger.
* The boost comes in two steps. In one step at code 5 it raised that code's ratio to 2.09, with 0.045 rms over mismatch samples.
* W 1.8 L 2 lvt: 3.6 units beside Xptop, from code 5 (pfet_01v8_lvt typical table, L 2)
Xptopboost stboost pk vout vout sky130_fd_pr__pfet_01v8_lvt w=1.8 l=2 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* L 0.35: on for c2 low, off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpboost st c2 stboost vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 1.7 L 2 lvt: 3.4 units from code 6; with less, code 7 ran 2.18 times code 6 at slow_cold (oscillator bench)
Xptopboost2 stboost2 pk vout vout sky130_fd_pr__pfet_01v8_lvt w=1.7 l=2 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
* L 0.35: on for c1 low, as Xpboost
Xpboost2 st c1 stboost2 vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 1.8 L 2: beside Xnbot from code 5, as Xptopboost (nfet_01v8 typical table, L 2)
Xnbotboost sbboost nk vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=2 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15), on for c2 low
Xnboost sb cn2 sbboost vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 1.7 L 2: beside Xnbot from code 6, as Xptopboost2
Xnbotboost2 sbboost2 nk vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=2 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
* minimum, on for c1 low, as Xnboost
Xnboost2 sb cn1 sbboost2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Trigger inputs and hysteresis
* small input, little ramp load, Vth between 0.70 V at L 0.15 and 0.96 V at L 0.5 (pfet_01v8 typical summary)
Xpin1 y ramp st vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: Vth 0.29 V (pfet_01v8_lvt typical summary, L 0.35) switches at lower overdrive, so less overshoot at code 11
Xpin2 sch ramp y vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* diode drop of about 0.9 V (pfet_01v8 typical summary) raises the lower threshold to about 0.45 V
Xpdrop vss vss yd vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, hysteresis feedback (pfet_01v8 typical summary, Vth 0.70 to 0.96 V)
Xpfb yd sch y vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* small input, Vth 0.61 V (nfet_01v8 typical summary, L 0.15)
Xnin1 x ramp sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: Vth 0.53 V (nfet_01v8_lvt typical summary, L 0.15) switches at lower overdrive, so less overshoot at code 11
Xnin2 sch ramp x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 1: diode drop that lowers the upper threshold to about 1.15 V, and takes over part of the drop that Xnfb gave as a regular device
Xndrop vout vout xd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: Vth 0.63 V at slow_cold (nfet_01v8_lvt slow_cold summary, L 0.15)
* Keep the feedback low-Vt. At vout 1.15 V and ss, -40 C a regular device
* never turned on, and code 0 settled into a 51 kHz small swing.
Xnfb xd sch x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output chain
* L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpinv1 a sch vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, light load on the Schmitt output, 2.3 kohm on (nfet_01v8 typical summary, L 0.15)
Xninv1 a sch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.84 L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpinv2 b a vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15)
Xninv2 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Keep the ramp direction a off mid-rail. With a at mid-rail both direction
* switches pass their nanoampere currents, the ramp stops where the trigger
* sits at its switching point, and the extracted core stalled for 108 us at
* code 5 after a quick step from code 5 to 4 and back (1 uA, 3.3 V, typical).
* The keeper is a minimum switch on b in series with a long device held on,
* so that b carries no more gate than the switch's. It pulls up only: an
* NMOS keeper of the same kind held a at 0.47 V against Xpinv1 at vout 1.15 V,
* ss, -40 C, and code 11 ran at 41 kHz.
* W 0.42 L 0.35: switch of the keeper, least gate on b
Xpkeeper a b keepp vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42 L 4: weak, under 1 uA against Xninv1's tens of uA once sch has left mid-rail (pfet_01v8 typical table, L 4)
Xpkeeplong keepp vss vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 3: about 3.7 kohm from 11 kohm um between the L 0.15 and L 0.5 rows (pfet_01v8 typical summary), edge under 1 ns into 45 fF
Xpinv4 clk b vout vout sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* W 1.5: 640 ohm from 954 ohm um (nfet_01v8 typical summary, L 0.15), edge under 1 ns into 45 fF
Xninv4 clk b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Capacitor bank
* Idle bits are held at ground. The sequencer sets the selects just after a
* falling clock edge, where the ramp has just crossed the trigger's lower
* threshold, so a bit that joins pulls the ramp further below that threshold
* and the trigger finishes its swing. A bit held inside the hysteresis band
* would pull the ramp back into the band, where the trigger can stop half-way.
* 5.1 fF: with about 17 fF of device parasitics and the 4.8 fF wire load, 1.2 units at codes 7 to 11, which keeps code 7 on its full swing at slow_cold; L 1.6 holds the code 7 ratio near 2.16 at ff, 85 C with res and cap high, where L 1.5 gave 2.19 with the idle bits held at ground (ratios bench)
Xcbase ramp vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.6
* L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpcinv0 cn0 c0 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15)
Xncinv0 cn0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: Vth 0.63 V at slow_cold (nfet_01v8_lvt slow_cold summary, L 0.15) stays on at mid-ramp
Xncon0 ramp c0 ctop0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt L 0.5: Vth 0.62 V at slow_cold, stays on there, and leaks little when off at fast_hot (pfet_01v8_lvt summary)
Xpcon0 ramp cn0 ctop0 vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15), holds an idle bit at ground
Xnhold0 ctop0 cn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 unit of 22 fF, each W 4 L 2.501 drawn as one cell of the array
Xcbit0_0 ctop0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
* L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpcinv1 cn1 c1 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15)
Xncinv1 cn1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: Vth 0.63 V at slow_cold (nfet_01v8_lvt slow_cold summary, L 0.15) stays on at mid-ramp
Xncon1 ramp c1 ctop1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt L 0.5: Vth 0.62 V at slow_cold, stays on there, and leaks little when off at fast_hot (pfet_01v8_lvt summary)
Xpcon1 ramp cn1 ctop1 vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15), holds an idle bit at ground
Xnhold1 ctop1 cn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 units of 22 fF, each W 4 L 2.501 drawn as one cell of the array
Xcbit1_0 ctop1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit1_1 ctop1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
* L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpcinv2 cn2 c2 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15)
Xncinv2 cn2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: Vth 0.63 V at slow_cold (nfet_01v8_lvt slow_cold summary, L 0.15) stays on at mid-ramp
Xncon2 ramp c2 ctop2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt L 0.5: Vth 0.62 V at slow_cold, stays on there, and leaks little when off at fast_hot (pfet_01v8_lvt summary)
Xpcon2 ramp cn2 ctop2 vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15), holds an idle bit at ground
Xnhold2 ctop2 cn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 4 units of 22 fF, each W 4 L 2.501 drawn as one cell of the array
Xcbit2_0 ctop2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit2_1 ctop2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit2_2 ctop2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit2_3 ctop2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
* L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpcinv3 cn3 c3 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15)
Xncinv3 cn3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: Vth 0.63 V at slow_cold (nfet_01v8_lvt slow_cold summary, L 0.15) stays on at mid-ramp
Xncon3 ramp c3 ctop3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt L 0.5: Vth 0.62 V at slow_cold, stays on there, and leaks little when off at fast_hot (pfet_01v8_lvt summary)
Xpcon3 ramp cn3 ctop3 vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15), holds an idle bit at ground
Xnhold3 ctop3 cn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 8 units of 22 fF, each W 4 L 2.501 drawn as one cell of the array
Xcbit3_0 ctop3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit3_1 ctop3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit3_2 ctop3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit3_3 ctop3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit3_4 ctop3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit3_5 ctop3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit3_6 ctop3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit3_7 ctop3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
* L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpcinv4 cn4 c4 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15)
Xncinv4 cn4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: Vth 0.63 V at slow_cold (nfet_01v8_lvt slow_cold summary, L 0.15) stays on at mid-ramp
Xncon4 ramp c4 ctop4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt L 0.35: stays on at mid-ramp at slow_cold and vout 1.15 V, where at L 0.5 these large bits hung off the ramp and code 0 swung small (crossings, ss -40 C, 1.15 V)
Xpcon4 ramp cn4 ctop4 vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15), holds an idle bit at ground
Xnhold4 ctop4 cn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 16 units of 22 fF, each W 4 L 2.501 drawn as one cell of the array
Xcbit4_0 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit4_1 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit4_2 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit4_3 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit4_4 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit4_5 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit4_6 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit4_7 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit4_8 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit4_9 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit4_10 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit4_11 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit4_12 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit4_13 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit4_14 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit4_15 ctop4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
* L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpcinv5 cn5 c5 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15)
Xncinv5 cn5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: Vth 0.63 V at slow_cold (nfet_01v8_lvt slow_cold summary, L 0.15) stays on at mid-ramp
Xncon5 ramp c5 ctop5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt L 0.35: stays on at mid-ramp at slow_cold and vout 1.15 V, where at L 0.5 these large bits hung off the ramp and code 0 swung small (crossings, ss -40 C, 1.15 V)
Xpcon5 ramp cn5 ctop5 vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15), holds an idle bit at ground
Xnhold5 ctop5 cn5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 32 units of 22 fF, each W 4 L 2.501 drawn as one cell of the array
Xcbit5_0 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_1 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_2 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_3 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_4 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_5 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_6 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_7 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_8 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_9 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_10 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_11 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_12 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_13 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_14 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_15 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_16 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_17 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_18 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_19 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_20 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_21 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_22 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_23 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_24 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_25 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_26 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_27 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_28 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_29 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_30 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit5_31 ctop5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
* L 0.35: off leakage between 2.7 nA/um at L 0.15 and 0.5 pA/um at L 0.5 (pfet_01v8 fast_hot table)
Xpcinv6 cn6 c6 vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15)
Xncinv6 cn6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: Vth 0.63 V at slow_cold (nfet_01v8_lvt slow_cold summary, L 0.15) stays on at mid-ramp
Xncon6 ramp c6 ctop6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt L 0.35: stays on at mid-ramp at slow_cold and vout 1.15 V, where at L 0.5 these large bits hung off the ramp and code 0 swung small (crossings, ss -40 C, 1.15 V)
Xpcon6 ramp cn6 ctop6 vout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, 2.3 kohm on (nfet_01v8 typical summary, L 0.15), holds an idle bit at ground
Xnhold6 ctop6 cn6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 64 units of 22 fF, each W 4 L 2.501 drawn as one cell of the array
Xcbit6_0 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_1 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_2 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_3 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_4 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_5 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_6 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_7 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_8 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_9 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_10 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_11 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_12 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_13 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_14 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_15 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_16 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_17 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_18 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_19 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_20 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_21 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_22 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_23 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_24 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_25 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_26 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_27 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_28 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_29 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_30 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_31 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_32 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_33 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_34 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_35 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_36 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_37 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_38 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_39 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_40 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_41 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_42 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_43 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_44 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_45 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_46 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_47 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_48 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_49 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_50 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_51 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_52 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_53 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_54 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_55 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_56 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_57 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_58 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_59 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_60 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_61 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_62 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501
Xcbit6_63 ctop6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.501

* Wire loads
* Each net carries 1 fF of local route plus 0.2 fF for each device terminal beyond its second (bodies not counted), and ibias and the tops of bits 3 to 6 carry none, as they hold 100 fF or more. The selects run about 100 um from their buffers, and ready about 100 um from the power stage, at 0.1 fF/um in place of the 1 fF, and the run of clk to the drivers is loaded in the drivers.
Cw_clk clk vss 1.0f
Cw_ready ready vss 10.2f
Cw_precharge precharge vss 1.4f
Cw_prechargemid prechargemid vss 1.0f
Cw_c6 c6 vss 10.2f
Cw_c5 c5 vss 10.2f
Cw_c4 c4 vss 10.2f
Cw_c3 c3 vss 10.2f
Cw_c2 c2 vss 10.4f
Cw_c1 c1 vss 10.4f
Cw_c0 c0 vss 10.2f
Cw_m3 m3 vss 10.2f
Cw_m2 m2 vss 10.2f
Cw_m1 m1 vss 10.2f
Cw_m0 m0 vss 11.0f
Cw_pk pk vss 4.2f
Cw_nk nk vss 2.0f
Cw_dump dump vss 2.8f
Cw_m0n m0n vss 2.2f
Cw_mbit0 mbit0 vss 1.0f
Cw_sbit0 sbit0 vss 1.0f
Cw_mbit1 mbit1 vss 1.2f
Cw_sbit1 sbit1 vss 1.0f
Cw_idle1 idle1 vss 1.4f
Cw_idlep1 idlep1 vss 1.0f
Cw_mbit2 mbit2 vss 1.2f
Cw_sbit2 sbit2 vss 1.0f
Cw_idle2 idle2 vss 1.4f
Cw_idlep2 idlep2 vss 1.0f
Cw_mbit3 mbit3 vss 1.2f
Cw_sbit3 sbit3 vss 1.0f
Cw_idle3 idle3 vss 1.4f
Cw_idlep3 idlep3 vss 1.0f
Cw_psrc psrc vss 1.0f
Cw_nsrc nsrc vss 1.0f
Cw_ramp ramp vss 4.8f
Cw_st st vss 1.2f
Cw_sb sb vss 1.2f
Cw_stboost stboost vss 1.0f
Cw_sbboost sbboost vss 1.0f
Cw_stboost2 stboost2 vss 1.0f
Cw_sbboost2 sbboost2 vss 1.0f
Cw_y y vss 1.2f
Cw_x x vss 1.2f
Cw_yd yd vss 1.0f
Cw_xd xd vss 1.0f
Cw_sch sch vss 1.8f
Cw_a a vss 2.2f
Cw_b b vss 1.8f
Cw_keepp keepp vss 0.5f
Cw_cn0 cn0 vss 1.4f
Cw_cn1 cn1 vss 1.6f
Cw_cn2 cn2 vss 1.6f
Cw_cn3 cn3 vss 1.4f
Cw_cn4 cn4 vss 1.4f
Cw_cn5 cn5 vss 1.4f
Cw_cn6 cn6 vss 1.4f
Cw_ctop0 ctop0 vss 1.4f
Cw_ctop1 ctop1 vss 1.4f
Cw_ctop2 ctop2 vss 1.4f

.ends oscillator

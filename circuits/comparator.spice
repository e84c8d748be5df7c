* ilmcap comparator

.subckt comparator vout vss clk inp inn fire

* Clock buffers
* clkn leads clkb by one stage, so the output gate closes before evaluation starts and opens before reset starts.
Xclk1n clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: minimum, keeps the oscillator's load near 2 fF
Xclk1p clkn clk vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W 0.84: twice the NMOS for a balanced threshold
Xclk2n clkb clkn vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* W 0.63: drives the tail and five reset gates, about 6 fF, in under 1 ns at slow_cold
Xclk2p clkb clkn vout vout sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* W 1.26: rising edge of clkb starts the decision

* Reference decoupling
* The reference input carries the same capacitance as the divider tap, so both inputs see the same residual kickback whatever the source impedance of vref.
Xrefcap inp vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
* 4 pF: equal to the divider's ratio capacitors at fb

* Kickback cancel clock
Xclkkn clkk clkn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W 0.84: refills the cancel channels as fast as the pair empties at reset
Xclkkp clkk clkn vout vout sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* W 1.26: empties the cancel channels as fast as the pair fills, peak kickback lowest between 0.84 and 1.68

* Kickback cancel channels
* Each input also drives the gate of a device the size of the pair, with its source and drain on clkk. Its channel empties as the pair's fills, so the charge drawn from the divider tap at each edge nearly cancels.
Xcancelp clkk inp clkk vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* WL 4 um2: same channel charge as the input device
Xcanceln clkk inn clkk vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* WL 4 um2: same channel charge as the input device

* Tail and input pair
Xtail tail clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1: pulls the common source below 0.2 V in about 1 ns
Xinp dinp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* WL 4 um2: pair offset sigma 2.4 mV from the nfet_01v8 Vth matching of 3.36 mV um, larger costs kickback and energy
Xinn dinn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* WL 4 um2: pair offset sigma 2.4 mV from the nfet_01v8 Vth matching of 3.36 mV um, larger costs kickback and energy
Xresett tail clkb vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: lifts the common source to vout in reset, so the pair empties its channel at the edge, not by subthreshold drift

* Cross-coupled latch
Xlatchna outa outb dinp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 0.5: Vth sigma 4.7 mV, divided by the pair gain at the input
Xlatchnb outb outa dinn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 0.5: Vth sigma 4.7 mV, divided by the pair gain at the input
Xlatchpa outa outb vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 0.5: Vth sigma 8.3 mV, acts only once the outputs have split
Xlatchpb outb outa vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 0.5: Vth sigma 8.3 mV, acts only once the outputs have split

* Reset switches
Xresetoa outa clkb vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: restores 10 fF in under 10 ns at slow_cold, half a period at 6 MHz is 83 ns
Xresetob outb clkb vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: restores 10 fF in under 10 ns at slow_cold
Xresetda dinp clkb vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: precharges the pair drains so that no stale charge sets the next decision
Xresetdb dinn clkb vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: precharges the pair drains so that no stale charge sets the next decision

* Output inverters, equal loads on both sides
* Both latch nodes dip to about 0.7 V before a close decision splits them. Low-threshold inverters keep that dip from showing as a short fire.
Xinvan deca outa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lvt W 0.84: threshold near 0.45 V, below the common-mode dip of the latch on a close decision
Xinvap deca outa vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42 L 0.5: weak pull-up keeps the threshold low
Xinvbn decb outb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lvt W 0.84: mirror of the fire side
Xinvbp decb outb vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42 L 0.5: mirror of the fire side

* Set-reset latch, NOR pair
* held is set by deca and cleared by decb, and keeps the decision while both are low in reset.
Xsrq1n held decb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: minimum, static logic
Xsrq2n held heldn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: minimum, static logic
Xsrq1p heldp decb vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W 0.84: series pair of the NOR
Xsrq2p held heldn heldp vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W 0.84: series pair of the NOR
Xsrn1n heldn deca vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: minimum, static logic
Xsrn2n heldn held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: minimum, static logic
Xsrn1p heldnp deca vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W 0.84: series pair of the NOR
Xsrn2p heldn held heldnp vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W 0.84: series pair of the NOR

* Dummy load on decb
Xdummyn decbload decb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: matches the output gate's input on deca
Xdummyp decbload decb vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W 0.84: matches the output gate's input on deca

* Output gate, firen = not (deca or (held and clkn))
* While clk is high fire follows deca, which is low until the decision. While clk is low fire shows the held decision.
Xaoin1 firen deca vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: minimum, drives one inverter
Xaoin2 firen held aoimid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: series pair of the AND branch, static timing
Xaoin3 aoimid clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: series pair of the AND branch, static timing
Xaoip1 aoitop deca vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W 0.84: drives only the output stage
Xaoip2 firen held aoitop vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W 0.84: drives only the output stage
Xaoip3 firen clkn aoitop vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W 0.84: drives only the output stage

* Output driver
Xdrvn fire firen vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* W 0.65: drives a driver input and a standard-cell input, about 8 fF, in 1 ns at slow_cold
Xdrvp fire firen vout vout sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* W 1.3: matches the NMOS edge

.ends comparator

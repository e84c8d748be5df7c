* ilmcap comparator

.subckt comparator vout vss clk inp inn fire

* Clock buffers
* clkn leads clkb by one stage, so the output gate closes before evaluation starts and opens before reset starts.
Xclk1n clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: minimum, 2.3 kohm at 954 ohm um (nfet_01v8 typical table, L 0.15), keeps the oscillator's load near 2 fF
Xclk1p clkn clk vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* L 0.25: off 1.7 pA/um at fast_hot against 22 nA/um at L 0.15 (pfet_01v8 sweep between the table's L 0.15 and L 0.5 rows), clkn rises only at reset
Xclk2n clkb clkn vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* W 0.63: 1.5 kohm at 954 ohm um (nfet_01v8 typical table, L 0.15) drives the tail and five reset gates, about 6 fF, in under 1 ns
Xclk2p clkb clkn vout vout sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* L 0.18: off 0.79 nA/um at fast_hot, 28 times below L 0.15, with 79% of its drive (pfet_01v8 sweep, 4428 ohm um at L 0.15 in the typical table), starts the decision

* Reference decoupling
* The reference input carries the same capacitance as the divider tap, so both inputs see the same residual kickback whatever the source impedance of vref.
Xrefcap inp vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
* 4 pF at 2 fF/um2: equal to the divider's ratio capacitors at fb

* Kickback cancel clock
Xclkkn clkk clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: 2.3 kohm at 954 ohm um (nfet_01v8 typical table, L 0.15), lets clkk fall with the pair's reset and not ahead of it
Xclkkp clkk clkn vout vout sky130_fd_pr__pfet_01v8 w=0.9 l=0.18 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
* W 0.9 L 0.18: empties the cancel channels no faster than the pair fills, kickback 0.89 mV at fast_hot against 0.95 mV at W 1.15 (comparator bench, off 0.79 nA/um at fast_hot)

* Kickback cancel channels
* Each input also drives the gate of a device of nine tenths the pair's area, with its source and drain on clkk. Its channel empties as the pair's fills, so the charge drawn from the divider tap at each edge nearly cancels.
* A full-size channel left the tap up to 1.34 mV high while the pair integrates in saturation, with about two thirds of its triode charge.
Xcancelp clkk inp clkk vss sky130_fd_pr__nfet_01v8 w=1.8 l=2 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* W 1.8 L 2: 0.9 of the pair's channel, between its charge in saturation during the decision and in triode after it
Xcanceln clkk inn clkk vss sky130_fd_pr__nfet_01v8 w=1.8 l=2 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* W 1.8 L 2: 0.9 of the pair's channel, between its charge in saturation during the decision and in triode after it

* Tail and input pair
Xtail tail clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 1: 0.9 kohm at slow_cold, 884 ohm um (nfet_01v8 table, L 0.15), pulls the common source to 23 mV in about 1 ns
Xinp dinp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* WL 4 um2: offset sigma 2.4 mV from the nfet_01v8 Vth matching of 3.36 mV um, gm/ID 6.2 at 5.8 uA/um at the decision (nfet_01v8 typical table, L 2)
Xinn dinn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* WL 4 um2: offset sigma 2.4 mV from the nfet_01v8 Vth matching of 3.36 mV um, gm/ID 6.2 at 5.8 uA/um at the decision (nfet_01v8 typical table, L 2)
Xresett tail clkb vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.25: off 1.7 pA/um at fast_hot (pfet_01v8 sweep), lifts the common source to vout in reset so the pair empties its channel at the edge

* Cross-coupled latch
Xlatchna outa outb dinp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 2 L 0.5: sigma 3.3 mV (nfet_01v8 Vth matching), a sixth of it at the input, which takes the offset sigma from 3.14 to 2.84 mV (offset bench)
Xlatchnb outb outa dinn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 2 L 0.5: sigma 3.3 mV (nfet_01v8 Vth matching), a sixth of it at the input, which takes the offset sigma from 3.14 to 2.84 mV (offset bench)
Xlatchpa outa outb vout vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W 0.5 L 0.5: off 0.46 pA/um at fast_hot (pfet_01v8 table, L 0.5), acts only once the outputs have split, so half of W 1 costs no speed and less charge on outa
Xlatchpb outb outa vout vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W 0.5 L 0.5: off 0.46 pA/um at fast_hot (pfet_01v8 table, L 0.5), acts only once the outputs have split, so half of W 1 costs no speed and less charge on outb

* Reset switches
Xresetoa outa clkb vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42 L 0.25: 4.5 uA/um at 1.15 V and slow_cold restores 10 fF in about 6 ns, off 1.7 pA/um at fast_hot (pfet_01v8 sweep)
Xresetob outb clkb vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42 L 0.25: 4.5 uA/um at 1.15 V and slow_cold restores 10 fF in about 6 ns, off 1.7 pA/um at fast_hot (pfet_01v8 sweep)
Xresetda dinp clkb vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42 L 0.25: precharges the pair drains so that no stale charge sets the next decision, off 1.7 pA/um at fast_hot (pfet_01v8 sweep)
Xresetdb dinn clkb vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42 L 0.25: precharges the pair drains so that no stale charge sets the next decision, off 1.7 pA/um at fast_hot (pfet_01v8 sweep)

* Output inverters, equal loads on both sides
* Both latch nodes dip to about 0.7 V before a close decision splits them. Low-threshold inverters keep that dip from showing as a short fire.
Xinvan deca outa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lvt W 0.84: threshold 0.527 V at typical and 0.436 V at fast_hot (nfet_01v8_lvt table, L 0.15), below the common-mode dip of the latch
Xinvap deca outa vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42 L 0.5: 15.1 kohm um at typical (pfet_01v8 table, L 0.5), a weak pull-up keeps the threshold low
Xinvbn decb outb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lvt W 0.84: mirror of the fire side (nfet_01v8_lvt table, L 0.15)
Xinvbp decb outb vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42 L 0.5: mirror of the fire side (pfet_01v8 table, L 0.5)

* Set-reset latch, NOR pair
* held is set by deca and cleared by decb, and keeps the decision while both are low in reset.
* The operating point can leave held in either state or between them, since a latch that keeps a decision through clk low has no single DC solution. The first rising edge of clk sets it, and a supply ramp from zero brings it up set at every corner, which is right while vout is low.
Xsrq1n held decb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: minimum, off 28 pA/um at fast_hot (nfet_01v8 table, L 0.15)
Xsrq2n held heldn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: minimum, off 28 pA/um at fast_hot (nfet_01v8 table, L 0.15)
Xsrq1p heldp decb vout vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W 0.5 L 0.25: series pair of the NOR, off 1.7 pA/um at fast_hot (pfet_01v8 sweep), gate area of a W 0.84 L 0.15 device on decb
Xsrq2p held heldn heldp vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W 0.84 L 0.25: series pair of the NOR, off 1.7 pA/um at fast_hot (pfet_01v8 sweep)
Xsrn1n heldn deca vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: minimum, off 28 pA/um at fast_hot (nfet_01v8 table, L 0.15)
Xsrn2n heldn held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: minimum, off 28 pA/um at fast_hot (nfet_01v8 table, L 0.15)
Xsrn1p heldnp deca vout vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W 0.5 L 0.25: series pair of the NOR, off 1.7 pA/um at fast_hot (pfet_01v8 sweep), keeps the load on deca, which only the weak inverter pull-up lifts
Xsrn2p heldn held heldnp vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W 0.84 L 0.25: series pair of the NOR, off 1.7 pA/um at fast_hot (pfet_01v8 sweep)

* Hold latch storage
* Each latch node carries 50 fF, so a few fF of charge coupled in while the power stage switches
* can't move it, and the latch sets in about 5 ns, well inside the 80 ns low half at code 11.
* Without them the latch flipped by itself in converter runs with time steps of a few ns.
Xholdcap held vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 25 um2 at 2 fF/um2: 50 fF, 0.11 pJ a decision change at 1.5 V
Xholdncap heldn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 25 um2 at 2 fF/um2: 50 fF, matches held

* Dummy load on decb
Xdummyn decbload decb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: matches the output gate's input on deca (nfet_01v8 table, L 0.15)
Xdummyp decbload decb vout vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W 0.5 L 0.25: matches the output gate's input on deca (pfet_01v8 sweep)

* Output gate, firen = not (deca or (held and clkn))
* While clk is high fire follows deca, which is low until the decision. While clk is low fire shows the held decision.
Xaoin1 firen deca vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: minimum, 2.3 kohm at 954 ohm um (nfet_01v8 typical table, L 0.15) drives one inverter
Xaoin2 firen held aoimid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: series pair of the AND branch, static timing (nfet_01v8 table, L 0.15)
Xaoin3 aoimid clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: series pair of the AND branch, static timing (nfet_01v8 table, L 0.15)
Xaoip1 aoitop deca vout vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W 0.5 L 0.25: keeps the load on deca, lifts firen only at reset, off 1.7 pA/um at fast_hot (pfet_01v8 sweep)
Xaoip2 firen held aoitop vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W 0.5 L 0.25: drives only the W 0.42 output stage, off 1.7 pA/um at fast_hot (pfet_01v8 sweep)
Xaoip3 firen clkn aoitop vout sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W 0.5 L 0.25: drives only the W 0.42 output stage, off 1.7 pA/um at fast_hot (pfet_01v8 sweep)

* Output driver
Xdrvn fire firen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W 0.42: minimum, 2.8 kohm at fast_hot, 1196 ohm um (nfet_01v8 table, L 0.15), drives a driver input and a standard-cell input, about 8 fF, well inside 1 ns
Xdrvp fire firen vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* W 0.84 L 0.18: twice Xdrvn for even edges; off 0.79 nA/um at fast_hot with 79% of the drive of L 0.15 (pfet_01v8 sweep), the rising edge of fire ends the decision

* Wire loads
* Each net carries 1 fF of local route plus 0.2 fF for each device terminal beyond its second (bodies not counted), and inp and inn (fb) carry none, as they hold 4 pF. The runs of clk and fire to the drivers and the sequencer are loaded in the drivers.
Cw_clk clk vss 1.0f
Cw_fire fire vss 1.0f
Cw_clkn clkn vss 2.2f
Cw_clkb clkb vss 2.2f
Cw_clkk clkk vss 1.8f
Cw_tail tail vss 1.4f
Cw_dinp dinp vss 1.2f
Cw_dinn dinn vss 1.2f
Cw_outa outa vss 2.0f
Cw_outb outb vss 2.0f
Cw_deca deca vss 1.8f
Cw_decb decb vss 1.8f
Cw_decbload decbload vss 1.0f
Cw_held held vss 2.0f
Cw_heldn heldn vss 1.6f
Cw_heldp heldp vss 1.0f
Cw_heldnp heldnp vss 1.0f
Cw_aoimid aoimid vss 1.0f
Cw_aoitop aoitop vss 1.2f
Cw_firen firen vss 1.8f

.ends comparator

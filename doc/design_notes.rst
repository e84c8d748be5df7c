Design notes
============

Each note records a design failure met while building ilmcap, with its cause and the fix. Figures
name the bench and corner that showed them.

Power stage and drivers
-----------------------

Start-up path followed vin
   A current-limited path alone lets vout follow vin (2.2 V or more into 75 kΩ), so the hand-over
   condition on vin never holds and the 1.8 V controller is overstressed. The path is now a
   current-limit PMOS with a wide NMOS follower whose gate is set by a sense that runs only while
   ``ready_hv`` is low.

Ready rose with a dead output
   At slow_cold the detector's picoampere bias could not lift its sense node while vin ramped, and
   ``ready_hv`` rose with vout at 0 V. A 60 fF MIM capacitor from vin to the sense node makes an
   undecided node read as "output low".

C1 bottom plate dips below ground
   At the start of phase 2 the loop current flows through S5 from ground, so C1's bottom plate sat
   i·RS5 below ground (−0.51 V at fast_hot, 3.3 V) and S5's drain junction conducted for about
   1 ns a cycle. S5 already turned on first in phase 2. The dip came from S5 holding 28% of the
   phase 2 loop resistance. S5 is now W 16, and the dip is 0.12 V at fast_hot (drivers bench,
   schematic, 2026-12-22). The drivers bench prints the worst forward bias of each switch's
   junctions (fwd_s1_v to fwd_s7_v, at most 0.18 V at every corner).

S4's well floated below vout
   During phase 2 nothing held S4's body selector, and at slow_cold, 2.7 V the well sat 0.40 V
   below S4's source. A selector gated by g7 (XB4c) ties the well to vout through phase 2.

Headroom sense fed the output
   The headroom sense device XDnb has its source on vout, so its current lifted an unloaded
   output to 2.12 V at fast_hot on a 10 ms ramp to 3.3 V, and ``ready`` never rose (slow_ramp
   bench). A mirror (XDpc, XDnc, XDnk) now draws 1.5 times that current out of vout.

Clamp too slow at slow_cold
   The follower clamp's nanoampere bias had to pull down a large follower gate that the rising
   output kept pushing up, and an unloaded 100 µs ramp to 3.3 V reached 1.73 V at slow_cold. The
   follower is now W 30 (from W 100), a limiter (XUl) holds its gate just above what it needs, and
   the clamp sense runs on twice the bias. The worst fast ramp now peaks at 1.50 V. Driving the
   path's PMOS gate from a comparator instead was tried and gave 1.61 to 1.67 V.

Wider rise sense made ready rise at vout 0
   Widening XDn1 to lower the ready level put more drain capacitance on ``na`` than XDca holds, so
   at slow_cold ``ready_hv`` rose with the output at 0 V. XDn1 stays at W 16, and its diode XDn2
   is W 40 instead, which puts the ready level at 1.32 V, at least 60 mV under the clamp.

Ready latch released its set too early
   On slow ramps the latch's set inputs were released before it had flipped, and it settled half
   way. Two inverters (XDd1, XDd2) now release them only after the flip (rise reaction 12.1 µs at
   slow_cold against 32.7 µs before).

Wire loads raised the driver energy
   With 80 µm gate routes the estimated wire loads raised energy_pj from 2.92 to 3.60 pJ at
   fast_hot. The drivers are planned beside the switches, with gate routes of 30 µm, and S6 and
   S7 are halved (W 2 and W 8). energy_pj is 3.23 pJ at fast_hot and 3.14 pJ at typical, 3.3 V,
   still 8% over the plan's 3 pJ (drivers bench, schematic, 2026-12-22). The layout must keep the
   gate routes to 30 µm.

Switches bench operating point is fragile
   When gmin and source stepping both fail, ngspice falls back to a transient operating point,
   and one trial (XDnb at W 12) printed an S2 resistance of 1179 Ω and a detector current of
   −8360 nA. The shipped sizes converge. This is not fixed.

Detector bias too weak at slow_cold
   The zero-Vgs nfet_05v0_nvt current falls about 65 times from typical to slow_cold at every
   length (nfet_05v0_nvt table, L 0.9: 2.8e-8 against 4.1e-10 A/µm), so no width makes the sense
   node fast within 10 nA. A wide native adds bias only while ``ready_hv`` is low, and the
   brown-out sense has its own always-on bias copy.

Brown-out sense never tripped
   The first fall stack (W 5, L 0.5 against five times the bias) was too strong to trip above
   0.9 V. A W 1, L 0.6 stack on a single bias copy trips at 1.15 V typical (switches bench).

Microampere draw once ready
   A node that floated once ready let its L 4 buffer conduct about 1 µA. A pull-down gated by
   ``ready_hv`` holds it.

Ready oscillated at hand-over
   The bias boost that speeds the rise sense also raised the fall level, so the hold term failed
   at the set instant. The fall sense now has a separate always-on bias.

Ready set again straight after a brown-out
   The rise-sense output stayed high because its sense node was held low while ready, so ready
   re-asserted at vout 1.01 V. The rise stack is cut and its sense node pulled high while ready.

Latch held at mid-rail by long steps
   In the switches bench at slow_cold with 10 µs steps, ``ready_hv`` sat near 1.1 V for
   milliseconds, because the implicit integrator holds a latch's unstable mid-point when the step
   is long. The figure that this affects is listed as unmet in signoff/pending.

Parameter named ln
   A ``.param`` named ``ln`` stops ngspice with a formula error, because ``ln`` is a built-in
   function. The parameters were renamed.

Slow-clock drivers bench read 3 V off
   The phase ends were placed at 220 µs, but with a 20 ns delay the clock falls at 200 µs, so late
   samples fell in the next phase. The windows now end at 199 µs and 399 µs.

Trapezoidal ringing on gate g6
   At 1 µs steps g6 appeared to sit at −23 mV at slow_cold, alternating from point to point. The
   slow-clock figures average over 10 µs windows.

Driver energy at fast_hot
   Most of the energy in the vin-domain buffers was load and crowbar current on the slow shifter
   outputs. Smaller buffers on S1, S3, S6 and S7 bring fast_hot from 3.44 to 2.98 pJ (drivers
   bench). Longer latch pull-ups were tried and dropped, since they raised fast_hot energy to
   3.50 pJ and the brown-out dead time to 22 ns.

Driver energy attempts on 2026-12-23
   Two cuts were tried against the plan's 3 pJ at fast_hot, 3.3 V (``signoff sim
   signoff/ilmcap.toml drivers --corner fast_hot``, schematic). The first widened the shifter
   input pair to W 3 (3.26 pJ) and, separately, halved the strength of the S1/S3 and S6/S7
   detectors (pull-ups W 0.6, pull-downs L 1.7, 3.24 pJ), so neither was run further. Most of
   the vin-domain charge goes into the S1, S3 and S7 gates, not into crowbar current.

   The second drove S6's inverter from the shifter's complementary output p2hn, with its pull-up
   cut to W 0.42 so that S7 still turns on first, which removes the inverter Xg6b. S1 and S3 were
   also cut from W 6 to W 4, which lowers the g1 and g3 gate charge and the bottom plates'
   overshoot above vout. energy_pj was 2.95, 2.52 and 2.11 pJ at fast_hot, typical and
   slow_cold, with no overlap, forced_off 1 and junctions at most 0.19 V (drivers bench). tau1_ns
   rose to 35.3 ns at slow_cold (switches bench), and both slow_ramp rows held. A first
   converter run gave 1.205 V, but its clone had no sequencer build, so the codes stayed at zero
   (the runs now stop on a file that ngspice can't open). With the sequencer built, the converter
   bench gave 1.5028 V and 66.9% with no fire in the clock's low half (``signoff sim
   signoff/ilmcap.toml converter --corner typical``, with the brown-out change below and the
   comparator's wider latch, 2026-12-23), so the change is adopted.

Brown-out level at fast_hot
   The fall stack (XDf1, XDf2) at W 1, L 0.6 tripped at 1.150, 1.169 and 1.069 V at typical,
   slow_cold and fast_hot. At W 2, L 1 more of its trip voltage is overdrive, which rises with
   temperature while the threshold falls, and the switches bench gave ready_fall_v 1.195, 1.168
   and 1.156 V, with ready_fall_us 13.3, 443 and 1.8 µs and every other figure unchanged. The
   startup bench's 1.211 V came from the same missing sequencer build. With it built, startup at
   typical ended at 1.501 V with no fire in the clock's low half (``signoff sim
   signoff/ilmcap.toml startup --corner typical``, 2026-12-23), so the change is adopted.

Headroom sense trips on vin − vout
   With vout held at 1.6 V the sense passes at vin 2.59 V at slow_cold and 2.64 V at typical,
   so the trip follows vin − vout with a slope of 1, not 1.5. XDnb's drain sits at vout, so the
   current is set by the XDpb diode at Vsg = vin − vout, not by the tap. At slow_cold the
   tap is also held 0.24 V above three quarters of vin, because the vout ramp couples onto it
   through XDnb's gate and the string's picoampere current cannot pull it back within the ramp
   (switches bench circuit, probed at 8 ms). A fix needs a stronger mirror input or a smaller
   reference and sense pair, so that XDnb sets the current.

   Three attempts were made on 2026-12-23 (switches bench, ``signoff sim signoff/ilmcap.toml
   switches --corner C``, schematic). A DC sweep with an ideal tap showed first that with XDnb and
   XDbr cut from W 22 L 2 to W 1 L 4, XDnb sets the current and the trip moves with 1.5·vout, but
   at three quarters of vin it comes 0.16 V early at every corner. At two thirds it comes 0.13
   to 0.18 V late.

   The first attempt used the W 1 L 4 pair with a string of six W 4 L 2 devices tapped at two
   thirds. At slow_cold the margins fell to −0.139 and −0.212 V (ready_vin_margin_1v45_v and
   ready_vin_margin_1v6_v), and in the slow_ramp bench ``ready`` never rose on the ramp to
   2.7 V. The string passes 0.46 pA at slow_cold, so after the vout ramp the tap sat at 0.99 of
   vin and was still at 0.80 of vin 6 ms later. It was not adopted.

   The second attempt added a 200 fF and 100 fF MIM divider on the tap (XDct, XDcb), which holds
   it within 0.013 of two thirds through the ramps. The margins were 0.112 and 0.156 V at
   typical, 0.182 and 0.226 V at slow_cold, and 0.132 and 0.167 V at fast_hot. At slow_cold the
   trip at vout 1.5 V then lies just above 2.7 V, so the bench's operating point settled with the
   latch reset and idet_na read 16.4 nA (0.135 nA before). It was not adopted.

   The third attempt also makes XDpbm four W 1 L 4 units, so that the sense trips when XDnb
   carries a quarter of the reference current. A single W 4 device did not move the trip in the
   DC sweep. The margins were 0.044 and 0.087 V at typical, 0.135 and 0.173 V at
   slow_cold, and 0.044 and 0.080 V at fast_hot, and every other switches figure stayed as it was
   (idet_na 4.86, 0.144 and 50.3 nA, with 51.9 nA at fast_hot before). The slow_ramp bench gave
   ready_margin_v 0.133, 0.070 and 0.052 V with vout_peak_v at most 1.451 V, and the drivers
   rows held at every corner. The startup bench ended at 1.501 V at typical and 1.458 V at
   slow_cold, and the converter bench gave 1.5015 V and 68.5% at typical, every run with no fire
   in the clock's low half (``signoff sim signoff/ilmcap.toml startup --corner typical``, ``...
   --corner slow_cold`` and ``... converter --corner typical``, schematic, 2026-12-23), so the
   change is adopted. The trip now rises with about 1.75·vout, because the native's threshold
   rises with vout through its body, so the margin grows by about 0.04 V from vout 1.45 to 1.6 V.

Redirects in control blocks
   ``<`` and ``>`` in a ``.control`` expression are read as output redirects. The benches use
   ``lt`` and ``gt``.

Oscillator
----------

Ramp ran rail to rail
   With the Schmitt feedback device sourcing straight from vout, the upper threshold sat at about
   vout, and moving the feedback gates to a later node deadlocked the output at 0.77 V. A
   diode-drop feedback puts the thresholds at about 0.42 V and 1.15 V.

Ramp jumped at each turn
   Channel charge from the large source-switched ramp mirror (W 4, L 8) was dumped on the ramp,
   about 0.15 V at each turn. The ramp devices are W 2, L 2, and ratio matching sits in the bit
   devices.

Low codes broke at slow_cold
   Regular-Vt transmission gates on the capacitor bits were subthreshold mid-ramp at slow_cold.
   The gates are low-Vt, with the PMOS at L 0.5 to hold fast_hot leakage down.

Oscillator bench moved with the time step
   Low-code frequencies moved by up to 10% between nearly identical netlists with the step at
   1/100 of a period. The bench caps the step at 1/200 to 1/400 of the expected period.

Mirror bits lagged code changes
   The L 8 mirror bits were switched at their sources. An opened bit kept conducting for
   microseconds from its source node (about 140 fF), and a closing bit kicked the 10 nA bias gate
   by 18 mV, which took about 4 µs to recover. Idle bits are now steered into a dummy diode at the
   reference's voltage, bit 0 is switched at drain and source, and ibias carries 4 pF. The code-step
   run of the oscillator bench shows at most 0.75% period error in the first period after a change
   at typical, and no runt pulse at any corner.

Drain switch alone made a runt pulse
   With only a drain switch, the off drain fell to 0 V and pulled the reference down 0.3 V at
   turn-on, giving a 25 ns runt and a −26% period. Steering fixes it.

Bits switched in the ramp branches
   Switching bits in the ramp branches with a fixed reference was tried. At 5 nA/µm the branches
   are so wide that charge left on their shared source nodes stole ramp charge, and code 10 ran at
   1.8 µs instead of 0.63 µs. The approach was dropped.

Wire loads slowed the oscillator
   The Schmitt trigger's output swing runs on 5 nA (80 nA at code 11), and the estimated wire
   loads of 1 to 1.8 fF a node about doubled the capacitance it swings. Code 11 fell from 3.40 to
   2.62 MHz at typical, and codes 6 to 9 did not finish within the bench's window at slow_cold. A
   switched boost (Xptopboost, Xpboost, Xnbotboost, Xnboost) triples the trigger's current from
   code 5 up, and the mirror bits are 8% wider. Code 11 is 3.53, 3.58 and 3.25 MHz at typical,
   slow_cold and fast_hot, and the adjacent ratios 1.79 to 2.15 (oscillator bench, schematic).
   Removing the base capacitor was tried and dropped (code 7 fell into a small-swing mode at
   fast_hot), and so were W 1 L 1 boost devices, which tracked the L 2 mirror poorly (ratio 5 up
   to 2.44). The boost adds gate on ``pk`` and ``nk``, and the period error in the first period
   after a code step rose from 0.75% to 4.9%, which no row bounds.

Ratios moved with the step and the stop time
   Timing one period from the start, or a step of 1/200 of a period, moved single ratios by up to
   0.07 in the mismatch bench. It now times two periods after two settling periods with a step of
   1/320 of a period, and ratios move by 0.021 or less when the step is halved.

Capacitor bits as single strips
   The capacitor bits were single MIM strips up to 170 µm long, which the layout can't draw as an
   array of units and which LVS compared by area against 22 fF cells. Each bit is now 2^k
   instances of the unit cell, with the same capacitance.

Code 11 spread over mismatch
   Over 20 mismatch samples at typical, code 11 runs at 2.88 to 5.53 MHz (σ 0.75 MHz), and sample
   16 misses 3 MHz (ratios bench, schematic, 2026-12-23). The whole scale moves, not code 11
   alone: code 0 runs at 1.6 to 4.4 kHz in the same run. The ramp and trigger currents are copies
   of pk and nk taken in weak inversion, where a threshold offset of 10 mV moves a copy by about
   30%. The kit gives pfet_01v8_lvt a threshold matching constant of 10.9 mV µm against 3.4 mV µm
   for nfet_01v8, so the 1 µm² diodes Xpref and Xpnref each carry about 11 mV of σ, and the nk
   diode (W 0.5, L 2) about 5 mV with the kit's small-device factor. In sample 16 the nk diode
   sits 11.7 mV low and the trigger inputs Xpin1 and Xpin2 37 mV and −59 mV off. Three changes
   were simulated, and none was adopted, so the circuit is as before.

   1. The six devices on pk (Xpref, Xpnref, Xpdump, Xpramp, Xptop, Xptopboost) as regular-Vt
      pfet_01v8, whose constant is 5.9 mV µm, at the same sizes. No code gave five clock edges
      within the oscillator bench's window at typical, slow_cold or fast_hot. The higher Vsg
      leaves the ramp and trigger devices too little headroom, and a longer scratch run at code 11,
      typical, ran at 1.87 MHz with the ramp swinging 0.38 to 1.33 V.
   2. The same six lvt devices at L 8 with their widths kept, for four times the area. The
      oscillator bench gave code 11 at 3.62, 3.72 and 3.39 MHz at typical, slow_cold and fast_hot,
      ratios 1.738 to 2.189, no runts and 13.4 nA at code 0, typical. Over 20 samples the σ of
      code 11 halved to 0.37 MHz, but the lower nominal left sample 16 at 2.82 MHz, and its code 9
      ratio rose to 2.214 (ratios bench, typical, schematic).
   3. Change 2, and also the nk devices (Xnkdiode, Xnramp, Xnbot, Xnbotboost) at L 8, with the ramp
      devices widened to W 3.25 to restore the nominal. Over 20 samples code 11 ran at 3.21 to
      4.19 MHz, which meets its row, but the code 10 ratio reached 2.204 in sample 7 and the lowest
      ratio fell to 1.636 (ratios bench, typical, schematic). With Xnbit2 narrowed to W 4.16 to
      pull the code 10 ratio in, the oscillator bench gave code 11 at 3.75 and 4.09 MHz, ratios
      1.634 to 2.142, no runts and 14.3 and 14.6 nA at code 0 at typical and slow_cold. At fast_hot
      codes 6 and 7 did not finish within the bench's window. A 60 µs scratch run put code 7 at
      159 kHz against 216 kHz before the change, with the ramp overshooting to 1.46 V, because the
      L 8 trigger starve devices slow the trigger from code 5 up.

   Change 3 points the way: long mirrors on both sides take out most of the spread, and the
   trigger's starve devices need their own fix (for example L 2 devices fed from a separate long
   diode) before it can be adopted.

   The low-Vt hysteresis feedback and six-unit ramp of Code 0 small swing at 1.15 V, adopted for
   that crossing, lift sample 16 to 3.01 MHz, so every sample meets 3 MHz, by a thin margin.

Code 7 ratio at 1.40 V
   At ss, −40 °C with res and cap high and vout 1.40 V, code 7 ran at 2.207 times code 6
   (``signoff sim crossings/crossings.toml ratios --corner ss_cold_1v40``, schematic,
   2026-12-23). Code 7 has only the base capacitor and the parasitics on the ramp, and the high
   MIM corner weights bit 0 more heavily against them. The first attempt is not adopted.
   The base capacitor Xcbase is W 1.4, L 1.4 (4.8 fF) in place of W 1.3 (4.2 fF). In the same
   crossing W 1.5 gave 2.071 with code 11 at 3.99 MHz, and W 1.4 gave 2.145 with code 11 at
   4.10 MHz (4.22 MHz before), so W 1.4 was kept for its smaller loss at code 11. At ff 85 °C and
   1.40 V the ratios are 1.761 to 2.120 and code 11 runs at 3.94 MHz.

   The oscillator bench gives code 11 at 4.05, 4.20 and 3.71 MHz at typical, slow_cold and
   fast_hot (4.15, 4.31 and 3.79 MHz before), ratios 1.749 to 2.143, no runts, and 14.4, 13.7
   and 20.7 nA at code 0 (14.7, 14.4 and 20.0 nA before). Over 20 samples at typical the ratios
   stay within 1.682 to 2.194, and sample 16 is still the only one under 3 MHz, at 2.81 MHz
   against 2.88 MHz (``signoff sim signoff/ilmcap.toml ratios --samples 20``). The zero-load
   input current is 41.58 nA at typical (quiescent bench, 41.59 nA in the sign-off run).
   The converter bench at typical regulates at 1.5019 V with a code span of 2 and no fire in the
   clock's low half, and the drawn core passes DRC, LVS and core_decided after ``make layout``
   (``signoff run signoff/core.toml``, verdict PASS). At ff 85 °C with res and cap high, the
   crossing nearest 3 MHz, code 11 runs at 3.37 MHz (3.47 MHz before) with ratios 1.824 to 2.178.
   The change is not adopted, because it moves a crossing outside CI at the cost of the lowest
   mismatch sample's code 11 (2.81 MHz) and leaves ratio_max 6 mV under its limit, and it came too
   late for a whole sign-off run in this session. The base capacitor stays at W 1.3.

   Attempt 2 (adopted) is the low-Vt hysteresis feedback of Code 0 small swing at 1.15 V, which
   was made for that crossing. It brings the code 7 ratio to 2.165 with code 11 at 3.97 MHz and
   ratios 1.759 to 2.165 (``signoff sim crossings/crossings.toml ratios --corner ss_cold_1v40``,
   schematic, 2026-12-23), so the crossing is met. The base capacitor stays at W 1.3.

Code 0 small swing at 1.15 V
   At ss, −40 °C with res and cap high and vout 1.15 V, code 0 ran at 51.8 kHz and code 1 at
   11.0 kHz, so the code 1 ratio was 0.211 (``signoff sim crossings/crossings.toml ratios
   --corner ss_cold_1v15``, schematic, 2026-12-23). Scratch runs of the crossing's deck at a fixed
   code for 1.2 ms with a 40 ns step show the cause. At code 0 the ramp swings between 0.490 and
   0.588 V, and the trigger's output sch only between 0.363 and 0.627 V, so neither feedback device
   ever turns on. Xnfb, a regular device with its source at x (about 0.1 V), needs sch above about
   0.85 V there, and Xpfb would need sch below ground. The trigger is then a plain inverter.

   The small swing lies where the transmission gates of every capacitor bit are in weak inversion
   (between about 0.45 and 0.62 V at that supply), and sch moves at only about 30 mV/µs, which
   is about 0.15 nA from the input stacks on an estimated 5 fF. When the ramp current turns, the ramp steps by about
   60 mV within 2 µs through the gates' resistance and then creeps at about 6 mV/µs, as the bank
   follows. The step takes the overdrive away before sch reaches the feedback's onset. At code 1
   the bank is half as large and the ramp creeps twice as fast, which is probably why sch swings
   there from 0 to 0.985 V, with thresholds of 0.451 and 0.739 V. The hold level vmid (0.531 V) sits in the middle of the
   small swing, but it plays no part at code 0, where no bit is idle and every hold device is off.

   Candidates were first tried at code 0 and 1.15 V and in the oscillator bench's code loop at
   fast_hot, in scratch runs. Xpin1 as a low-Vt device gave a full swing (ramp 0.60 to 0.88 V),
   but code 11 fell from 3.79 to 3.67 MHz at fast_hot, the code 10 ratio rose to 2.202 and code 0
   drew 22.3 nA against 20.0 nA. Xnfb as a low-Vt device gave a full swing at 7.4 kHz, with the
   ratios kept but every code about 7% slower (code 11 at 3.50 MHz at fast_hot), because a regular
   Xnfb with sch at vout had dropped about a threshold below xd, and a low-Vt one lets x rise to
   xd, which widens the band. At L 0.5 it gave 3.48 MHz. A longer Xndrop takes that drop back
   (3.65, 3.70 and 3.82 MHz with L 0.5, 1 and 2 at fast_hot, with the code 10 ratio at 2.163 for
   L 2), but with L 2 code 11 still fell from 4.31 to 4.01 MHz at slow_cold.

   Attempt 1 (adopted): Xnfb is low-Vt (W 0.42, L 0.15), Xndrop is L 1, and the ramp devices
   Xpramp and Xnramp are W 3 (six units) in place of W 2.75, to make up for the wider band. In
   the scratch run code 0 swings fully at 1.15 V, with the ramp between 0.468 and 0.698 V, at
   8.5 kHz, and a step of the selects from code 1 to code 0 after 600 µs ends in the same swing
   (8.55 kHz, ramp 0.468 to 0.697 V). The crossing gives a code 1 ratio of 1.068, so the frequency is monotonic, with ratios
   1.068 to 2.016 and code 11 at 3.47 MHz (3.68 MHz before), and the crossing is met.

   .. list-table::
      :header-rows: 1

      * - Oscillator bench
        - typical
        - slow_cold
        - fast_hot
      * - Code 11 (MHz)
        - 4.12 (4.15)
        - 4.08 (4.31)
        - 3.83 (3.79)
      * - Adjacent ratios
        - 1.754 to 2.105
        - 1.766 to 2.130
        - 1.745 to 2.151
      * - Code 0 (nA)
        - 15.1 (14.7)
        - 14.2 (14.2)
        - 20.8 (20.0)

   The table gives ``signoff sim signoff/ilmcap.toml oscillator`` at each corner (schematic,
   2026-12-23), with the figures before the change in parentheses. No runt was counted. Over 20
   samples at typical the ratios stay within 1.725 to 2.196 (1.699 to 2.188 in the sign-off run)
   and code 11 runs at 3.01 to 5.31 MHz, so sample 16 now meets 3 MHz, by 14 kHz
   (``signoff sim signoff/ilmcap.toml ratios --samples 20``, schematic). The zero-load input
   current is 50.07 nA at typical against 50.84 nA before (quiescent bench, extracted core).
   After ``make layout`` the drawn core passes DRC and LVS, core_decided gives 3.30, 3.13 and 3.07 MHz at typical,
   slow_cold and fast_hot (3.32, 3.29 and 3.03 MHz before), and no clock period at codes 5 to 7
   is short (``signoff run signoff/core.toml``, verdict PASS). The converter bench at typical
   regulates at 1.5062 V with a code span of 1 and no fire in the clock's low half (extracted
   core). The other six crossing corners give code 11 at 3.50 to 4.43 MHz and ratios 1.673 to
   2.162, with 3.50 MHz at ff 85 °C with res and cap high (3.47 MHz before).

Ratios rested on one mismatch draw
   The bias precharge (see Hand-over before the bias node was up) added five devices ahead of
   the rest of the oscillator, which changed the kit's fixed-seed mismatch draw of every device
   after them. The sign-off run of commit e98fc31 then missed ratio_max: the code 10 ratio of
   sample 12 was 2.216, and 2 of the 20 samples were over 2.2. Over 40 samples the oscillator as
   it stood before the precharge reached 2.224 (sample 30, ratios bench, typical, schematic), so
   its earlier pass rested on its draw. The means of the ratios at codes 5 and 8 to 11 were 2.04
   to 2.11, with 0.042 to 0.065 rms.

   Scratch runs over 40 samples, each changing one group, found the sources (ratios bench,
   typical, schematic, 2026-12-24):

   * The select bits and Xnref at four times the area (W 2, L 16 a unit) took code 8's spread
     from 0.065 to 0.042 rms and left codes 10 and 11 at 0.058 and 0.056.
   * The pk mirror (Xpref, Xpnref, Xpramp, Xptop, Xptopboost, Xpdump) at four times the area took
     codes 8 to 11 to 0.025 to 0.033 rms, but code 11 fell by a fifth, to 3.04 MHz in its lowest
     sample.
   * One W 2 reference diode with four times the pk current gave codes 8 to 11 0.031 to 0.033 rms,
     but code 11 ran 19% slower at slow_cold, since a W 0.5 diode and a W 2 one differ in their
     narrow-width threshold.
   * Moving the whole starve boost to code 6 only moved code 5's jump there (code 6 ratio up to
     2.253).

   Fix: four W 0.5 reference diodes and four dump diodes, each its own instance, with Xnref at W 4
   and the select bits four times wider, so that each diode carries what the one did. Bits 1 and 2
   sit 3% under binary, which brings the code 9 and 10 ratios in. The starve boost comes in two
   steps, W 1.8 from code 5 and W 1.7 from code 6, whose sum is larger than the old W 2.5 because
   with W 2.5 split, code 7 ran 2.18 to 2.24 times code 6 at slow_cold. Over 40 samples the ratios
   lie within 1.724 to 2.087 and code 11 runs at 3.69 to 5.85 MHz, and the largest mean ratio is
   2.04 with at most 0.035 rms (ratios bench, typical, schematic, ``--samples 40``).

   The bench at ss, −40 °C and vout 1.15 V then gave code 0 its small swing again (code 1 ratio
   0.365), and the small swing came and went with changes that do not touch code 0 (ratios of
   0.56 to 1.10 over four variants). The PMOS gates of capacitor bits 4 to 6 at L 0.35 give the
   ramp a lower resistance to its largest bits at mid-swing, and code 1 then runs 1.551 times
   code 0 there. A larger base capacitor (W 1.4), tried for more margin on the code 7 ratio,
   brought the small swing back (0.694) and was not adopted, so that mode stays close at this
   crossing.

   The oscillator bench gives the following (schematic, 2026-12-24), with the figures before the
   change in parentheses. No runt was counted.

   .. list-table::
      :header-rows: 1

      * - Oscillator bench
        - typical
        - slow_cold
        - fast_hot
      * - Code 11 (MHz)
        - 4.83 (4.13)
        - 4.90 (4.08)
        - 4.42 (3.83)
      * - Adjacent ratios
        - 1.756 to 2.043
        - 1.752 to 2.171
        - 1.760 to 2.065
      * - Code 0 (kHz)
        - 3.54 (2.78)
        - 3.85 (2.93)
        - 2.99 (2.55)
      * - Code 0 supply (nA)
        - 25.9 (14.7)
        - 27.1 (14.3)
        - 31.3 (20.1)

   The crossing corners' ratios bench gives code 11 at 4.03 to 5.29 MHz and ratios 1.551 to
   2.1965, the highest at ff, 85 °C with res and cap high, where it was 2.178 before (``signoff sim
   crossings/crossings.toml ratios``, schematic, 2026-12-24). The offset and divider columns were
   not rerun, as neither block changed. The drawn core passes DRC and LVS, with core_decided at
   3.83, 3.54 and 3.67 MHz at typical, slow_cold and fast_hot and no short clock period at codes 5
   to 7 (``signoff run signoff/core.toml``), and its area is 17,593 µm². The oscillator draws about
   11 nA more at code 0 and 300 nA more at code 11, which the whole-converter figures of the
   sign-off run include. At code 0 that misses the plan's budget of 15 nA for the oscillator at
   low codes, which stands in signoff/pending with the attempts on it. Xnref and the bits at 3.1
   times their old width in place of four drew 20.0 nA at code 0, typical, but ran code 11 12 to
   13% slower (3.58 and 3.60 MHz at typical and slow_cold), and the drawn core's code 11 at
   fast_hot had only 2% above 3 MHz to give before the change.

Trapezoidal rule rang on the keepers
   With the trigger's keepers of attempts 2 and 3 (see Oscillator stalled with its direction at
   mid-rail) the oscillator bench at 1/160 of a period made false edges at typical: code 1 at
   13.3 kHz and code 2 at 12.2 kHz, ratios 3.72 and 0.92, with attempt 2, and a code 1 ratio of
   2.29 with attempt 3. With attempt 3 the ratios bench found no fifth falling edge at one code in
   3 of 40 samples (samples 14, 23 and 34, 2026-12-24). In sample 14 at code 0 a step of 0.48 µs took
   ``a`` from 1.5 to 0.38 V while ``sch`` was still at 0.43 V, the clock then alternated by ±5 mV
   from point to point, the trapezoidal rule's ringing, and ``a`` rose again 0.8 µs later, a
   false clock period. The same sample at 1/800 of a period, or with Gear integration, has no
   false edge. With the keeper of attempt 4 and Gear, sample 6 of 40 still gave code 2 a false
   edge at the upper turn (ratios 2.560 and 1.292 at codes 2 and 3): with steps of about 45 ns
   ``a`` sat near 0.58 V while ``b`` fell to 0.29 V and rose again, and the clock fell for 50 ns.
   At 1/8000 of a period, or with the truncation error tolerance (``trtol``) at 1 in place of 7,
   the same run has no false edge and costs about 30% more. The oscillator, ratios and model
   decks now integrate with Gear at ``trtol=1``, and the oscillator bench's step is 1/400 of a
   period. At half the step every figure of the oscillator bench at typical moved by 0.18% or
   less, with no runt, and in samples 6 and 14 of the ratios bench every ratio moved by 0.0062 or
   less and code 11 by 0.15% (scratch copies of the sign-off run's decks, commit c98a48e,
   2026-12-24). Alone on one core the oscillator bench takes 117 s a corner and the ratios
   bench 49 s a sample, against 51 to 59 s and 29 s before. The ratios bench then went to half
   that step's rate, about 1/180 of a period (32 s a sample): in samples 6 and 14 every ratio
   moved by 0.0125 or less against the step of 1/360, and over 40 samples the ratios lie within
   1.710 to 2.097 and code 11 runs at 3.59 to 5.69 MHz (ratios bench, ``--samples 40``,
   2026-12-24). The oscillator bench at half the rate took 112 s and stays at 1/400.

Code 7 ratio at ff, 85 °C with res and cap high
   With Gear integration the crossing at ff, 85 °C with res and cap high gave the code 7 ratio as
   2.2105 at 1/400 of a period and 2.2059 at 1/800, against 2.1869 and 2.2026 with the
   trapezoidal rule, so the 2.1965 that the crossing had read before the keeper was already about
   2.20 (ratios bench, scratch copies of the crossing's deck, 2026-12-24). Code 7 runs on the
   base capacitor alone and code 6 adds bit 0, so the base sets that ratio. Fix: the base
   capacitor is L 1.5 in place of 1.3 (4.8 fF). A base of L 1.5 gave 2.162 there and L 1.7
   2.117, with code 11 3% and 5% slower, and at ss, −40 °C and vout 1.15 V both kept code 0's full
   swing (code 1 ratios 1.663 and 1.652). A base of W 1.4 had brought the small swing back before
   the keeper (see Ratios rested on one mismatch draw).

   With the keeper, Gear at ``trtol=1`` and the L 1.5 base, the oscillator bench gives code 11 at
   4.67, 4.70 and 4.29 MHz at typical, slow_cold and fast_hot, ratios 1.750 to 2.045, no runt, and
   26.7, 26.7 and 31.2 nA at code 0 (schematic, 2026-12-24). The eight crossing corners give code
   11 at 3.90 to 5.16 MHz and ratios 1.697 to 2.160, the highest at ff, 85 °C with res and cap
   high (``signoff sim crossings/crossings.toml ratios``, schematic, 2026-12-24); the offset and
   divider columns were not rerun, as neither block changed. Over 40 samples at typical the ratios
   lie within 1.712 to 2.090 and code 11 runs at 3.58 to 5.69 MHz (ratios bench, ``--samples
   40``). The drawn core passes DRC and LVS with core_decided at 3.70, 3.43 and 3.58 MHz and no
   short clock period at codes 5 to 7 (``signoff run signoff/core.toml``, 2026-12-24), and its
   area stays 17,665 µm².

Comparator and divider
----------------------

Kickback of 4.5 mV at the tap
   The pair's channel pulled about 16 fC from the inputs at each edge. Cancel devices on a clock
   copy, a tail precharge PMOS and a matching capacitor on inp bring it to 0.98 mV at typical
   (comparator bench).

Kickback above 1 mV at fast_hot
   With cancel devices the size of the pair, the tap still rose by 1.05, 1.32 and 0.77 mV at
   typical, fast_hot and slow_cold (comparator bench, schematic, 2026-12-23). The cancel channel
   empties at the clock edge, but the pair integrates in saturation and holds only about two thirds
   of its triode charge until its drains have fallen. Cancel devices of W 1.8 (0.9 of the pair's
   channel) and a cancel clock PMOS of W 0.9 in place of 1.15, which empties them a little later,
   give 0.78, 0.94 and 0.62 mV, with energy of 0.254, 0.270 and 0.234 pJ a decision against 0.256,
   0.274 and 0.242 pJ before, and decisions in 4.85, 3.94 and 6.17 ns. The offset's σ moved from
   3.16 to 3.14 mV (offset bench, 20 samples, typical). The converter bench at typical still met
   every row (1.5019 V, no fire in the low half), and the drawn core passed DRC and LVS with code 11
   at 3.13 MHz or more (core_decided). This change was adopted.

Comparator energy above 0.2 pJ
   Before attempt 3 the comparator took 0.265, 0.284 and 0.247 pJ a decision at typical, fast_hot
   and slow_cold (comparator bench, schematic, 2026-12-23). A scratch copy of the bench with a sense source in
   each PMOS supply branch split the 177 fC a decision at typical as follows.

   ==================================================  ========
   Branch                                              Charge
   ==================================================  ========
   Cancel clock (clkk, the cancel channels)            37 fC
   Output gate and driver (deca, firen, fire)          34 fC
   Pair drain precharge (dinp, dinn)                   32 fC
   Latch outputs (outa, outb)                          28 fC
   Clock buffers (clkn, clkb)                          25 fC
   Tail precharge (tail, the pair's channel)           21 fC
   ==================================================  ========

   No branch holds much more than a fifth, so the limit can't be met by one device. Attempt 2 took the
   largest share down with cancel devices of W 1.4 in place of 1.8 (0.7 of the pair's channel).
   It was not adopted, because the tap then dips further at the evaluation edge.

   ===========  ===========  ============  ==========
   Corner       Energy       Kickback      Decision
   ===========  ===========  ============  ==========
   typical      0.253 pJ     1.40 mV       5.84 ns
   fast_hot     0.270 pJ     1.75 mV       4.31 ns
   slow_cold    0.238 pJ     1.05 mV       7.87 ns
   ===========  ===========  ============  ==========

   These figures come from the comparator bench on the schematic (2026-12-23). The cancel devices
   are pinned near 0.9 of the pair by the 1 mV kickback limit, and 9 to 14 fJ is all they can give
   without it.

   Attempt 3 trimmed the devices that only carry a finished decision. The latch PMOS went from
   W 1 to W 0.5, the output driver from W 0.65 and 1.3 to W 0.42 and 0.84, and the AND branch's
   PMOS pair on firen from W 0.84 to W 0.5. The latch PMOS act only once the outputs have split,
   and fire still drives its 8 fF well inside 1 ns.

   ===========  ===========  ============  ==========
   Corner       Energy       Kickback      Decision
   ===========  ===========  ============  ==========
   typical      0.258 pJ     0.81 mV       5.47 ns
   fast_hot     0.277 pJ     0.95 mV       4.14 ns
   slow_cold    0.238 pJ     0.64 mV       7.47 ns
   ===========  ===========  ============  ==========

   These figures come from the comparator bench on the schematic (2026-12-23). The decisions got
   faster, and leakage at fast_hot went from 2.41 to 2.48 nA. The offset's σ stayed at 2.84 mV (offset bench,
   20 samples, typical), the model bench at typical met every row (3.0 mV agreement, noise
   estimate 0.87 mV, no fire in the low half), and the converter bench at typical met every row
   (1.5017 V, no fire in the low half). After ``make layout`` the drawn core passed DRC and LVS
   with code 11 at 3.13 MHz (``signoff run signoff/core.toml``, PASS). This change was adopted. It
   saves 7 to 9 fJ, about an eighth of the gap to 0.2 pJ.

Comparator noise above 0.5 mV
   The noise estimate integrates the replica pair's noise up to 1/(2 Tint). At typical Tint is
   0.64 ns and the estimate is 0.87 mV rms (comparator bench, schematic, 2026-12-23). The
   estimate falls only as the drain capacitance times the pair's gm/ID grows, and the pair's gm/ID
   is set by its 0.9 V input and the switch tail. Attempt 1 put a 20 fF MIM capacitor (W 3.2
   L 3.2) on each pair drain to lengthen the integration. It was not adopted, because the energy
   rose by 0.1 pJ and kickback went over 1 mV at typical and fast_hot.

   ===========  ===========  ===========  ==========  ===========  ==========
   Corner       Noise        Tint         Energy      Kickback     Decision
   ===========  ===========  ===========  ==========  ===========  ==========
   typical      0.57 mV      1.64 ns      0.364 pJ    1.18 mV      6.58 ns
   fast_hot     0.72 mV      1.35 ns      0.370 pJ    1.33 mV      5.47 ns
   slow_cold    0.44 mV      2.11 ns      0.364 pJ    0.99 mV      8.54 ns
   ===========  ===========  ===========  ==========  ===========  ==========

   These figures come from the comparator bench on the schematic (2026-12-23). Reaching 0.5 mV at
   fast_hot this way would need about 40 fF on each drain and about 0.47 pJ a decision, so the
   noise and energy rows pull against each other. Scratch runs of the bench with an L 1 tail
   (cancel devices of W 1.0 and 1.4) gave 0.74 mV at typical with 1.9 to 2.4 mV of kickback and no
   energy saved, because the longer tail loads clkb as much as it saves in the pair's channel.

   Attempts 2 and 3 raised the pair's gm/ID instead, with a tail that limits the pair's current so
   that the common source sits higher and the pair integrates nearer weak inversion. The drawn
   core splits the tail into two units, each at least the minimum width of 0.42, so the tail
   can't be narrower than W 0.84 and is weakened by its length. The starved pair holds less
   channel charge while it integrates than in triode after the decision, and no size of the
   cancel devices matches both. A slower cancel clock PMOS of W 0.42 empties the cancel channels
   across the integration rather than ahead of it.

   Attempt 2 took the pair to W 4 L 1, the same gate area at half the length, with a W 0.84 L 1
   tail. In the replica at typical the pair's gm/ID rose from 6.1 to 12.5. The cancel devices went
   to W 1.9 L 2, the cancel clock PMOS to W 0.42 L 0.4 and its NMOS to L 0.3.

   ===========  ===========  ===========  ==========  ===========  ==========
   Corner       Noise        Tint         Energy      Kickback     Decision
   ===========  ===========  ===========  ==========  ===========  ==========
   typical      0.52 mV      1.00 ns      0.279 pJ    0.81 mV      4.92 ns
   fast_hot     0.63 mV      0.97 ns      0.298 pJ    1.03 mV      4.32 ns
   slow_cold    0.43 mV      1.02 ns      0.265 pJ    0.80 mV      5.61 ns
   ===========  ===========  ===========  ==========  ===========  ==========

   Attempt 3 kept the W 2 L 2 pair and took the tail to W 0.84 L 0.5, with cancel devices of W 1.9
   L 2 and a cancel clock PMOS of W 0.42 L 0.25. The replica's gm/ID rose only to 7.1.

   ===========  ===========  ===========  ==========  ===========  ==========
   Corner       Noise        Tint         Energy      Kickback     Decision
   ===========  ===========  ===========  ==========  ===========  ==========
   typical      0.79 mV      0.96 ns      0.262 pJ    0.86 mV      6.13 ns
   fast_hot     0.95 mV      0.88 ns      0.284 pJ    1.18 mV      4.84 ns
   slow_cold    0.63 mV      1.01 ns      0.245 pJ    0.75 mV      7.93 ns
   ===========  ===========  ===========  ==========  ===========  ==========

   These figures come from the comparator bench on the schematic (2026-12-23). Neither change was
   adopted, so the offset, model, converter and drawn-core checks were not run for them. Attempt 2
   comes closest to 0.5 mV, but it costs 21 fJ a decision at typical and 26 fJ at slow_cold, 7 to
   11% more at the three corners. A scratch copy of the bench with a sense source in each PMOS
   supply branch put about 7 fC of the 14 fC added at typical in the wider pair's drain and source
   junctions, 6 fC in the longer tail's gate on clkb and 2 fC in the cancel clock. Attempt 3 costs
   2 to 3% more energy for 9 to 12% less noise, and its kickback at fast_hot is 1.18 mV on the rise
   during integration and 1.03 mV on the dip at reset, so resizing the cancel devices can't bring
   both under 1 mV. A scratch run with the W 4 L 1 pair and a W 0.42 L 0.5 tail, which the drawn
   core can't hold, gave 0.53 mV and 0.273 pJ at typical.

   The bench's ``noise`` analysis runs at 20 points a decade from 1 kHz and stops at the last point
   at or below 1/(2 Tint), so the estimate leaves out up to 11% of the band and reads up to 6% low.
   At typical the printed 0.87 mV is integrated up to 708 MHz of the 779 MHz band, and the whole
   band gives about 0.90 mV (scratch runs of the replica at 708 and 794 MHz, interpolated). The model
   bench's noise deck uses the same grid.

Reference input jumped by 100 mV
   Behind 100 kΩ, inp had only gate capacitance, so the cancel edge kicked it freely. A 4 pF MIM
   capacitor on inp inside the comparator holds it.

Slow dip after reset
   The pair emptied its channel as the tail drifted up through subthreshold current, about 2 mV
   at the tap. The tail is pulled to vout in reset.

Short fire pulses on close decisions
   Both latch nodes dip to about 0.7 V before they split and crossed the balanced output
   inverters, which showed as −1 mV of offset. Low-threshold output inverters fix it.

Set-reset latch at the operating point
   A latch that holds its decision through clk low has more than one DC solution, so the
   operating point lands anywhere. A supply ramp from zero brings it up set, and the first rising
   clk edge sets it in normal running. The comparator bench starts it by ``.ic``.

Comparator leakage at fast_hot
   Minimum-length PMOS devices leaked 97 nA at fast_hot. L 0.18 on the decision path and L 0.25
   elsewhere bring it to 2.25 nA (comparator bench).

Comparator figures moved with the time step
   At a 0.5 ns maximum step, energy and decision time scattered by ±7% between netlists that
   differ in nothing that matters. The measured runs use 0.1 ns.

Fixed ratio capacitors settled in 72 µs
   With fixed capacitors on the tap, τ = 18 MΩ × 4 pF. Trim capacitors switched by the trim bits
   follow the selected tap, with equal ratio steps, so a vout step reaches fb at once.

Capacitor ratio moved at slow_cold
   The MIM edge term moves with the corner, so small and large capacitors ratio differently
   (2.9 mV error at slow_cold). Every ratio capacitor is built from one unit cell.

False operating point of the string
   At fast_hot the code 10 ratio read −0.47, because res_xhigh_po settled on a false operating
   point. The divider bench gives the string nodes ``.nodeset`` values.

Divider leakage at fast_hot
   Minimum-length trim inverters leaked 87 nA at fast_hot. L 1 and hvt PMOS bring it to 23.6 nA.

MIM multiplier scales only mismatch
   In the kit's cap_mim_m3_1, ``mult`` scales only the mismatch term and leaves one cell's
   capacitance. Groups of equal cells use both ``m`` and ``mult`` set to the count, which gives
   the capacitance and the mismatch spread of separate cells.

Divider cost
   The behavioural res_xhigh_po elements, not the 271 MIM cells, dominated the divider's cost.
   Merging the long resistor runs (25 to 17 instances) cut its cost per step by 20%.

Whole converter
---------------

Sequencer stayed unknown after an ``.ic`` start
   Every whole-converter run starts from an ``.ic`` of 1.5 V on vout, so ``ready`` is high from the
   first step and the co-simulated sequencer never saw a reset. Its outputs read as zeros, the
   oscillator ran with no select bit set, and the first converter run "regulated" at a code that
   does not exist. A reset pulse 1 ns into the run fixed that at first, but Icarus reports a
   change that it makes between two calls from ngspice only at the next call, and d_cosim drops an
   output that falls due before that call ("output scheduled with impossible delay"). At zero load
   the selects of the start code were lost this way and the oscillator ran at 190 kHz at "code 0".
   The co-simulation top (benches/sequencer_cosim.sv) now sets the state that reset leaves at time
   zero, at code 11 or at the code a bench gives with ``+start_code=N``. The product RTL keeps its
   reset, which the startup bench drives through ``ready``.

Coarse time steps changed the loop
   In scratch copies of the converter deck (100 µs each), a 20 ns maximum step at 20 µA, typical,
   showed 107 mV of ripple and an output mean of 1.483 V with trapezoidal integration. With 10 ns
   it showed 51 mV, and with 5 ns and 2 ns 36 mV and 1.502 V. The first cut then moved to Gear
   integration with a 20 ns step at 20 µA (not the 5 ns that an earlier version of this note
   gave). The maximum steps now in use are listed beside the CPU table below.

Oscillator did not follow code changes
   In the converter at typical the median clock period was 434 ns at code 11 and 729 ns at code 9,
   where the oscillator bench gives 300 ns and about 1.2 µs. The loop hunted over codes 8 to 11.
   The mirror bits change the current through the reference diodes, whose nanoampere currents take
   microseconds to settle after each code change.

Trapezoidal ringing fired the comparator
   At 1 µA with trapezoidal integration and a 50 ns step, the comparator's output switched high
   with the tap 80 mV above the reference, during long clock phases and with no clock edge, while
   the node voltages alternated from step to step. The output reached 1.64 V. In a scratch copy of
   the regulation bench's 1 µA deck with Gear integration, the same run settles at 1.504 V with 19 mV of ripple (typical, 2.7 V). Every
   whole-converter bench uses Gear integration.

Short pulses on fire started no cycle
   At 1 µA, typical, 3.0 V, the comparator's ``fire`` output showed pulses of 2 to 56 ns in the
   low half of the clock, and 30 pulses in 46 µs started only 6 switching cycles. Counting such
   pulses as fires gave an efficiency of 389%. The benches count a cycle where S1's gate falls
   through half the battery voltage. The pulses were flips of the comparator's hold latch in the
   simulator (see "Phantom fires" below).

Planted fault voided the run
   The first planted fault swapped the comparator inputs. No switching cycle starts then, so the
   converter bench's fire-counted measures find nothing and the run is void, which is no catch.
   The planted fault is now a reversed trim bus, which leaves the loop running with the output
   about 60 mV low. The converter bench still prints nothing when no cycle starts at all.

Phantom fires
   The first cut's light-load figures rested on fires that the simulator made up (design review,
   V1). Scratch runs at typical, 3.0 V, trim code 8 showed two separate faults, both numerical.

   Truncation error control did not see the controller. ngspice holds each device charge to a
   tolerance of at least ``chgtol`` (10 fC by default) times ``trtol``, which is more than the whole
   swing of any node under about 7 fF. In one accepted 2 ns step the clock rose from 0 to 1.48 V
   and the StrongARM latch resolved completely, the wrong way, with the tap 50 mV above vref. In a
   bench of the comparator and the oscillator alone at code 11 with the tap 50 mV high, where no
   decision should fire, a 100 ns maximum step gave 47 fires in 20 µs, 33 of them in the clock's
   low half. ``chgtol=1e-16`` makes every femtofarad node count, and no wrong decision was seen
   with it. 3e-16 and 1e-15 still gave 3 and 26 wrong decisions.

   The hold latch flipped by itself. With its nodes at a few femtofarads, both states of the
   latch satisfy the implicit equation of a step of a few nanoseconds, and after a rejected longer
   step Newton's iteration landed in the other state within three iterations (``itl4=3`` changed
   nothing). ``bypass=0``, the Sparse solver in place of KLU, ``reltol=1e-4`` and ``chgtol`` down to
   1e-17 did not stop it (8 flips in 20 µs at 1e-17). A 1 ns maximum step did, at about ten times
   the cost of a light-load run. The latch now holds 50 fF on each node (Xholdcap, Xholdncap),
   which hardens it against charge coupled in while the power stage switches and sets it in about
   5 ns. With these and ``chgtol=1e-16`` the same bench showed no flip at 20 ns and 100 ns steps.
   At zero load one flip to mid-rail was still seen in 2.5 ms with a 500 ns step, so zero-load
   runs use 100 ns.

   Every whole-converter bench now prints ``low_half_fires``, the fires that start while the clock
   is below half the output, over its measured window, and a row holds it at 0.

Each fire counted twice
   When ngspice rejects a time point, XSPICE backs up its own events, but Icarus can't go back.
   An edge of clk seen in a rejected point reached the sequencer again a few picoseconds later
   (a monitor in the co-simulation printed falling edges at 13.307 ns and 13.311 ns), so each fire
   counted as two fires in a row and raised the code. With the tight charge tolerance, which
   rejects many more points, the loop sat at code 11 at 20 µA and 1 µA. The first cut's three codes
   at 20 µA (loop_settles) came partly from this. The co-simulation top now takes clk and fire
   100 ps after their last change, which swallows the repeated edge.

Oscillator started from its balance point
   The operating point puts a relaxation oscillator at its balance point, and at low codes the
   first edge came 134 µs (code 4) and 691 µs (code 0) after the start, while the output drooped
   by 180 mV. Runs that start regulated set the ramp to 0.3 V by ``.ic``, below the lower
   threshold, and hold it there for the first 50 ns (Selects arrived after a regulated start).

Clock edges cost the run
   With ``chgtol=1e-16`` each clock edge takes 190 to 400 time points within 10 ns of it (median
   step 15 ps), and a 20 µA cycle about 1,500 points. The loop settles near two clock periods a
   cycle, so the edges set the cost. Runs start at the code that their load needs and stop on
   their last counted cycle (``stop when`` on S1's gate), and the sequencer selects its slowest
   clock while in reset, so that a start-up ramp does not pay for 4 MHz edges that switch nothing.

Extracted core needs 10 ns at 1 µA
   With the extracted core the step check moved the 1 µA output by 3.7 mV at typical and its
   efficiency by 1.25 points at slow_cold when the 20 ns step was halved. In the slow_cold run at
   20 ns single clock periods at codes 5 and 6 stretched from about 8 µs to 9.9 and 13.3 µs, which
   changed the pattern of fires, while runs at 10 ns and 5 ns gave the same periods within 0.01 µs
   and the same output within 0.02 mV (1.50471 and 1.50469 V, 65.19% and 65.11%, light run decks
   rerun alone, 2026-12-23). The 1 µA runs and the load step now run at 10 ns, which cost the
   1 µA run about a third more points.

Zero load comes in single pulses
   At zero load the output droops for 600 to 700 µs between single cycles at code 0 or 1, and the
   input current is averaged over whole intervals between the starts of two bursts of cycles, not
   over a number of cycles.

Trim trials read an unsettled output
   Each trial of the regulation bench's trim search runs one settling and three measured cycles
   from an ``.ic`` of 1.5 V. After the oscillator's ratio change the trials at fast_hot read
   1.4986 V at code 8, 1.5201 V at code 10 and 1.5189 V at code 12, so the search's order check
   stopped the bench (sign-off run of commit 67034e9): the output had not climbed to code 12's
   level, about 35 mV up, within the trial. Each trial now starts at 1.5 V plus 0.6% a code from
   the centre code, the trim's nominal step, and the same search reads 1.4986, 1.5066, 1.5145 and
   1.5417 V at codes 8, 9, 10 and 12 (regulation bench, fast_hot, Vin 3.0 V, 2026-12-24).

Oscillator stalled with its direction at mid-rail
   The sign-off run of commit 03ed13a missed the 1 µA output at typical and Vin 3.3 V
   (1.44051 V) and counted one fire in the clock's low half there. In the 1 µA run the extracted
   core's clock stopped for 108 µs at code 5 after a quick step from code 5 to 4 and back: the
   ramp stood at about 0.69 V, the trigger's output ``sch`` at 0.64 V and the direction node ``a``
   at 0.59 V, where both direction switches pass their nanoampere currents and the ramp has no
   net current (light-load deck of the regulation bench, extracted core, scratch). The schematic
   core did not stall in the same run.

   Attempt 1 (not adopted): a keeper on ``a`` gated by ``b``, an inverter with L 1 and L 2,
   fought Xpinv1 at low codes, and the same run's output fell to 1.08 V. Attempt 2 (not adopted):
   keepers of W 0.42 L 4 (PMOS) and L 8 (NMOS) ended the stall, with clock periods of at most
   20.3 µs and the output at or above 1.467 V, but hung 42 fF of gate on ``b``, and code 11 fell
   from 4.83 to 4.52 MHz at typical (oscillator bench, schematic). Attempt 3 (not adopted): each
   keeper as a minimum switch on ``b`` in series with the same long device, held on from the
   rails, gave 4.55 MHz, since the NMOS keeper fights Xpinv1 at each turn. At vout 1.15 V, ss,
   −40 °C it held ``a`` at 0.47 V while ``sch`` sat at 0 V, and code 11 ran at 41 kHz (crossing
   ratios run, ss_cold_1v15, 2026-12-24).

   Fix (attempt 4): the PMOS keeper of attempt 3 alone (Xpkeeper, Xpkeeplong), which Xninv1
   outdrives at every supply. The same light-load deck ends at 1.5017 V with no fire in the
   clock's low half and no clock gap longer than 28.0 µs, a code 4 period (``signoff sim`` of the
   deck, extracted core, typical, 2026-12-24). Code 11 runs at 4.79, 4.83 and 4.39 MHz at
   typical, slow_cold and fast_hot (oscillator bench, schematic), and the drawn core's at 3.78,
   3.51 and 3.65 MHz (``signoff run signoff/core.toml``, 2026-12-24); the core grew to
   17,665 µm².

Code step left the trigger at mid-rail
   The regulation bench's 1 µA runs start at the settled code with the ramp preset, and seldom
   step the code where the trigger switches. The walkdown bench starts at code 6 with the output
   30 mV above its target and lets the loop step down through the light-load codes for 400 µs
   at 1 µA. On commit 7bcd1b4 it showed the fault (walkdown bench, typical, extracted core,
   2026-12-24). At Vin 3.3 V a step from code 5 to 4 at 286.5 µs gave one clock period of 0.014
   times code 4's and then stopped the clock for 3.50 times code 4's period (code 5's median
   period times 1.85, as code 4 ran fewer than three periods), while the output fell to 1.372 V; the mean over the second half still read 1.4789 V and the efficiency 50.6%.
   At 2.7 V each step from code 7 to 6, and at 3.0 V each step from 6 to 5, gave an edge without
   a fire, a period of 0.050 and 0.062 times the code's. With the bench's first form, a Vin
   ramp from zero and the walk down from hand-over at code 11, the run at 3.3 V stalled for 95 µs
   at code 4 and then chattered at about 4 MHz for 6 µs, and its efficiency was 35.3%.

   Cause. The sequencer sets the selects about 0.3 ns after the falling clock edge, and that edge
   is the trigger switching at the ramp's lower threshold. Idle capacitor bits were held at vmid,
   a level inside the hysteresis band. On a step from code 5 to 4 bit 2 joins the ramp and pulls
   it from about 0.52 V back to about 0.70 V, inside the band, and c2 switches the first starve
   boost off, so the trigger is left mid-swing on its 5 nA starve current. Its output ``sch``
   stops near 0.63 V and the direction node ``a`` near 0.59 V, where both direction switches
   conduct and the ramp has no net current. The pull-up keeper conducts only while ``b`` is low,
   so it does nothing on this side. On the steps from code 7 to 6 and from 6 to 5 the trigger
   turned twice within a microsecond instead of stopping, the short periods above.

   Attempt 1: each hold switch ties its idle bit to ground, and the vmid generator (Xpmid,
   Xnmid, Xnmidbias, 0.5 nA) goes. A bit that joins now pulls the ramp below the lower threshold,
   to roughly 0.27 V on the step from 5 to 4 by the bit's and the ramp's capacitances, and the
   trigger finishes its swing. The walkdown
   bench gave means of 1.4997, 1.5011 and 1.5042 V at Vin 2.7, 3.0 and 3.3 V, clock periods from
   0.909 to 1.230 times their code's, with the longest the first period after a down-step, and
   no fire in the clock's low half (extracted core, typical). The drawn core passed DRC and LVS.
   The crossings' ratios moved, though: codes 5 and 6 ran 1.6% and 1.3% slower and codes 8 to 11
   about 1% faster at ff, 85 °C with res and cap high, and the code 7 ratio there rose from
   2.157 to 2.185, and from 2.160 to 2.187 at half the step (``signoff sim
   crossings/crossings.toml ratios``, schematic, against commit a82dfcc at the same step). Scratch
   copies of that deck with the bits held at an ideal 0.53 V or 0.25 V source gave 2.175 and
   2.179, so the shift does not come from the hold level alone, and no level restores the
   old ratio. Not adopted as it stood.

   Attempt 2 (adopted): the same, with the base capacitor at L 1.6 in place of 1.5 (5.1 fF).
   The code 7 ratio at that crossing is 2.163, and 2.168 at half the step. The walkdown bench
   gives means of 1.4994, 1.5003 and 1.5036 V at Vin 2.7, 3.0 and 3.3 V, the lowest output 1.478
   V, clock periods from 0.909 to 1.229 times their code's, an efficiency of 63.4, 61.7 and 55.9%,
   and no fire in the clock's low half; at half the step every mean moved by 0.1 mV or less, each
   efficiency by 0.2 points or less and each period ratio by 0.0002 or less (walkdown bench,
   typical, extracted core, 2026-12-24). The oscillator bench gives code 11 at 4.62, 4.64 and
   4.28 MHz at typical, slow_cold and fast_hot, ratios 1.751 to 2.041, no runt, and 26.1, 26.0
   and 30.2 nA at code 0 (schematic). The eight crossing corners give code 11 at 3.88 MHz or
   more and ratios 1.672 to 2.163 (schematic). The drawn core passes DRC and LVS with
   core_decided at 3.67, 3.40 and 3.57 MHz and no short clock period at codes 5 to 7 (``signoff
   run signoff/core.toml``), and its area is 17,593 µm².

   The sign-off run of commit f142d87 (``.ci/run`` on a clean clone, empty HOME, 2026-12-24)
   then missed vout_1u at fast_hot and Vin 3.3 V: 1.45599 V, where the design before gave
   1.4674 V (regulation bench, ``signoff sim`` on commit a82dfcc's circuits, scratch). Every
   other vout_1u figure holds (1.4965 to 1.5029 V), and the walkdown rows, the oscillator rows,
   the ratios over mismatch (1.713 to 2.090, code 11 at 3.90 MHz or more) and the core's rows
   are met. That regulation run starts at code 4, the bench's guess, with the ramp at 0.3 V, and
   its first charge to the upper threshold took 28.8 µs against 21.0 µs before, while the
   periods once running differ by about 1%. The output then droops to 1.419 V before the
   measured window, and the loop climbs to code 6 inside its five cycles. The same deck with the
   idle bits' initial level at 0 V, or with no initial level on any bit, gave the same first
   edge within 0.3 µs. A rerun of the deck that probes the ramp shows the cause: the ramp is at
   0.01 V 0.1 µs into the run, against 0.32 V with the earlier design. In the operating point the
   co-simulated sequencer's selects leave every bit idle, so code 4's bits join the ramp at
   t = 0 from their hold level, which is now ground, and the ramp's own initial level is lost;
   with vmid the join had left it near 0.3 V by chance. The ramp then takes 10.6 µs to reach
   0.5 V, against 3.7 µs (probed reruns, fast_hot, Vin 3.3 V, 2026-12-24). The schematic
   oscillator alone at ff, 85 °C, started at code 4 with the ramp at 0.3 V, reaches 0.5 V in 4.0
   and 4.1 µs with either hold level. The miss thus comes from a start state that the circuit
   never meets in use, where the sequencer starts at code 11 with every bit idle and bits join
   only at falling clock edges. The walkdown bench at fast_hot, which measures the settled loop
   over 400 µs, gives 1.4970 V at Vin 3.3 V and 1.4994 V at 3.0 V, with periods from 0.87 to
   1.18 times their code's (scratch ``signoff sim``). That was attempt 1 on the figure, which
   found its cause; the next note gives the fix and the figures since. Every whole-converter run
   of the sign-off run of commit f142d87 printed low_half_fires = 0.

Selects arrived after a regulated start
   d_cosim drives every output of the co-simulated sequencer low in the operating point and
   steps Icarus only once the first time step is accepted, so the start code that
   benches/sequencer_cosim.sv sets at time zero reaches the selects about 1 ns into the run. Low
   selects are code 7's, so every run that starts regulated at another code began with the
   wrong bits on the ramp: at code 6 or lower the start code's bits joined from ground and
   pulled the ramp from 0.3 V to 0.01 V (previous note), and at codes 8 to 11 the mirror bits
   came on only then. No select can be set in the operating point from the bench's side, since
   d_cosim sets its outputs there itself.
   Fix (attempt 2 on vout_1u at fast_hot, Vin 3.3 V; no change to the circuit): a bench switch
   (10 Ω, 1e13 Ω off) ties the ramp to a 0.3 V source until 50 ns into the run and then opens for
   the rest of it, so the joined bits charge to the ramp's start level through their join
   switches and the idle bits stay at ground, as in a chip running at the start code. In a
   200 ns probe of the zero-load deck at slow_cold, code 0, where all seven bits join, the selects
   were in place 2 ns into the run, bit 0 was at 0.2943 V at 2 ns and bit 6, the largest and
   slowest (about 6 ns a time constant), at 0.2997 V at 49 ns (ngspice on a copy of the deck,
   2026-12-25). Open, the switch's 1e13 Ω passes under 0.15 pA, against the nanoampere ramp
   currents that the 10 nA bias sets. Each regulated run reads every select at the release and at
   the first falling clock edge, before which no select can change, and fails where the two
   differ or where that edge comes before the release (tools/converter_runs.py, check_start). In the 1 µA run at fast_hot, Vin 3.3 V the
   first rising clock edge now comes at 22.9 µs, about the 22.3 µs of code 4's low half there,
   against 28.8 µs. The output still droops, to 1.427 V: the bench starts at code 4, and the
   output falls while every code 4 period fires, so the loop climbs to code 6 within the window, and its five counted cycles read 1.4626 V, 1.4626 V again at half the maximum step
   (scratch ``signoff sim`` of the regulation bench at fast_hot, Vin 3.3 V, at both steps,
   2026-12-25). The sign-off run of commit 4679598 (``.ci/run`` on a clean clone, empty HOME,
   2026-12-25) gives vout_1u from 1.4626 to 1.5043 V at every corner and Vin, so the row met and
   left signoff/pending. The same run moved other regulated figures: efficiency_20u at typical
   67.7 to 64.3% (the eight counted cycles now fall on another part of the code 9 and 10 pattern,
   and the output rises 3.8 mV across them, energy that the figure counts as lost), efficiency_1u
   62.5 to 63.0%, quiescent 46.8 to 46.7 nA, the load step at floor 0 1.145 to 1.116 V and at floor
   8 1.425 to 1.429 V, walkdown_1u 1.4994, 1.5003 and 1.5036 V to 1.4991, 1.5009 and 1.5029 V and
   the walkdown periods to 0.833 to 1.234 times their code's. The walkdown bench at fast_hot,
   Vin 3.3 V gives 1.4967 V at codes 5 to 7, periods 0.930 to 1.191 times their code's (scratch
   ``signoff sim`` of commit 4679598, 2026-12-25).

Co-simulation hung in a folder with capitals
   A ``.ci/run`` on commit 98cf661 in a scratch clone under /tmp/ci_final.TUwv hung in the
   start-up bench's first slow_cold run: ngspice had read 1 s of CPU in 45 minutes, with both
   threads waiting on each other. ngspice lowercases the co-simulation's arguments, so the
   sequencer's path named /tmp/ci_final.tuwv/..., which vvp could not open, and the bridge then
   waited for ports it never got instead of failing. Every earlier clone had a lowercase path.
   Fix: each run copies the built sequencer into its own folder, where ngspice runs, and names it
   there without a folder, and a missing build stops the run before ngspice starts
   (tools/converter_runs.py, with a test whose project folder has capitals). A ``.ci/run`` of
   commit 530f0be in a fresh clone under /tmp/CI_Final_Scratch, with an empty HOME, then ended
   SIGNOFF PASS on both configurations with exit 0 in 39.6 minutes, and all 236 figures of
   ``signoff/ilmcap.toml`` equal to those of the sign-off run.

Sign-off run over the CPU budget
   The sign-off run of commit c98a48e took 205.8 core-minutes (user and system time of the whole
   ``.ci/run``, 32.8 minutes on 8 cores) against the plan's 180. The regulation bench's nine runs
   took 87.4 of them, the start-up bench's cold runs, the keeper's slower light-load runs and
   the oscillator decks at Gear with ``trtol=1`` most of the rest. Each regulation run searched
   the trim at the tester's 27 °C and Vin 3.0 V whatever its own Vin, so the three Vin runs of a
   corner ran the same four trials, whose decks differ only in a header line that no deck reads.
   Fix: the first run of a corner searches and leaves the code and its trials beside the runs'
   folders, under a key drawn from the header and the cell netlist, and the other two wait for
   it and read it; a fire in the clock's low half during a trial counts in each run that uses
   it. The three runs at typical gave the same figures as before and took 328, 329 and 592 s of
   CPU against 596, 608 and 599 s (``signoff sim`` of the regulation bench at typical,
   2026-12-24). With that and the ratios bench's step at about 1/180 of a period (see
   Trapezoidal rule rang on the keepers), the sign-off run of commit 60ec2ba took 154.4
   core-minutes and gave the same figures but the ratios over mismatch (CPU time below).

Hand-over before the bias node was up
   Every whole-converter run, the start-up ramps included, started from an operating point, in
   which the ideal 10 nA source has already charged the oscillator's bias node. On an unpowered
   chip every node starts at 0 V, and the bias alone charges Xcbias and the mirror gates at about
   2.5 mV/µs, so the node reaches its operating point about 0.2 ms after power-up. ``ready``
   depends only on vout and vin, and in a cold start at fast_hot (10 µs ramp to 3.3 V, 20 µA
   constant-current load, ``uic``) it rose at 27.1 µs with the bias node at 0.068 V. Code 11 gave
   a few slow edges, the output fell to 1.083 V, ``ready`` rose four times in 80 µs, and the
   startup bench's figure was 1.2265 V against 1.40 V (startup bench with the cold run added,
   extracted core, 2026-12-23). Holding ``ready`` until the node is up would need a second current
   to compare it against, so the node is charged instead.

   Fix: while ``ready`` is low, a follower (Xnfollower) charges the bias node from vout until
   Xnlimit, at eight times the W/L of Xnbias, carries the current of a long PMOS stack
   (Xpprecharge1, Xpprecharge2). That puts the node a little above its operating point: 4, 18 and
   35 mV at slow_cold, typical and fast_hot in scratch runs of the oscillator with vout at 1.4 V
   and ``ready`` held low, where the stack's current grows from 92 to 145 nA. ``ready`` turns the
   stack off and Xnrelease holds the follower's gate at ground, so nothing is left on the bias
   node but its leakage. The five devices sit in two free stretches of the core's rows, and the
   drawn core grew from 17,246 to 17,318 µm². Attempt 1 (not adopted): Xnlimit at six times the W/L put the node
   11, 29 and 49 mV up, the first clock periods after hand-over at fast_hot were 50 ns, and the
   100 µs ramp there ended at 1.4383 V. Attempt 2 is the fix.

   The startup bench now also starts an unpowered chip at every corner (``cold``), and its
   figure counts in the startup row. With the fix, ``ready`` rises once, at 41.3, 112.4 and
   27.2 µs at typical, slow_cold and fast_hot, with the bias node at 0.461, 0.529 and 0.382 V. The
   output ends at 1.5029, 1.4381 and 1.5116 V and stays at or above 1.4393, 1.3591 and 1.3469 V
   once ``ready`` has risen, which a new row, startup_cold_low, holds above 1.2 V, over the
   brown-out level of every corner (single startup benches, extracted core, 2026-12-23). Every
   figure of the three runs held within 0.1 mV at half the step. In the cold run at slow_cold the
   node falls by 8.5 mV at hand-over, which it does not in the ramps from an operating point, and
   code 11 runs at 2.7 MHz for its first cycles against 3.5 MHz in the ramps.

   With the final oscillator (keeper, L 1.5 base capacitor) the sign-off run of commit 60ec2ba
   gives ``ready`` rising once at every corner, with the bias node at 0.461, 0.526 and 0.383 V at
   typical, slow_cold and fast_hot. The cold runs end at 1.4987, 1.4246 and 1.5063 V and stay at
   or above 1.4320, 1.3549 and 1.3384 V once ``ready`` has risen, and the startup row's figure is
   1.4246 V at slow_cold, set by its cold run. Every one of these figures held within 0.1 mV at
   half the step (Step halving).

Sequencer logic
---------------

``make sequencer`` runs the sequencer bench (benches/sequencer.py), which builds and runs two
Icarus simulations of rtl/sequencer.sv. The first compares the code and both select buses, after
every falling edge and every change of reset, with a reference model of the double-half rule
(benches/sequencer_model.sv) that was written from the architecture's Sequencer section rather than
from the RTL. Directed sequences cover each part of the rule, saturation at 11 and at the floor,
floors above 11, and floor changes and resets in either half of the clock. 120,000 random edges
(seed 1729) follow in twelve segments with fire rates from 5% to 95%, with rare floor changes
and resets. Every coverage bin that stays empty counts as a failure: each kind of decision, the
two-fire step from every code 0 to 10, the three-fire step from 1 to 10, the down-step from 1 to
11, down decisions held at floors 0, 8 and 11, and resets in both halves of the clock.

Where the architecture leaves a case open, the model settles it as follows, and the RTL agrees:

- A hold keeps its closing fire, which opens the next judgement, so fire, empty, fire, fire steps up.
- A step decision at 11 or at the floor clears the history although the code does not move.
- Only a step that raises the code arms the three-fire rule. A hold, a down decision, a lift to
  the floor and reset disarm it.
- A floor above the code lifts the code to it (to 11 for floors above 11) at the next falling edge.
  The fire sampled on that edge counts for nothing else, and the history restarts.
- Code c up to 7 selects capacitor bits 0 to 6 − c, code c from 8 selects mirror bits 0 to c − 8,
  and reset selects every capacitor bit and no mirror bit.

The second simulation is the reset test. Clock, fire, floor and reset start unknown, reset falls
while they are unknown, and the clock starts during reset. The floor and then fire become known
before the release, and ten more resets follow at other floors with fire unknown while reset is
held. Every output bit that is x or z after the first reset is counted. Note that Icarus takes the
else branch of an ``if`` on an unknown, so a register that reset misses can stay hidden from the
outputs.

``make flow`` runs the flow bench (flow/run.py). It runs the kit's stock OpenROAD flow on sky130hd
from synthesis to the final report in build/flow on one core, with flow/config.mk and
flow/sequencer.sdc and with CORNERS set to slow (ss_n40C_1v40) and fast (ff_n40C_1v65). flow/report.tcl
then loads the routed design with its extracted parasitics at both corners and prints the worst
slacks and the counts that ``violations`` adds up: setup and hold endpoints, slew, capacitance and
fanout limits, antennas, ``check_setup`` and the router's last DRC count.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - clk period
     - 80 ns, twice the fastest code 11 clock (6 MHz)
   * - clock uncertainty
     - 0.5 ns setup, 0.1 ns hold
   * - derate
     - 5%, early and late, on cells and nets
   * - fire after the rising edge
     - 25 ns at most, 1 ns at least (decision within 20 ns, held until the next rising edge)
   * - outputs
     - settled 20 ns before the next rising edge, 15 fF load
   * - rst_n, floor
     - asynchronous, 40 ns at most and no hold check

The run of ``make sequencer`` and ``make flow`` on 2026-12-23, each pinned to one core of the shared
machine, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - sequencer.failures (120,634 checks)
     - 0
   * - sequencer.unknown_outputs (6,766 checks)
     - 0
   * - flow.violations
     - 0
   * - flow.setup_slack_ns
     - 9.806 ns, slow corner, fire to code[1]
   * - flow.hold_slack_ns
     - 0.292 ns, fast corner, raised to itself
   * - cells, area
     - 99 cells after synthesis, 816 µm²
   * - CPU on one core, sequencer and flow
     - 3.3 s and 102 s

The planted fault tests/faults/up_step_not_armed.patch stops an up-step from arming the
three-fire rule. Applied to a clone, it gave 26,106 failures.

Reset release could lock the state register
   Yosys recoded the four-state history one-hot. Reset comes from ``ready``, which rises
   asynchronously to clk, and with fire high the first falling edge after it moves the state from
   idle to fired. One-hot, that edge clears one register and sets another, and a release inside
   their recovery window could leave neither set. In a netlist of the recoded logic, a forced
   all-zero state stayed there through four fire, empty, empty sequences with the code at 11.
   ``fsm_encoding = "none"`` on ``history`` keeps the RTL's binary encoding, in which that edge
   moves one bit and every state is legal. The RTL's behaviour is unchanged.

Step halving
------------

``make step-check`` runs each whole-converter bench at its own maximum step and again at half
of it, at typical and slow_cold (the regulation bench at Vin 3.0 V) and start-up also at
fast_hot, and compares every figure
(tools/step_check.py, its report in build/step_check). The table gives its run of 2026-12-23 on
the schematic blocks, when the 1 µA runs and the load step still used 20 ns. They now use
10 ns, and the table shows that the 20 ns figures already held against 10 ns within 0.03 mV and
0.08 points at 1 µA, and the check at 10 ns against 5 ns follows the table.
Output levels moved by at most 0.82 mV (the load step's lowest output) and
efficiencies by at most 0.16 points, against 2 mV and 1 point. With a 20 ns step at 20 µA the
converter's efficiency at slow_cold had moved by 2.9 points (70.1% against 72.9% at 10 ns), while
5 ns gave 72.8%, so the 20 µA runs now use 10 ns, which cost no more CPU than 20 ns, since the
clock edges set the number of points.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, at the bench step and at half
     - slow_cold, at the bench step and at half
   * - converter vout_v (10 ns)
     - 1.50073, 1.50063 V
     - 1.50073, 1.50066 V
   * - converter eff_pct
     - 66.95, 66.82%
     - 72.92, 72.79%
   * - regulation vout_20u_v, eff_20u_pct (10 ns)
     - 1.49696, 1.49687 V; 67.78, 67.63%
     - 1.50049, 1.50049 V; 69.45, 69.29%
   * - regulation vout_1u_v, eff_1u_pct (20 ns)
     - 1.50322, 1.50325 V; 61.84, 61.77%
     - 1.50387, 1.50390 V; 64.59, 64.51%
   * - quiescent iin_na, lowest and highest output (50 ns)
     - 39.157, 39.161 nA; 1.4922, 1.4922 V; 1.5194, 1.5194 V
     -
   * - step vout_min_v, floor 8 (20 ns)
     - 1.02515, 1.02597 V; 1.39320, 1.39238 V
     -
   * - startup vout_end_v, peak (50 ns)
     - 1.49616, 1.49615 V; 1.51513, 1.51515 V
     - 1.45283, 1.45283 V; 1.48548, 1.48549 V

Every run of the check counted no fire in the clock's low half.

For the benches as they stood at commit 170579f (schematic blocks, 10 ns at 1 µA and in the load step), the
runs whose step changed were repeated at half the step, 5 ns, against the sign-off run's figures
(commit 170579f, ``ILMCAP_STEP_SCALE=0.5 signoff sim`` of the regulation bench at Vin 3.0 V and of
the step bench, 2026-12-23). At typical vout_20u moved 1.50046 to 1.50040 V, vout_1u 1.50482 to
1.50480 V, efficiency 69.22 to 69.04% at 20 µA and 58.94 to 58.74% at 1 µA. At slow_cold vout_20u
moved 1.50128 to 1.50119 V, vout_1u 1.50522 to 1.50520 V, efficiency 70.03 to 69.85% and 69.25 to
69.08%. The load step's low points moved 1.06565 to 1.0652 V (floor 0) and 1.43875 to 1.4392 V
(floor 8). Every figure holds, and no run counted a fire in the clock's low half.

The check was run again on 2026-12-23 with the extracted core in every whole-converter bench,
first at the steps above and then with 10 ns at 1 µA and in the load step. The converter,
quiescent, startup and 20 µA figures held (at most 0.39 mV and 0.23 points). At 20 ns the 1 µA
figures did not (see Extracted core needs 10 ns at 1 µA). At 10 ns slow_cold held within
0.02 mV and 0.07 points, but at typical the 1 µA output took one of two values 3.75 mV apart
(1.49908 V at 10 ns, 1.50283 V at 5 ns and at 20 ns), two fire patterns that a five-cycle window
does not average out: over 10 and 15 cycles the two runs came within 2.25 and 1.49 mV. The load
step's floor 0 low point moved by 2.25 mV at 1.0 V. The core's clock then still rang at codes 5
to 7 (see Extracted core chatters at fast_hot in the converter).

After the clock was routed away from the trigger, ``make step-check`` ran every run of the check
on the extracted core again (clone of commit 52ad2ab, 2026-12-23, ``build/step_check/report.txt``).
Every figure held: outputs moved by at most 0.34 mV (the floor 8 low point of the load step) and
efficiencies by at most 0.27 points. The 1 µA output moved 0.01 mV at typical (1.50154 to
1.50153 V) and at slow_cold (1.50638 to 1.50637 V), and the floor 0 low point 0.03 mV
(0.98939 to 0.98942 V). No run counted a fire in the clock's low half. The oscillator change of
commit 9e7ac91 (low-Vt upper feedback, six-unit ramp) came after this check.

``make step-check`` was then run on commit 91a9894, which has that change (clone, 2026-12-23,
with a ``.ci/run`` on the same machine). Every figure held: the converter at typical
and slow_cold (outputs within 0.03 mV, efficiency within 0.20 points), the regulation bench at
typical, Vin 3.0 V (1.50522 to 1.50524 V and 62.92 to 62.73% at 20 µA, 1.50340 to 1.50339 V and
64.04 to 63.91% at 1 µA), quiescent (no movement in its low and high levels), the load step
(0.99009 to 0.99012 V at floor 0, 1.44033 to 1.44061 V at floor 8) and start-up at typical and
slow_cold (within 0.02 mV), and the regulation bench at slow_cold (1.50128 to 1.50124 V and
66.524 to 66.36% at 20 µA, 1.50335 to 1.50333 V and 62.899 to 62.819% at 1 µA). No run counted
a fire in the clock's low half, and the check reported no figure past its bound
(``build/step_check/report.txt``).

After the bias precharge and the cold start-up run came in, ``make step-check`` ran on commit
45bd237 (clone, 2026-12-24), with start-up at fast_hot too. Every figure held: the converter at
typical and slow_cold (outputs within 0.01 mV, efficiencies within 0.20 points), the regulation
bench at Vin 3.0 V (1.50612 V at both steps and 64.44 to 64.23% at 20 µA, 1.50425 to 1.50424 V
and 62.35 to 62.20% at 1 µA at typical, and within 0.08 mV and 0.15 points at slow_cold),
quiescent (50.117 to 50.127 nA), the load step (1.04032 to 1.03974 V at floor 0, 1.41578 to
1.41603 V at floor 8) and start-up at every corner within 0.04 mV, the cold run's output and
bias node included. No run counted a fire in the clock's low half.

``make step-check`` ran again on commit c98a48e, with the oscillator's keeper, Gear in its decks
and the L 1.5 base capacitor (clone, 2026-12-24, ``build/step_check/report.txt``). Every
figure but one held: the converter at typical and slow_cold (outputs within 0.09 mV,
efficiencies within 0.23 points), the regulation bench at Vin 3.0 V (1.50094 to 1.50089 V and
65.57 to 65.41% at 20 µA, 1.50578 to 1.50579 V and 58.80 to 58.61% at 1 µA at typical, and within
0.02 mV and 0.21 points at slow_cold), quiescent (57.063 to 57.079 nA), start-up at every corner
within 0.06 mV, the cold run's lowest output and bias node included, and the load step at floor
8 (1.45253 to 1.45334 V). The load step's lowest output at floor 0 did not hold: 1.21846 V at
10 ns and 1.14243 V at 5 ns, both under the stretch aim of 1.35 V. The fire pattern at 1 µA
before the step sets the code from which the loop climbs, and the figure has moved between
0.99 and 1.22 V over the sign-off runs of the last designs; it stands in signoff/pending. No run
counted a fire in the clock's low half.

``make step-check`` ran on commit 4679598, with the idle bits held at ground and the ramp held
for 50 ns at each regulated start, for the converter, regulation, quiescent, step and walkdown
benches (``tools/step_check.py --bench ...`` in the clone of that commit's sign-off run,
2026-12-25, ``build/step_check/report.txt``). Start-up, whose runs start from a Vin ramp, which
this commit does not change, was left out; it was last checked on commit c98a48e, before the
idle bits were held at ground. Every figure but one held: the
converter at typical and slow_cold (outputs within 0.01 mV, efficiencies within 0.19 points),
the regulation bench at Vin 3.0 V (outputs within 0.04 mV, efficiencies within 0.22 points, at
typical and slow_cold), quiescent (46.725 to 46.730 nA, no bound), the load step at floor 8
(1.42860 to 1.42943 V) and the walkdown runs at Vin 2.7 and 3.0 V (means within 0.03 mV,
efficiencies within 0.20 points, period ratios within 0.0003). The load step's lowest output at
floor 0 again did not hold: 1.11606 V at 10 ns and 1.19399 V at 5 ns. The regulation bench at
fast_hot, Vin 3.3 V, which the check does not list, was run by hand at both steps (``signoff sim``
with ``ILMCAP_STEP_SCALE=0.5``): 1.46261 V at 1 µA at both. No run counted a fire in the clock's
low half.

Crossings
---------

Each block's shortest bench was run once at the crossing corners, outside CI, on the schematic
with estimated wire loads (2026-12-22). ``make crossings`` reruns the controller blocks through
crossings/crossings.toml, with vin at 3.0 V throughout, since these blocks run from the output.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset
     - Decision at 1 mV
     - Code 11
     - Adjacent ratios
     - Divider settling
     - Result
   * - ss −40 °C
     - 0.01 mV
     - 6.3 ns
     - 3.74 MHz
     - 1.769 to 2.073
     - 0.06 µs
     - pass
   * - ff 85 °C
     - 0.01 mV
     - 4.0 ns
     - 3.12 MHz
     - 1.845 to 2.150
     - 0.03 µs
     - pass
   * - ss −40 °C, res and cap low
     - 0.02 mV
     - 6.3 ns
     - 3.89 MHz
     - 1.743 to 2.061
     - 0.05 µs
     - pass
   * - ff 85 °C, res and cap high
     - 0.01 mV
     - 4.0 ns
     - 2.97 MHz
     - 1.846 to 2.161
     - 0.03 µs
     - fail, code 11 under 3 MHz
   * - ss −40 °C, vout 1.40 V
     - 0.02 mV
     - 7.6 ns
     - 3.51 MHz
     - 1.765 to 2.120
     - 0.12 µs
     - pass
   * - ff 85 °C, vout 1.40 V
     - 0.02 mV
     - 4.8 ns
     - 3.45 MHz
     - 1.809 to 2.145
     - 0.03 µs
     - pass
   * - ss −40 °C, vout 1.15 V
     - 0.08 mV
     - 21.2 ns
     - 3.16 MHz
     - 1.265 to 2.032
     - 1.94 µs
     - pass, keeps working
   * - ff 85 °C, vout 1.15 V
     - 0.02 mV
     - 10.2 ns
     - 3.83 MHz
     - 1.750 to 2.193
     - 0.10 µs
     - pass, keeps working

At 1.15 V the oscillator's lowest codes crowd together (ratio 1.27 at code 1), because its
capacitor-bit switches turn off mid-ramp at that supply. It still runs and stays monotonic.

The table's oscillator columns predate the wider ramp (W 2.75). The ratios bench alone was rerun
at every crossing corner after it (``signoff sim crossings/crossings.toml ratios``, schematic,
2026-12-23), and the offset and divider columns were not rerun. Code 11 now runs at 3.47 MHz at
ff 85 °C with res and cap high, which closes that crossing, and at 3.63 to 4.67 MHz at the other
corners down to 1.40 V. Two crossings then missed. At ss −40 °C and vout 1.40 V the code 7 ratio
was 2.207 against 2.2, which a wider base capacitor would bring to 2.145 (Oscillator, Code 7
ratio at 1.40 V, not adopted). At ss −40 °C and vout 1.15 V codes 1 to 4 gave no five falling edges within the
bench's window, so the run printed no ratios there, while code 11 ran at 3.68 MHz.

At that brown-out crossing the oscillator still runs at every code. A 2 ms scratch run of each of
codes 0 to 5 (the crossing's deck with a fixed 40 ns step, before the base capacitor change) put
codes 1 to 4 at 10.7, 13.8, 21.8 and 36.4 kHz with the ramp swinging at least 0.31 V, and code 5 at
70.3 kHz. Code 0, however, settles into a small-swing mode at 51 kHz, with the ramp between 0.49 and
0.59 V, so it runs faster than codes 1 to 4. A scratch run that steps the selects from code 1 to
code 0 after 600 µs, with the base capacitor at W 1.4, ends in the same mode (51.7 kHz, ramp 0.49 to
0.59 V), so it is not an artefact of the ramp's initial condition. The window that the ratios bench
derives from code 0 is then far too short for code 1. The crossing therefore sets the window
parameter to 50 at ss −40 °C and 1.15 V (CI's benches keep 7), and the crossing prints every ratio.
The ratios are 1.288 to 2.022 from code 2 up and code 11 runs at 3.59 MHz, but the code 1 ratio is
0.207, because of code 0's mode (``signoff sim crossings/crossings.toml ratios --corner
ss_cold_1v15``, schematic, 2026-12-23). The architecture asks only that the controller keeps working
at brown-out, and the clock does not stop at any code there. The crossing stayed open, as the
frequency was not monotonic between codes 0 and 1.

The low-Vt hysteresis feedback (Oscillator, Code 0 small swing at 1.15 V) gives code 0 a full
swing at 1.15 V, and both crossings are now met. At ss −40 °C and 1.15 V the ratios are 1.068 to
2.016 and code 11 runs at 3.47 MHz, and at ss −40 °C and 1.40 V they are 1.759 to 2.165 with code
11 at 3.97 MHz (``signoff sim crossings/crossings.toml ratios``, schematic, 2026-12-23). The
ratios bench at the other six corners gives code 11 at 3.50 to 4.43 MHz and ratios 1.673 to 2.162,
and the offset and divider columns were not rerun.

The ratios bench was last rerun at the eight crossing corners on commit c98a48e, with the trigger's
keeper, Gear integration at ``trtol=1`` and the L 1.5 base capacitor (``signoff sim
crossings/crossings.toml ratios``, schematic, 2026-12-24). Every crossing is met: code 11 runs at
3.90 to 5.16 MHz and the ratios lie within 1.697 to 2.160, 1.713 to 2.007 at ss −40 °C and
1.15 V. The offset and divider columns were not rerun, as neither block changed.

The switches, drivers and slow_ramp benches passed at ss −40 °C and ff 85 °C with vin 2.7 V, at
ss −40 °C with res and cap low and at ff 85 °C, 3.3 V with res and cap high, with no overlap, the
forced-off state held, junctions at most 0.18 V forward and slow-ramp peaks at most 1.436 V. The
drivers also passed at vout 1.40 V at ss −40 °C and ff 85 °C (phase 2 to phase 1 dead time 15.4
and 14.8 ns). These runs used a scratch header with the corner's kit files in place of signoff's,
because crossings/crossings.toml names only the controller blocks. Latch-up itself can't be
simulated with these models.

Mismatch
--------

Over 20 fixed-seed samples at typical the comparator's offset has a σ of 2.84 mV (−6.28 to
+6.60 mV) against the plan's 3 mV (offset bench, schematic, 2026-12-23). In the sign-off run of
2026-12-23, before the latch change below, it was 3.16 mV (−7.04 to +6.55 mV). The output
setpoint before trim then had a σ of 6.2 mV (1.484 to 1.508 V), mostly the offset referred to the
output, and the trim reached within 4.45 mV of 1.5 V in every sample with codes 7 to 10. Adjacent
oscillator ratios stay within 1.73 to 2.20, but code 11 spreads from 2.44 to 4.69 MHz, and 4
samples run under 3 MHz.

Three changes were tried on the offset.

* A W 4 input pair gave 2.42 mV but 1.88 mV of kickback and 0.386 pJ a decision, and was not
  adopted.
* Cancel devices at 0.9 of the pair (see "Kickback above 1 mV at fast_hot") moved it to 3.14 mV.
* A 10 mV source in series with one gate at a time moved the trip point by 10 mV for an input
  device, by 1.7 mV for a latch NMOS and by 0.13 mV or less for any other device (scratch runs at
  typical). The latch NMOS pair is therefore next after the input pair, with σ 4.7 mV each at
  W 1 L 0.5. At W 2 L 0.5 the offset's σ is 2.84 mV. The latch nodes carry more capacitance, so a
  decision takes 0.265, 0.284 and 0.247 pJ at typical, fast_hot and slow_cold, 11 to 14 fJ more,
  and 5.66, 4.33 and 8.06 ns. Kickback stays at 0.80, 0.95 and 0.63 mV (comparator bench,
  schematic, 2026-12-23). W 1 L 1, with the same gate area and less junction, gave 2.94 mV and
  7 fJ more at typical, too close to the limit for 20 samples. With W 2 the converter bench at
  typical met every row (1.5033 V, no fire in the low half), the drawn core passed DRC and LVS with
  code 11 at 3.13 MHz or more (core_decided), and the model bench's noise estimate fell from 0.91
  to 0.87 mV rms (typical). The W 2 devices were adopted, since the offset is a sign-off row and
  the energy budget was already unmet.

CPU time
--------

Every whole-converter bench runs Gear integration with ``chgtol=1e-16``. The table gives each
bench's CPU per run (user and system time of its ngspice processes, which the command benches
print as ``cpu_s``) in the sign-off run of 2026-12-24 (``.ci/run`` on a clean clone, commit
60ec2ba, extracted core in every whole-converter bench), with up to eight runs at once on eight
cores, so a run alone takes somewhat less. The deck benches print no CPU figure: the oscillator
and ratios benches were timed alone on one core on 2026-12-24 (scratch copies of the sign-off
run's decks), and the other deck benches are single runs at one corner made while the blocks
were worked on (2026-12-22), on the same machine. The flow and the sequencer bench were timed
alone on one core (2026-12-23), and so was the core_clock bench at typical and fast_hot
(``signoff sim signoff/core.toml core_clock``, 2026-12-23).

.. list-table::
   :header-rows: 1

   * - Bench
     - Maximum step
     - Runs in a sign-off run
     - CPU per run
     - CPU in all
     - Plan's budget per run
   * - converter (20 µA, 5 + 10 cycles)
     - 10 ns
     - 3 corners, and 2 more for the planted circuit faults
     - 166 to 269 s
     - 17.6 min
     - 2 min
   * - regulation (4 trim trials of 1 + 3 cycles once a corner, 20 µA 2 + 8, 1 µA 2 + 5)
     - 10 ns
     - 3 corners × 3 Vin
     - 215 to 490 s
     - 46.5 min
     - 8 min
   * - quiescent (zero load, 2 intervals after the first burst)
     - 50 ns
     - 1
     - 283 s
     - 4.7 min
     - 5 min
   * - startup (10 µs and 100 µs ramps and the cold 10 µs ramp, 6 + 3 cycles after hand-over)
     - 50 ns
     - 3
     - 266 to 364 s
     - 15.1 min
     - 6 min
   * - step (floor 0 and 8)
     - 10 ns
     - 1
     - 537 s
     - 9.0 min
     - 6 min
   * - walkdown (1 µA, 400 µs from code 6, Vin 2.7, 3.0 and 3.3 V, typical)
     - 10 ns
     - 3
     - 366 to 603 s (635 s alone on one core for 2.7 V, commit f142d87)
     - 23.2 min
     - none in the plan
   * - model (block decks, then the converter at 20 µA)
     - 10 ns in the converter run
     - 3
     - 286 to 314 s
     - 14.9 min
     - 5 min
   * - trim_search (taps, trip point and stage decks, then the model)
     - per deck
     - 20 samples
     - 14.5 to 16.1 s
     - 5.1 min
     - 0.5 min
   * - switches, drivers, comparator, oscillator, divider, slow_ramp
     - per deck
     - 3 corners each
     - 36 to 46, 27 to 32, 48 to 65, 117, 3 to 4, 4 to 6 s
     - 12.7 min
     - 0.5 min
   * - offset, taps, ratios
     - per deck
     - 20 samples each
     - 6.8, 12.9, 32 s
     - 17.2 min
     - 0.5 min (trim search)
   * - sequencer, flow
     - 
     - 1 each
     - 3.3 s, 102 s
     - 1.8 min
     - 2, 10 min
   * - core (signoff/core.toml: DRC, LVS, extraction, core and core_clock benches, fault)
     - 0.2 ns and 10 ns
     - 3 corners each
     - 24 to 27 s and 70 to 80 s
     - 5.5 min
     - 3 min

The rows of the converter, regulation, quiescent, step, walkdown and model benches, whose runs
all start regulated, come from the ``.ci/run`` of commit a7994e1 on a fresh clone (2026-12-25,
with no other simulation beside it, 32.9 minutes and 179.9 core-minutes for the whole run),
with the ramp held for 50 ns at each regulated start; the rest of the table is from the run of
commit 60ec2ba. The walkdown bench's 2.7 V run, the
longest, took 635 s alone on one core on commit f142d87, before the held ramp, which adds 50 ns
to a run of 400 µs. The sum is about 173 core-minutes, within the plan's 180 with the model and
logic. The operating system counted 154.4 core-minutes (user and
system time) for the whole ``.ci/run`` of commit 60ec2ba (29.5 minutes on 8 cores, with
``make step-check`` using two to four more cores in its first quarter hour), against the plan's
180 with the model and logic. The run of commit 530f0be under /tmp/CI_Final_Scratch counted
214.5 core-minutes for the same decks and figures: every bench took 30 to 60% more CPU than in
the run of 60ec2ba, the trim_search bench, whose decks no commit between them touched, 20.4
against 15.3 s a sample, while one ratios sample timed alone just after it took 46 s against
49 s earlier in the day. The machine is shared, so CPU counted with eight runs at once varies
this much, and the table's alone figures are the budget's measure; on a 2-core machine the run
would take about 80 to 110 minutes. The run of commit c98a48e had taken 205.8 core-minutes before the
regulation bench shared its trim search between the Vin runs of a corner and the ratios bench's
step was relaxed (see Sign-off run over the CPU budget). A second ``.ci/run`` on commit 91a9894,
made while ``make step-check`` used five more cores, took 156 user-minutes and 34 minutes,
as each run took 15 to 25% more CPU on the shared machine. An earlier run with the extracted
core, before the clock was routed away from the trigger, took 183 user-minutes: the bursts of
clock edges at codes 5 to 7 had doubled the cost of the light-load runs.

With the held ramp the whole ``.ci/run`` counted 180.0 core-minutes on commit 4679598 (without
signoff/core.toml, a scratch regulation run beside it), 203.9 on fcd1855, 174.0 on 0ea5d70 and
179.9 on a7994e1, the last three with no other simulation beside them (2026-12-25).

Layout
------

Capacitor bits would not match in LVS
   The bits were single MIM strips, which LVS compares as one device of the strip's area against
   an array of 22 fF cells. The schematic now lists the units.

Wire loads failed LVS
   LVS refuses the plain capacitors of the estimated wire loads. The core's schematic
   (circuits/core.spice) is generated from the comparator and oscillator without them by
   tools/core_netlist.py.

Extracted core is slower than its estimate
   Extraction gives the trigger and ramp nets far more wiring than the estimate (``ramp`` 14.1 fF
   against 4.8 fF, ``pk`` 47.8 fF against 2.8 fF, ``ctop0`` 20.8 fF against 1.4 fF), mostly metal 4
   over the ground plate. Code 11 runs at 2.40, 2.33 and 2.20 MHz at typical, slow_cold and
   fast_hot, under the 3 MHz that the core's row asks (core bench, extracted, 2026-12-22). The
   extracted comparator also decides wrongly at 1 mV in one or two of three decisions per corner.
   Removing the extracted wiring on ``outa``, ``outb``, ``dinp``, ``dinn`` and ``tail`` makes every
   decision right, and the latch's routing is not mirrored, so the cause is probably an imbalance
   in that routing.

   Fix (attempt 2): the latch, its reset devices and the input pair are now drawn and routed as
   mirror images about the comparator's axis, with each twin net's spine at an equal distance
   either side, because 0.05 fF more on one drain gave about 1 mV of offset. The oscillator's
   capacitor switches moved beside the base capacitor, with the ramp devices and the trigger
   inputs right after them, as each femtofarad on ``ramp`` or ``sch`` cost code 11 2 to 4%. The
   ramp devices grew from four to five and a half units (W 2.75) and the starve boost from four
   to five (W 2.5), in the schematic too. The core's row is met: code 11 at 3.90, 3.73 and
   3.13 MHz at typical, slow_cold and fast_hot, every decision at 1 mV right (``signoff run
   signoff/core.toml``, extracted, 2026-12-23).

Extracted core chatters at fast_hot in the converter
   With the core's layout key in the models configuration, every whole-converter bench
   simulated the extracted core, with an estimated 10 fF route on each select from its buffer to
   the core. At typical it regulated as the schematic did: 1.5018 V at code 8 with 67.7%, 65.0%
   at 20 µA and 63.8% at 1 µA after trim, 58.5 nA at zero load and 1.506 V after start-up, with
   no fire in the clock's low half (single benches, extracted core, 2026-12-23). The step check
   held at typical and slow_cold except at 1 µA (see Extracted core needs 10 ns at 1 µA and the
   step check below).

   The clean-clone run of ``.ci/run`` on 2026-12-23 then counted one or two fires in the clock's
   low half in each 1 µA run at fast_hot, so those runs were void. The clock there comes in
   bursts of pulses 3 to 25 ns apart when the ramp reaches a threshold at codes 5 to 7, the same
   at a 10 ns and a 5 ns step. The trigger's node sch hovers at its switching point, and each
   clock edge kicks it back through the drawn wiring: clk couples 0.68 fF into the trigger's
   starved sources st and sb, and the ramp direction node a 0.73 fF, against a few femtofarads on
   those nets, while the starve current is only 15 nA from code 5 up. The same run took
   183 core-minutes, over the 180 of the budget, as the extracted core costs 25% more CPU in a
   20 µA run and about twice as much at light load.

   The whole-converter benches then simulated the comparator and oscillator schematics with
   their estimated wire loads again, and core_in_converter stood in signoff/pending (attempt 1).

   Cause. A scratch deck of the extracted core alone at fast_hot, on a fixed 1.5 V rail with the
   converter's clock loads, reproduced the bursts: 30, 78 and 200 periods shorter than 500 ns in
   120 µs at codes 5, 6 and 7, where the schematic blocks gave none at codes 6 and 7. Taking the
   four extracted capacitors from clk to st, sb and their boost nodes out of that netlist (2.5 fF
   in all) removed every burst at code 7, and 60 µs there took 14 s of CPU, where 120 µs with the
   coupling had taken 106 s; taking out the 1.5 fF from ``a`` to st and sb changed nothing. clk is three inversions after sch, so its
   coupling into the starved sources is negative feedback around the output chain. While the
   ramp crosses a threshold sch moves by a few millivolts a nanosecond, and sch sat at 0.6 V
   while the chain rang with a 10 ns period. ``a``, one inversion after sch, only slows sch and
   does not ring.

   Attempt 2 (not adopted): 10 and 20 fF from st and sb to ground in the same netlist gave more
   short periods, 325 to 356 at code 7. Attempt 3 (not adopted): a fourth inverter in the output
   chain puts clk in phase with sch, and no burst was left on the old layout at codes 5 to 7, but
   code 11 fell from 3.89 to 2.97 MHz at typical in the core bench. The clock's kicks had been
   pumping st above the rail at the upper turn, which speeds the next turn, and in phase with
   sch they delay it instead.

   Fix (attempt 4): in the trigger's rows the starve devices now come before the output
   inverters, so that clk leaves from the row's end and its track never runs beside st, sb or
   their boost nodes, and those four nets are guarded like sch and ``a``. Extraction gives no
   capacitance from clk to any of them. The schematic did not change. The drawn core meets
   core_decided at 3.32, 3.29 and 3.03 MHz at typical, slow_cold and fast_hot with every decision
   right (``signoff run signoff/core.toml``, extracted, 2026-12-23), lower than the 3.90, 3.73 and
   3.13 MHz that the coupling had bought. A new row on the core, core_clock_short, counts the
   clock periods shorter than half the longest at codes 5 to 7 at each corner: 0 with this
   layout, and 71 at fast_hot with the old one (``signoff sim signoff/core.toml core_clock
   --corner fast_hot`` on a clone of commit ebbe0cf with the bench added, 2026-12-23). Every
   whole-converter bench simulates the extracted core again. In the sign-off run of commit
   4643951, after the oscillator change for the 1.15 V crossing, core_decided is 3.30, 3.13 and
   3.07 MHz, core_clock_short 0 at every corner, and every whole-converter run counted no fire in
   the clock's low half.

Model and trim search
---------------------

The Python model (model/ilmcap.py) gives the output mean, ripple, efficiency against load and
the comparator's noise from block simulations. It reads its parameters from a JSON file that the
model bench writes in its run folder (model_parameters.json), and it stops with a message that
names the file or the entry when the file is missing, is not JSON or lacks a number it needs.
The trim_search bench writes the same kind of file (trim_parameters.json) for each mismatch
sample, with the entries that the output mean needs.

Equations
   Each cycle takes 2q from vin and gives 3q to vout, so the input charge is two thirds of the
   output charge plus the charge that the stage loses, and q_out = 3·C·(Vin − 1.5·Vout), where C
   is the flying capacitance that the stage run delivered. A fire lifts the output by a jump of
   q_out/Cout. The comparator stops firing at the decision level (vref + trip)/ratio, where trip
   is the tap level above vref at which it stops firing (the offset bench prints −trip as
   ``offset_mv``) and ratio is that of the selected tap. The output mean is the decision level
   plus half a jump, less a lag: at a fire edge the output lies on average half the droop
   between edges below the level, and the phase 2 third of the jump arrives half a clock period
   late, so with r fires per edge the mean is level + jump·(1/2 − r/2 − r/6). The double-half
   rule holds its code at one fire every other edge, so the model takes r = 1/2 and the mean is
   level + jump/6 at every load. The settled code is the lowest code whose clock reaches twice
   the cycle rate, and the ripple is a jump plus the droop between edges at that code,
   (I_load + I_controller)/(Cout·f_code). The cycle rate is the load and the controller's current
   over q_out less the drivers' charge from vout per cycle. The controller's current is the
   oscillator's at the settled code, the comparator's leakage and its charge per decision at the
   clock rate, the divider's current and the stage's idle draw from vout. The input current is
   the cycle rate times the input charge and the drivers' charge from vin, plus the stage's idle
   current from vin and the bias current, and the efficiency is I_load·Vout/(Vin·I_in).

Noise estimate
   ngspice has no periodic noise analysis, so the comparator's noise is an estimate. The noise
   deck holds the comparator's clock high, sets both inputs at the trip point and holds the
   pair's drains 0.25 V below the rail through inductors, which are open at the noise
   frequencies. Its ``.noise`` input density is integrated from 1 kHz to 1/(2·T_int), where T_int
   runs from the tail's turn-on until a pair drain has fallen 0.5 V in a 1 mV decision. The latch
   takes over after that and is left out. Referred to the output, the noise is divided by the
   tap ratio.

   A longer tail device lowers the pair's current, so it integrates longer at a higher gm/ID. In
   scratch runs at typical, tails of W 0.42 and L 1, 2 and 4 gave 0.68, 0.61 and 0.53 mV rms, but
   the kickback rose to 2.6, 3.0 and 3.2 mV and the decision took up to 17 ns, and the change was
   not made. Added capacitance on the pair's drains lowers the noise as the square root of that
   capacitance and costs about 2.2 fJ a decision per femtofarad on each drain, so 0.5 mV that way
   would add about 0.1 pJ.

The decks are written by tools/block_runs.py into the bench's run folder through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Deck
     - What it runs
   * - tap ratio of every code, divider current
     - model_divider.sp
     - the divider at 1.5 V with its trim bits from standard cells and the comparator's input
       devices as load, one operating point per code
   * - trip point, charge per decision, leakage, T_int
     - model_comparator.sp
     - the comparator behind the offset bench's divider equivalent, a search of the tap for the
       trip point over ±15 mV in 11 decisions, decisions 1 mV either side at a 0.1 ns step, and
       2 µs each with the clock held low and held high
   * - input noise
     - model_noise.sp
     - as above under Noise estimate
   * - frequency and supply current of codes 0 to 11
     - model_oscillator.sp
     - the oscillator with its select buffers and clock loads, two periods of each code after
       two
   * - stage charges, drivers' charges, idle currents, Cout
     - model_stage.sp
     - the drivers and the power stage from the corner's Vin and from 3.0 V, output held at
       1.5 V through 20 Ω, a 2 MHz clock that fires on every edge, one cycle and three measured
       at a 1 ns step, idle currents from the operating point and Cout from a 10 kHz AC analysis
   * - vref, bias current
     - none
     - the corner's parameters

The 2 MHz stage clock lies within the codes that 20 µA settles on, and each phase lasts more
than eight switch time constants at slow_cold, so every cycle moves its whole charge.

Model bench
   ``model`` simulates the blocks, writes and reads the parameter file, and runs the whole
   converter at 20 µA at the centre trim code 8 with the converter bench's settings (5 settling
   and 10 measured cycles). It prints ``vout_error_mv``, the size of the model's mean minus the
   transistors', since the locked row has a maximum alone, and ``vout_difference_mv`` with its
   sign. ``eff_1u_pct`` is the model at 1 µA from 3.0 V at the corner's temperature. Output and
   efficiency against load from 0.5 to 30 µA at the corner's Vin and the centre code go to
   model_load_curve.csv in the run folder, for the datasheet. You run it at one corner with
   ``signoff sim signoff/ilmcap.toml model --corner typical``.

The figures below come from ``signoff sim -j 1 signoff/ilmcap.toml model --corner CORNER`` on
2026-12-23, on the schematic. The transistor columns are the bench's own converter run.

.. list-table::
   :header-rows: 1

   * - Figure at 20 µA, centre code
     - typical
     - slow_cold
     - fast_hot
   * - output mean, model and transistors
     - 1.5046, 1.5007 V
     - 1.5030, 1.5002 V
     - 1.5064, 1.5041 V
   * - vout_error_mv (model_agreement, at most 10 mV)
     - 3.9 mV
     - 2.8 mV
     - 2.2 mV
   * - ripple, model and transistors
     - 40.1, 32.0 mV
     - 21.8, 19.4 mV
     - 54.5, 44.6 mV
   * - efficiency, model and transistors
     - 68.2, 68.8%
     - 71.8, 73.8%
     - 61.8, 62.0%
   * - cycle rate, model and transistors
     - 957, 947 kHz
     - 1.495, 1.499 MHz
     - 771, 773 kHz
   * - code, model and highest in the transistors
     - 10, 10
     - 11, 11
     - 10, 10
   * - eff_1u_pct, model, 1 µA from 3.0 V
     - 64.7%
     - 66.0%
     - 51.1%
   * - comparator noise (estimate), input and output
     - 0.91, 1.52 mV rms
     - 0.73, 1.22 mV rms
     - 1.12, 1.87 mV rms

The model's ripple is a bound on the peak-to-peak that ten measured cycles show, since the worst
fire level and the longest droop seldom meet in one run.

Trim search bench
   ``trim_search`` runs, for each mismatch sample, the divider deck at −40, 27 and 85 °C, the
   comparator's trip point at the same three temperatures (10 decisions over ±15 mV at 27 °C and
   7 over ±3 mV around it at the others) and the stage deck from 3.0 V. It then runs
   ``search`` of trim/procedure.py on the model's mean at 27 °C and 3.0 V, tries all 16 codes for
   the best one, and prints ``code_error``. It holds the chosen code at Vin 2.7, 3.0 and 3.3 V and
   −40, 27 and 85 °C, and prints the output furthest from 1.5 V (``trimmed_worst_mv``, which the
   project's row trim_holds holds to 40 mV), the offset, the setpoint at the centre code and the
   output after trim. The model's mean does not depend on load, so 1 µA and 20 µA give the same
   trimmed output. Two samples were checked first (``--samples 2``): their offsets were
   +2.59 and −2.30 mV and their centre tap ratios 0.599879 and 0.600012.

From ``signoff sim -j 1 signoff/ilmcap.toml trim_search --corner typical --samples 20`` on
2026-12-23 (model, with each sample's blocks on the schematic):

.. list-table::
   :header-rows: 1

   * - Figure over 20 samples
     - Result
   * - code_error (trim_search, at most 1)
     - 0 in every sample, codes 6 to 9
   * - offset
     - σ 3.16 mV, −6.96 to +6.55 mV
   * - setpoint at the centre code, 27 °C, 3.0 V, before trim
     - σ 5.3 mV, 1.4946 to 1.5178 V
   * - output after trim, 27 °C, 3.0 V
     - σ 2.6 mV, 1.4963 to 1.5040 V
   * - trimmed output over Vin and temperature
     - 1.4936 to 1.5063 V, at most 6.4 mV from 1.5 V (trim_holds, at most 40 mV)

CPU on one core
   The model bench took 227, 233 and 194 s of ngspice CPU at typical, slow_cold and fast_hot, of
   which the block decks took 78, 63 and 58 s and the converter run the rest, against the plan's
   5 minutes a corner. trim_search took 14.7 to 22.0 s a sample, 333 s for the 20 samples,
   against the plan's 0.5 minutes a sample.

Mean half a jump above the level sat 13 mV high
   The first equation put the mean at the decision level plus half a jump, which with the typical
   run's parameters gives 1.5135 V against the transistors' 1.5007 V. The clocked comparator sees the output only at its
   edges, so the output is already below the level when a fire starts, and a third of the jump
   comes with phase 2. The lag term brings the model to 3.9 mV.

Stage run cost 34 s
   A 1 µs clock with four measured cycles at a 0.25 ns step took 34 s from one Vin. At 2 MHz
   with three cycles at 1 ns the output charge moved by under 0.1% and the drivers' charge by
   under 2%, and the run takes 7 s (typical, 3.0 V).

Benign gmin stepping at fast_hot
   At fast_hot the stage's operating point needs true gmin stepping after dynamic gmin stepping
   fails, and the bench at first stopped there. The block runs now stop on a failed stepping
   only when ngspice falls back to a transient operating point.

Faulted divider widens the model's error
   With the divider's upper string 600 µm short (tests/faults/divider_upper_short.patch) the
   model's mean at typical is 1.4166 V against the transistors' 1.4056 V, 11 mV apart. The trim
   capacitors no longer split the ripple in the string's ratio, which the model, taking its
   ratios from operating points, does not see. regulates_typical catches the fault.

Light-load efficiency is optimistic
   At 1 µA from 3.0 V the model gives 64.7% at typical and 51.1% at fast_hot, where the sign-off
   run's regulation bench measured 61.8% and 41 to 46%. The stage run cycles at 2 MHz and sees
   none of the leakage of the flying capacitors through the long idle time between fires at 1 µA,
   which is the likely cause. It has not been checked.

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
   At the start of phase 2 the loop current flows through S5 from ground, so C1's bottom plate sits
   i·RS5 below ground (−0.34 V typical, −0.51 V fast_hot, drivers bench), and it rises 0.3 to 0.4 V
   above vout at the start of phase 1. S2, S4 and S7 have body selectors. S5's drain junction
   conducts for about 1 ns at fast_hot. This is left as it is.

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
   1/100 of a period. The bench caps the step at 1/160 to 1/400 of the expected period.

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

Comparator and divider
----------------------

Kickback of 4.5 mV at the tap
   The pair's channel pulled about 16 fC from the inputs at each edge. Cancel devices on a clock
   copy, a tail precharge PMOS and a matching capacitor on inp bring it to 0.98 mV at typical
   (comparator bench).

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
   does not exist. The co-simulation top (benches/sequencer_cosim.sv) now gives the sequencer the
   reset that start-up gives it, as a 1 ns pulse at the start of every run. The product RTL is
   unchanged, and the startup bench still resets the sequencer through ``ready``.

Coarse time steps changed the loop
   In scratch copies of the converter deck (100 µs each), a 20 ns maximum step at 20 µA, typical,
   showed 107 mV of ripple and an output mean of 1.483 V. With 10 ns it showed 51 mV, and with
   5 ns and 2 ns it showed 36 mV and 1.502 V. The oscillator's starved Schmitt trigger switches slowly, so its period is wrong when
   the step is a large share of the period. Every 20 µA run uses a 5 ns maximum step. Runs at
   1 µA and zero load, where the clock period is microseconds or more, use 25 ns and 100 ns.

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
   low half of the clock, ending at the next rising edge, and 30 pulses in 46 µs started only 6
   switching cycles. Counting such pulses as fires put the measurement window over a stretch
   with almost no input current and gave an efficiency of 389%. The benches now count a fire
   where S1's gate falls. The pulses themselves reach the drivers as partial phase-2 enables, and
   their cause is still open (signoff/pending).

CPU time
--------

The times below are wall times of single ngspice runs inside the sign-off run of 2026-12-22 on
8 cores, with 8 runs at once, so each is slower than it would be alone. The block benches' times
are the helpers' single runs at one corner with little else running.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a sign-off run
     - Measured per run
     - Budget per run
   * - converter
     - 3 corners, and once more for the planted fault
     - about 5 min
     - 1.5 min
   * - regulation
     - 3 corners × 3 Vin
     - 30 to 45 min (trim runs 2.5 min each, 20 µA run 5 min, 1 µA run 15 to 25 min)
     - 8 min
   * - quiescent
     - 1
     - over 30 min, not finished
     - 6 min
   * - startup
     - 3
     - about 20 min (four ramps)
     - 4 min
   * - step
     - 1
     - over 10 min (two runs)
     - 3 min
   * - switches, drivers, comparator, divider, oscillator
     - 3 corners each
     - 30 s, 23 s, 50 s, 3 s, 52 s
     - not budgeted

A whole run takes about 80 minutes on 8 cores, against the plan's 20. The cost per simulated
microsecond is about 2 to 3 s at 20 µA, set by some 400 BSIM4 devices and a 20 ns maximum step.
This stands in signoff/pending as ci_time.

Planted fault voided the run
   The first planted fault swapped the comparator inputs. No switching cycle starts then, so the
   converter bench's fire-counted measures find nothing and the run is void, which is no catch.
   The planted fault is now a reversed trim bus, which leaves the loop running with the output
   about 60 mV low. The converter bench still prints nothing when no cycle starts at all.

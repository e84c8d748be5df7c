Design review
=============

The plan of ilmcap was reviewed before any circuit work by reviewers who read only the
specification, the plan and the locked limits. They worked concrete cases by hand and with small
loop models, and ran no circuit simulation. Findings R1 to R9 are theirs. V1 to V6 come from the
review of the first whole converter, which reran its decks, and W1 to W5 from the review of the
work orders that followed it. S1 and S2 come from a second reading of the plan, which ran no
simulation either. Findings from D1 on were made here while the circuits were built.

The result column names the run that shows it. "Sign-off run" means the run of ``.ci/run`` on
a clean clone on 2026-12-25 at commit 4679598, whose ``signoff run signoff/ilmcap.toml`` ended
SIGNOFF FAIL only on signoff/pending's row for vout_1u, which the run met and which is gone since,
and was followed by ``signoff run signoff/core.toml`` on the same clone (SIGNOFF PASS),
with every whole-converter bench on the extracted core (the drawn core is judged in
``signoff/core.toml``). The
figures of its runs are read from their own logs. A row that is still open
says so and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - Ripple at Vin 3.3 V, 20 µA with a 600 pF output capacitor approaches
       2·q_out/Cout = 105 to 111 mV.
     - Serious
     - Cout is 800 pF (cap_mim_m3_1), ripple budgeted as 2·q_out/Cout = 83 mV.
     - ripple_20u at Vin 3.3 V, every corner (regulation bench)
     - Met over eight switching cycles: at most 55.2 mV, fast_hot, 3.3 V (sign-off run).
   * - R2
     - Adjacent oscillator codes 2.2 apart at 3.0 V, 20 µA make the loop hunt over codes 9 to 11.
     - Serious
     - The sequencer needs three fires in a row for an up-step right after an up-step. Adjacent
       ratios held to 1.6 to 2.2.
     - loop_settles (converter bench), the oscillator's ratio rows at every corner and over 20
       mismatch samples, the sequencer rule test
     - Met over the converter bench's cycles: 2 codes at every corner (sign-off run). Ratios
       1.71 to 2.10 over 20 samples (ratios bench). The first cut's 3 codes came partly from D7.
   * - R3
     - Start-up hands over at vout 1.3 V while vin is still 1.55 to 1.8 V on a 100 µs ramp at
       slow_cold, so each fire pulls the output down.
     - Serious
     - ``ready`` rises only when vout ≥ 1.3 V and vin ≥ 1.5·vout + 0.3 V, and falls below about
       1.15 V.
     - startup at every corner (10 µs and 100 µs ramps), slow_ramp_ready (10 ms ramps)
     - Met: the output ends at 1.424 V or more after every ramp at every corner, the ramp from
       an unpowered chip included (sign-off run). Ready rises with vin at least 0.052 V above the
       condition on 10 ms ramps (slow_ramp bench).
   * - R4
     - Level-shifter latches are undefined while vout is dead, and at fast_hot a latch at vin/2
       turns S3, S7 and S5 on together.
     - Serious
     - A vin-domain detector makes ``ready_hv``, which forces every level shifter to its off
       state until the output is up.
     - startup, with the latches started toward on (10 µs ramp) and toward off (100 µs ramp), and
       forced_off in the drivers bench
     - Met at every corner (sign-off run). The startup bench runs one latch state a ramp, not
       both, to fit the CPU budget.
   * - R5
     - A 1 to 20 µA step from code 5 droops the output to about 0.4 V, and brown-out was
       undefined.
     - Serious
     - ``ready`` falls below about 1.15 V, which restarts the start-up path and resets the
       sequencer to code 11. A static ``floor`` bounds the lowest code.
     - load_step (stretch) at floor 0, with the figure at floor 8 beside it (step bench)
     - Open (stretch): lowest output 1.116 V at floor 0 and 1.429 V at floor 8, typical
       (sign-off run), as the loop model foresaw (signoff/pending). At half the step floor 0 gives
       1.194 V, so that figure does not hold (``make step-check``). The first cut's 1.434 V rested on phantom fires.
   * - R6
     - A 1.8 V transmission gate at a 0.9 V tap is subthreshold at slow_cold, and the tap settles
       in milliseconds.
     - Minor
     - Mux devices that stay on at a 0.9 V tap from a 1.46 V supply, settling to 1 mV in 5 µs.
     - divider_settling_code0 and divider_settling_code15 at every corner, vout_20u and vout_1u
     - Met: under 0.1 µs at every corner (divider bench, sign-off run).
   * - R7
     - The CI runs needed at least 162 core-minutes, 81 minutes on 2 cores, and the quiescent
       run had no budget.
     - Serious
     - Every run starts regulated at the code that its load needs and stops on its last counted
       cycle. Each bench has a CPU budget.
     - the CPU table in the design notes, and CI's own time
     - Met by the per-bench table only: about 173 core-minutes with the model, the logic and the
       walkdown bench, against 180 (design notes). The clean-clone runs of commits f142d87 and
       d2dbf7f counted 205 and 208 core-minutes with scratch runs beside them, and those of
       fcd1855, 0ea5d70 and a7994e1 203.9, 174.0 and 179.9 with none.
   * - R8
     - The deliverable current at slow_cold was overstated: 80 ns phase time constants leave
       24 to 27 µA at code 11.
     - Minor
     - Phase time constants at most 40 ns at slow_cold, Vin 2.7 V, and code 11 at 3 MHz or more.
     - phase1_time_constant, phase2_time_constant, oscillator_code11 at every corner, and vout_20u
       at slow_cold, 2.7 V
     - Met on the schematic: tau1 35.3 ns, tau2 25.6 ns at slow_cold (switches bench, sign-off
       run). Code 11 runs at 3.90 MHz or more over 20 mismatch samples, and the drawn core at
       3.40 MHz or more (sign-off run).
   * - R9
     - Coding the oscillator's range in current draws 320 nA of ramp current at code 5 and costs
       the 1 µA efficiency.
     - Minor
     - Capacitor bits for codes 0 to 7 at the 10 nA bias, mirror bits only for codes 8 to 11.
     - efficiency_1u and quiescent at typical
     - Met: 63.0% at 1 µA and 46.7 nA at zero load, typical (sign-off run).
   * - V1
     - The comparator's hold latch flipped by itself within one long time step, so fires started
       in the clock's low half (149 against 24 real cycles in 250 µs at 1 µA).
     - Serious
     - Two causes, both numerical (design notes, "Phantom fires"). Truncation-error control did
       not see femtofarad nodes, so every whole-converter run sets ``chgtol=1e-16``. The hold latch
       holds 50 fF a node, and the runs use steps of 10 ns at 20 µA, 20 ns at 1 µA and in the load
       step, and 50 ns at zero load and in start-up, with which no flip was seen.
     - converter_low_half_fires, regulation_low_half_fires, quiescent_low_half_fires,
       step_low_half_fires, startup_low_half_fires; ``make step-check``
     - Met: 0 in every run (sign-off run). A 100 ns step at 1 µA still gave one flip in 2 of 9
       regulation runs, so the light-load runs use 20 ns.
   * - V2
     - The sign-off run took about 450 core-minutes and would not finish on 2 cores.
     - Serious
     - Runs start settled, stop on their last counted cycle, and count few cycles. The sequencer
       selects its slowest clock in reset, so start-up ramps do not pay for idle edges.
     - the CPU table in the design notes and CI's time
     - Met: about 173 core-minutes by the per-bench table with the model and logic, against 180;
       the whole ``.ci/run`` of commit a7994e1 counted 179.9 (design notes, CPU time).
   * - V3
     - efficiency_1u, vout_1u at slow_cold, 3.3 V and loop_settles were measured through phantom
       fires, and quiescent was never measured.
     - Serious
     - Measured again after V1 and D7.
     - efficiency_1u, vout_1u, loop_settles, quiescent
     - 63.0%, 2 codes and 46.7 nA met; vout_1u 1.463 to 1.504 V met (sign-off run). No
       per-block current bench was needed.
   * - V4
     - Only the bottom plates of C1 and C2 carried an estimated wire load.
     - Serious
     - Every net of the undrawn schematics carries one, by the rule stated in each file's
       ``Wire loads`` group (1 fF plus 0.2 fF a terminal past the second, or 0.1 fF/µm of a planned
       route between blocks). The drawn core's schematic leaves them out and its extraction
       replaces them.
     - the netlists and every whole-converter figure
     - Done. The loads slowed the oscillator (D13) and raised the driver energy to 3.23 pJ.
   * - V5
     - A design note said that every 20 µA run used a 5 ns step; the benches used 20 ns.
     - Minor
     - The note is corrected, and each bench's method and step stand beside its CPU figure.
     - the design notes
     - Done.
   * - V6
     - C1's bottom plate went 0.51 V below ground at fast_hot at the start of phase 2.
     - Minor
     - S5 widened to W 16 so that it holds a small share of the phase 2 loop resistance. A
       selector on S4's well holds it at vout through phase 2.
     - bottom_plate_dip and switch_junctions at every corner (drivers bench)
     - Met: the bottom plate goes at most 0.12 V below ground, and no junction is forward biased
       by more than 0.19 V (sign-off run).
   * - W1
     - At 2.9 s a simulated µs the listed runs came to about 215 core-minutes.
     - Serious
     - As V2.
     - as V2
     - Met (V2).
   * - W2
     - The 20 µA step had been checked only once, against trapezoidal integration at 2 ns.
     - Serious
     - ``make step-check`` reruns every whole-converter figure at half the step, at typical and
       slow_cold.
     - ``make step-check``
     - Met: outputs moved by at most 0.82 mV and efficiencies by 0.16 points (step check,
       2026-12-23). The 20 µA runs moved to a 10 ns step for it (design notes). On the extracted
       core every figure held again on commits 91a9894 and 45bd237, and on c98a48e, with the
       oscillator's keeper, every figure but the load step's floor 0 low point, a stretch figure
       that went from 1.218 to 1.142 V, and so on 4679598 (1.116 to 1.194 V), start-up left out
       (design notes, Step halving; signoff/pending).
   * - W3
     - A cure for V1 that works only by a 5 ns cap everywhere would not fit the budget.
     - Serious
     - The mechanism was found (V1). The cure is the charge tolerance, the latch's storage and a
       20 ns step, within the budget.
     - as V1 and V2
     - Met.
   * - W4
     - The crossings never lowered the controller's supply (1.40 V with ripple, 1.15 V at
       brown-out).
     - Serious
     - The controller's blocks run at 1.40 V and 1.15 V at ss −40 °C and ff 85 °C
       (``make crossings``), and the drivers at both levels.
     - ``make crossings`` (recorded in the design notes)
     - Met at 1.40 V before the ramp was widened: code 11 at 3.45 MHz or more, ratios 1.77 to
       2.15, decision 7.6 ns at most, and at 1.15 V everything kept working. Rerun with the wider
       ramp (ratios bench only, 2026-12-23): the ff, res and cap high crossing is now met (code 11
       at 3.47 MHz), while at ss −40 °C the code 7 ratio was 2.207 at 1.40 V and code 0 swung
       small at 1.15 V. With the trigger's upper feedback low-Vt, a longer Xndrop and a six-unit
       ramp both are met: code 7 ratio 2.165 at 1.40 V, code 1 ratio 1.068 and code 11 3.47 MHz at
       1.15 V (ratios bench through ``make crossings``' configuration, 2026-12-23). On commit
       f142d87, with the keeper (D22), idle bits held at ground and the L 1.6 base capacitor
       (D27), every crossing is met: code 11 at 3.88 MHz or more, ratios 1.672 to 2.163 (ratios
       bench, 2026-12-24).
   * - W5
     - A flying capacitor at half its value, as a model-moving fault, is absorbed by the loop at
       typical.
     - Serious
     - The model's circuit fault is a slip that a short bench catches at typical; it comes with
       the model.
     - tests/faults/divider_upper_short.patch, caught by regulates_typical
     - Closed: the upper string drawn 600 µm short puts the output at the centre code at 1.406 V
       and the model's at 1.417 V (model bench on a patched copy, typical, 2026-12-23).
   * - S1
     - On a 10 ms Vin ramp with a 1 µA load the start-up path lets vout follow vin, ``ready`` never
       rises and the 1.8 V devices see the battery.
     - Serious
     - The clamp sets the output at about 1.4 V while not ready at every corner, a sink removes
       the headroom sense's current from vout, and ``ready`` rises at about 1.32 V (D11, D12).
     - slow_ramp_peak and slow_ramp_ready at every corner (slow_ramp bench)
     - Met: peak 1.451 V or less with 1 µA and unloaded, ramps to 2.7 V and 3.3 V (sign-off run).
   * - S2
     - At Vin 3.3 V the S2, S4 and S5 junctions can conduct each cycle, which ngspice counts as
       delivered charge.
     - Serious
     - S5 turns on first and is widened, S2 and S4 have body selectors, and S4's well is held
       through phase 2 (D11).
     - switch_junctions at every corner (drivers bench)
     - Met: at most 0.19 V of forward bias (sign-off run).
   * - D1
     - Whole-converter runs start from an ``.ic`` of vout with ``ready`` high, so the co-simulated
       sequencer was never reset and its selects read as zeros.
     - Serious (every converter figure was void)
     - The co-simulation top sets the state that reset leaves at time zero (D8).
     - every whole-converter bench
     - Fixed.
   * - D2
     - A 20 ns maximum time step gave 107 mV of ripple at 20 µA, typical, against 36 mV with 5 ns
       or 2 ns, with trapezoidal integration.
     - Serious
     - Gear integration, and the charge tolerance of V1.
     - ``make step-check``
     - Fixed (W2).
   * - D3
     - In the converter the oscillator's period lagged each code change by microseconds.
     - Serious
     - The mirror bits switch output branches of a fixed reference.
     - loop_settles, oscillator_runts
     - Fixed.
   * - D4
     - Fixed ratio capacitors on the divider tap settled in 72 µs.
     - Serious
     - Trim capacitors switched by the trim bits follow the selected tap.
     - divider_settling_code0, divider_settling_code15
     - Fixed: under 0.1 µs.
   * - D5
     - The ready detector's zero-Vgs native bias falls about 65 times from typical to slow_cold.
     - Serious
     - Extra bias while not ready, and a separate brown-out sense.
     - startup, slow_ramp_ready
     - Fixed. Brown-out trips at 1.156 V or more at every corner since its fall stack went to
       W 2 L 1, and the headroom sense, which had followed vin − vout, now trips near 1.75·vout
       with a margin of at least 0.044 V (switches bench, 2026-12-23).
   * - D6
     - Short pulses on ``fire`` in the clock's low half at 1 µA.
     - Serious
     - They were V1's flips.
     - as V1
     - Fixed.
   * - D7
     - Icarus can't go back when ngspice rejects a time point, so each clock edge reached the
       sequencer twice and each fire counted as two.
     - Serious (the loop sat at code 11)
     - The co-simulation top takes clk and fire 100 ps after their last change.
     - loop_settles and the code span of every regulation run
     - Fixed: codes settle at 10 and 11 at 20 µA, 3.0 V.
   * - D8
     - A change that Icarus makes between two calls from ngspice arrives too late and is dropped,
       so a start code set 2 ns into the run never reached the oscillator.
     - Serious
     - The co-simulation top sets its state at time zero.
     - quiescent (code 0 runs near 2 kHz, not 190 kHz)
     - Fixed.
   * - D9
     - The operating point starts a relaxation oscillator at its balance point, and the first
       edge came 134 µs (code 4) and 691 µs (code 0) after the start.
     - Serious (light-load figures)
     - Runs that start regulated set the ramp below its lower threshold by ``.ic`` and hold it
       there for 50 ns (D28).
     - efficiency_1u, vout_1u, quiescent
     - Fixed.
   * - D10
     - The drawn core runs code 11 at 2.20 to 2.40 MHz after extraction and decides wrongly at
       1 mV of overdrive.
     - Serious
     - The latch and input pair are drawn and routed as mirror images, the oscillator's switches
       sit beside its capacitors, and the ramp and starve boost are wider (design notes).
     - core_decided (``signoff/core.toml``), and every whole-converter bench, which simulates the
       extracted core
     - Fixed: code 11 at 3.67, 3.40 and 3.57 MHz at typical, slow_cold and fast_hot, every
       decision right (sign-off run), after the clock was routed away from the trigger (D18).
   * - D11
     - S4's well floated 0.40 V below its source at slow_cold, 2.7 V in phase 2.
     - Serious
     - A selector gated by g7 ties the well to vout through phase 2.
     - switch_junctions
     - Fixed.
   * - D12
     - The headroom sense's current flowed into vout and lifted an unloaded output to 2.12 V at
       fast_hot on a slow ramp.
     - Serious
     - A mirror draws 1.5 times that current out of vout.
     - slow_ramp_peak
     - Fixed.
   * - D13
     - The estimated wire loads took code 11 from 3.40 to 2.62 MHz at typical.
     - Serious
     - A starve boost from code 5 up, and mirror bits 8% wider.
     - oscillator_code11, code11_frequency
     - Fixed at the corners and over 20 mismatch samples, the lowest at 3.90 MHz (sign-off run),
       after the ramp grew to six units with the trigger change of the low-supply crossings (W4).
   * - D14
     - Yosys re-encoded the sequencer's history register one-hot. With ``ready`` released inside
       the registers' recovery window and fire high, two bits could clear together, and the code
       then stayed at 11 through every later fire pattern.
     - Serious
     - The history register keeps its 2-bit encoding, so only one bit moves on that edge and
       every state is legal.
     - sequencer_bench, sequencer_reset and the flow rows
     - Fixed (design notes, Sequencer logic).
   * - D15
     - The model's output mean as the decision level plus half a jump read 1.5135 V against the
       transistors' 1.5007 V at typical, outside the 10 mV agreement.
     - Serious
     - The model takes the lag of a clocked comparator and the late phase 2 charge into the mean
       (design notes, Model and trim search).
     - model_agreement, model_agreement_corners
     - Fixed: 3.8 mV at typical, 4.1 mV at most over the corners (sign-off run).
   * - D16
     - The whole-converter figures rested on the schematic comparator and oscillator while the
       drawn core missed its own row.
     - Serious
     - The core was redrawn with a mirrored latch (D10) and put into every whole-converter bench.
       At fast_hot its trigger then chattered at codes 5 to 7, kicked by the clock through the
       drawn wiring, and gave fires in the clock's low half at 1 µA (design notes).
     - every whole-converter row
     - Fixed: the clock was routed away from the trigger (D18), and every whole-converter bench
       simulates the extracted core again.
   * - D17
     - The headroom sense tripped on vin − vout, so with vout at 1.6 V ``ready`` rose up to
       0.11 V of vin early at slow_cold.
     - Serious
     - The sense devices are small enough that XDnb sets the current, a capacitive divider holds
       the tap at two thirds of vin through a ramp, and the mirror input is four units.
     - ready_vin_margin figures of the switches bench, slow_ramp_ready, startup
     - Fixed: margins of 0.044 V or more at every corner (design notes).
   * - D18
     - In the extracted core clk coupled 0.6 fF into each of the trigger's starved sources.
       Three inversions after sch, it rang the output chain at about 10 ns while the ramp
       crossed a threshold at codes 5 to 7, and at fast_hot the 1 µA runs counted fires in the
       clock's low half.
     - Serious
     - The starve devices come before the output inverters in the trigger's rows, so that clk's
       track never runs beside st, sb or their boost nodes, which are guarded. A fourth inverter
       also stopped the bursts but cost code 11 a quarter, and capacitors on st and sb made
       them worse (design notes).
     - core_clock_short (``signoff/core.toml``), low_half_fires of every whole-converter bench
     - Fixed: no short period at codes 5 to 7 at any corner (sign-off run, commit 4643951), 71
       at fast_hot on the old layout, and low_half_fires 0 in every whole-converter run.
   * - D19
     - Unpowered chip: ``ready`` rose before the bias node was up; output browned out (fast_hot).
     - Serious
     - A follower charges the bias node while ``ready`` is low.
     - startup cold run, startup_cold_low
     - Fixed: at least 1.340 V after ``ready`` (sign-off run).
   * - D20
     - Adjacent ratios rested on one fixed-seed mismatch draw: new draws gave ratio_max 2.216,
       and the old oscillator 2.224 over 40 samples.
     - Serious
     - Four reference and dump diodes, Xnref and the select bits four times wider, and the
       starve boost in two steps (design notes).
     - ratio_min, ratio_max, code11_frequency (20 samples), oscillator ratio rows
     - Fixed: ratios 1.71 to 2.09 over 20 samples (sign-off run) and 1.710 to 2.097 over 40
       (ratios bench, 2026-12-24).
   * - D21
     - The regulation bench's trim trials read an output still settling from 1.5 V, so at
       fast_hot code 10 read above code 12 and the search stopped.
     - Serious
     - Each trial starts near its code's settled level, 1.5 V plus 0.6% a code from the centre.
     - regulation bench, vout_20u and vout_1u after trim
     - Fixed: the search chose code 8 at every corner (sign-off run).
   * - D22
     - The extracted core's clock stopped for 108 µs at code 5, with the direction node at
       mid-rail, and the 1 µA output at typical, 3.3 V read 1.4405 V.
     - Serious
     - A weak pull-up keeper on the direction node: a minimum switch on ``b`` in series with a
       long device held on. A two-sided keeper stalled the clock at 1.15 V, ss, −40 °C.
     - vout_1u, regulation_low_half_fires, ``make crossings``
     - Fixed: the 1 µA output at typical, 3.3 V is 1.497 V with no fire in the clock's low half
       (sign-off run), and every crossing is met (ratios bench, commit c98a48e, design notes).
   * - D23
     - With the keeper, the oscillator and ratios benches' trapezoidal steps of up to 1 µs made
       false clock edges at low codes (code 1 ratio 3.72, 3 of 40 samples unmeasured).
     - Serious
     - Gear integration at ``trtol=1`` in the oscillator, ratios and model decks, and 1/400 of
       a period in the oscillator bench.
     - oscillator and ratios rows, and their runs at half the step (design notes)
     - Fixed: at half the step the ratios bench's ratios moved by 0.0125 or less in two samples,
       and the oscillator bench's figures by 0.18% or less (design notes).
   * - D24
     - At ff, 85 °C with res and cap high the code 7 ratio was about 2.205 once the steps were
       fine enough; the trapezoidal 2.1965 had hidden it.
     - Serious
     - A longer base capacitor, now L 1.6 (D27).
     - ``make crossings``
     - Fixed: 2.163 at that crossing, ratios 1.672 to 2.163 at every crossing (ratios bench,
       commit f142d87, 2026-12-24).
   * - D25
     - Review of 2026-12-24: the oscillator schematic's estimated wire loads on st, sb and keepp
       sit 0.2 to 0.5 fF under the file's own rule, and those on a and b 0.2 fF over it.
     - Minor
     - Not mended yet: the loads follow the rule, then the oscillator, ratios and crossing runs
       are repeated.
     - oscillator and ratios rows; the whole-converter rows simulate the extracted core
     - Open (signoff/pending, wire_loads_oscillator).
   * - D26
     - In a clone whose path has capitals the start-up run hung: ngspice lowercased the
       sequencer's path, and the co-simulation waited instead of failing.
     - Serious (CI would time out)
     - Each run copies the sequencer into its folder and names it there without a folder; a
       missing build stops the run.
     - every whole-converter bench, tests/test_converter_runs.py
     - Fixed: ``.ci/run`` in a fresh clone under /tmp/CI_Final_Scratch with an empty HOME ended
       SIGNOFF PASS on both configurations, exit 0, with every figure equal to the sign-off
       run's (commit 530f0be, 2026-12-24).
   * - D27
     - A code step pulled the ramp into the hysteresis band; the clock stopped or chattered.
     - Serious
     - Idle bits held at ground, base capacitor L 1.6.
     - walkdown rows
     - Fixed: walkdown rows met (sign-off run).
   * - D28
     - Selects sit low in the operating point, so regulated starts began with wrong bits;
       vout_1u read 1.456 V.
     - Serious
     - Ramp held at 0.3 V for 50 ns; selects checked at release.
     - every regulated run
     - Fixed: vout_1u met (sign-off run).

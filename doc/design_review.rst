Design review
=============

The plan of ilmcap was reviewed before any circuit work by reviewers who read only the
specification, the plan and the locked limits. They worked concrete cases by hand and with small
loop models, and ran no circuit simulation. Findings R1 to R9 are theirs. Findings from D1 on were
made here while the first circuits were built. The result column names the run that shows it,
and says plainly where a row is still open.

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
     - Met where measured: 55 mV typical, 67 mV slow_cold at 3.3 V (signoff run, 2026-12-22).
   * - R2
     - Adjacent oscillator codes 2.2 apart at 3.0 V, 20 µA make the loop hunt over codes 9 to 11.
     - Serious
     - The sequencer needs three fires in a row for an up-step right after an up-step. Adjacent
       ratios held to 1.6 to 2.2.
     - loop_settles (converter bench), the oscillator bench's adjacent ratios, and the sequencer
       rule test
     - Open. loop_settles is 3 at typical, 2 at slow_cold and fast_hot. Adjacent ratios 1.81 to 2.12 at every corner (oscillator bench). Rule test passes.
   * - R3
     - Start-up hands over at vout 1.3 V while vin is still 1.55 to 1.8 V on a 100 µs ramp at
       slow_cold, so each fire pulls the output down.
     - Serious
     - ``ready`` rises only when vout ≥ 1.3 V and vin ≥ 1.5·vout + 0.3 V, and falls below about
       1.15 V.
     - startup, every corner, 10 µs and 100 µs ramps (startup bench), and the ready thresholds
       in the switches bench
     - Startup ended at 1.423 to 1.505 V in the runs that finished (signoff run, 2026-12-22); the fast_hot bench hit its old 30-minute limit, now 60. The vin condition holds only to within 0.11 V near vout 1.6 V (switches bench).
   * - R4
     - Level-shifter latches are undefined while vout is dead, and at fast_hot a latch at vin/2
       turns S3, S7 and S5 on together.
     - Serious
     - A vin-domain detector makes ``ready_hv``, which forces every level shifter to its off
       state until the output is up.
     - startup with each latch started both ways, and forced_off in the drivers bench
     - forced_off is 1 at every corner (drivers bench). Startup runs both latch states.
   * - R5
     - A 1 to 20 µA step from code 5 droops the output to about 0.4 V, and brown-out was
       undefined.
     - Serious
     - ``ready`` falls below about 1.15 V, which restarts the start-up path and resets the
       sequencer to code 11. A static ``floor`` bounds the lowest code.
     - load_step (stretch) at floor 0, with the figure at floor 8 beside it (step bench)
     - Lowest output 1.434 V at floor 0, typical (step bench run while working). Brown-out reaction 349 µs at slow_cold (switches bench).
   * - R6
     - A 1.8 V transmission gate at a 0.9 V tap is subthreshold at slow_cold, and the tap settles
       in milliseconds.
     - Minor
     - Mux devices that stay on at a 0.9 V tap from a 1.46 V supply, settling to 1 mV in 5 µs.
     - the divider bench at slow_cold, codes 0 and 15, and vout_20u, vout_1u at every corner
     - Met: 0.072 µs at code 0 and 0.004 µs at code 15, slow_cold (divider bench).
   * - R7
     - The CI runs needed at least 162 core-minutes, 81 minutes on 2 cores, and the quiescent
       run had no budget.
     - Serious
     - Every run starts from an ``.ic`` of 1.5 V on vout and measures over a stated number of
       fires. Each bench has a CPU budget.
     - the CPU time of each bench, recorded in the design notes
     - Unmet. A whole sign-off run takes about 80 minutes on 8 cores, listed as ci_time in signoff/pending. CPU per bench in the design notes.
   * - R8
     - The deliverable current at slow_cold was overstated: 80 ns phase time constants leave
       24 to 27 µA at code 11.
     - Minor
     - Phase time constants at most 40 ns at slow_cold, Vin 2.7 V, and code 11 at 3 MHz or more.
     - tau1_ns and tau2_ns (switches bench), regulates at every corner, and the highest code
       that the converter bench prints
     - Met: tau1 28.7 ns, tau2 16.1 ns at slow_cold (switches bench). Highest code 11 at every corner.
   * - R9
     - Coding the oscillator's range in current draws 320 nA of ramp current at code 5 and costs
       the 1 µA efficiency.
     - Minor
     - Capacitor bits for codes 0 to 7 at the 10 nA bias, mirror bits only for codes 8 to 11.
     - efficiency_1u and quiescent at typical, and the oscillator bench's supply current per code
     - Code 0 draws 12.8 nA typical, 18.3 nA fast_hot. Code 7 draws 48.7 nA typical. efficiency_1u is 32.8%, unmet.
   * - D1
     - Whole-converter runs start from an ``.ic`` of vout with ``ready`` high, so the co-simulated
       sequencer was never reset and its selects read as zeros.
     - Serious (every converter figure was void)
     - The co-simulation top gives the sequencer the reset that start-up gives it, a 1 ns pulse at
       the start of each run. The product RTL is unchanged.
     - converter, regulation, quiescent and step benches (code printed per run)
     - Fixed. Every converter run prints codes from 11 down.
   * - D2
     - A 20 ns maximum time step gave 107 mV of ripple at 20 µA, typical, against 36 mV with 5 ns
       or 2 ns, because the oscillator's period is wrong with coarse steps.
     - Serious (figures depend on the simulator's step)
     - 5 ns maximum step at 20 µA, longer steps only where the clock period is microseconds.
     - converter bench at 2, 5, 10 and 20 ns (design notes)
     - Fixed with Gear integration. At 20 ns, Gear gave 1.502 V and 34 mV against 1.502 V and 36 mV with trapezoidal at 2 ns.
   * - D3
     - In the converter the oscillator's period lagged each code change by microseconds, so
       adjacent codes differed by only 1.2 to 1.4 and the loop visited codes 8 to 11.
     - Serious
     - The mirror bits switch output branches of a fixed reference, so a code change takes
       effect within the period.
     - loop_settles (converter bench), and the code-step run of the oscillator bench
     - Fixed in the oscillator. First-period error at most 0.75% at typical, no runt pulse (oscillator bench). loop_settles still 3 at typical.
   * - D4
     - Fixed ratio capacitors on the divider tap settle through the string's 18 MΩ Thevenin
       resistance, 72 µs at the extreme codes, far from the 5 µs that the tap must meet.
     - Serious
     - Trim capacitors switched by the trim bits follow the selected tap, so a vout step reaches
       fb at once at every code.
     - the divider bench, settle_us_code0 and settle_us_code15 at slow_cold
     - Fixed: settling under 0.1 µs at every code and corner (divider bench).
   * - D5
     - The ready detector's zero-Vgs native bias falls about 65 times from typical to slow_cold,
       so at slow_cold brown-out detection takes milliseconds.
     - Serious
     - Extra bias only while not ready, and a separate brown-out sense.
     - ready_fall_v and ready_fall_us in the switches bench, startup at every corner
     - Partly fixed. Rise reaction 33 µs and fall reaction 349 µs at slow_cold (switches bench).
   * - D6
     - At 1 µA, typical, 3.0 V, the comparator's ``fire`` shows 2 to 56 ns pulses just before the
       rising clock edge that start no full switching cycle, and counting them gave a 389%
       efficiency.
     - Serious (measurement), open (circuit)
     - The benches count a fire where S1's gate falls. The cause of the pulses is not found yet.
     - regulation and quiescent benches; the pulses stand in signoff/pending
     - Measurement fixed. Circuit cause open (comparator_pulses in signoff/pending).

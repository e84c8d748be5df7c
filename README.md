# ilmcap

ilmcap is a hard macro for an always-on sensor chip on SKY130. It is a fully integrated 3:2
series-parallel switched-capacitor converter that takes a 2.7 to 3.3 V battery rail down to a
regulated 1.5 V for the wake-up domain. Regulation is clocked pulse skipping. A StrongARM
comparator compares the divided output with the reference on each oscillator edge and fires one
switching cycle when the output is low. A double-half sequencer doubles the oscillator frequency
when pulses fire on consecutive edges and halves it when edges pass without one, so the
controller's power follows the load. The controller runs from the output on 1.8 V devices, and
the power switches are g5v0d10v5 devices.

```
 vin ──┬──────────────────────────────────────┬───────────────┐
       │                                      │               │
  start-up path + ready detector ─ready_hv─> level shifters   power stage ── vout ──┬── load
   (vin domain)                               │  drivers   S1..S7, C1, C2, Cout     │
       └── vout            ready              │  (non-overlap) <── clk, fire        │
                             v                                                     │
                   sequencer ──selects──> oscillator ──clk──> comparator <── divider <── vout
                   (SystemVerilog)   <──────────fire────────  (StrongARM)   trim[3:0]
                   floor[3:0]            ^ ibias                  ^ vref
```

## Results

The figures below come from one run of `.ci/run` on a clean clone with an empty HOME on
2026-12-25 (commit 4679598, the sign-off run). Its `signoff run signoff/ilmcap.toml` ended
SIGNOFF FAIL only because signoff/pending still listed vout_1u, which the run met at every
corner and Vin; that row is gone since. `signoff run signoff/core.toml` was then run on the same
clone and ended SIGNOFF PASS. `.ci/run` of commit fcd1855, which drops that row, then ended
SIGNOFF PASS on both configurations with exit 0 on a fresh clone, with all 248 figures equal to
those of that run. The converter's figures are simulated with the comparator and
oscillator drawn as one core and extracted (see Layout), and the other blocks on their
schematics: transistors with junction areas and estimated wire loads on every net. Each whole-converter run
but the start-up ramps starts regulated at a code that the bench picks, with the start code's
selects in place before the oscillator's ramp is let go; every run stops on its last counted
switching cycle, and a run counts only with no fire in the clock's low half. Unmet rows stand in signoff/pending with their reasons, and the datasheet
(doc/datasheet.rst) lists every row at every corner.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| regulates_typical, output mean at the centre trim code, 20 µA | 1.46 to 1.54 V | 1.501 V | | | met |
| regulates, the same at every corner | 1.40 to 1.60 V | 1.501 V | 1.500 V | 1.502 V | met |
| loop_settles, codes visited over the converter bench's cycles | at most 2 | 2 | 2 | 2 | met |
| vout_20u after trim, 2.7 / 3.0 / 3.3 V | 1.46 to 1.54 V | 1.499 / 1.501 / 1.504 V | 1.500 / 1.501 / 1.501 V | 1.500 / 1.504 / 1.500 V | met |
| ripple_20u, ripple at 20 µA over eight switching cycles, 2.7 / 3.0 / 3.3 V | at most 100 mV | 19 / 29 / 47 mV | 18 / 35 / 50 mV | 19 / 24 / 55 mV | met |
| efficiency_20u, 3.0 V | at least 55% | 64.3% | 68.2% | 65.0% | met |
| vout_1u after trim, 2.7 / 3.0 / 3.3 V | 1.46 to 1.54 V | 1.500 / 1.502 / 1.501 V | 1.502 / 1.503 / 1.504 V | 1.496 / 1.497 / 1.463 V | met |
| efficiency_1u, 3.0 V | at least 45% | 63.0% | | | met |
| quiescent, zero load, bias included | at most 200 nA | 46.7 nA | | | met |
| startup, lowest output after 10 µs and 100 µs Vin ramps and a 10 µs ramp from an unpowered chip into 20 µA | 1.40 to 1.60 V | 1.500 V | 1.424 V | 1.455 V | met |
| trim_search, search against the exhaustive best code, 20 samples (model) | at most 1 code | 0 in every sample | | | met |
| model_agreement, model against transistors at 20 µA (model) | at most 10 mV | 3.8 mV | | | met |
| sequencer_bench, sequencer_reset | 0 | 0, 0 | | | met |
| flow_violations, flow_setup, flow_hold | 0, ≥ 0 ns, ≥ 0 ns | 0, 9.81 ns, 0.29 ns | | | met |
| load_step (stretch), lowest output, 1 to 20 µA, floor 0 | at least 1.35 V | 1.116 V | | | stretch, missed |
| model_efficiency_1u (stretch, model) | at least 60% | 63.1% | | | stretch, met |

The regulation bench's own trim search chose code 8 at every corner. The efficiency at 1 µA is
63.0% at typical, 63.1% at slow_cold and 46.1% at fast_hot, where no row holds it. The model
gives 63.1% at typical. At fast_hot and Vin 3.3 V the 1 µA output reads 1.463 V with 80 mV of
ripple: that run starts at code 4, below the codes 5 to 7 that the loop settles at there, and
its five counted cycles hold the climb from a droop to 1.427 V. It read the same at half the
maximum step (scratch `signoff sim`, 2026-12-25). The walkdown bench's 400 µs run of the settled
loop at that corner and Vin gives 1.497 V at codes 5 to 7 (scratch `signoff sim` of commit
4679598, 2026-12-25; design notes, Selects arrived after a regulated start).

The project adds its own rows beside the locked ones, all met in the sign-off run unless stated:

| Rows | Figure |
|---|---|
| low_half_fires of the converter, regulation, quiescent, step, startup, walkdown and model runs | 0 in every run |
| walkdown_1u, output mean at 1 µA over 400 µs that start at code 6 above the target, typical, 2.7 / 3.0 / 3.3 V | 1.499 / 1.501 / 1.503 V, against 1.46 to 1.54 V |
| walkdown_period_longest, walkdown_period_shortest, clock periods against their code's median in the same runs | 1.234 at most (limit 1.5), 0.833 at least (limit 0.5) |
| switch_junctions, bottom_plate_dip | junctions at most 0.19 V forward, C1's bottom plate at least −0.12 V |
| slow_ramp_peak, slow_ramp_ready (10 ms ramps) | peak at most 1.451 V, vin at least 0.052 V past the ready condition |
| oscillator_code11, oscillator ratios, runts | 4.28 MHz or more, ratios 1.75 to 2.04, no runt |
| startup_cold_low, lowest output once ready has risen, unpowered chip | 1.433, 1.355 and 1.340 V at typical, slow_cold and fast_hot, against at least 1.2 V |
| comparator_decision at 1 mV | 7.5 ns at most |
| divider settling, codes 0 and 15 | 0.072 µs at most |
| phase time constants | at most 35.3 and 25.6 ns (slow_cold) |
| model_agreement_corners | 3.8, 2.9 and 4.1 mV at typical, slow_cold and fast_hot |
| comparator_offset, 20 samples | σ 2.84 mV |
| trim_reach, 20 samples | 4.45 mV at most |
| oscillator ratios, 20 samples | 1.71 to 2.09 |
| code11_frequency, 20 samples | 3.90 to 5.63 MHz |
| trim_holds, 20 samples (model) | trimmed output within 6.8 mV of 1.5 V over Vin 2.7 to 3.3 V and −40 to 85 °C |

Before trim the output at the centre code has a spread of 4.7 mV σ over the 20 samples (−5.3 to
+16.8 mV from 1.5 V), most of it the comparator's offset (σ 2.84 mV) referred to the output.
After trim it lies within 4.4 mV of 1.5 V in every sample, with 2.7 mV σ (trim_search bench,
model on each sample's transistor block figures).

## Layout

The comparator and oscillator are drawn as one core by layout/core.py (gdstk), which reads the
device sizes from their schematics. The input pair and its cancel devices, the latch and its
reset devices are drawn and routed as mirror images about the comparator's axis, with dummies.
The mirror bits sit in a two-row common-centroid array of unit devices, and the capacitor bits in
an array of 22 fF MIM units.

![core layout](doc/core_layout.png)

| Check (`signoff run signoff/core.toml`, sign-off run) | Result |
|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | 0 errors |
| LVS, Magic and netgen, against circuits/core.spice | match |
| core_decided: code 11 frequency with right decisions at 1 mV, extracted | 3.67, 3.40 and 3.57 MHz at typical, slow_cold and fast_hot, every decision right |
| core_clock_short: clock periods under half the longest at codes 5 to 7, extracted | 0 at every corner |

Every whole-converter bench simulates the extracted core. The clock leaves the oscillator's
rows from their end, so that no clock wiring runs beside the trigger's starved sources: with
0.6 fF from clk into them the trigger rang while the ramp crossed a threshold at codes 5 to 7
(design notes, Extracted core chatters at fast_hot in the converter).

| Area | µm² |
|---|---|
| Cout, 800 pF | 399,930 |
| C1 and C2, 10 pF each, together | 9,969 |
| comparator and oscillator core, drawn | 17,593 |
| divider, drivers, power switches and start-up path | not drawn yet |

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| vin | supply | 2.7 to 3.3 V | battery rail |
| vout | output | 1.5 V | regulated output, also the controller's supply |
| vss | ground | | |
| vref | input | analog | 0.9 V reference from the sensor chip |
| ibias | input | analog | 10 nA bias current, sunk by ilmcap |
| trim[3:0] | input | vout | trim code from fuses, static; a higher code gives a higher output |
| floor[3:0] | input | vout | lowest oscillator code, static, 0 by default |
| ready | output | vout | the output is up and the start-up path is released; it can pulse once before it holds |

## Tools

You need these on the machine:

| Tool | Used for |
|---|---|
| ngspice 45 with the d_cosim code model and its Icarus bridge (ivlng) | every bench; the sequencer runs inside the converter through d_cosim |
| Icarus Verilog 13 | the sequencer's co-simulation build, its rule test, its self-checking bench and its reset test |
| the SKY130 kit (sky130A) under `PDK_ROOT` | device models, the standard cells that buffer the sequencer's outputs, and the sky130hd Liberty views of the flow |
| `signoff` | the project's sign-off, which runs the benches at every corner and holds each figure to the specification |
| Python 3 (standard library) | device tables, command benches, the model, the trim procedure and their tests |
| gdstk 1.0.2 (PyPI) | the core's layout script |
| Magic, netgen and KLayout | DRC, LVS and extraction of the drawn core, through `signoff` |
| yosys, OpenROAD and the OpenROAD flow scripts under `FLOW_HOME` | the sequencer's stock flow on sky130hd |
| matplotlib (PyPI) | the datasheet's plots only (`make datasheet`), outside CI |

`signoff run` prints one verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, which CI prints after the run.

## Use

On a fresh machine two commands do all the set-up:

- `make` builds the sequencer for co-simulation and runs the whole converter at the typical
  corner, printing its figures (`make CORNER=slow_cold` for another corner).
- `make test` runs what CI runs: the sequencer rule test and the Python tests, then
  `signoff run signoff/ilmcap.toml` and `signoff run signoff/core.toml` whole, and prints
  signoff/pending.

Other targets are `make tables` (gm/ID, current density, threshold and on-resistance tables in
build/tables, which the sizes in circuits/ cite), `make blocks` (each block's own bench at one
corner), `make layout` (the core's GDS in build/layout), `make sequencer` (the sequencer's bench
and reset test), `make flow` (the sequencer through the stock OpenROAD flow), `make crossings`
(the controller blocks at the crossing corners, outside CI), `make step-check` (every
whole-converter figure again at half the maximum step, outside CI) and `make datasheet` (the
datasheet's tables and plots from the last `signoff run`, named by `RUN="..."`).

The production trim is searched at 20 µA, 27 °C and Vin 3.0 V. A tester calls `search` from trim/
with its own measuring function, or writes a datalog and runs
`python3 -m trim DATALOG --device NAME --out FILE`, as doc/trim.rst describes.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, circuits/ilmcap.spice, which joins them, and circuits/core.spice, the drawn core's schematic that tools/core_netlist.py generates |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the Python model of output mean, ripple, efficiency against load and comparator noise |
| benches/ | ngspice decks and command benches, one per figure group |
| layout/ | the core's layout script and its picture script |
| crossings/ | the crossing corners of the controller blocks and their runner |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tools/ | the device-table and netlist generators, the converter and block runs and waveform measurements of the command benches, the step check and the datasheet's table and plot scripts |
| trim/ | the tester's trim search, which the regulation bench also runs, and its datalog command |
| tests/ | the sequencer rule test, Python tests, planted faults (tests/faults) and test inputs (tests/cases) |
| flow/ | the sequencer's stock OpenROAD flow script, its settings and constraints |
| doc/ | the datasheet (doc/datasheet.rst) and its plots, the design review table, the design notes and the trim procedure's user guide (doc/trim.rst) |

## Planted faults

signoff plants each fault in a copy of the project and reruns its row.

| Fault | Configuration | What it does | Caught by |
|---|---|---|---|
| tests/faults/trim_bits_reversed.patch | ilmcap | reverses the trim bus at the divider, which puts the output at the centre code at 1.440 V (sign-off run, typical) | regulates_typical |
| tests/faults/divider_upper_short.patch | ilmcap | draws the divider's upper string 600 µm short, which puts the output at the centre code at 1.407 V (sign-off run, typical) and the model's at 1.417 V (model bench on a patched copy, typical, 2026-12-23) | regulates_typical |
| tests/faults/up_step_not_armed.patch | ilmcap | lets an up-step leave the next up-step at two fires, dropping the three-fire rule, which the sequencer bench counts as 26,106 failed checks (`make sequencer` on a patched copy, 2026-12-23) | sequencer_bench |
| tests/faults/layout_supply_rail.patch | core | ties every source or drain on a supply to its row's rail, which puts Xndrop's drain on ground and Xpdrop's on vout | LVS |

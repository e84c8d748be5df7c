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

Every figure below comes from the schematic (transistors, with junction areas and estimated
wire loads; nothing is drawn yet), from one `signoff run signoff/ilmcap.toml` started on a clean
clone on 2026-12-22 and read from its run folders before it ended. Unmet rows stand in
signoff/pending with their reasons.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| regulates_typical, output mean at the centre trim code, 20 µA | 1.46 to 1.54 V | 1.499 V | | | met |
| regulates, the same at every corner | 1.40 to 1.60 V | 1.499 V | 1.502 V | 1.508 V | met |
| loop_settles, codes visited at 20 µA | at most 2 | 3 | 2 | 2 | unmet at typical |
| vout_20u after trim, 2.7 / 3.0 / 3.3 V | 1.46 to 1.54 V | 1.501 / 1.498 / 1.505 V | 1.502 / 1.504 / 1.506 V | 1.500 / 1.495 / 1.508 V | met |
| ripple_20u, 2.7 / 3.0 / 3.3 V | at most 100 mV | 22 / 41 / 55 mV | 19 / 30 / 67 mV | 19 / 49 / – mV | met where measured |
| efficiency_20u, 3.0 V | at least 55% | 70.4% | 70.7% | 69.1% | met |
| vout_1u after trim, 2.7 / 3.0 / 3.3 V | 1.46 to 1.54 V | 1.506 / 1.514 / – V | – / – / 1.663 V | 1.505 / 1.510 / – V | unmet at slow_cold, 3.3 V |
| efficiency_1u, 3.0 V | at least 45% | 32.8% | | | unmet |
| quiescent, zero load, bias included | at most 200 nA | not measured | | | unmet: the run exceeds its time limit |
| startup, lowest output after the Vin ramps (three of four runs) | 1.40 to 1.60 V | 1.492 V | 1.423 V | 1.497 V | met in the runs that finished |
| load_step (stretch), lowest output, 1 to 20 µA, floor 0 | at least 1.35 V | 1.434 V | | | stretch, met |

A dash marks a figure that this sign-off run did not reach: some 1 µA runs of the regulation
bench hit the time limit of that run, and the last startup ramps and one regulation run were
still running when the figures were taken. The 20 µA figures of the stopped regulation runs come
from the same runs' logs. The regulation time limit has since been raised so that every run
finishes.
The trim search chose code 8 at every corner. The remaining trim, model, logic and layout rows
are not built yet.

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
| ready | output | vout | output is up and the start-up path is released |

## Tools

You need these on the machine:

| Tool | Used for |
|---|---|
| ngspice 45 with the d_cosim code model and its Icarus bridge (ivlng) | every bench; the sequencer runs inside the converter through d_cosim |
| Icarus Verilog 13 | the sequencer's co-simulation build and its rule test |
| the SKY130 kit (sky130A) under `PDK_ROOT` | device models and the standard cells that buffer the sequencer's outputs |
| `signoff` | the project's sign-off, which runs the benches at every corner and holds each figure to the specification |
| Python 3 (standard library only) | device tables, command benches and their tests |

`signoff run` prints one verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, which CI prints after the run.

## Use

On a fresh machine two commands do all the set-up:

- `make` builds the sequencer for co-simulation and runs the whole converter at the typical
  corner, printing its figures (`make CORNER=slow_cold` for another corner).
- `make test` runs what CI runs: the sequencer rule test and the Python tests, then
  `signoff run signoff/ilmcap.toml` whole, and prints signoff/pending.

Other targets are `make tables` (gm/ID, current density, threshold and on-resistance tables in
build/tables, which the sizes in circuits/ cite) and `make blocks` (each block's own bench at one
corner).

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and circuits/ilmcap.spice, which joins them |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks and command benches, one per figure group |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tools/ | the device-table generator and the converter-run helpers of the command benches |
| tests/ | the sequencer rule test, Python tests, planted faults (tests/faults) and test inputs (tests/cases) |
| doc/ | the design review table and the design notes |

## Planted faults

signoff plants each fault of signoff/ilmcap.toml in a copy of the project and reruns its row.
tests/faults/trim_bits_reversed.patch reverses the trim bus at the divider, which moves the
output at the centre code to 1.440 V at typical (converter bench run on a patched copy,
2026-12-22), so regulates_typical is missed.

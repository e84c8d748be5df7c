ilmcap datasheet
================

ilmcap is a hard macro on SKY130 that converts a 2.7 to 3.3 V battery rail to a regulated 1.5 V
for an always-on wake-up domain. It is a fully integrated 3:2 series-parallel switched-capacitor
converter with two 10 pF flying capacitors and an 800 pF output capacitor, and no inductor.
Regulation is clocked pulse skipping. A StrongARM comparator compares the divided output with
vref on each rising edge of an internal relaxation oscillator and fires one switching cycle when
the output is low. A double-half sequencer moves the oscillator up and down by octaves (codes 0
to 11, about 2 kHz to 4 MHz), so the controller's current follows the load down to 1 µA and to
zero. The controller runs from the output it regulates. A start-up path brings the output up from
zero on a Vin ramp and hands over to switching when ``ready`` rises.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Description
   * - vin
     - supply
     - 2.7 to 3.3 V
     - battery rail
   * - vout
     - output
     - 1.5 V
     - regulated output, also the controller's supply
   * - vss
     - ground
     -
     -
   * - vref
     - input
     - analog
     - 0.9 V reference
   * - ibias
     - input
     - analog
     - 10 nA bias current, sunk by ilmcap
   * - trim[3:0]
     - input
     - vout
     - trim code from fuses, static; a higher code gives a higher output
   * - floor[3:0]
     - input
     - vout
     - lowest oscillator code, static, 0 for the lowest quiescent current
   * - ready
     - output
     - vout
     - the output is up and the start-up path is released; it can pulse once before it holds

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vin
     - 2.7 to 3.3 V
   * - Temperature
     - −40 to 85 °C
   * - Load on vout
     - 0 to 20 µA
   * - vref
     - 0.9 V
   * - ibias
     - 10 nA
   * - Corners of the sign-off
     - typical (tt, 3.0 V, 27 °C), slow_cold (ss, 2.7 V, −40 °C, resistors and capacitors high),
       fast_hot (ff, 3.3 V, 85 °C, resistors and capacitors low)

Performance
-----------

The figures come from the sign-off run of 2026-12-25 (``.ci/run`` on a clean clone, commit 4679598) of ``signoff/ilmcap.toml``, and ``signoff/core.toml`` run after it on the same clone. Transistor
figures are simulated with the comparator and oscillator drawn and extracted as one core, and the
other blocks on their schematics with junction areas and estimated wire loads. Model figures come from
the Python model with parameters from block simulations of the same run. Each whole-converter
run counts only with no fire in the clock's low half. The tables under Results are generated
by tools/datasheet_tables.py and the plots drawn by tools/datasheet_plots.py from that run's
files (``make datasheet``).

.. list-table::
   :header-rows: 1

   * - Quantity
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - Output mean after trim, 20 µA, Vin 2.7 to 3.3 V
     - 1.499 to 1.504 V
     - 1.500 to 1.501 V
     - 1.500 to 1.504 V
     - 1.46 to 1.54 V
   * - Output mean after trim, 1 µA, Vin 2.7 to 3.3 V
     - 1.500 to 1.502 V
     - 1.502 to 1.504 V
     - 1.463 to 1.497 V
     - 1.46 to 1.54 V
   * - Output mean at 1 µA, 400 µs from code 6 through the light-load codes, Vin 2.7 to 3.3 V
     - 1.499 to 1.503 V
     -
     -
     - 1.46 to 1.54 V
   * - Ripple at 20 µA over eight switching cycles, Vin 2.7 to 3.3 V
     - 19 to 47 mV
     - 18 to 50 mV
     - 19 to 55 mV
     - at most 100 mV
   * - Efficiency at 20 µA, Vin 3.0 V
     - 64.3%
     - 68.2%
     - 65.0%
     - at least 55%
   * - Efficiency at 1 µA, Vin 3.0 V
     - 63.0%
     - 63.1%
     - 46.1%
     - at least 45% at typical
   * - Input current at zero load, bias included
     - 46.7 nA
     -
     -
     - at most 200 nA
   * - Output after a Vin ramp: 10 µs and 100 µs into 75 kΩ, 10 µs from an unpowered chip into
       20 µA
     - 1.500 V
     - 1.424 V
     - 1.455 V
     - 1.40 to 1.60 V
   * - Lowest output, 1 to 20 µA step, floor 0 and floor 8
     - 1.116 V and 1.429 V
     -
     -
     - 1.35 V (stretch)
   * - Model against transistors, output at 20 µA
     - 3.8 mV
     - 2.9 mV
     - 4.1 mV
     - at most 10 mV
   * - Efficiency at 1 µA, Vin 3.0 V (model)
     - 63.1%
     -
     -
     - at least 60% (stretch)

Efficiency and output against load
   The model's curves run from 0.5 to 30 µA at Vin 3.0 V and each corner's temperature, at the
   centre trim code. The dots are the transistor runs of the regulation bench after trim.

   .. image:: plots/efficiency.png

   .. image:: plots/output.png

Ripple
   The output rises by a jump of q_out/Cout at each fire and droops between edges. At 20 µA the
   loop settles on two adjacent codes from 9 to 11 and now and then steps one code lower for a
   few cycles, where the output droops further between edges. The ripple figures are taken over
   eight switching cycles without such a step, so the peak-to-peak ripple of a longer run is
   larger, most at Vin 3.3 V.

   .. image:: plots/ripple.png

Start-up
   On a Vin ramp the start-up path brings vout up while the controller is held in reset. It
   clamps vout near 1.4 V while ``ready`` is low. ``ready`` rises once vout reaches about
   1.32 V and vin is at least 1.5·vout + 0.3 V, and switching takes over at code 11. While
   ``ready`` is low, the oscillator's bias node is charged to a little above its operating point,
   so code 11 carries the load from hand-over even when the chip starts unpowered. With no
   load, ``ready`` can give a short pulse just before it rises for good. ``ready`` falls again
   below about 1.15 V (brown-out).

   .. image:: plots/startup.png

Load step
   With ``floor`` at 0 the loop sits at a low code at 1 µA, and the output droops until the
   sequencer has climbed enough octaves. A higher floor bounds the droop at the cost of
   controller current at light load.

   .. image:: plots/load_step.png

Results
-------

.. include:: datasheet_results.rst

Trim
----

The trim code is searched once per device at 20 µA, 27 °C and Vin 3.0 V by a binary search on
the measured mean output and then fused. The Trim procedure document gives the tester's
interface, its datalog format and its refusals. The sign-off's regulation bench runs the same
search on the transistors and chose code 8 at every corner.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area (µm²)
   * - Cout, 800 pF MIM
     - 399,930
   * - C1 and C2, 10 pF MIM each, together
     - 9,969
   * - comparator and oscillator core, drawn
     - 17,593
   * - divider, drivers, power switches and start-up path
     - not drawn yet

Not met
-------

The rows and items below are open in signoff/pending, each with its best figure and the
attempts made on it (design notes).

- The comparator's input noise, an estimate from ``.noise`` since ngspice has no periodic noise
  analysis, is 0.87 mV rms at typical (0.69 and 1.07 mV at slow_cold and fast_hot) against the
  plan's 0.5 mV, and the comparator takes 0.24 to 0.28 pJ a decision against 0.2 pJ.
- The oscillator draws 26.1 nA at code 0 at typical (26.0 and 30.2 nA at slow_cold and
  fast_hot) against the plan's 15 nA at low codes, mostly the cost of the reference diodes that hold its
  ratios over mismatch. The zero-load input current stays within its limit.
- The load step at floor 0 bottoms at 1.116 V (1.194 V at half the maximum step, ``make
  step-check`` on commit 4679598) against the stretch aim of 1.35 V. Use a floor of 8 where a
  20 µA step can come without warning.

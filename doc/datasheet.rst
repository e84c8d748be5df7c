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
     - the output is up and the start-up path is released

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

RESULTS_SECTION

Trim procedure
==============

ilmcap's output setpoint is trimmed by the 4-bit code on trim[3:0], which selects a tap of the
feedback divider. A higher code gives a higher output. The step is 8.2 mV from code 0 to 1 and
grows to 9.9 mV from code 14 to 15, so the 16 codes span about ±70 mV around the centre code 8.
The trim takes out the setpoint's spread before trim, mostly the comparator's offset (4.7 mV σ
over 20 mismatch samples, trim_search bench at typical in the sign-off run of 2026-12-23,
commit 170579f), and is fused
once per device.

You find the code with a binary search on the measured output. The search sets the bits from the
top down and keeps each bit while the output stays at or below 1.5 V. It then measures the next
code up and keeps whichever of the two lands nearer 1.5 V. A device takes 4 or 5 measurements.
The search is ``search`` in trim/procedure.py, and the sign-off's regulation bench runs the same
function on the transistor-level converter, so the code that the tester fuses and the code that
the sign-off figures rest on come from one search.

Measurement
-----------

Every measurement is the mean of vout under the conditions below. The code is searched once, at
these conditions, and then held across supply, temperature and load.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - vin
     - 3.0 V
   * - Temperature
     - 27 °C
   * - Load on vout
     - 20 µA, constant current
   * - vref, ibias
     - 0.9 V and 10 nA, as in operation
   * - floor[3:0]
     - 0
   * - Target
     - 1.5 V

Apply each trial code on trim[3:0] before the fuses are blown. Wait at least 100 µs after each
change before you measure. The tap settles in under 0.1 µs, and the loop needs only a few
switching cycles to move the output by one step. Average the output over at least 1 ms, about
900 switching cycles at 20 µA and 3.0 V, because the output carries up to 100 mV of ripple at
the switching rate.

Tester interface
----------------

Your tester program supplies one function, ``measure(code)``. It sets the trim code, waits, and
returns the mean output in volts as a float. It returns ``None`` when no measurement arrived.

.. code-block:: python

   from trim import TrimError, search

   def measure(code):
       tester.set_trim(code)
       return tester.mean_vout()

   try:
       code, outputs = search(measure)
   except TrimError as error:
       reject(device, str(error))

``search`` returns the chosen code and a dictionary of every code it measured with its output.
It checks each measurement as it arrives and raises ``TrimError`` as soon as one is refused
(see Refusals), so a bad device costs no further measurements.

Datalog format
--------------

When your tester writes its measurements to a datalog instead, ``python3 -m trim`` runs the same
search against it. A datalog is a plain text file that holds one record per device on one line,
with fields separated by spaces or tabs. Its first line is the format line
``ilmcap trim datalog 1``. Its second line is the column line
``device vin_V temp_C load_uA code:vout_V``. Blank lines and lines whose first character other
than white space is ``#`` are skipped anywhere in the file.

.. list-table::
   :header-rows: 1

   * - Field
     - Unit
     - Content
   * - device
     -
     - Device name, unique in the file, without white space
   * - vin_V
     - V
     - Supply during the measurements, 2.95 to 3.05 V
   * - temp_C
     - °C
     - Temperature during the measurements, 24 to 30 °C
   * - load_uA
     - µA
     - Load on vout, 19 to 21 µA
   * - code:vout_V, once or more
     - V
     - Code applied (decimal) and the mean output measured at it, for example ``8:1.50321``

A record may hold the codes in any order and may hold more codes than the search asks for, up to
all 16. Numbers are plain decimals with an optional exponent. Units, thousands separators and
decimal commas are refused. An example with two devices::

   ilmcap trim datalog 1
   # lot A1234, wafer 3
   device       vin_V  temp_C  load_uA  code:vout_V
   W03-X12-Y07  3.000  27.0    20.00    8:1.47160 12:1.50901 10:1.49006 11:1.49948
   W03-X13-Y07  3.001  26.8    20.02    8:1.52310 4:1.48763 6:1.50512 5:1.49631

Command
-------

Run the command from the project's root, once per device::

   python3 -m trim lot.dlog --device W03-X12-Y07 --out W03-X12-Y07.trim

``--device`` can be left out when the datalog holds a single record. The command prints each
output that the search uses to stderr and the result to stdout, and writes the same result to the
``--out`` file under a first line that names the command and the datalog.

.. code-block:: text

   # ilmcap trim code, written by python3 -m trim from lot.dlog
   device = W03-X12-Y07
   trim_code = 11
   trim_bits = 1011
   vout_v = 1.49948

``trim_bits`` is trim[3:0] with trim3 first, and ``vout_v`` is the output measured at the chosen
code. The command exits 0 once the file is written.

Refusals
--------

The command refuses a device with a message that begins ``trim: refused:`` on stderr, exits 1,
and writes no code. A file already at the ``--out`` path is removed, so that a refused device
can't be fused with the code of the device before it. A datalog that can't be read is refused
whole, because a garbled line can't be assigned to a device. The other checks apply to the
record of the chosen device and to every code it holds. The checks on codes and outputs also
apply to every measurement that ``search`` takes through the tester interface.

.. list-table::
   :header-rows: 1

   * - Message (example)
     - Cause
   * - ``lot.dlog:1: expected the format line 'ilmcap trim datalog 1', ...``
     - Not a datalog of this format or version
   * - ``lot.dlog:2: expected the column line 'device vin_V temp_C load_uA code:vout_V', ...``
     - Other columns or units
   * - ``lot.dlog:7: output at code 8 '1.47160V' is not a number``,
       ``lot.dlog:7: '8=1.47160' is not a code:vout_V pair``,
       ``lot.dlog:7: 3 fields, where a record needs ...``
     - Garbled or truncated line
   * - ``lot.dlog:8: device W03-X12-Y07 already has a record on line 4``,
       ``lot.dlog:4: code 10 appears twice in the record of W03-X12-Y07``
     - Repeated device or code
   * - ``device W03-X12-Y07: temperature 85 C is outside the trim conditions, 24 to 30 C``
     - Record taken at other conditions (vin, temperature or load)
   * - ``device W03-X12-Y07: trim code 16 is outside 0 to 15``
     - Code that trim[3:0] can't hold
   * - ``device W03-X12-Y07: output 1472 V at trim code 8 is outside 1.30 to 1.70 V``
     - Output outside 1.30 to 1.70 V, for example millivolts logged as volts, a scaled probe or a
       dead device
   * - ``device W03-X12-Y07: output does not rise with code: 1.4716 V at code 8, 1.4342 V at code 12``
     - Output falls or stays flat with rising code, for example a reversed trim bus or a stuck bit
   * - ``device W03-X12-Y07: output rises 18.4 mV a code from code 8 to code 12, outside 5 to 15 mV``
     - Average step, taken from the lowest to the highest code measured, is not that of the
       divider, for example a scaled measurement or a broken string
   * - ``device W03-X12-Y07: the search asks for trim code 10, which the record on line 4 lacks``
     - Measurement that did not arrive
   * - ``no output arrived for trim code 12`` (tester interface only)
     - ``measure`` returned ``None``

The step window is taken over the whole span of codes measured, at least 4 codes in a 4-bit
search, because the noise of a short measurement can move a single step between neighbouring
codes by a few millivolts. A neighbouring pair is only required to rise.

Verification
------------

The unit tests in tests/test_trim.py (``make unit-tests``) run the search and the command against
the datalogs in tests/cases/trim, which hold good devices with known codes, each in two orders, and
one case for every refusal above. They also run 2000 model devices with 0.5 mV of measurement
noise through the search and through a copy of it without the checks, and require the same
codes and measurements from both.

The regulation bench runs the same search on the converter at transistor level, each trial a run
of 1 + 3 switching cycles on the schematic. In ``signoff sim signoff/ilmcap.toml regulation
--corner typical --at vdd=3.0`` (2026-12-23, 422 CPU seconds in ngspice) the search measured the outputs
below and chose code 8, at which the converter gave 1.5003 V at 20 µA and 1.5048 V at 1 µA.

.. list-table::
   :header-rows: 1

   * - Code
     - 8
     - 4
     - 6
     - 7
   * - Output
     - 1.5011 V
     - 1.4649 V
     - 1.4855 V
     - 1.4941 V

The average step from code 4 to code 8 is 9.1 mV, but the single step from code 7 to code 8 is
7.0 mV, which is why the step window is held only over the whole span.

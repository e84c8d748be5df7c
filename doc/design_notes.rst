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

Parameter named ln
   A ``.param`` named ``ln`` stops ngspice with a formula error, because ``ln`` is a built-in
   function. The parameters were renamed.

Redirects in control blocks
   ``<`` and ``>`` in a ``.control`` expression are read as output redirects. The benches use
   ``lt`` and ``gt``.

Fast range near 840 kHz at the nominal fast code with the core attached
=======================================================================

Symptom
-------

The fast_model bench at tt (``signoff sim``, run folder
``build/model/final_tt``, bank and divider schematics, extracted core of
commit 1be040d) gave a trim reach of only 0.63 % above 1.024 MHz (row
fast_trim_up, at least 20 %). The model put the nominal fast code 32 at
0.838 MHz and code 63 at 1.030 MHz, and the oscillator on transistors ran at
0.837 MHz at 1.6 V and 0.845 MHz at 2.0 V.

Cause
-----

The bank alone discharged from VDD to VDD/3 in 916.7 ns at code 32, a time
constant of 834 ns, near the 815 ns that the fast string is sized for. With
the extracted core and the 20 fF wire estimate on vc, the fitted time
constant was 970 ns, so the core, its vc switches and the wiring add about
80 fF to the 0.5 pF of C_f. The comparator delay (81 to 86 ns) and the ck
low pulse (24 to 36 ns) add about 110 ns more to the period.

Fix
---

None in the model. The fast string must be centred with the core's load on
vc and the core's delay in the period, which the rework of the bank's fast
law is to include. The row stays missed until then.

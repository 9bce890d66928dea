Charge pulse over 500 ns at ss_cold
===================================

Symptom
-------

With a 0.2 pF reset delay capacitor the ``ck`` low pulse was 399 ns at tt,
585 ns at ss_cold and 299 ns at ff_hot, beyond the 500 ns that the ck port
allows at ss_cold. A 0.1 pF capacitor gave 256, 390 and 192 ns, under 200 ns at
ff_hot.

Cause
-----

Only part of the pulse is the RC delay. The rest is the S1 release, the slow
inverter on the delay ramp and the long-channel latch and driver gates, and it
is about twice as long at ss, 1.6 V, 0 C as at ff, 2.0 V, 70 C.

Fix
---

The delay capacitor is an 8 um MIM square of 0.13 pF, between the two, and the
top bench prints the longest low pulse as ``ck_low_ns``, which a row of the
configuration holds between 200 and 500 ns at every corner. The pulse is then
shorter than three time constants of the RC bank's string at tt and ss_cold.
The sag that this leaves is under 0.04 % of the period in the RC bank runs and
moves only with the pulse, so it is kept as a term for the model.

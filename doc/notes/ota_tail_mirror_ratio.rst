OTA tail at half its current
============================

Symptom
-------

The first OTA drew 217 nA at tt (204 nA at ss_cold, 250 nA at ff_hot)
instead of 400 nA. Its tail was four pfets of w=10 l=2, mirrored from a bias
diode of w=2 l=2 that carried 22 nA, a drawn ratio of 20.

Cause
-----

The kit's pfet_01v8 carries more current per um of width in narrow devices.
With the diode at 20 nA and a drain 0.6 V below VDD, four w=10 l=2 devices
carry 10.2 times the current of a w=1 l=2 diode, against 40 drawn. Devices
of equal width mirror within 1 % of the drawn ratio.

Fix
---

The tail source is four units of w=5 l=1 and the bias diode is w=5 l=3, so
both sides have the same width and the ratio is set by the lengths. The
length of the diode was chosen in simulation. The tail now carries 419 nA
at tt, 400 nA at ss_cold and 422 nA at ff_hot, with 213 nA into ``ibias``
(200 nA plus the current through the source's 100 Mohm).

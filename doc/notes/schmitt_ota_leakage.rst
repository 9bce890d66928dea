Leakage of S2 with en low at ff, 70 C
=====================================

Symptom
-------

With ``en`` low the three blocks drew 23.6 nA at ff_hot, above the 20 nA
allowed for the whole analog part. Almost all of it came from the supply of
``schmitt_ota``. At tt the same state drew 0.3 nA.

Cause
-----

The output inverter of S2 had a pfet of w=0.84 at minimum length. With
``ota_out`` clamped low its gate is at VDD and it holds the full supply
across its channel. At ff, 2.0 V, 70 C this device alone leaks 21.5 nA. A
pfet of w=0.42 at the same length leaks 2.0 nA, and one of w=0.84 at
l=0.35 leaks 0.003 nA.

Fix
---

Every pfet that stands off against the full supply in S2 and in the enable
inverter of the OTA is at least 0.35 um long. With ``en`` low the three
blocks now draw 0.08 nA at ff_hot.

S2 rising threshold above the reach of the OTA
==============================================

Symptom
-------

The first sizing of ``schmitt_ota`` had its rising threshold at 1.08 V at
ff_hot (0.54 VDD). The output of the OTA only reaches about 1.11 V there, so
``cross`` would have risen late or not at all.

Cause
-----

The output of a PMOS-input five-transistor OTA cannot rise above its tail
node, which sits at ``vref`` plus the source-gate voltage of the input pair.
At ff, 2.0 V, 70 C that is 0.67 V plus 0.44 V. A symmetric Schmitt trigger
puts its rising threshold above VDD/2.

Fix
---

The pull-down stack was widened to w=1.5 l=0.35, its feedback device
weakened to w=0.42 l=2, and the pull-up stack made of weak hvt devices. The
rising threshold is now 0.81 V at tt, 0.79 V at ss_cold and 0.82 V at
ff_hot. This leaves about 0.3 V below the top of the OTA output and about
0.5 V above the bump of ``ota_out`` when the OTA turns on with ``vc`` above
``vref``. The bump stayed at or below 0.33 V in 30 mismatch samples at each
corner. The hvt pull-up also cuts the current of S2 while ``ota_out`` rests
near its top after the trip, from 256 nA to 102 nA at ff_hot.

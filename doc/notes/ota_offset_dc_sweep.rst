DC sweep of the OTA offset stalls at the S2 flip
================================================

Symptom
-------

A dc sweep of ``vc`` over 120 mV in 0.05 mV steps took 17 s at tt, with ten
failed dynamic gmin stepping attempts in the log. The same sweep without
``schmitt_ota`` on ``ota_out`` took under 3 s and gave the same trip point.

Cause
-----

Where S2 flips, its feedback gives more than one operating point, and
Newton iteration from the previous point does not converge.

Fix
---

The offset bench ramps ``vc`` through ``vref`` at 0.17 mV/us in a transient.
The trip point agrees with the dc sweep without S2 within 0.03 mV, and a run
takes about 1 s.

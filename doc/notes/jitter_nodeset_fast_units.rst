Jitter bench without a figure on the core with the fast range
=============================================================

Symptom
-------

``signoff sim signoff/rcosc.toml jitter --corner tt`` on the extracted core printed no
``estimate_ns``, because the operating point held cross at 1.8 V while ota_out sat 20 mV below
S2's trip (run in ``build/core2/jitter_base_tt``).

Cause
-----

The fast range put a range gate (cross_b) between S2 and cross. Newton's method did not converge
from the nodesets on S2 and the latch alone, and ngspice fell back to gmin stepping, which drops
the nodesets and left S2 on its high branch.

Fix
---

The nodesets now cover every node from S2 to ck: cross_slow, cross_fast, the range gate's
cross_b, cross, both latch outputs, ck and near. A copy of the tt run with these nodesets
converged without gmin stepping and gave 5.05 ns (``build/core2/jit``).

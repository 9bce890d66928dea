Power-down current of 57 nA at ff_hot
=====================================

Symptom
-------

The powerdown bench printed ``idd_na = 57`` at ff_hot against the 50 nA limit.

Cause
-----

A bench with one supply source for each block gave 56 nA in ``charge_ctrl``
and removing device groups traced it to the ``ck`` driver. Its minimum-length
PMOS is off with 2 V across it while ``ck`` is held low, and leaks about
25 nA per micrometre of width at ff, 70 C.

Fix
---

The ``ck`` driver uses ``l=0.35`` with wider devices. The analog part now
leaks 0.2 nA with en low at ff_hot, and the counter 0.8 nA.

No operating point at ss_cold with a 0.42 um by 20 um nfet
==========================================================

Symptom
-------

Every S1 bench failed at ss_cold with "Transient op failed, timestep too
small" and NaN on every node. tt and ff_hot ran.

Cause
-----

Removing devices one at a time isolated ``xn1``, the lower NMOS of the stack,
at ``w=0.42 l=20``. The same device with ``w=0.5`` or ``l=16`` converges. The
kit's bin for that corner of width and length gives no solution at 0 C in this
bias.

Fix
---

The NMOS stack uses ``w=0.5 l=20``.

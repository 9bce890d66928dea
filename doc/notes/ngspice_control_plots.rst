Bench results lost between ngspice analyses
===========================================

Symptom
-------

The jitter bench and the trim bench at ff_hot stopped with "no such variable"
for values that an earlier line had computed, and the powerdown bench took
``>`` in an expression as a redirection.

Cause
-----

In an ngspice control block, ``let`` creates a vector in the plot of the last
analysis, and the next analysis starts a new plot in which it is not found.
Vectors made before the first analysis live in the constant plot and stay
visible. ``>`` and ``<`` redirect output in the control language.

Fix
---

Benches create every value that outlasts an analysis before the first one, and
compare with ``gt``, ``le`` and ``eq``.

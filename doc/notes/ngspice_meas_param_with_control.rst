ngspice fails .meas param lines in a deck with a control block
==============================================================

Symptom
-------

A ``.meas tran NAME param='expression'`` line printed a value and then
``insertnumber: fails`` followed by ``NAME = failed``. signoff read the failed
measure and voided the figures that rest on it.

Cause
-----

In ngspice-45 the ``.meas`` lines of a deck that also has a ``.control``
block with ``run`` are evaluated twice. The first pass writes the result into
the line in place of the expression, and the second pass can no longer parse
it. Plain ``.meas`` lines with ``avg``, ``find`` or ``when`` are not affected.
A deck without a control block evaluates ``param`` lines once and works.

Fix
---

The counter bench takes its figures inside the control block. Values that
depend on ``.param`` entries are handed over with ``.csparam`` and derived
figures are computed with ``let``. The threshold of half VDD is taken from the
``vdd`` node.

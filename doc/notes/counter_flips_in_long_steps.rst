Counter flip-flops changed state between clock edges
====================================================

Symptom
-------

In the top-level bench ``ready`` rose after four ``ck`` edges, and once in the
middle of a high phase of ``ck``. All four flip-flop outputs jumped together
in one time step while ``ck`` and ``en`` were steady.

Cause
-----

The jump came at the end of a step of several tens of nanoseconds, taken while
the analog part was moving slowly (the OTA output near a crossing, or the reset
delay ramp). The trapezoidal method accepted a Newton solution in which the
latches of the flip-flops had settled in their other state. The counter alone,
clocked by a clean source, counts correctly at the same settings.

Fix
---

The configuration uses Gear integration for every bench, with
``reltol=1e-4 trtol=1``, and the top and powerdown decks cap the step at
10 ns. With both, the counter counts every edge of a 215 us run, and the top
bench takes about four minutes.

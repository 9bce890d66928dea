CI run of 38.8 minutes with the model bench
===========================================

Symptom
-------

The first CI run with the model bench and its planted fault passed, but took
2,325 s of wall time against the 30 minutes that CI aims at. The spec group
took 1,567 s and the faults check another 690 s after it.

Cause
-----

Two things added up. signoff starts the runs in the order of their rows, and
the restart bench (9 to 10 minutes a corner) was named only by the project's
last rows, so it started 16 minutes into the group and ended it alone. The
fault then reran the model bench at all three corners, two at a time, and
each run took 6 minutes because its five supplies ran one after another.

Fix
---

The rows of the restart and top benches stand in a file that the
configuration includes before the locked limits, so both benches start first.
The model bench runs each supply's block runs and its oscillator run in a
worker of its own, one ngspice thread and one folder each, which brought one
corner from 6 minutes to 2 minutes with identical figures at tt. The planted
fault of the RC bank is a range segment of the wrong length, which the
trim_down row catches at tt alone (16.87 % against at least 20 % in a
`signoff sim` run of the patched copy), so the faults check runs the model
bench once.

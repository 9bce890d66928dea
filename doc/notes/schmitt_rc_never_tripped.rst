S1 never tripped with the feedback devices on the rails
=======================================================

Symptom
-------

The first S1, a six-transistor Schmitt trigger whose feedback devices ran from
the middle of each stack to the opposite rail, kept ``near`` low while ``vc``
fell from VDD to 0.3 VDD at tt.

Cause
-----

At the trip point the PMOS feedback device has its source at ``vc`` plus a
threshold (about 1.3 V), so it sank more than the long, body-affected upper
PMOS could supply, and the middle node never rose far enough to turn the
second PMOS on. The NMOS feedback device did the same on the rising side and
held the output up for several microseconds.

Fix
---

The stacks now set the trip point as a ratioed inverter, and the hysteresis is
a 20 nA copy of the S1 bias added to the pull-up while ``trip`` is high and a
weak nbias copy added to the pull-down while it is low. Both stay inside the
starved rails.

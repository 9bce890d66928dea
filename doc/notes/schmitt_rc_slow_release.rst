S1 released near 0.6 us after the charge
========================================

Symptom
-------

With a 200 nA NMOS starving source, ``near`` fell 0.5 to 0.7 us after ``vc``
had been charged, which alone used up the 500 ns allowed for the charge pulse.

Cause
-----

The 20 um stack gates couple ``vc`` into ``trip``. The fast charge of ``vc``
kicks ``trip`` up by a charge that only the starving current could remove.

Fix
---

The NMOS starving source carries 600 nA (thirty units of the nbias diode), and
the first output inverter uses ``l=1`` instead of ``l=4`` to unload ``trip``.
The crossover current of the stacks at the trip point still sets the mean
current, so the larger source costs only its share during the edge. ``near``
now falls 120 to 150 ns after the charge at all three corners.

False supply current under trapezoidal integration
==================================================

Symptom
-------

In a transient where ``en`` rises, the supply current of the OTA at ff_hot
read 377 nA after 20 us and 398 nA after 150 us, while its tail switch
carried a steady 422 nA. The operating point gave 422 nA for both. No node
voltage moved by more than 0.1 mV over that time.

Cause
-----

The difference appeared as bulk currents of tens of nA in the tail switch
and the input pair, which decayed over hundreds of microseconds. It is an
error of the trapezoidal rule on the kit's charge-based device models, not a
current of the circuit. Setting ``reltol=1e-4`` alone leaves errors of about
30 nA.

Fix
---

Every bench that takes a mean supply current from a transient runs with
``method=gear``, under which the meter and the switch current agree within
0.03 nA from 20 us after ``en`` rises.

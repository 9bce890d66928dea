RC bank simulation time with one resistor per d1
================================================

Symptom
-------

The first version of ``bank_codes`` took 172 s of CPU at tt, well above the
minute allowed for one corner. A single discharge of the bank took 2.7 s.

Cause
-----

The string held 42 ``res_xhigh_po`` instances, one for every d1 of the fine
bits. The kit describes the body of this resistor with a voltage-dependent
expression, which ngspice evaluates as a behavioural element at every time
point. Each instance costs about 20 us per time point, so the bank alone took
0.9 ms per point. The 16 switches and the capacitors add little. The deck also
limited the step to 20 ns, which gave 3000 points for every code.

=====================================  ==================  ==================
Version                                resistor instances  CPU per time point
=====================================  ==================  ==================
one instance per d1                    42                  0.89 ms
one instance per fine segment          16                  0.36 ms
4 d1 units (the current bank)          18                  0.40 ms
=====================================  ==================  ==================

Fix
---

The fine segments of bits 2 to 4 are built from equal 4 d1 units, and bits 0
and 1 are single pieces. The bank now holds 18 resistor instances. The
benches use a 100 ns step. The crossing times of a 20 ns run and a 100 ns run
differ by less than 10 ps, because the discharge is a smooth exponential and
the crossing is interpolated. ``bank_codes`` now takes 17 s of CPU per corner.
At the top level the bank costs about 0.4 ms per time point.

Time constant of the RC bank string above 100 ns
================================================

Symptom
-------

The slowest time constant of the string with ``vc`` held, which sets how fast
the inner nodes follow ``vc`` after a charge pulse, exceeds 100 ns at 23 of
the 64 codes. The worst case is code 0, the code with every segment open.

=======  =======  ====  =======
Code     ss_cold  tt    ff_hot
=======  =======  ====  =======
0        222      166   118
35       156      117   84
63       --       19    --
=======  =======  ====  =======

Times are in ns. The values at 0 and 35 come from the current decay after a
step of ``vc`` from VDD/3 to VDD. The value at code 63 is the eigenvalue
estimate from the kit's poly capacitance and the segment values, which agrees
with the step simulation within 5 % where both were taken.

Cause
-----

The 1p41 fine segments carry 9.7e-5 fF per ohm, against 4.2e-6 fF per ohm
for the 0p35 base. At code 0 they form a 1.65 Mohm line with 165 fF next to
vss. The poly alone gives 132 ns at code 0. The switch junctions add about
22 ns and the wire estimates about 12 ns.

Fix
---

The base uses 0p35 poly and the range segment 0p69. A 0p35 range segment
would lower code 0 to about 140 ns, but its mismatch would widen the boundary
step to roughly 0.25 % to 0.93 % at three sigma. With 0p69, 30 mismatch
samples of ``bank_codes`` at tt gave steps from 0.56 % to 0.75 %. The fine
segments stay at 1p41 for matching. The switches are sized to the voltage
that each one actually sees instead of the full 0.75 V.

The effect on the period was measured by charging ``vc`` through a 1 kohm
switch for 0.3 us once per period and comparing the next discharge with the
settled start of ``bank_codes``.

=======  ================  ================
Code     shift at tt       shift at ss_cold
=======  ================  ================
0        -12 ns (0.03 %)   -19 ns (0.04 %)
35       -6 ns (0.02 %)    -7 ns (0.02 %)
63       -4 ns (0.02 %)    -3 ns (0.01 %)
=======  ================  ================

From code 0 to code 35 the shift changes by 6 ns at tt and 12 ns at ss_cold,
far less than one trim step (about 200 ns), so the trim steps are not
disturbed. The longer time constant is accepted.

String capacitance bends the trim steps of the RC bank
======================================================

Symptom
-------

With segment values taken from the trim law and corrected for switch
resistance, the DC resistance of the bank followed the law at every code to
within 0.2 % of a step. The discharge times did not. ``bank_codes`` printed a
smallest step of 0.51 % at tt, at the step from code 31 to code 32, where
0.59 % was expected. The steps from code 15 to 16 and from 47 to 48 were
about 0.03 % smaller than their neighbours, and code 63 gave 40.23 kHz.

Cause
-----

The poly of the string has its own capacitance to the substrate (about
320 fF on the inner nodes, half of it in the 1p41 fine segments). During the
discharge each inner node follows the divider, so its charge also has to flow
through the resistance below it. To first order the string adds
``sum(C_k * x_k^2)`` to the timing capacitance, where ``x_k`` is the divider
ratio of node ``k``. This term lies between 3 fF and 12 fF and depends on
which segments are open. At code 32 the fine segments are open and their
capacitance sits at a raised node voltage. At code 31 they are shorted and
the range segment is open instead. The term grows by 2.9 fF (0.07 % of the
timing capacitance) from code 31 to code 32, which removes a large part of
the 0.6 % boundary step. The carries of bit 4 lose a smaller amount for the
same reason. Code 63 was high because the base had been sized for 4.0 pF,
while the four 22 um by 22 um MIM units give 3.93 pF in the kit model at tt.

Fix
---

The segment values are fitted to the simulated discharge times instead of the
DC resistance. The time error of all 64 codes at tt is converted to ohms and
split into corrections of the base, the five bit segments, the five step
segments and the range segment by least squares. The residual is below
1.3 kohm (3 % of d1). Two passes were enough. The second pass moved no
segment by more than 160 ohm.

=========================  ==========  =========
Figure at tt               before fit  after fit
=========================  ==========  =========
``bank_f63_khz``           40.23       39.59
``bank_min_step_pct``      0.51        0.59
``bank_max_step_pct``      0.745       0.738
=========================  ==========  =========

The fitted values hold at ss_cold and ff_hot (steps from 0.59 % to 0.74 %),
because the poly capacitance and the resistance move together with the
corner. The segment lengths therefore differ slightly from plain multiples of
d1. They must be refitted if a segment width, the switch size or the wire
estimates change.

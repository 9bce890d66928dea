Composed RC bank refitted for the high_po string
================================================

Symptom
-------

The first composed bank took its segment values from the two-range trim law
and the kit's sheet formulas (s = 0.76 %, s_b = 0.6 %, the base scaled to the
old bank's resistance at code 63). ``bank_codes`` of the bank alone at tt then
gave 43.56 kHz at code 63 against 44.34 kHz for the old bank, and steps from
0.43 % to 0.79 %.

Cause
-----

About four fifths of the string is now res_high_po at 325 ohm/sq against
2000 ohm/sq, so the same resistance carries about five times the poly
capacitance to the substrate (0.106 fF/um2 in the kit's model). The extra
``sum(C_k x_k^2)`` term of the string slows every code and bends the steps
where the open segments move, as in the note on the first bank's trim steps.

Fix
---

The segments were fitted to the simulated discharge times again. A least
squares fit of the 64 discharge times at tt gives the effective value of the
base, the range segment, the five bit groups and the five step segments, and
each is scaled to the law's target. Two passes brought every effective value
within 0.2 % of its target. The fine step at the fast end was lowered to
s = 0.745 % to keep margin to the 0.8 % row under mismatch.

=========================  ==========  =========
Figure at tt               before fit  after fit
=========================  ==========  =========
``bank_f63_khz``           43.56       44.20
``bank_min_step_pct``      0.43        0.60
``bank_max_step_pct``      0.79        0.74
=========================  ==========  =========

These are runs of the bank alone on its schematic, made while designing, with
the tc code at 8. The figures of the released bank at the three corners are
in the README.

TC range judged for the other model set on the combined set's share
===================================================================

Symptom
-------

The model bench held the best TC code three codes from either end for both of
the kit's ngspice model sets, and its row on the other set's drift read
0.23 % at its best code 4. The bank alone run on the other set's own netlist
at tt drifted least at TC code 0, with its slope still falling there, and the
whole oscillator with the extracted core, run on that set at tt, moved by
-0.13 % at 0 C and -0.34 % at 70 C at code 0 (+0.55 % and -1.34 % at the
nominal code 10). Silicon between the two sets could fall off the end of the
TC range while every row passed.

Cause
-----

The model put the other set's body coefficient (tc1 = -1.47e-3) on the
xhigh_po share of the bank as simulated under the combined models, 33.4 % at
TC code 0. The other set's width rule gives res_xhigh_po 29 % less resistance
at w = 0.35 and res_high_po 11 % more, so on its own netlist the share is
26.4 % at the same code. The smaller share and the smaller coefficient
together move the best code by about 11 codes, against the 6 that the
rebuild on the combined share gave. The records of the TC trim showed the
difference, up to -0.40 % at 0 C and +0.60 % at 70 C at code 0, and 0.03 %
once the rebuild took the other set's own share.

Fix
---

The other set is never judged on the combined set's share. Its best code and
drift come from the bank run on that set's own netlist, where ngspice keeps
the body coefficient, at the process and supply of each corner, in one
ngspice run a corner inside the model bench, and the model takes that
resistance over temperature in place of the combined bank's. The offset
between the sets is a base variant of the bank, a pair of equal halves of
which one is strapped: the variant for the combined set keeps the high_po
half, and the variant for the other set keeps the xhigh_po half. With halves
of 16.2 % of the string (nine TC LSB pairs) the model bench at tt, ss_cold
and ff_hot, run while the variant was designed, placed the other set's best
code at 7 at every corner, with a drift of 0.205 %, 0.212 % and 0.197 %, and
left the combined set's best codes at 10, 11 and 9. The figures of the
released bank are in the README.

Fast string law bent by the junctions of its fine switches
==========================================================

Symptom
-------

The first fit of the fast string (``bank_fast_fit`` at tt, run folder
``build/bank/fast_fit``, schematic of the bank alone) gave bit0 an effective
value of 1.55 kohm against its 8.73 kohm target, bit1 13.7 kohm against
17.5 kohm and step0 2.74 kohm against 2.08 kohm. The largest residual of the
linear fit was 0.44 ns, over the bound of 0.04 % of the period at code 63, so
the fit script refused to type out the factors. In the fast code sweep at tt
before the fit (same netlist but a 20 % larger string) the largest step of the
frequency estimate was 1.42 % and the smallest 0.08 %.

A direct run at codes 32 and 33 (fast high, tc code 10, tt) moved the crossing
of VDD/3 by 1.25 ns, while the operating point of the same string gave bit0
9.29 kohm of 1.333 Mohm (0.70 %, about 6.1 ns of the 876 ns discharge).

Cause
-----

The fast switches were scaled from the slow ones by 2.8 so that each closed
switch stays under 1 % of its segment. The step segments of the two-range law
are small (2.1 kohm for step0 in the fast string), so step0 needs two switches
of w = 78 um and step1 two of w = 39 um. Their drain and source junctions put
an estimated few hundred femtofarads (from their areas and perimeters, not
measured) on the nodes just above the tc pairs, a large share of the 0.5 pF of
C_f. Those nodes then discharge through the tc pairs with a
time constant near 100 ns, and a resistance at the bottom of the frequency
segments no longer adds its share of R to the discharge time. In the slow
string the same junctions are under 4 % of the 4 pF and the law holds.

Fix
---

Not fixed yet. The closed-switch rule fixes the width of each switch from its
segment, so a smaller junction needs either larger fine segments in the fast
string (another split of the law between unit and step segments) or switch
layouts that share their diffusions. Until then the fast factors stay at the
slow string's values and the fast code sweep is reported as it runs.

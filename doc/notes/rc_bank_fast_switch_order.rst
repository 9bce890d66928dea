Fast string law bent by the capacitance of its wide switches above the tc pairs
===============================================================================

Symptom
-------

The first fast string (fine bits above the tc pairs, as in the slow string)
gave a bit-0 step of 0.2 % with t5 low and about 0.02 % with t5 high against
0.7 % expected, and a largest step of 1.40 % in ``bank_fast_codes`` at tt
(schematic of the bank alone). ``scripts/fit_rc_bank.py --range fast``
refused to fit it. An operating point of the bank at codes 32 and 33 gave
bit 0 its designed 9.3 kohm (0.70 % of the string), while the transient
crossing moved by only 1.25 ns of 876 ns (0.14 %).

Cause
-----

The lowest fine segments are small (2.1 kohm for step0), so their switches
are wide (two of w = 78 um for step0, two of w = 39 um for step1). With t5
high about 150 um of closed channel sat on the nodes just above the tc pairs,
roughly 200 fF of gate capacitance against the 0.5 pF of C_f. Those nodes
discharge through the 290 kohm of the pairs on their own time constant, so
shorting a segment above them changes the discharge far less than its share
of R. Zeroing the switch junctions left the largest step at 1.71 %, and an
ideal resistor in place of bit 0 gave the same 1.25 ns, so neither the
junctions nor the resistor model was the cause. A C_f ten times larger gave
0.61 %, close to the DC share. In the slow string the same capacitance is
small against 4 pF, and its law holds.

Fix
---

The fast string now has its fine bits at vss, in order with step0 lowest, and
its tc pairs between the range segment and bit 4. The wide switches then see
at most a few kohm below them. Every fast switch is sized by the generator at
the highest source voltage that it sees while closed (vc at 1.6 V, over all
frequency and tc codes), from an on-resistance table of the lvt switch at ss
and 0 C, to 0.6 % of its segment. The slow string is unchanged. The base
factor of the fast string was raised from 0.87 to 1.034, so that code 63
gives about the law's 802 ns period at tt.

The runs below were made on the schematic of the bank alone.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - run folder
   * - largest step of the fast code sweep
     - 0.747 %
     - 0.753 %
     - 0.735 %
     - ``build/bank2/fast3_CORNER``
   * - smallest step of the fast code sweep
     - 0.531 %
     - 0.506 %
     - 0.523 %
     - ``build/bank2/fast3_CORNER``
   * - frequency at code 0 and at code 63
     - 0.821 and 1.231 MHz
     - 0.678 and 1.024 MHz
     - 1.012 and 1.504 MHz
     - ``build/bank2/fast3_CORNER``
   * - code nearest 1.024 MHz
     - 35
     - 63
     - 2
     - ``build/bank2/fast3_CORNER``
   * - closed fast switch, largest share of its segment
     -
     - 0.540 %
     -
     - ``build/bank2/sw_ss``
   * - open fast switch, leakage share of its segment's current
     -
     -
     - 0.0098 %
     - ``build/bank2/sw_ff``

The reach at tt is 20.19 % above 1.024 MHz and 19.86 % below it, so the
reach below is still 0.14 % short. The span from code 0 to code 63 is a
ratio of 1.4999 against the 1.5 that 20 % each way needs, and it must be
widened by scaling the range segment and the fine groups together, because
the range segment alone would enlarge the step at the boundary of t5.

The linear fit still refused the fast string after the reorder. Its cause and
fix, and the reach, are recorded in the note Fast string's fit bowed by the
capacitance above its fine bits.

The closed range gate was also checked with an svt pfet. At ss_cold with
both ends at 0.9 V the gate is 1.36 Mohm with the hvt pfet (w = 8 um,
l = 0.5 um) and 1.17 Mohm with an svt pfet of the same size, so the svt
pfet does not close the gap and the hvt pfet is kept (open at ff_hot
they leak 3.9 pA and 6.4 pA). An svt pfet of
l = 0.15 um brings the peak down to 94 kohm but leaks 206 nA when open at
ff_hot, far over the 0.3 nA of the vc leakage row. These figures come from
operating points of the gate's devices alone.

Slow range after the reorder
----------------------------

After the reorder, ``bank_codes`` at ff_hot missed its row with a largest
step of 272.8 % (run folder ``build/bank2/codes``). The idle fast string had
been thrown onto a false solution at the start of the run, as recorded in the
note Idle fast string on a false solution in the slow code sweep.

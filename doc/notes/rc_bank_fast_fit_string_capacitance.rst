Fast string's fit bowed by the capacitance above its fine bits
================================================================

Symptom
-------

After the fast string's fine bits were moved to vss, ``scripts/fit_rc_bank.py
--range fast`` refused the ``bank_fast_fit`` run at tt with a largest residual
of 1.37 ns against its bound of 0.325 ns (run folders ``build/bank2/fit2`` and
``build/bank3/fit0``, schematic of the bank alone). The residuals bowed with
the code in each half of the range, -1.21 ns at code 0, +0.60 ns near code 14
and -1.37 ns at code 31. The fast string's factors were still the slow
string's, and the reach at tt was 19.86 % below 1.024 MHz.

Cause
-----

Capacitance on the nodes above the fine bits (the tc pairs' switches and
long high_po halves, the range segment and the wire estimates) discharges
through the fine resistance F alone, so it adds about c ln(3) F^2/S to the
discharge time, S being the whole string. The term is zero at code 31 and
code 63, where every fine segment is shorted. A least-squares fit on the 64
times with F^2/S (taken from the law) as a thirteenth column left a largest
residual of 0.16 ns and gave c = 118 fF. A pure F^2 column left 0.29 ns.
Against the 4 pF of the slow string the same capacitance is negligible.

Because the term jumps from zero at code 31 to its full value at code 32
(7.6 ns, F being the 31 fine units there), a fit that only separates it lets
the boundary step of the law go negative. The first such fit gave -0.16 % at
that step (``build/bank3/fit2``).

With the slow string's factors the fast fine groups were 4 % to 10 % short of
the law, which is why the reach below 1.024 MHz fell short.

Fix
---

For the fast range the fit carries the F^2/S column and prints its
capacitance. The range segment's target is raised by the term's value at
code 32, so that the boundary step stays that of the law. The fast law has
its own fine step (``FAST_FINE_STEP``, 0.73 % against the slow string's
0.745 %), because with the fitted factors it spans more than the 20 % each way
that it needs, and its largest step at ss_cold was 0.7996 % at a fine step of
0.765 % (``build/bank3/fast_ss_cold``). The base factor sets the period at
code 63 and is chosen to centre the range on 1.024 MHz. The fit bound was not
changed.

Two passes of the fit were run on the schematic of the bank alone at tt. The
second (``build/bank3/fit2``) accepted the string with a largest residual of
0.19 ns and 130 fF and moved no group by more than 0.39 % (step1). The fast
code sweep after the fix is given in the README.

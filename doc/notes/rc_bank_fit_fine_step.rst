RC bank factors fitted to another fine step than the generator's law
====================================================================

Symptom
-------

The first run of ``make rc-bank-fit`` on the committed bank (schematic of the
bank alone at tt, run folder ``build/fit/runs``) raised every step factor by
3.66 % to 3.69 %, the bit factors by 1.50 % to 1.89 % and the range factor by
1.93 %, where a fixed point within a few tenths of a percent was expected. The
netlist that it typed out gave ``bank_max_step_pct`` = 0.756 against 0.744 and
a worst of 0.775 % over the 30 mismatch samples of ``bank_codes`` against
0.763 % (run folders ``build/fit/codes_after`` and ``build/fit/codes_before``).
Those factors were not kept.

Cause
-----

The law sets every step segment to the fine step times the range segment
(``d2 - d1 = s R_M``). This ratio does not depend on how a discharge time is
turned into ohms. In the least-squares fit of the committed bank each of the
five step segments is 0.747 % of the range segment, while the generator's law
has ``FINE_STEP = 0.0076``. The bank was refitted at s = 0.745 %, as the note
Composed RC bank refitted for the high_po string says. The scale factors that
came later with the generator reproduce that netlist against the law at
0.76 %, so they carry the ratio of the two laws (0.980 for the bits, 0.981 for
the range, 0.961 for the steps).

A copy of the generator with ``FINE_STEP = 0.00745`` and its factors divided
by that ratio types out the same netlist to the byte. The fit script run on
that copy moves no factor by more than 0.51 % on the committed bank. On a copy
of the bank_fit run with standard-threshold switches and tc code 8, as the
bank was when it was refitted, it moves none by more than 0.25 % but step0
(0.53 %, run folder ``build/fit/explore/std_tc8``). The later change to lvt
switches moved bit0 by 0.47 %.

Fix
---

The law's fine step in ``scripts/rc_bank.py`` was brought to 0.745 %, with the
factors scaled by the ratio of the two laws, and the generator then typed out
the same netlist to the byte. Two passes of ``make rc-bank-fit`` followed. The
first moved the factors by -0.06 % (range) to -0.55 % (bit0), the second by
at most 0.05 %, so the committed factors are a fixed point of the fit within
that. The bank's figures after the refit are in the README.

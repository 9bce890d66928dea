Fast jitter bench on a false solution of the fast string
========================================================

Symptom
-------

After the bank with its fast string was joined, the fast_jitter bench failed at tt and ss_cold
(``signoff sim``, runs ``build/core3/fast_jitter_tt`` and ``fast_jitter_ss_cold``). Its measure of
the bank's fall through vdd/3 found no crossing, and every figure derived from the slope could not
be evaluated. At ff_hot the same bench ran and gave 0.053 % of the period.

Cause
-----

The operating point of the bench's first transient put the fast string's inner nodes near -1.4 kV
at tt (``xbank.fast_base_x1`` at -1374.7 V), the false solution of the xhigh_po bodies recorded in
the note on the bank's false operating point. A transient of the same deck held ``vc_bank`` at
2.58 V from 500 ns to 2.4 us after its release, so it never fell to vdd/3. The bench carried an
initial condition on ``vc_bank`` only, and no nodeset on the bank, unlike the slow range's jitter
bench.

Fix
---

Every inner node of the bank's fast string, and ``vc_bank``, has a nodeset at 0 V, where the bank
rests before its precharge. The node names are those of the joined bank. A renamed node loses its
nodeset without a message, but the bank's fall is measured again in every run, so a false solution
still fails the bench rather than giving a figure.

Slow range at code 63 below 39.3 kHz after the fast range was added
===================================================================

Symptom
-------

With the fast range's blocks in the drawn core of commit 8875b37, the window
bench gave 38.83 kHz at code 63 at tt (``signoff sim`` at tt, ss_cold and
ff_hot, extracted core), below the row's 39.3 to 39.9 kHz. The README gives
39.79 kHz before the change.

Cause
-----

In the slow range vc now carries the slow OTA's and S1's inputs through the
range switch (net vc_slow) and also the fast trigger's and fast comparator's
gates. The extraction put 45.6 fF of wiring on vc and 44.6 fF on vc_slow,
against 35.7 fF on vc before, and the fast units add about 20 fF of gate. The
added load of about 75 fF slows the fast end of the slow range by about 2 %.

Fix
---

The range switch was placed beside the charge switch, which brought the two
nets to 36.8 fF and 37.8 fF (extraction of commit 71b8c38). The rest of the
load is the fast units' own, so code 63 is still expected below 39.3 kHz; the
slow range's fast end must be brought back when the bank is refitted on the
joined core, or the vc routing shortened further.

On the joined oscillator (the core of main with its fast units and the
bank's range gate) the window bench gave 38.58 kHz at code 63 at tt
(``signoff sim``, run folder ``build/bank3/window0``, extracted core). The
slow string's law was scaled from 5.06 to 4.926 Mohm (``STRING_OHM`` in
``scripts/rc_bank.py``), in proportion to the discharge part of the period
with 0.7 us of core delay and charge pulse kept. The window bench then gave
39.60 kHz at code 63 and a window of 6.50 us (``build/bank3/window1``). The
scale is common to every slow group, so the fit was not run again, and
``bank_codes`` gave a largest step of 0.740 %, 0.758 % and 0.742 % at tt,
ss_cold and ff_hot (``build/bank3/codes1_CORNER``, schematic of the bank
alone).

Switch sizes of the composed RC bank
====================================

Symptom
-------

The switches of the first bank were all w = 3 or 4 um, under 500 ohm at
ss_cold. Against the rule that a closed switch must stay under 1 % of the
segment that it shorts (ss, 1.6 V, 0 C, ``vc`` at VDD), the step segment of
bit 0 (d2 - d1, about 9.4 kohm) allows only 94 ohm, and a w = 3 um nfet_01v8
with 0.45 V on its source is near 800 ohm there. The tc pairs, placed below
the frequency segments, also lift every frequency switch's source by about a
quarter of ``vc``.

Cause
-----

The two-range law makes the step segments small (2^i (d2 - d1), a quarter of
the bit segments). A single switch width cannot serve segments from 9 kohm to
1.2 Mohm under a rule in proportion.

Fix
---

Each switch is sized at its own segment and node voltage, with lvt devices
because the upper switches see up to 0.7 V on their sources. An operating
point of one unit device at ss_cold gave 1.73 kohm um for nfet_01v8_lvt and
2.38 kohm um for nfet_01v8 with 0.45 V on the source. The widths run from
1 um (range, bit 3 and bit 4) to 28 um (the two switches of step 0). The open
switches leak far less than the 0.1 % allowed, because the drain of an open
switch sees only its segment's few millivolts and its junction, about 0.6 pA
per um at ff_hot. The ``bank_switches`` bench holds both rules as rows (figures
in the README).

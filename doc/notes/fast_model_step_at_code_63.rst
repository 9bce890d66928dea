Fast model's largest step at code 63 above the bank estimate
============================================================

Symptom
-------

The fast_model bench at tt on the fast string with 0.74 % fine steps
(``build/bank4/model2_tt``, bank and divider schematics, extracted core) gave
a largest step of 0.805 % between codes 62 and 63, above the 0.8 % of row
fast_trim_step. The bank_fast_codes estimate of the same netlist gave 0.733 %
(``build/bank4/codes2_tt``). Both halves of the code range stepped by more
than 0.78 % near their top (0.789 % between codes 29 and 30).

Cause
-----

The estimate takes the discharge of the bank alone with 110 fF on vc and adds
a fixed 100 ns for the core. The period model fits the comparator at codes 0,
33 and 63 and puts most of the core's delay in its offset (40 mV at tt), which
scales with tau. Little of the period then stays fixed, so the frequency steps
by nearly the bank's own relative step. The two agree at code 0 (0.808 MHz in
the model, 0.806 MHz in the estimate), but the model puts code 63 at
1.287 MHz against 1.241 MHz, and its steps near code 63 are about 9 % above
the law's fine step.

Fix
---

The fast string's fine step was narrowed from 0.74 % to 0.67 %, and the
string at code 63 raised from 0.953 Mohm to 0.988 Mohm, which takes up the
spare reach above 1.024 MHz and centres the range lower. The string was
refitted once on the bank_fast_fit bench (``build/bank5/fit0``, largest
residual 0.16 ns), which moved every group by -0.32 % to -0.84 %. The tc
pairs keep their composition. The fast model on the refitted netlist
(run folders ``build/bank5/model1_CORNER``) gave the figures below. The
reach rows are judged at tt, and the other corners are given for
information.

==============================  ===============  ===============  ===============
figure                          tt               ss_cold          ff_hot
==============================  ===============  ===============  ===============
largest step                    0.734 % (58)     0.698 % (59)     0.773 % (61)
reach above 1.024 MHz           21.44 %          0.33 %           52.95 %
reach below 1.024 MHz           20.69 %          33.06 %          1.30 %
model against transistors       0.019 %          0.015 %          0.028 %
==============================  ===============  ===============  ===============

The code in parentheses is the lower code of the largest step. The step at
ff_hot is the closest to 0.78 %, so a wider fine step would need the model at
ff_hot first.

On the joined oscillator with the extracted core, the fast_trim bench at tt
found its best code at 35, 1023.1 kHz (-0.086 %, ``build/bank5/trim0``), and
the nominal fast code in the top level was set to 35.

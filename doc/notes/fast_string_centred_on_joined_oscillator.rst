Fast string centred on the bank alone, best fast code 62 on the joined oscillator
=================================================================================

Symptom
-------

The fast_trim bench at tt on the joined oscillator with the extracted core
found its best code at 62 (1022.4 kHz, run folder ``build/bank3/fast_trim``),
one code from the top of the range. The fast_model bench at tt had given a
reach of 0.63 % above 1.024 MHz on the earlier bank (row fast_trim_up, at
least 20 %).

Cause
-----

The fast law counted 80 ns of core delay and charge pulse, and its estimate
1/(t + 80 ns) took the discharge time t of the bank alone. The extracted core
takes about 100 ns at tt, and the core with the 20 fF wire estimate loads vc.
Against the bank alone's discharge time at code 62 (732.3 ns in
``build/bank3/fit3``), the joined period of 978.1 ns leaves a discharge about
1.20 times longer once 98 ns of core delay and charge pulse are taken off.
That is about 110 fF on vc.

Fix
---

The fast law now counts 100 ns (``FAST_ALLOWANCE``), and the bank_fast_codes
and bank_fast_fit benches place 110 fF on vc for the joined load. The string
is scaled to 0.953 Mohm at code 63 and the fine step raised from 0.73 % to
0.74 %.

A first cut at 0.76 % and 0.941 Mohm (``build/bank4/codes0_tt``, before its
fit) spanned 22.53 % above and 20.23 % below 1.024 MHz. Its fit
(``build/bank4/fit0``) raised every fine group by 3.8 % to 4.7 %, because
the fitted string steps by the law's own fine step near code 63 at tt. The
largest step at ss_cold is about 4 % above that at tt, so 0.76 % would have
passed 0.78 % there. That netlist was not run at ss_cold.

The second pass of the fit (``build/bank4/fit1``) left a largest residual of
0.17 ns and moved no group by more than 0.24 %. The fast code sweep on the
fitted netlist (schematic of the bank with the 110 fF load) gave the figures
below.

===================  ========  ========  ========
figure               tt        ss_cold   ff_hot
===================  ========  ========  ========
largest step         0.733 %   0.771 %   0.719 %
smallest step        0.606 %   0.644 %   0.570 %
reach above 1.024    21.16 %   2.42 %    44.65 %
reach below 1.024    21.31 %   33.98 %   5.02 %
best code            35        60        8
===================  ========  ========  ========

Run folders are ``build/bank4/codes2_CORNER``. The span is only about 1 %
wider than 20.3 % each way needs, so the string must stay centred within
about a code. The 110 fF was taken from one joined period and will be wrong
once the core's load on vc changes.

On the joined oscillator with the extracted core, the fast_trim bench at tt
found its best code at 33, 1026.1 kHz (+0.202 %), and code 32 at 1019.7 kHz
(``build/bank4/trim1``). The nominal fast code in the top level was set to 33.

The fast_model bench at tt on the recentred string (``build/bank4/model2_tt``,
bank and divider schematics, extracted core) gave a reach of 25.69 % above
and 21.10 % below 1.024 MHz and a supply error of 0.017 %. Its largest step
was 0.805 % between codes 62 and 63, above the 0.8 % of row fast_trim_step,
while the bank_fast_codes estimate gave 0.733 % at tt. The model puts code 63
at 1.287 MHz against 1.241 MHz in the estimate, so the 110 fF and 100 ns
estimate is off near the top of the range. The step row stays missed, and
fast_model was not run at ss_cold and ff_hot.

Fast range's largest trim step above 0.8 % at ff_hot
====================================================

Symptom
-------

The fast_model bench (``signoff sim`` at tt, ss_cold and ff_hot, run folders
``build/model/final_CORNER``, bank and divider schematics, extracted core)
gave a largest trim step of 0.756 %, 0.747 % and 0.821 %, the last above the
0.8 % of row fast_trim_step. The largest step lay between codes 62 and 63 at
tt and between codes 60 and 61 at ss_cold and ff_hot.

Cause
-----

The bank alone already steps by more than 0.8 % near the top of the code
range. Its discharge time to VDD/3 changed by 0.830 %, 0.821 % and 0.838 % in
the same runs, between codes 62 and 63 at tt and ss_cold and between codes 60
and 61 at ff_hot. At tt and ss_cold the core's delay and pulse, which do not
scale with the code, bring the step under 0.8 %. At ff_hot the comparator fit
put most of the core's delay in the term that scales with tau (an offset of
59.7 mV against 13.2 mV at tt), so the step stays near the bank's own.

Fix
---

None in the model. The fast string's fine steps near code 63 must be brought
below 0.8 % on the bank alone, which the rework of the fast law is to take up.

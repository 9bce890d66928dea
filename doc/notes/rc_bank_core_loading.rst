Code 63 at 36.7 kHz with the core attached
==========================================

Symptom
-------

The RC bank alone gave 39.59 kHz at code 63 and tt, with 0.7 us allowed for
the comparator and the charge pulse. The whole oscillator gave 36.69 kHz at
code 63 and 24.11 kHz at code 0, so the trim could not reach 20 % above
32.768 kHz.

Cause
-----

A straight-line fit of the oscillator's periods against the bank's discharge
times over codes 0 and 63 gave a slope of 1.08. The gates of S1 and of the OTA
input pair, the charge switch and the hold device add about 8 % to the
capacitance of vc, and the delay term came out near 0.7 us.

Fix
---

Every resistor length of the bank is scaled by 0.9245 about the model's
length offset, which keeps the two-range law. The window bench at code 63 now
gives 39.78 kHz at tt, the top bench's nominal code 34 gives 32.74 kHz, and the
bank's largest step stays at 0.74 %. A later change of the core's loading on
vc moves the range again, so the fastest_code row of the configuration holds
code 63 between 39.3 and 39.9 kHz.

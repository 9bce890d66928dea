Idle fast string on a false solution in the slow code sweep
============================================================

Symptom
-------

After the fast string's fine bits were moved to vss, ``bank_codes`` at ff_hot
gave a largest step of 272.8 % (run folder ``build/bank2/codes``, schematic of
the bank alone, no mismatch samples). Codes 7, 38 and 54 gave 36.8, 172.0 and
36.6 kHz beside neighbours near 37.6, 46.4 and 51.6 kHz. A run of code 38 alone
showed v(vc) falling to -0.25 V near 15 us. At tt and ss_cold the same bench
gave 0.741 % and 0.758 %, as before the change.

Cause
-----

A copy of the run of code 38 at ff_hot (``build/bank3/dbg``) that saved every
node of the fast string showed that string, idle behind its open range gate,
on a false solution from the first time point on. The inner nodes of the
composed bit 4, bit 3, step 3 and bit 2 units sat between -160 V and +190 V,
one at -61 MV, with some milliamperes circulating through the closed fine
switches, while ``vc_fast`` stood at 2.53 V and ``fast_bit4_top`` at 4.18 V.
The bench runs without an operating point (``uic``) and stepped the trim
pins to the supply at the first time point. The step couples through the
gates of the wide fine switches, which now sit at the bottom of the fast
string, and Newton's first iteration lands beyond the point where the
combined model of the short xhigh_po pieces (l = 2.3 to 4.9 um, w = 1.41 um)
turns negative. The idle string then drives ``vc_fast`` above VDD, and through
the junctions of the open gate it disturbs vc in some codes. The circuit
itself cannot reach that state. The idle string is tied to vss through its
resistors, and in a real supply ramp the trim pins rise with VDD.

Fix
---

The bank benches (``bank_codes``, ``bank_fit``, ``bank_fast_codes`` and
``bank_fast_fit``) take their trim drivers from ``benches/trim_pins.spice``,
in which each pin's level follows the same 1 us ramp from zero as vc. Each
code also checks that the idle string's top fine node lies within 0.1 V of
vss at the release, and a code that fails is voided, which shows as a step
far over the limit. The copy of code 38 with ramped pins kept the fast
string within 33 uV of vss. The benches measure the same discharge as before,
because the ramp ends 4 us before the release at 5 us (2 us before the fast
benches' release at 3 us).

``bank_codes`` then gave the figures below (``signoff sim``, run folder
``build/bank3/codes``, schematic of the bank alone, no mismatch samples,
before the slow string was rescaled).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - largest step, limit 0.8 %
     - 0.741 %
     - 0.758 %
     - 0.743 %
   * - idle string's top node at the release
     - at most 43 uV
     - at most 88 uV
     - at most 31 uV

The model bench's bank runs (``benches/model/bank.sp``) drive the trim pins
in the same way as the old benches and were not changed or run again.

Fast comparator enabled after the crossing at ff_hot
====================================================

Symptom
-------

On the extracted core the core_fast bench gave t_d + t_c of 111, 128 and 161 ns at tt, ss_cold and
ff_hot, and the period moved by 4.36 % over 1.6 to 2.0 V at ff_hot, where the delay rose from 85 ns
at 1.8 V to 144 ns at 2.0 V.

Cause
-----

A transient of the bench's deck on the same extracted core (runs ``build/core3/diag/tt0`` and
``ff0``) saved the fast trigger's trip node, ``near_fast``, ``ota_en_fast``, the comparator's first
and second stage and the latch, and timed each step of the last period.

=====================================  ===========  ===========  ===========
interval                               tt, 1.8 V    ff_hot 1.8   ff_hot 2.0
=====================================  ===========  ===========  ===========
near_fast rise to vc crossing vref     107.5 ns     -15.6 ns     -116.4 ns
vc at the rise of near_fast            0.665 V      0.592 V      0.589 V
near_fast to ota_en_fast               3.4 ns       3.0 ns       2.4 ns
crossing to the second stage's fall    70.0 ns      72.7 ns      135.8 ns
second stage to the ck fall            12.6 ns      11.8 ns      7.7 ns
ck fall to the fall of near_fast       19.0 ns      14.2 ns      9.2 ns
=====================================  ===========  ===========  ===========

The fast trigger's falling threshold is set by its nfet input stack against the 400 nA starving
source, so it sits near a fixed gate voltage and not at a share of VDD. At ff_hot it lay at 0.59 V,
below vref at both supplies, so the comparator was switched on only after vc had crossed vref, at
2.0 V by 116 ns. At tt it was on for about 100 ns
before the crossing. There its first stage, whose static gain is about 17 (a DC sweep of the
schematic comparator), still lagged the ramp, so its output (first) sat near 0.25 V at the crossing
and took about 55 ns to reach the second stage's trip. The extracted loads were 13.2 fF on first,
14.4 fF on second and 26.0 fF on the trip node, against 39.4 fF of wiring on vc.

Fix
---

An lvt diode (w=2 l=0.5) was placed between the trigger's input stack and its bottom node. It raises
the falling threshold to 0.47 to 0.63 VDD, so near rises 330 to 590 ns ahead of the crossing at the
three corners at 1.6 and 2.0 V (runs ``build/core3/diag/v4_CORNER``, made with three boost devices). An nfet on ``charge`` shorts the diode during the charge pulse, so the pull-down
of the trip node, and with it the ck pulse, keeps its strength. The comparator's second stage became
an lvt device (w=0.42 l=0.5) against two load units (400 nA), which trips at about 0.5 V on first,
below the first stage's balance point. Held still, the comparator then trips about 5 mV above vref
at tt. The charge boost keeps its four devices.

No device was added on vc. The diode and its bypass are placed past the trigger's vc-gated devices,
because placed before them they lengthened vc's track from 39.4 to 40.4 fF of wiring. In the final
placement vc carries 39.4 fF and the trip node 27.6 fF. The core_fast bench on that extracted core
(``signoff sim``, runs in ``build/core3/fast2_CORNER``) gave the figures below.

========================  ===================  =========  =========  =========
figure                    target               tt         ss_cold    ff_hot
========================  ===================  =========  =========  =========
t_d + t_c                 < 100 ns             98.1 ns    118.3 ns   88.2 ns
ck low pulse              20 to 100 ns         30.4 ns    44.5 ns    24.7 ns
change over 1.6 to 2.0 V  within 2 %           1.14 %     1.44 %     0.72 %
core current              at most 3 uA at tt   2.96 uA    2.56 uA    3.70 uA
========================  ===================  =========  =========  =========

The comparator's delay from the crossing to the second stage is now 52 to 54 ns at tt and ff_hot
(runs ``build/core3/diag/b_tt`` and ``b_ff``), nearly flat in supply. It still dominates t_d + t_c,
which is over 100 ns at ss_cold and not yet within the 60 to 80 ns aimed for. A run with near
enabled only 267 ns ahead of the crossing (a resistor across the diode, run
``build/core3/diag/c_tt``) gave 91 ns for the same step, so the comparator still settles from its
gated state for several hundred nanoseconds, and that settling must be found before the enable can
come later and the current fall. Doubling the tail to 4.8 uA shortened the step to 41 ns at tt but
raised the current to 3.44 uA (run ``build/core3/diag/a_tt``).

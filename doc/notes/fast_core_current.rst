Fast core current at tt
=======================

Symptom
-------

On the extracted core the core_fast bench drew 2.96 uA at tt in the fast range (runs
``build/core3/fast2_CORNER``), against the 3 uA that the whole oscillator may draw and the 2.4 uA
aimed for in the core.

Cause
-----

The core_fast deck was run at tt and 1.8 V on the extracted core with its VDD net split into one
meter a block. Each device with a source or drain on VDD was given to a block by the net on its
other terminal, and the comparator's tail source and the fast trigger's starving sources were
metered on their own. The figures are the mean over the last three periods (runs
``build/core4/parts/ext_tt`` before the fix and ``build/core4/parts/a_tt`` after it).

==========================================================  ==========  ==========
part                                                        before      after
==========================================================  ==========  ==========
charge_ctrl (charge of vc, latch, reset delay, ck driver)   1.518 uA    1.153 uA
comparator tail source                                      0.456 uA    0.457 uA
range_select gates                                          0.298 uA    0.301 uA
fast bias branch                                            0.218 uA    0.218 uA
fast trigger, buffer and output gate                        0.154 uA    0.157 uA
comparator second stage and output inverter                 0.145 uA    0.146 uA
fast trigger, starving sources                              0.101 uA    0.102 uA
fast ota_gate                                               0.072 uA    0.072 uA
total                                                       2.961 uA    2.604 uA
==========================================================  ==========  ==========

vc swings by 1.25 V on about 0.58 pF, which takes 0.65 uA of the charge_ctrl share. Most of the
rest was the reset delay. Its pull-up (xdup) charged the node with the 0.13 pF MIM capacitor to VDD
each time near rose, and fought the fast pull-down (xdfn1, xdfn2) while near_b rose. In the fast
range the node only has to fall, and the reset is lifted by near_b alone. The charge boost draws on
the trip node, which the starving sources refill, so it has no share of its own.

The tail source carries 0.80 uA while the comparator is on, not the 2.4 uA of its comment. It is
one w=12 device against the w=1 fast unit, which lie in different model bins (see the note "Mirror
ratios across model bins"). The tail is on for about 600 ns of the 1118 ns period.

Fix
---

A pfet on ``fast`` (xdupf, w=1.68 l=0.5) was placed in series with xdup, so the delay node stays low
in the fast range. The node is not on the path from the vc crossing to the ck fall, so the
comparator's delay is unchanged. The ck low pulse ends a few ns earlier, because the reset no longer
waits for the delay node to fall and its inverter to switch, and t_d + t_c, which runs to the ck
rise, falls with it. The core_fast bench on the extracted core (``signoff sim``, runs in
``build/core4/fast_CORNER``) gave the figures below.

========================  ===================  =========  =========  =========
figure                    target               tt         ss_cold    ff_hot
========================  ===================  =========  =========  =========
t_d + t_c                 < 100 ns             94.3 ns    112.1 ns   85.5 ns
ck low pulse              20 to 100 ns         26.6 ns    38.4 ns    22.1 ns
change over 1.6 to 2.0 V  within 2 %           0.97 %     1.26 %     0.57 %
core current              at most 3 uA at tt   2.61 uA    2.22 uA    3.34 uA
========================  ===================  =========  =========  =========

The current at tt is still 0.2 uA above the aim, and t_d + t_c is still over 100 ns at ss_cold. The
ck low pulse at ff_hot is 2.1 ns from its lower limit.

The joined oscillator draws more. The fast_top bench at tt (``signoff sim``, run
``build/core4/fast_top_tt``, extracted core with the schematic bank, divider and counter) gave
3.30 uA against the 3 uA of fast_current, with a start-up of 1.91 us, a ck low pulse of 26.6 ns, a
vref spread of 0.012 %, no bad edges and eight ck edges to ready. The same deck with the core's VDD
split as above and stopped at 9 us (run ``build/core4/parts/top_split``) gave the table below. The
period is 959 ns against 1118 ns on the ideal RC, and vc swings from 0.52 to 1.81 V on the bank's
capacitance, so the core draws 3.06 uA there and the rest of the oscillator 0.24 uA.

==========================================================  ==========
part                                                        fast_top
==========================================================  ==========
charge_ctrl (charge of vc, latch, reset delay, ck driver)   1.486 uA
comparator tail source                                      0.457 uA
range_select gates                                          0.358 uA
fast bias branch                                            0.217 uA
fast trigger, buffer and output gate                        0.178 uA
comparator second stage and output inverter                 0.169 uA
fast trigger, starving sources                              0.115 uA
fast ota_gate                                               0.084 uA
rest of the oscillator                                      0.237 uA
total                                                       3.301 uA
==========================================================  ==========

The core_fast bench therefore reads about 0.45 uA low against the joined oscillator, and the core
must fall to about 2.3 uA on core_fast before fast_current is met.

Part of the rest can come from the tail's share. A tt run of the core_fast deck with the comparator's
nodes saved (run ``build/core4/parts/e_tt``) shows the comparator settled long before the crossing.
The enable comes 506 ns ahead of it. pbias_fast dips by about 25 mV when the tail switch closes,
overshoots by 4 mV and is within 1 mV of its final value 170 ns after the enable. The tail and
mirror nodes settle within 90 ns, and first stays below 5 mV until 250 ns before the crossing. The
delay after the crossing is the first stage steering on a ramp of about 0.7 mV/ns, not settling from
the gated state. An enable about 250 ns ahead of the crossing would save about 0.18 uA at tt on core_fast and
about 0.14 uA in fast_top, where the lead is 417 ns.

The earlier run with a 267 ns lead (``build/core3/diag/c_tt``), which lengthened the comparator's
step, placed a resistor across the trigger's diode with 5.1 fF from the trigger's nsrc node to
ibias, against 0.1 fF in the present placement. The trip's swing on that node may have disturbed
every bias branch, so that run does not settle whether a later enable costs delay.

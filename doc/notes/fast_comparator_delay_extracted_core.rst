Fast comparator delay and pulse on the extracted core
=====================================================

Symptom
-------

With the charge boost in place (see below), the core_fast bench on the extracted core still gave
t_d + t_c over 100 ns. A short tt run of the bench's deck with the trip, near, first and second
nodes saved showed 68 ns from the vc crossing to the ck fall, nearly all of it in the fast
comparator's first stage, whose output (first) had to rise by about 0.9 V before the second stage
switched.

Cause
-----

The second stage's device (xgain, w=0.42 l=3) put about 10 fF of gate on first beside 11 fF of
extracted wiring, and its small w/l moved the switching point of the stage high in the swing of
first. The fast trigger's trip node (26 fF of wiring) was discharged by about 0.3 uA from the
starving NMOS alone, so near fell 120 to 190 ns after the charge began.

Fix
---

xgain was shortened to l=1. A charge boost (four w=8 l=0.5 mirror devices on nbias behind a switch
on the latch's charge output and the trigger's own enable switch) adds current to the trip node
only during the charge pulse, and the reset delay's fast pull-down (xdfn1, xdfn2) was widened to
w=1.68. The core_fast bench on the extracted core (``signoff sim``, runs in
``build/core2/fix1_CORNER``) then gave the figures below.

========================  ==========  =========  =========  =========
figure                    target      tt         ss_cold    ff_hot
========================  ==========  =========  =========  =========
t_d + t_c                 < 100 ns    111.4 ns   128.4 ns   160.7 ns
ck low pulse              20-100 ns   28.9 ns    44.3 ns    16.4 ns
change over 1.6 to 2.0 V  within 2 %  2.83 %     1.48 %     4.36 %
core current              <= 3 uA tt  2.80 uA    2.47 uA    3.20 uA
========================  ==========  =========  =========  =========

The pulse is now short, but the comparator delay is not met. At ff_hot it rises from 85 ns at
1.8 V to 144 ns at 2.0 V, with a 16.4 ns pulse, so the comparator's window or start point at that
corner must be examined next.

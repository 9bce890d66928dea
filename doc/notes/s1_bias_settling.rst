First discharge of 53 us after each enable
==========================================

Symptom
-------

In the first top-level runs the period that follows each enable was 51 to
53 us at tt instead of 33 us, and vc fell to 0.27 V before ``near`` rose.

Cause
-----

The S1 starving sources were ten copies of a 5 um by 9.5 um PMOS diode, about
4 pF of gate on ``pbias_s1``, which the bias holds at VDD while en is low. The
20 nA branch needed 60 to 80 us to pull the node down after en rose, so S1
stayed unstarved on the PMOS side and could not trip during the first
discharge.

Fix
---

The ``pbias_s1`` diode and every copy of it in S1 are 1 um by 2 um units, about
0.2 pF in all, and the node settles within 10 us of en. On the design of that
time the first period lay within 1 % of the final one, and start-up read
0.26 to 0.56 us. On the present design the first period is more than 1 %
short at tt and ff_hot, for another cause (see the datasheet, "Enable,
start-up and power-down").

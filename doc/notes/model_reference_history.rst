Model frequency 0.6 % high at ff_hot
====================================

Symptom
-------

The first model bench gave the frequency 0.13 % above the transistors at tt
and 0.62 % above them at ff_hot, 1.6 V, against 0.3 % allowed (``signoff sim``
runs of the model bench, model against transistors with the extracted core). The core run
reproduced the oscillator's delay, charge pulse and time constant within 2 ns
and 0.01 %, but its discharge ended at a higher vref: 0.5139 V in the divider
run against 0.5103 V in the oscillator at ff_hot, 1.6 V.

Cause
-----

The divider run raised the stack once, from ``en``, with ``vc`` held at the
supply, so the OTA had never been on. In the oscillator the OTA turns on and
off once a period, and the state that its input pair keeps after the charge
pulse sets how much of its gate capacitance loads ``vref`` while the stack is
raised. The first period of the oscillator shows the same thing: its vref is
5 mV above the later ones at ff_hot.

Fix
---

The divider run now drives ``vc`` through two discharges shaped like the
oscillator's, and the core's own ``ck`` clocks the divider, so the refresh and
the raise of the second period follow a whole cycle of the OTA. vref is read
where the second discharge crosses it. The model bench then gave 0.035 % at tt,
0.037 % at ss_cold and 0.066 % at ff_hot over 1.6 to 2.0 V, model against
transistors with the extracted core, in the CI run of commit 278f795.

Charge pulse of 572 ns at ss_cold on the extracted core
=======================================================

Symptom
-------

The charge_pulse row (ck low for 200 to 500 ns) was met on the core's
schematic, from 223 ns at ff_hot to 448 ns at ss_cold. With the extracted core
in every top-level bench, the CI run of ``signoff run signoff/rcosc.toml``
failed it: 572.0 ns at ss_cold, 288.1 ns at ff_hot.

Cause
-----

A scratch bench of a few periods that saves vc, near, the delay node and ck
(extracted core, ``signoff sim`` at ss_cold and ff_hot) split the pulse into
the response of S1 (ck falling to near falling) and the reset delay (near
falling to ck rising):

=========  ========  ==============  ============
Corner     pulse     S1's response   reset delay
=========  ========  ==============  ============
ss_cold    571.5 ns  210.7 ns        360.8 ns
ff_hot     288.1 ns  104.1 ns        184.0 ns
=========  ========  ==============  ============

The drawn wiring of the delay node and of S1's output adds capacitance that
the schematic did not carry, and both parts grew by about a quarter. Both
spread by a factor of two from ff_hot to ss_cold, so only their sum can be
placed in the window.

Fix
---

The delay resistor went from 190 um (1.4 Mohm) to 127 um (0.94 Mohm) of
xhigh_po, which scales the reset delay by about two thirds and puts the pulse
near the middle of the window on a logarithmic scale. The same scratch bench
then gave 453.9 ns at ss_cold, 292.0 ns at tt and 221.5 ns at ff_hot
(extracted core). The periods shortened by about 0.1 us, so the nominal code
was chosen again (see the note on code 63 on the extracted core).

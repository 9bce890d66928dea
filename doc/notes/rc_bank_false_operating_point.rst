False operating points of the composed RC bank
==============================================

Symptom
-------

After the string became res_xhigh_po in series with res_high_po, with a
four-bit tc trim whose pair switches were driven by inverters inside the bank,
runs that start from an operating point gave impossible results.
A design copy of ``bank_codes`` voided codes 2, 14, 25, 39, 46 and 61 at ss_cold, because the
string node above the trim (``bit4_top``) sat at 2.4 V with ``vc`` at 1.6 V.
A debug run of the bank alone in the temperature bench at tt, 0 C, showed the
node below the base xhigh_po at 4.5 kV at the first time point and ``vc``
itself at 4.9 kV after 20 us. Once the tc inverters were moved to the top
level, the temperature bench at ff_hot still found no ``ck`` edge at 0 C,
because the oscillator's own bank had settled on the same kind of solution.

Cause
-----

The kit's combined model of the xhigh_po body scales its resistance by
``1.1228 - 0.1228 sqrt(1 + (1.304 V Efac)^2)``, which turns negative at a
few hundred volts across a device (about 70 V for the shortest 1p41 piece,
``Efac`` being near the inverse of the length). A string of such devices
therefore has a second solution with its nodes at hundreds of volts or more.
Newton's method from a zero guess overshoots the MOS drivers of the switch
gates, and the gmin stepping that follows can track that solution instead of
the physical one. The old all-xhigh_po bank had neither the drivers nor the
short composed pieces, and did not meet it in the corners that CI runs.

Fix
---

* The operating point of every top-level bench goes straight to source
  stepping (``.options noopiter gminsteps=0`` in ``benches/harness.spice``,
  the currents bench and the core's delay bench), which follows the physical
  solution up from zero sources. The jitter bench keeps direct Newton, because
  its nodesets place S2 and the latch. Its bank alone still reached a false
  solution at the noise operating point at ff, 70 C, 2.0 V with the passives
  high (a crossing, 952 uV of noise on the RC node and 66.6 ns of jitter), and
  less visibly at ff_hot (38.1 uV against 32.2 uV), so every node of that bank
  now has a nodeset at 0 V, where it rests.
* The bank has no inverter of its own. Its ports take the complements
  ``tcb3 .. tcb0``, which the top level makes with four kit inverters, and
  benches of the bank alone drive them from sources.
* Runs of the bank alone with ``vc`` at the supply (``bank_codes``, the model
  bench's bank and tc runs, the switch bench) start without an operating point
  (``uic``) and ramp ``vc`` to the supply over 1 us. The temperature and
  jitter benches charge their bank alone through a bench switch from a 1 us
  ramp and release it at 5 us. Every such run checks that ``vc`` reached the
  supply and that the node above the trim lies between the rails, and the
  model bench rejects any tc run whose resistance is more than 20 % off the
  others.

After the fix, ``temperature`` gave 0.023 to 0.156 % and ``jitter`` 3.8 to
6.8 ns at the three corners in a ``signoff sim`` run of the schematic bank
with the extracted core, and ``bank_codes`` ran every code at every corner.

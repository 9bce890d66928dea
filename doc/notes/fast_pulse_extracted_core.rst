Fast ck pulse of 172 ns on the extracted core
=============================================

Symptom
-------

On the schematic the core_fast bench gave a ck low pulse of 27.7 to 38.8 ns
and t_d + t_c of 68.9 to 79.6 ns over the three corners. With the drawn core
of commit 8875b37, extracted, the same bench (``signoff sim`` at tt, ss_cold
and ff_hot) gave a pulse of 172 to 188 ns and t_d + t_c of 266 to 286 ns, over
the 100 ns limit of both.

Cause
-----

In the fast range the pulse ends when ``near`` falls, which the fast trigger
(schmitt_fast) makes once vc is charged. vc reaches VDD within 20 ns, but the
trigger's trip node carries 26 fF of extracted wiring and its pull-down is
starved by one NMOS on ``ibias`` that gives well under 1 uA, so the trip node
fell at about 11 mV/ns and ``near`` fell 125 to 160 ns after the charge
began.

Fix
---

The starving NMOS was shortened from l=2 to l=0.5. The core_fast bench on
the extracted core of commit 71b8c38 then gave a pulse of 136.6, 153.9 and
64.5 ns at tt, ss_cold and ff_hot, still too long at tt and ss_cold. The pull-down must be stronger still, or the trip node's wiring
shorter, and the fast pulse is not met yet on the extracted core.

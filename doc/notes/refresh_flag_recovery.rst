Recovery of en fails at the refresh flag's flop
===============================================

Symptom
-------

The first flow run with the refresh count in the counter ended with
``worst_setup_ns = -24.713``. The failing path was the recovery check of
``en`` at the refresh flag's flop (``sky130_fd_sc_hd__dfrtn_1``), with 0.3 ns
of arrival after the ck fall against 25 ns of setup uncertainty.

Cause
-----

The SDC gives the release of ``en`` an input delay of one period less the low
pulse after the ck rise, which is the ck fall. The flag's flop takes the ck
fall, so by default its recovery was checked against that same fall. In the
oscillator ``en`` rises only while ck is low, and the first ck fall after it
follows the first ck rise, almost a period later.

Fix
---

``flow/counter.sdc`` moves the recovery check of ``en`` at falling-edge
endpoints one period later with a multicycle path of 2 (and 1 for the removal
check, which stays at its default edge). The rising-edge flops keep their
check against the ck rise 200 ns after the release. The flow's next run gave
a worst setup slack of 172.495 ns at the slow corner, on the new ``slot``
output, and a worst hold slack of 0.301 ns at the fast corner.

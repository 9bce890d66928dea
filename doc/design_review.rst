Design review
=============

The faults below were found by reading the plan against the specification
before any circuit was drawn, and a second reading added case E1. Each failing
case was computed from the plan's figures, the kit's model files and the
standard-cell Liberty files, without simulation. The run in the last column
checks the fix on the circuit. The results of cases R1 to E1 are from the
first cut's schematic with estimated wire loads, in the ``signoff sim`` and
``signoff run`` runs of ``signoff/rcosc.toml`` named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - R1
     - A PMOS clamp held the OTA output at VDD while the tail was off, so the
       vref input device conducted backwards and sourced 0.3 to 1 uA through
       every discharge, and about 30 uA with en low at ff_hot.
     - serious
     - vc drives the output-side input device, and an NMOS clamp holds the
       output low while gated, so no path from VDD is left.
     - ``ota_gated``: vc swept from VDD to vref with the OTA gated.
       0.61 to 0.68 nA from VDD over the sweep at the three corners, and 0.06 to 0.08 nA for bias, OTA and S2 with en low. The powerdown row reads 0.26 to 1.06 nA.
   * - R2
     - A 3 um hvt charge PMOS leaks about 3 nA into vc at ff, 70 C, which
       lengthens the period by 1.4 % at 70 C and breaks the temperature row.
     - serious
     - Charge switch of two stacked pfet_01v8_hvt, 4 um wide and 0.5 um long,
       with a 200 to 500 ns charge pulse.
     - ``vc_leak``: current into vc from the core with the switch off and vc
       just above vref. 0.0002 to 0.0012 nA at the three corners, against 0.3 nA. The temperature row reads at most 0.21 %.
   * - R3
     - Switching the tail gate dumped charge on a shared bias node, so at
       ff_hot and code 63 the OTA could not settle in the 2.3 us window.
     - serious
     - The tail source keeps its gate on its own bias and a series switch sits
       at its drain. S1 and the OTA have separate bias branches.
     - ``window`` at code 63 and ``ota_settle``. The window is 4.9 us at ff_hot and 6.8 us at tt, against 2.3 us. The OTA settles in 0.04 to 0.05 us, and no false cross occurs at turn-on with vc 11.5 % above vref. The tail source keeps 401 mV at ss_cold with vc at vref, and the switch, in triode, drops 16 mV of it.
   * - R4
     - With 1 kOhm switches the step from code 31 to 32 becomes 0.82 %.
     - serious
     - Two-range law with s = 0.76 % and s_b = 0.6 %, switch resistance counted
       in the segments, switches under 500 Ohm at ss, 1.6 V, 0 C.
     - ``bank_codes``: all 64 codes with their switches. Largest step 0.736 %, 0.740 % and 0.729 % at tt, ss_cold and ff_hot, smallest 0.59 %. The trim_step row of the model stays open until the model is built.
   * - R5
     - Input devices of 4 um2 give 7.7 mV of offset sigma and a 3.4 %
       untrimmed spread at 3 sigma.
     - serious
     - Input devices of 24 um2 each, long-channel mirror, 3 pF on vref.
     - ``ota_offset`` with 30 mismatch samples at tt. Sigma 3.42 mV, just above the 3.4 mV target (a stretch row of the configuration). The untrimmed spread is 0.567 % sigma/mean, 1.7 % at 3 sigma, within the 2 % stretch row.
   * - R6
     - With near undriven while en is low, a 2 us disable in a discharge let
       ck rise within gate delays of the enable, with vc at 0 V.
     - serious
     - near is pulled high while en is low, and S1 is held in its vc-low
       state, so the first charge always completes before ck rises.
     - ``top``: VDD ramp, two enables, 2 us disable in a discharge.
       No bad edge, eight edges to ready after each enable, and start-up within 0.26 to 0.56 us at the three corners.
   * - R7
     - At an S1 threshold of 0.5 VDD the OTA is on for 38 % of the period.
     - moderate
     - S1 falling threshold near 0.45 VDD, the OTA budgeted at 35 %.
     - ``top`` prints the share of the period with ota_en high. 26.6 to 29.5 % of the period, and 0.478 uA at tt. S1 trips on the falling side at 0.43 to 0.45 VDD in its own trip run.
   * - R8
     - At ff_hot the delay and charge pulse may move by 2.2 % of the period.
     - moderate
     - Limits in time: t_d + t_c moves less than 0.2 us over supply and
       0.1 us over temperature at each corner.
     - ``supply`` and ``temperature`` rows. Frequency moves at most 0.068 % over supply and f times tau at most 0.21 % over temperature. The delay is not printed by a run of its own yet.
   * - R9
     - The string's own capacitance is not fully charged by a short pulse, so
       vc sags after ck rises and the period moves with t_c.
     - moderate
     - t_c of 200 to 500 ns and a sag term in the model.
     - The model is not built yet, so the model_supply row is open.
       ``top`` gives t_c. The pulse is 298, 448 and 223 ns at tt, ss_cold and ff_hot, within 200 to 500 ns but under three string time constants at tt and ss_cold (see the charge pulse note in doc/notes).
   * - R10
     - vc and ready need time to reach their disabled levels after en falls,
       so windows taken from the edge read failures.
     - moderate
     - The en-low windows begin 1 us after en falls, and the benches print the
       vc discharge time and the ready clear delay.
     - ``top`` and ``powerdown``. vc reaches 10 mV 0.10 to 0.15 us after en falls, and ready clears within 0.5 to 1.0 ns. Held levels are at most 0.011 mV.
   * - R11
     - If VDD ramps with en high, the counter starts in an arbitrary state.
     - moderate
     - en must stay low until VDD has reached 1.6 V, and the top bench ramps
       VDD with en low.
     - ``top``: ready row. Eight edges to ready at the three corners, with VDD ramped over 10 us while en is low.
   * - E1
     - A disable shorter than the reset delay, taken in a discharge, released
       the forced charge while the delayed reset was still active, so ck rose
       at once with vc low and a runt high phase followed.
     - serious
     - The latch reset is asserted only while near and its delayed copy are
       both low, and the delayed copy rises at once with near, so a rising
       near removes the reset immediately.
     - ``restart``: as ``top`` with a 50 ns disable. No bad edge and eight edges to ready at the three corners. At tt vc fell from 1.01 V to 0.17 V during the 50 ns, and ck rose 0.43 us after the enable, at the end of the full charge.

Design review
=============

The faults below were found by reading the plan against the specification
before any circuit was drawn, and a second reading added case E1. Each failing
case was computed from the plan's figures, the kit's model files and the
standard-cell Liberty files, without simulation. The run in the last column
checks the fix on the circuit. The results of cases R1 to E1 are from the
first cut's schematic with estimated wire loads, in the ``signoff sim`` and
``signoff run`` runs of ``signoff/rcosc.toml`` named in each row. The repairs
made after the first cut and the review of the layout step follow the table,
with figures from the extracted core.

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
     - The model takes the sag from the start of the exponential fitted to the
       core run on the RC bank (V_top), and meets the model_supply row at
       0.035, 0.037 and 0.066 % (``model`` bench, CI run of commit 278f795).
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

Repairs after the first cut
---------------------------

Each repair below has a figure before and after. "Schematic" means the
blocks' netlists with their estimated wire loads (the first cut), "extracted"
means the core drawn by ``layout/core.py`` and extracted by signoff with
capacitance only, in place of the core's schematic.

.. list-table::
   :header-rows: 1
   :widths: 18 30 26 26

   * - repair
     - change
     - before
     - after
   * - mirrors of equal units
     - Every mirror is ratioed by counts of one unit size. The OTA tail is
       twenty pfet units of w=1 l=1 against one diode unit of the same size
       (it was four w=5 l=1 units on a w=5 l=3 diode); the bias input is ten
       nfet units of w=1 l=8 and each 20 nA branch one unit.
     - ``ota_tail`` (schematic of bias and OTA) on the first cut: 383.7,
       369.8 and 383.0 nA at tt, ss_cold and ff_hot.
     - ``ota_tail`` (schematic of bias and OTA, ``signoff sim
       signoff/rcosc.toml ota_tail --corner C``): 400.8, 386.5 and 414.4 nA.
       At the four crossings 386.5 to 414.4 nA (crossings document). The
       bench stays on the blocks' schematics, because it meters the OTA's own
       supply, which the extracted core does not bring out.
   * - jitter bench
     - A Newton search on vc sets ota_out 20 mV below S2's trip, the
       operating point is taken with nodesets on S2 and the latch and a
       1 Tohm shunt, and S2's noise is referred to vc through the gain to its
       deciding node. Comparator, S2 and RC node are printed beside the
       estimate.
     - First cut (schematic, operating point through the transient
       fallback): 9.8, 12.6 and 17.2 ns at tt, ss_cold and ff_hot, with no
       contributor printed.
     - ``jitter`` (extracted): at tt comparator 4.64 ns, S2 0.23 ns, RC node
       1.84 ns, estimate 5.00 ns; at ss_cold and ff_hot estimates of 7.01 and
       3.56 ns (runs of the inner-net note in ``doc/notes``). The input pair was
       enlarged between the two runs, so the two sets of figures differ in
       more than the bench.
   * - OTA offset
     - Input pair of four units of w=12 l=2 on each side, load mirror
       w=1 l=8.
     - ``ota_offset`` on the first cut (schematic), 30 samples at tt: sigma
       3.42 mV.
     - ``ota_offset`` (extracted), 30 samples at tt: sigma 2.20 mV, from
       -4.93 to +3.72 mV, against the 3.4 mV target of the row
       ota_offset_sigma.
   * - the bench bank_tau
     - Removed: no row used it, and ``bank_codes`` gives the bank's steps
       and the jitter bench its slope.
     - One bench with no row.
     - None.
   * - ``make``
     - The first command of the README runs the short ``typical`` bench:
       start-up and three whole periods at the nominal code, then prints
       frequency, current and start-up time. The top bench stays in ``make
       test``.
     - ``make`` had no short run.
     - ``typical`` (extracted, tt): 32.733 kHz, 0.527 uA, 0.35 us start-up,
       in about a minute.
   * - this review
     - Each case names the run that covers it and its result.
     - Cases were described as checked without naming a run.
     - As above and below.

Review of the layout step
-------------------------

Before the core was drawn, the layout plan was read against the
specification, the first cut's netlists and the kit's model files, to find
what goes wrong between the schematic and the extracted layout. The cases and
what was run for each:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - L1
     - End dummies of the input pair that share a drain with mirror or
       ota_out either fail LVS or load ota_out with 20 to 35 fF, and the
       OTA's delay grows by about 9 ns a femtofarad, toward the 800 ns of
       core_delay.
     - serious
     - Dummies on their own diffusion, tied wholly to their rail; ota_out
       routed beside vc and vref.
     - ``signoff extract signoff/core.toml core``: ota_out carries 14.2 fF of
       drawn wiring, 6.0 fF of it to the rails and the rest to vc, the OTA's
       inner nets and S2, against 3 fF estimated on the first cut's
       schematic, so 11.2 fF more, just over the plan's 10 fF. ``signoff run
       signoff/core.toml``: core_delay 686.3, 734.2 and 619.0 ns at tt,
       ss_cold and ff_hot, within 800 ns.
   * - L2
     - The ibias to nbias strap, folded S1 stacks and a tail and diode of
       unequal lengths cannot pass LVS as first planned.
     - serious
     - Strap removed, each instance drawn as one device at its own size,
       mirrors rebuilt from equal units in the schematic first.
     - ``signoff run signoff/core.toml``: LVS matches, 159 devices and 7
       ports. Tail current before and after the rebuild: see the first row
       of the repairs.
   * - L3
     - The block benches that instantiate bias, ota or schmitt_ota would lose
       their subcircuits once the core is the drawn leaf.
     - serious
     - The core's schematic includes its six blocks with no wire loads, and
       the benches instantiate the core and probe its inner nets.
     - ``signoff sim signoff/rcosc.toml B --corner C`` (extracted): gated
       core current 46.5, 43.9 and 117.6 nA (150 nA), en low 0.27, 0.25 and
       0.33 nA (20 nA), OTA settling 0.057, 0.127 and 0.045 us (1.2 us) with
       no false cross, vc leakage below 0.001 nA (0.3 nA), jitter 5.00, 7.01
       and 3.56 ns, each at tt, ss_cold and ff_hot, and offset sigma 2.20 mV
       at tt. The first extracted runs exposed probes by schematic names and
       a jitter operating point in the wrong state (note on inner nets in
       ``doc/notes``).
   * - L4
     - A finger split that changes a device's width bin passes LVS but
       simulates differently.
     - moderate
     - One gate a schematic instance; regrouping goes into the schematic
       first.
     - LVS of ``signoff/core.toml`` matches with 159 devices, and every
       top-level row of ``signoff run signoff/rcosc.toml`` is simulated on
       the extraction.
   * - L5
     - Drawn capacitance on vc, vref and ota_out slows code 63 toward the
       39.3 kHz floor and moves the nominal code.
     - moderate
     - Rescale the bank after the first extraction and choose the nominal
       code again.
     - ``window`` at tt, code 63: 38.89 kHz on the first extraction, 39.60 kHz
       after the rescale, 39.74 kHz after the shorter reset delay. ``typical``
       at tt: code 34 gives 32.733 kHz, so the nominal code is 34 (notes on
       code 63 and on the charge pulse in ``doc/notes``).
   * - L6
     - The plan's budget of 3 s of CPU a period was wrong; the first cut's
       top benches take about 21 s a period and extraction adds 10 to 25 % a
       point.
     - moderate
     - Measure the time per point of the extracted top bench before closing
       the corners.
     - ``top`` (extracted): 504 s at tt; 565 s for 139,206 time points at
       ss_cold (4.1 ms a point) and 513 s for 105,676 points at ff_hot
       (4.9 ms a point), with six to eight runs sharing eight cores. The
       schematic's top bench took 8.5 to 8.9 min a corner. The CI time is in
       the README.

The plan also listed cases that were worked through and judged not to fail.
One of them did fail: the reset-delay ramp, which was judged to need 27 fF
more to break its margin. Once extracted, the charge pulse reached 572 ns at
ss_cold against 500 ns, because S1's response and the delay both slowed. The
delay resistor was shortened from 190 to 127 um; ``top`` (extracted) then gave
454.4 ns at ss_cold and 221.6 ns at ff_hot (note on the charge pulse in
``doc/notes``).

Design review
=============

The faults below were found by reading the plan against the specification
before any circuit was drawn, and a second reading added case E1. Each failing
case was computed from the plan's figures, the kit's model files and the
standard-cell Liberty files, without simulation. The run in the last column
checks the fix on the circuit. The results of cases R1 to E1 are from the
benches named in each row in the CI run of commit 4c83976 (``signoff run
signoff/rcosc.toml``), with the core extracted from its layout and the RC
bank, the divider and the counter simulated from their netlists, at tt,
ss_cold and ff_hot in that order. The repairs made after the first cut, the
review of the layout step and the review of the temperature-coefficient trim
follow the table.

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
     - ``ota_gated``: vc swept from VDD to 0.8 VDD with the OTA gated. The
       whole core draws 46.5, 43.9 and 117.6 nA, and 0.27 to 0.33 nA with en
       low. The powerdown row reads 2.2, 1.9 and 3.2 nA.
   * - R2
     - A 3 um hvt charge PMOS leaks about 3 nA into vc at ff, 70 C, which
       lengthens the period by 1.4 % at 70 C and breaks the temperature row.
     - serious
     - Charge switch of two stacked pfet_01v8_hvt, 4 um wide and 0.5 um long,
       with a 200 to 500 ns charge pulse.
     - ``vc_leak``: current into vc from the core with the switch off and vc
       just above vref. 0.0005, 0.0007 and -0.0001 nA, against 0.3 nA. The
       temperature row reads at most 0.16 %.
   * - R3
     - Switching the tail gate dumped charge on a shared bias node, so at
       ff_hot and code 63 the OTA could not settle in the 2.3 us window.
     - serious
     - The tail source keeps its gate on its own bias and a series switch sits
       at its drain. S1 and the OTA have separate bias branches.
     - ``window`` at code 63 and ``ota_settle``. The window is 6.40, 6.21
       and 4.92 us, against 2.3 us. The OTA settles in 0.057, 0.127 and
       0.045 us, and no false cross occurs at turn-on.
   * - R4
     - With 1 kOhm switches the step from code 31 to 32 becomes 0.82 %.
     - serious
     - Two-range law with s = 0.76 % and s_b = 0.6 %, switch resistance counted
       in the segments, switches under 500 Ohm at ss, 1.6 V, 0 C.
     - ``bank_codes``: all 64 codes with their switches. Largest step 0.744,
       0.759 and 0.746 %, smallest 0.551 to 0.576 %, and 0.763 % in the
       worst of 30 mismatch samples at tt. The model's trim_step row reads
       0.745, 0.755 and 0.752 %.
   * - R5
     - Input devices of 4 um2 give 7.7 mV of offset sigma and a 3.4 %
       untrimmed spread at 3 sigma.
     - serious
     - Input devices of 24 um2 each, long-channel mirror, 3 pF on vref.
     - ``ota_offset`` with 30 mismatch samples at tt. Sigma 2.20 mV against
       3.4 mV. The untrimmed spread (``mismatch``) is 0.395 % sigma/mean,
       1.19 % at 3 sigma, within the 2 % stretch row.
   * - R6
     - With near undriven while en is low, a 2 us disable in a discharge let
       ck rise within gate delays of the enable, with vc at 0 V.
     - serious
     - near is pulled high while en is low, and S1 is held in its vc-low
       state, so the first charge always completes before ck rises.
     - ``top``: VDD ramp, two enables with a 2 us disable in a discharge
       between them.
       No bad edge, eight edges to ready after each enable, and start-up
       within 0.36, 0.57 and 0.26 us.
   * - R7
     - At an S1 threshold of 0.5 VDD the OTA is on for 38 % of the period.
     - moderate
     - S1 falling threshold near 0.45 VDD, the OTA budgeted at 35 %.
     - ``top`` prints the share of the period with ota_en high: 28.8, 23.6
       and 27.9 %, and 0.529 uA at tt. ``ota_gated`` finds the falling
       threshold of S1 at 0.444, 0.420 and 0.445 VDD.
   * - R8
     - At ff_hot the delay and charge pulse may move by 2.2 % of the period.
     - moderate
     - Limits in time: t_d + t_c moves less than 0.2 us over supply and
       0.1 us over temperature at each corner.
     - ``supply`` and ``temperature`` rows: 0.209, 0.219 and 0.378 % over
       supply, 0.087, 0.023 and 0.156 % over temperature. The ``model``
       bench prints t_d + t_c from its core runs. Over 1.6 to 2.0 V it moves
       by 93, 129 and 71 ns, and over 0 to 70 C by 37, 13 and 37 ns.
   * - R9
     - The string's own capacitance is not fully charged by a short pulse, so
       vc sags after ck rises and the period moves with t_c.
     - moderate
     - t_c of 200 to 500 ns and a sag term in the model.
     - The model takes the sag from the start of the exponential fitted to the
       core run on the RC bank (V_top), and meets the model_supply row at
       0.038, 0.041 and 0.062 %. Its sag term, the share of the period that
       the sag takes, is 0.42 to 0.46 % and moves by at most 0.012 % over
       supply and 0.032 % over temperature (sag rows, case T8 below).
       ``top`` gives t_c: 292, 455 and 222 ns.
   * - R10
     - vc and ready need time to reach their disabled levels after en falls,
       so windows taken from the edge read failures.
     - moderate
     - The en-low windows begin 1 us after en falls, and the benches print the
       vc discharge time and the ready clear delay.
     - ``top`` and ``powerdown``. vc reaches 10 mV 0.10 to 0.15 us after en
       falls, and ready clears within 0.48 to 1.03 ns. Held levels are at most
       0.13 mV.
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
     - ``top``: restart rows, over the enables on either side of its 50 ns
       disable. No bad edge and eight edges to ready at the three corners.
       In the first cut at tt, vc fell from 1.01 V to 0.17 V during the
       50 ns and ck rose 0.43 us after the enable, at the end of the full
       charge.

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

Review of the temperature-coefficient trim
------------------------------------------

The plan's sections on the temperature-coefficient trim, the fast range and
the drawn bank and divider were reviewed by reading, against the
specification, the built netlists and the kit's combined models. Single
device operating points settled the numbers of cases T4 and T7, and the rest
is arithmetic. Cases T4, T5, T7 and T8 bear on the trim and are covered by the
runs below, from the same CI run as the table above. Cases T1, T2, T3 and T6
bear on the fast range. Their results come from the CI run of commit 2b72b13
(``signoff run signoff/rcosc.toml``, extracted core, at tt, ss_cold and ff_hot
in that order), which ended SIGNOFF FAIL on other rows (see the README), and
from the block runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - T1
     - In the fast range the divider's grounding switches leave a residue
       after a 20 ns pulse that builds up, so vref settles near 0.20 VDD.
     - serious
     - The divider refreshes once every 32 fast periods and settles vref to
       0.1 % before the next crossing.
     - ``divider_fast_refresh`` (the divider alone with ideal ``ck``,
       ``near`` and ``slot`` at the fast timing, schematic): each refresh
       within 0.0011 % of the settled ``vref`` and ``vref`` within 0.0029 % of
       its mean over 64 periods at the three corners. ``fast_top`` (whole
       oscillator): ``vref`` at the crossings of the last 64 periods within
       0.0116, 0.0057 and 0.0678 % of its mean against 0.1 %. A first run at tt (commit
       2e26647) gave 0.138 %, because the stack that ``en`` connects sat
       0.2 % above the refreshed ``vref`` until the first refresh after 32
       periods; the first refresh now comes in the second period.
   * - T2
     - The fast-range budget left out the divider's refresh and took the OTA
       at 0.6 uA, so it reached 3.3 to 3.9 uA against its 3 uA limit.
     - serious
     - Refresh every 32 periods, OTA budgeted at 1 uA, 0.5 pF timing
       capacitor.
     - ``fast_top``, fast_current: 3.27 uA at tt against 3 uA,
       not met and listed in ``signoff/pending``. The core alone draws
       3.06 uA in the oscillator; charging ``vc`` takes about 0.8 uA and the
       comparator's 0.8 uA tail, enabled about 420 ns before the crossing,
       the next largest share (note on the fast range's current).
   * - T3
     - One 20 nA branch pulls the tail's gate down only 9 to 22 us after en
       rises, against the 10 us fast start-up row.
     - serious
     - A bias branch of its own for the fast tail units and a boost of the
       OTA and S1 branches after en rises.
     - ``fast_top``, fast_startup: 1.93, 2.30 and 2.34 us against 10 us. The fast
       units take a 200 nA branch of their own, and every branch has an extra
       sink of about 300 nA for 1.5 us after ``en`` rises.
   * - T4
     - The two materials follow different corners, so a tc pair that is equal
       at tt parts by about 4 % at ss_cold and ff_hot, and a tc sweep moves
       the bank by about 1 % there.
     - moderate
     - The resistance row is judged at tt only, the corners are recorded, and
       the tc code is set before the frequency code.
     - ``model``, tc_resistance_change: 0.028 % at tt against 0.3 %, and
       1.02 % at ss_cold and 0.80 % at ff_hot for information. The records
       of the trim procedure run it at three corners and 30 mismatch samples.
   * - T5
     - Pairs sized at the nominal code give 61 ppm/K at code 63 and 65.5 ppm/K
       at ss_cold, over the 60 ppm/K row.
     - moderate
     - Pairs sized for the shortest string and the largest coefficient, the
       smallest 1.8 % of the string at code 63.
     - ``model``, tc_lsb: 54.4, 58.5 and 50.6 ppm/K. The best tc code is 10,
       11 and 9 for the combined coefficient. The other set's best codes of
       4, 4 and 3 that this run gave were wrong (T9 below).
   * - T6
     - The bad-edge rule compares a fast high phase with a slow final period,
       so every fast edge reads as bad.
     - moderate
     - Each enable is judged against its own final period and range.
     - ``tests/test_range_figures.py``: known-answer runs of both orders of
       range change (fast, slow, fast and slow, fast, slow), each with a low
       phase and a high phase judged by its own range, and the same run under
       one final period, which counts every fast edge as bad. ``ranges``
       (fast, slow and fast enables, the range changed while ``en`` is low):
       no bad edge and ready on the eighth edge after each of the three enables, at every corner.
   * - T7
     - Transmission gates do not rescue the upper switches at ss, 1.6 V,
       0 C, where a 1 % rule on a small segment needs a very wide device.
     - moderate
     - The tc pairs sit at the grounded end below the frequency segments,
       the largest frequency segment highest, and each switch is sized at its
       own segment and node voltage.
     - ``bank_switches``: the worst closed switch is 0.575 % of its segment
       at ss_cold against 1 %, and the worst open switch leaks 0.0078 % of its
       segment's current at ff_hot against 0.1 %. The widths run from 1 um to
       28 um of nfet_01v8_lvt (note on the switch sizes in ``doc/notes``).
   * - T8
     - The high_po string settles with a time constant near 0.3 us, so three
       time constants no longer fit in the charge pulse.
     - minor
     - A bound on the sag instead: its share of the period changes by at most
       0.2 % over supply and over temperature.
     - ``model``, sag_supply: 0.006, 0.006 and 0.012 %; sag_temperature:
       0.025, 0.029 and 0.032 %. The supply row reads at most 0.378 % and the
       temperature row at most 0.156 %.

Three faults were found while the trim was built, each with a note in
``doc/notes``. The plan gave the bank the ports ``vc vss t0 .. t5 tc0 .. tc3``,
but a pair whose halves are selected by one code bit needs the bit and its
complement at the switch gates, and the bank has no supply for an inverter.
Inverters inside the bank, once given a supply, made ngspice's operating
point land on a false solution of the xhigh_po bodies at kilovolts. The bank
therefore takes the complements on ``tcb3 .. tcb0`` from four kit inverters
in the top level, and the top level's operating point goes straight to
source stepping. The small step segments of the two-range law also asked for
switches of up to 28 um under the 1 % rule, and the high_po string's
capacitance bent the trim steps until the segments were fitted again.

The records of the kit's other model set (``doc/tc_records.rst``) then showed
a limit of the model's second drift row, which put the other set's
coefficient on the combined models' resistances. On the other set's own
netlist the bank's drift over 0 to 70 C was smallest at tc code 0, the end of
the range, so the margin that the row held was not there. The review below
covers the repair.

Review of the TC range against both model sets
----------------------------------------------

The bank as first built was run on the kit's other ngspice model set, alone
and as the whole oscillator with the extracted core, and its best TC code lay
below the range there. The plan's section on the range against both model
sets was then read against the specification, the rest of the plan and the
kit's nfet_01v8_lvt model card, with cases worked by arithmetic. A fifth TC
bit was withdrawn (T10), and the offset between the sets became a base
variant of the bank. The results below are from the runs named in each row:
the model bench, the switch bench and the rest of ``signoff run
signoff/rcosc.toml`` in the CI run of commit 276bae4 at tt, ss_cold and ff_hot
in that order, and the records of the TC trim (``make tc-records``), named
there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - T9
     - The row that held the best TC code one code from either end took the
       other set's coefficient on the combined set's xhigh_po share (33.4 %
       at TC code 0 against that set's own 26.4 %), so it reported three
       codes of margin while the best code lay below the range.
     - serious
     - The other set is judged on its own netlist with its own variant: one
       ngspice run a corner inside the model bench, with that set's ``.lib``
       line at the corner's process and supply, at 0, 27 and 70 C and every
       TC code. Each set's best code must lie at least 2 codes from either
       end. The rows that weighed the other set's coefficient by the
       combined share are gone.
     - ``model``, tc_drift_other_set: 0.206, 0.212 and 0.197 % against 0.5 %, at best
       codes 7, 8 and 7; tc_margin_other_set 7, 7 and 7 and
       tc_margin_combined 5, 4 and 6 (best codes 10, 11 and 9) against 2. The whole oscillator
       on the other set at its best code, in the records of the TC trim:
       -0.180 % at 0 C and -0.269 % at 70 C at tc code 7 at tt, against -0.206 % and -0.148 % in the model bench's rebuild for that set (run at commit 47a7e10).
   * - T10
     - A fifth TC bit makes the swapped pairs about half of the string at
       code 63, so every frequency switch above them sits near 0.9 V at ss,
       1.6 V, 0 C, about 3 % of its segment against 1 %.
     - serious
     - No fifth bit. A base pair of equal halves, 16.2 % of the string each,
       of which the variant for the combined set keeps the res_high_po half
       and the variant for the other set the res_xhigh_po half, the other
       half strapped. The four-bit code and its switches are unchanged.
     - ``bank_switches`` with both variants, each on a vc of its own: the
       worst closed switch is 0.577 % (combined) and 0.571 %
       (other) of its segment at ss_cold against 1 %, and the worst open
       switch leaks 0.0078 % and 0.0078 % at ff_hot against
       0.1 %.
   * - T11
     - The trim procedure turned the measured slope into a code with the
       combined set's LSB, about twice the other set's, so a part of the
       other set moved only half way to its best code.
     - serious
     - Each insertion measures the slope at TC codes 2 and 14 and takes the
       code from the part's own slope per code.
     - Records of the TC trim, both sets, three corners, 30 mismatch samples
       each: every part chose its best code and none failed. The worst residual drift over 0 to 70 C was -0.225, -0.226 and -0.221 % on the combined set and -0.199, -0.196 and -0.202 % on the other set (run at commit 47a7e10).
   * - T12
     - The plan's LSB bound of 0.05e-3 per kelvin did not match the
       60 ppm/K row, and half an LSB leaves up to 0.13 % at 70 C.
     - minor
     - The bound is 60 ppm/K.
     - ``model``, tc_lsb: 54.4, 58.5 and 50.6 ppm/K against 60. The other set's step on
       its own netlist is 27.3, 27.3 and 27.3 ppm/K.
   * - T13
     - The block table listed neither the TC pins of the bank and top level
       nor the complements that the bank needs.
     - minor
     - Both are listed.
     - The ports of ``rc_bank`` and ``rc_bank_other`` (``vc vss t0 .. t5
       tc0 .. tc3 tcb0 .. tcb3``) and of ``rcosc`` (``tc0 .. tc3``), in the
       README's Ports and Blocks and in the netlists.

The mistake of the share has a note in ``doc/notes``
(tc_range_other_set_share).

cavern-tick 32.768 kHz RC oscillator
====================================

cavern-tick is a 32.768 kHz relaxation oscillator for the always-on domain
of a power-management chip on SKY130 (sky130A). It clocks the sleep timer and
the wake-up sequencer while the main regulators are off. A 4 pF MIM
capacitor is charged to VDD and discharged through a trimmed string of
res_xhigh_po and res_high_po until it reaches a reference near VDD/3, so the
period follows the RC product and a capacitor ratio rather than VDD. The two
poly materials drift with temperature in opposite directions, and a four-bit
code sets their shares so that the frequency holds over 0 to 70 C. A Schmitt trigger on the RC
node powers the comparator only near the end of each discharge, which keeps
the typical supply current near half a microampere. A six-bit code on pins
trims the frequency, and a counter raises ``ready`` on the eighth clock edge
after enable. With ``fast`` high the same codes select a 1.024 MHz range for
the wake-up sequencer's faster timing, on a 0.5 pF capacitor, a shorter string
and a comparator and trigger of the range's own.

Block diagram
-------------

::

   vdd --[charge switch]--+-- vc --[S1]-- near --+--> ota_gate --> ota_en --> OTA tail switch, output clamp
          ^ charge        |                      +--> latch reset (near low), set enable (near high)
          |               +--[rc_bank: R string, 6-bit trim, MIM]-- vss
    [NAND latch]<- cross -[S2]<- ota_out -[OTA]<-- vc
          |                                  <-- vref <-- [ref_divider] <-- ck, en
          +--> ck = en and not charge --> [ready_counter] --> ready

During the discharge ``ck`` is high and ``vc`` falls from VDD through the
resistor string. When ``vc`` falls below the falling threshold of S1
(about 0.45 VDD), ``near`` rises and enables the OTA, which compares ``vc``
with ``vref``. At the crossing S2 squares the OTA output into ``cross``, which
sets the latch. The latch turns on the charge switch and pulls ``ck`` low,
``vc`` returns to VDD, ``near`` falls, and after a short reset delay ``ck``
rises and the next discharge starts. The period is

::

   T = tau * ln(V_top / V_ref) + tau * ln(1 + dV_trigger / V_trigger) + t_comparator + t_pulse
   t_comparator = tau * ln(V_ref / (V_ref - V_offset)) + t_fixed

where ``tau`` is the time constant of ``vc`` at the selected code with the
core attached, ``V_top`` is ``vc`` at the start of the discharge, ``V_ref`` is
the divider's output at the crossing, ``V_trigger`` is the falling threshold
of S1, at which S1 and the OTA turning on return a charge worth
``dV_trigger`` on ``vc``, ``V_offset`` and ``t_fixed`` are the comparator's
offset and delay, and ``t_pulse`` is the charge pulse. This is the period
model of ``rcosc/model.py`` (see Period model below).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - block
     - contents
   * - rc_bank
     - string of res_xhigh_po and res_high_po with the two-range trim law,
       four tc pairs at its grounded end and lvt NMOS shorting switches, 4 pF
       of MIM; a shorter fast string of the same composition with its own law
       and 0.5 pF, and a range gate at the ``vc`` end of each
   * - ref_divider
     - three 2 pF MIM units in series across VDD, grounded while ``en`` is low
       and refreshed by each ``ck`` low pulse after the first ``ck`` rise; in
       the fast range only in the period that ``slot`` flags
   * - core
     - bias, S1, OTA gate, five-transistor OTA with an lvt PMOS input pair,
       S2, NAND latch, stacked hvt charge switch and ``ck`` driver; the fast
       range's trigger, comparator and 200 nA bias branch, and the range
       select; the drawn cell
   * - ready_counter
     - five-bit counter, ``ready`` flip-flop and the refresh flag that drives
       ``slot``, from the kit's sky130_fd_sc_hd cells, synthesised from
       SystemVerilog

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.6 to 2.0 V
   * - en
     - input
     - enable, active high; it must stay low until VDD has reached 1.6 V,
       because it is the only clear of the counter
   * - ibias
     - input
     - 200 nA sunk into the block from an outside source
   * - t5 .. t0
     - input
     - trim code, static; t5 selects the coarse half of the trim law, t4 .. t0
       the fine step; the frequency rises with the code
   * - tc3 .. tc0
     - input
     - temperature-coefficient code, static; set before the trim code, and the
       bank's coefficient rises with it
   * - fast
     - input
     - selects the 1.024 MHz range with the same trim and tc codes; changed
       only while ``en`` is low
   * - ck
     - output
     - 32.768 kHz with one low pulse of 200 to 500 ns a period, or 1.024 MHz
       with one of 20 to 100 ns with ``fast`` high; low while ``en`` is low
   * - ready
     - output
     - rises on the eighth rising ``ck`` edge after ``en`` rises; cleared while
       ``en`` is low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - condition
     - range
   * - supply
     - 1.6 to 2.0 V
   * - temperature
     - 0 to 70 C
   * - bias current
     - 200 nA; the testbenches drive it through 100 MOhm and 1 pF
   * - ``en`` and trim pins
     - driven through 1 kOhm with 2 ns edges in the testbenches
   * - load on ``ck`` and on ``ready``
     - one sky130_fd_sc_hd inverter and 20 fF of wire each

Every figure below is taken at three corners of the kit.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - corner
     - process
     - VDD
     - temperature
     - resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.6 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 2.0 V
     - 70 C
     - low

Untrimmed benches run at the nominal code, 35, which is the code nearest
32.768 kHz at tt, and at the nominal tc code, 10, the best tc code at tt for
the combined models' coefficient. The fast range's untrimmed benches run at
the nominal fast code, 35, the code nearest 1.024 MHz at tt. All three are
fixed in the top-level netlist.

Electrical characteristics
--------------------------

The table below is written by ``make datasheet`` from the runs it names in its
first line. Minimum and maximum are taken over the three corners and give the
corner in parentheses; typical is the tt value. A figure of one corner only
stands in the typical column with its corner, and the bank's switch rows are
run at ss_cold and ff_hot only, where their rules are judged. The run column names the run
that made each figure:

- main: ``signoff run signoff/rcosc.toml``, the oscillator's sign-off run,
  with the model bench, in the CI run of commit a3a6cec on a clean clone,
  which ended SIGNOFF PASS;
- core: ``signoff run signoff/core.toml``, the drawn core alone, in the same
  CI run, which ended SIGNOFF PASS;
- currents: ``signoff sim signoff/rcosc.toml currents --corner
  tt,ss_cold,ff_hot``, run by ``make datasheet`` on the same design;
- records: ``make model-records`` at commit 3eaa100, long records of the
  model with the parameters of the model bench at each corner.

The source column says what was simulated. "extracted core" means the
comparator core extracted from its drawn layout with capacitance only, with
the RC bank, the divider and the counter (kit cells at transistor level)
simulated from their netlists and estimated wire loads on ``vc``, ``vref`` and
``ck``. The generator reads this from the cells that signoff gave each run.
"schematic" means netlists only, "model" the Python period model with
parameters from block runs at the same corner, and "routed counter" the
counter after the OpenROAD flow, timed with the parasitics extracted by the
flow. Limits are the specification's binding and stretch rows and the
project's own rows. A limit marked "at tt" is judged at tt only, and the other
corners are given for information.

The start-up row predates the fast range. On the present design the first
period is more than 1 % short at tt and ff_hot (see "Enable, start-up and
power-down" below), so start-up lasts until the second rise, about one period
after ``en``: in the CI run of commit ebdefd0 the top bench (extracted core)
gave 30.54 us at tt, 0.535 us at ss_cold and 24.53 us at ff_hot. The row
keeps its earlier figures until ``make datasheet`` regenerates it.

.. include:: datasheet/electrical.rst

Curves
------

.. figure:: datasheet/trim.png

   Frequency against trim code at each corner. The lines are the model's
   frequency at every code (model bench of the main run). The circles are
   transistor runs with the extracted core from the main run: the model
   bench's oscillator run at the nominal code, the window bench at code 63,
   and at tt every code that the trim bench tried. The dashed line is
   32.768 kHz.

.. figure:: datasheet/supply.png

   Frequency against VDD at the nominal code, one panel a corner. The line is
   the model and the squares the model bench's transistor runs (extracted
   core), the crosses the supply bench (extracted core), all from the main
   run.

.. figure:: datasheet/temperature.png

   Drift with temperature at the nominal code and the nominal tc code. The
   circles are f times tau from the temperature bench of the main run
   (extracted core, tau from the RC bank alone). The lines are the model's
   frequency drift with the combined models' res_xhigh_po coefficient put
   back, and its f times tau, from the records run.

.. figure:: datasheet/startup.png

   Start-up at tt: ``en``, ``ck``, ``vc`` and ``ready`` from 5 us before the
   first enable to one period after ``ready`` rises, from the top bench's
   waveforms in the main run (extracted core).

.. figure:: datasheet/currents.png

   Mean VDD current of each block over three whole periods from the second
   ``ck`` rise after ``en``, from the currents run (extracted core). The
   diamonds are the VDD current row of the top bench in the main run
   (extracted core), taken over whole periods after ``ready``. The currents
   bench caps the time step at 100 ns and is measured while the counter still
   counts, so its sum can differ from the top bench by a few nanoamperes.

.. figure:: datasheet/jitter.png

   Cycle-to-cycle jitter contributors at each corner, estimates from
   ``.noise`` of the comparator, S2 and the RC node at the crossing, referred
   to time by the ``vc`` slope (jitter bench of the main run, extracted
   core). ngspice has no periodic noise analysis, so these are estimates, not
   transient measurements. The RC node is the bank's simulated noise (its
   res_high_po bodies and switches), brought up to kT/C by a stand-in for the
   res_xhigh_po bodies, which make no noise in ngspice. Where the simulated
   noise alone exceeds kT/C, it is taken as it is.

Fast range
----------

With ``fast`` high the bank's range gates join the fast string and its
0.5 pF capacitor to ``vc`` in place of the slow string and the 4 pF, and the
core takes its own trigger and comparator, whose gates put about 20 fF on
``vc``, while the slow OTA's and S1's inputs are switched off ``vc``. The
divider is refreshed once every 32 periods, in the early part of the
discharge, and the first time in the second period after ``en`` rises.

The electrical table and the curves above were generated from the CI run of
commit a3a6cec, before the fast range was built, and describe the slow range
of that design. The first CI run with the fast range (commit 2b72b13) gave no
figures from the top bench, whose runs passed their time-out. The CI run of
commit ebdefd0 gave every bench, and ``make datasheet``, which writes the fast
range's table and its curves (frequency against code, against supply, and the
start-up), has not been run on it. Until then the fast range's figures are
those of the README's results table, from the run of ebdefd0.

Period model
------------

The Python model computes the period from the equation above. Its
parameters come from block runs at the same corner and supply, made by the
``model`` bench of the main run:

- the RC bank alone, discharged from VDD to VDD/3 at every code, gives the
  bank's time at each code;
- the extracted core on the RC bank at one code, with ``vref`` from a source
  at the divider's level, gives ``tau``, ``V_top``, the delay, the charge
  pulse and S1's threshold, and core runs at codes 0 and 63 give the
  comparator's offset from the change of its delay with the slope;
- the divider, clocked and loaded by the extracted core, with ``vc`` driven
  through two discharges shaped like the oscillator's, gives ``V_ref`` at the
  crossing.

``tau`` at another code is scaled from the core run by the bank's own time at
that code. The same bench runs the whole oscillator at 1.6, 1.7, 1.8, 1.9 and
2.0 V at the nominal code and compares the model with it (the model_supply
row), and gives the trim figures from the model's frequency at the 64 codes.
Longer records made on the model, with the trim coverage at each corner, the
raw temperature drift and long jitter records, are in the records of the
period model (``make model-records``).

Trim
----

The RC bank's trim law has two ranges. t5 shorts a range segment of the
string, and each fine bit t4 .. t0 shorts binary-weighted segments whose
length depends on the range, so every one of the 63 steps lies between about
0.59 % and 0.75 % of the frequency. The frequency rises with the code. At tt
the codes reach about 20 % below and above 32.768 kHz.

The code is chosen once for each part by successive approximation against a
reference clock: starting from code 0, each bit from t5 down to t0 is set in
turn and kept when the frequency stays at or below 32.768 kHz. The result and
the code above it are then compared, and the one nearer 32.768 kHz is kept.
The trim bench runs this search on the extracted core at tt, and its tried
codes are the tt circles of the trim plot. The code is static and must be
held on the pins while ``en`` is high.

Temperature-coefficient trim
----------------------------

The body of res_xhigh_po loses resistance as it warms (tc1 of
-(1.47e-3 + 5e-7 rs) per kelvin in the kit's combined models, -2.47e-3 at the
nominal 2000 ohm/sq, and -1.47e-3 in the kit's other ngspice model set), while
res_high_po gains it (+0.514e-3). The string is therefore about four fifths
res_high_po and one fifth res_xhigh_po, and each frequency segment that the
trim shorts keeps nearly the string's own mix, so the trim code moves the
bank's coefficient by little (the coefficient change over codes 0, 34 and 63 in the
table). At the grounded end of the string, below the frequency segments, four
pairs of equal resistance, one half of each material, are selected by
tc3 .. tc0. A set bit shorts the pair's res_xhigh_po half and a clear bit its
res_high_po half, so the string keeps its length while its coefficient moves
by the pair's share of 2.98e-3 per kelvin. The smallest pair is 1.8 % of the
string at code 63, which keeps every step under 60 ppm/K. The complements of
the tc pins come from four kit inverters in the top level.

The kit's two ngspice model sets disagree on res_xhigh_po. The combined
models give its body -2.47e-3 per kelvin at 2000 ohm/sq, and the other set
-1.47e-3, with 29 % less resistance at w = 0.35 and 11 % more for res_high_po,
so on the other set's netlist res_xhigh_po takes a smaller share of the
string. The best tc codes of the two sets lie about nine codes apart, more
than the 16 codes can hold with margin at both ends. The bank therefore has
two base variants, which differ only in a base pair of equal halves, 16.2 %
of the string each, near ``vc``. The variant ``rc_bank`` keeps the
res_high_po half and centres the range on the combined models. The variant
``rc_bank_other`` keeps the res_xhigh_po half and centres it on the other
set. The other half is strapped by metal, so neither variant adds a switch or
a pin, and the tc code, its step and its switch voltages are the same in
both. The strap is chosen once for the silicon: the first parts are trimmed
with the procedure below, and if their codes cluster near either end of the
range, the strap is moved to the other half, which shifts the best code by
about nine codes.

ngspice drops the coefficient of the res_xhigh_po body under the combined
models, because they write it as a behavioural resistor, and keeps every
other coefficient. For the combined set the drift in the table is rebuilt on
the period model: block runs of the bank alone give its resistance at 0, 27
and 70 C at every tc code and the resistance of its res_xhigh_po bodies, the
dropped coefficient is added to those bodies, and the model's period is taken
at each temperature with core runs at that temperature. For the other set the
model bench runs ``rc_bank_other`` on that set's own netlist, where ngspice
keeps the coefficient, at the process and supply of each corner (its
passives stay typical, because its corners move only the MOS models), and
the model takes that resistance over temperature in place of the combined
bank's. Each set is judged on its own variant, and its best tc code must lie
at least two codes from either end.

The electrical table gives each set's best tc code, its drift there and its
margin to the ends at every corner.

The tc code is set before the frequency code, because the two materials follow
different process corners. The halves of a pair are equal at tt, where the
bank's resistance changes by under 0.3 % over the 16 tc codes, but part by
about 4 % at ss_cold and ff_hot, where a full sweep moves it by about 1 %. The
step of one tc code differs between the sets (about 54 ppm/K on the combined
models and 27 ppm/K on the other set at tt), so a part is trimmed from its
own slope per code, in two insertions at the nominal frequency code 34:

#. At 70 C, measure the frequency at tc codes 2 and 14.
#. At 27 C, measure it again at the same two codes. The change from 27 to
   70 C at each code gives the part's slope per code over the twelve codes
   between them. Choose the tc code at which the slope, so interpolated, is
   nearest the target change of least drift over 0 to 70 C, -0.17 % for the
   combined set's variant and -0.19 % for the other set's, which lies below
   zero because both materials curve the same way. A code outside 0 to 15
   rejects the part. Then search the frequency code at 27 C as in Trim
   above.

The records of the tc trim (``make tc-records``, run at commit 47a7e10, on
the schematic of the bank alone) carry this procedure over the three corners
and 30 mismatch samples each, on both model sets, each with the variant
centred on it. Every part chose its best code. The worst residual drift over
0 to 70 C was -0.225 %, -0.226 % and -0.221 % at tt, ss_cold and ff_hot on
the combined set and -0.199 %, -0.196 % and -0.202 % on the other set,
against 0.17 % and 0.19 % that the curvature leaves. That record leaves out
the rest of the oscillator's drift, which the temperature row holds within
0.16 %. The whole oscillator with the extracted core, run on the other set
at tt at its best tc code of 7 in the same records, drifts by -0.18 % at 0 C
and -0.27 % at 70 C.

Enable, start-up and power-down
-------------------------------

While ``en`` is low, the latch is held in its charge state with the charge
switch disabled, ``near`` is pulled high, the OTA and S1 bias are cut, ``vc``
is held at ground, the divider plates are grounded and the counter is reset,
so ``ck`` and ``ready`` are low and only leakage flows.

When ``en`` rises, the divider connects as a series stack across VDD, the
charge switch charges ``vc`` from ground, S1 ends the charge and the first
``ck`` rise starts the first full discharge. The stack that ``en`` connects
sits above the refreshed ``vref``, so the first period is short by more than
1 % at tt and ff_hot, and the period is within 1 % of its final value from the
second rise on. From the first rise on, each ``ck`` low pulse refreshes the
divider. ``ready`` rises on the eighth rising ``ck`` edge, about eight periods
after ``en``.

When ``en`` falls, ``ck`` goes low at once, ``vc`` is discharged within a few
hundred nanoseconds and ``ready`` clears within a few nanoseconds. A disable
of any length, even one taken in the middle of a discharge, is followed by a
full first charge, so ``ck`` gives no short or runt pulse across it (the top
bench takes a 2 us disable and later a 50 ns one). ``en`` must stay low while
VDD ramps, because it is the only clear of the counter.

The drawn core
--------------

.. image:: layout/core.png

The comparator core (bias, S1, OTA gate, OTA, S2 and the latch with its
charge switch and ``ck`` driver) is drawn by a klayout.db script from the
kit's layers, in rows of equal units. The OTA input pair is placed in common
centroid inside its own guard ring, dummies sit on their own diffusion tied
to their rail, and the long resistors are folded. ``vc``, ``vref`` and
``ota_out`` run on their own tracks away from ``ck`` and the latch. In the CI
run of commit a3a6cec, ``signoff run signoff/core.toml`` found the core
DRC-clean in KLayout and Magic and matched by LVS, with 159 devices on
13,205 um2 and 952.5 fF of extracted wiring. The RC bank, the divider and the
counter are not drawn.

Known limits
------------

- The trim does not reach 32.768 kHz at ss_cold and ff_hot. The kit's passive
  corners move RC by +28 % and -25 %, more than the trim span, so code 63 stays
  below 32.768 kHz at ss_cold and code 0 above it at ff_hot. The frequency row
  is judged at tt, as the specification gives it, and the reach at each corner
  is in the table (frequency at codes 0 and 63).
- The VDD current row is judged at tt only. The oscillator draws more at
  ff_hot, where it is over 0.8 uA, because the gated core, the OTA and the
  charging current all rise with the fast process, the higher supply and the
  higher frequency of the low passive corner.
- Under the kit's combined models, which every transistor bench loads, the
  res_xhigh_po body has no temperature coefficient in ngspice, so
  the temperature row (f times tau) measures the drift of the rest of the
  oscillator, and the frequency drift at the best tc code is rebuilt on the
  period model from block runs (see Temperature-coefficient trim). Without the
  tc trim the frequency moved by -6.4 % at 0 C and +11.1 % at 70 C at tt.
- The halves of a tc pair follow different process corners, so the tc code
  must be set before the frequency code. A full tc sweep moves the frequency
  by about 1 % at ss_cold and ff_hot.
- The bank has two base variants, one for each of the kit's ngspice model
  sets, chosen once for the silicon by a strap (see Temperature-coefficient
  trim). Every transistor bench runs ``rc_bank``, the combined models'
  variant. ``rc_bank_other`` is simulated by the model bench on the other
  set's own netlist, by the switch bench, and as the whole oscillator on
  that set in the records of the tc trim.
- Jitter is an estimate from ``.noise``, not a transient measurement.
- Only the comparator core is drawn. The RC bank, the divider and the counter
  are simulated from their netlists, with estimated wire loads on ``vc``,
  ``vref`` and ``ck``.
- signoff's pending list holds only the 1.024 MHz range, which is not built
  yet. Every row of the specification and of the tc trim is met in the CI run
  named above.
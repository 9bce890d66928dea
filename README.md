# cavern-tick

cavern-tick is a 32.768 kHz RC relaxation oscillator for the always-on domain of a power-management chip on SKY130 (sky130A). It clocks the sleep timer and wake-up sequencer while the main regulators are off, from 1.6 to 2.0 V and 0 to 70 C, and draws at most 0.8 uA. A 4 pF MIM capacitor is charged to VDD and discharged through a trimmed res_xhigh_po string until it reaches VDD/3, so the period follows the RC product and a capacitor ratio rather than VDD. A Schmitt trigger on the RC node powers the comparator only near the end of each discharge.

```
 vdd --[charge switch]--+-- vc --[S1]-- near --+--> ota_gate --> ota_en --> OTA tail switch, output clamp
        ^ charge        |                      +--> latch reset (near low), set enable (near high)
        |               +--[rc_bank: R string, 6-bit trim, MIM]-- vss
  [NAND latch]<- cross -[S2]<- ota_out -[OTA]<-- vc
        |                                  <-- vref <-- [ref_divider] <-- ck, en
        +--> ck = en and not charge --> [ready_counter] --> ready
```

## Results

The table gives the figures of one `.ci/run` on a clean clone of commit 174a114 on 2026-12-24, whose `signoff run signoff/rcosc.toml` ended SIGNOFF OPEN with only the open items of `signoff/pending` (the model, the counter's flow and their two faults) and `signoff run signoff/core.toml` ended SIGNOFF PASS. Per-corner values come from the same run's logs. In every simulated figure the comparator core is the drawn layout, extracted with capacitance only; the RC bank, the divider and the counter (at transistor level from kit cells) are simulated from their netlists, with estimated wire loads on vc, vref and ck. signoff marks such rows "met on the schematic", because not every block has a layout; the source column says which netlist each figure comes from. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, passives high) and ff_hot (ff, 2.0 V, 70 C, passives low). Untrimmed benches use the nominal code 34.

| row | limit | tt | ss_cold | ff_hot | bench | source |
|---|---|---|---|---|---|---|
| frequency error at the best code | within 0.5 % at tt | -0.11 % (code 34, 32.733 kHz) | | | trim | extracted core |
| supply, frequency over 1.6 to 2.0 V | within 2 % | 0.166 % | 0.151 % | 0.358 % | supply | extracted core |
| temperature, f times tau over 0 to 70 C | within 1 % | 0.135 % | 0.069 % | 0.204 % | temperature | extracted core |
| VDD current | at most 0.8 uA at tt | 0.524 uA | 0.366 uA | 0.849 uA | top | extracted core |
| start-up to within 1 % of the final period | at most 300 us | 0.36 us | 0.57 us | 0.26 us | top | extracted core |
| power-down current | at most 50 nA | 0.36 nA | 0.28 nA | 1.10 nA | powerdown | extracted core |
| ck and vc while disabled | at most 10 mV | 0.008 mV | 0.011 mV | 0.011 mV | powerdown | extracted core |
| bad ck edges, two enables | 0 | 0 | 0 | 0 | top, restart | extracted core |
| ck edges to ready, each enable | 8 | 8 | 8 | 8 | top, restart | extracted core |
| ready high while disabled | 0 | 0 | 0 | 0 | top | extracted core |
| untrimmed spread, sigma/mean of 30 samples (stretch) | at most 0.667 % | 0.379 % | | | mismatch | extracted core |
| cycle-to-cycle jitter, estimate from .noise (stretch) | below 25 ns | 5.0 ns | 7.1 ns | 3.6 ns | jitter | extracted core |
| OTA offset, sigma of 30 samples | at most 3.4 mV | 2.20 mV | | | ota_offset | extracted core |
| core delay, vc through vref to ck falling | at most 800 ns | 686 ns | 734 ns | 619 ns | core (signoff/core.toml) | extracted core alone |
| frequency at the nominal code | | 32.73 kHz | 25.66 kHz | 42.82 kHz | top | extracted core |
| frequency at code 63 | 39.3 to 39.9 kHz at tt | 39.74 kHz | 31.15 kHz | 51.96 kHz | window | extracted core |
| comparator window at code 63 | at least 2.3 us | 6.37 us | 6.52 us | 4.65 us | window | extracted core |
| largest trim step of the RC bank | at most 0.8 % | 0.735 % | 0.740 % | 0.728 % | bank_codes | schematic of the bank |
| largest trim step, every one of 30 mismatch samples | at most 0.8 % | 0.751 % (worst sample) | | | bank_codes | schematic of the bank |
| ck low pulse | 200 to 500 ns | 292 ns | 454 ns | 222 ns | top | extracted core |
| OTA on, share of the period | | 28.6 % | 23.5 % | 27.8 % | top | extracted core |
| core current, OTA gated | at most 150 nA | 46.5 nA | 43.9 nA | 117.6 nA | ota_gated | extracted core |
| vc leakage, charge switch off | at most 0.3 nA | 0.0005 nA | 0.0007 nA | -0.0001 nA | vc_leak | extracted core |

The rows of the Python model (supply agreement and trim coverage) are open, because the model is not built yet. The current row is judged at tt, as specified; at ff_hot the oscillator draws 0.849 uA, against 0.734 uA on the first cut's schematic, because the gated core alone draws 117.6 nA there. The trim range does not reach 32.768 kHz at ss_cold and ff_hot, where the kit's passive corners move RC by more than the trim span: code 63 gives 31.15 kHz at ss_cold, and the frequency row is judged at tt, as specified. The trim bench was not run at ss_cold and ff_hot on the extracted core. The kit's res_xhigh_po model has no temperature coefficient in ngspice, so the temperature row measures the drift of the rest of the oscillator. The crossings of the specification's ranges are recorded in `doc/crossings.rst`.

### The drawn core

![Layout of the comparator core](doc/layout/core.png)

`layout/core.py` draws the core's 159 devices from the kit's layers with klayout.db, in rows of equal units: the OTA input pair in common centroid inside a guard ring, dummies on their own diffusion tied to their rail, the long resistors folded. Its area is 13,205 um2 (DRC-clean in KLayout and Magic, LVS matched, 952.5 fF of extracted wiring), from the same CI run. `layout/png.py` writes the picture above (`make layout-png`); the GDS is built in `build/` and never committed.

### The counter's flow

`flow/run.sh` (`make flow`, and the `flow` bench) runs the stock OpenROAD-flow-scripts under `$FLOW_HOME` on ready_counter for sky130hd, from synthesis of `rtl/ready_counter.sv` to the routed and filled design, on two cores and with all its work in `build/flow/`. The flow repairs timing at a slow corner (ss, 1.60 V, -40 C) and a fast one (ff, 1.95 V, -40 C) of the kit's Liberty with a hold margin of 0.1 ns, and once more after the clock tree is built, against the propagated clock. `flow/counter.sdc` gives ck its period of 30.52 us with the shortest low pulse of 200 ns, 25 ns of setup uncertainty for jitter, a buf_1 driver on ck and en, 25 fF on ready and a 5 % derate, early and late, on cells and nets. en's release is timed against the next ck rise 200 ns later, because en rises only while ck is low and the first charge after it lasts at least one charge pulse. Half the period is left to the logic that takes ready.

After the flow the script times the routed design in OpenSTA, one session a corner, on the final database with the parasitics that OpenRCX extracted in the flow's last step. DRC violations are counted in the detailed router's report and antenna violations by check_antennas on the final database. The figures below come from one run of `signoff sim signoff/rcosc.toml flow`, which took 56 s of wall time. The flow bench has not yet been part of a whole `signoff run` or of a CI run.

| figure | limit | slow | fast | worst path |
|---|---|---|---|---|
| routing DRC violations | 0 | 0 | | |
| antenna violations | 0 | 0 | | |
| worst setup slack | at least 0 | 173.17 ns | 174.30 ns | recovery of en at a counter flip-flop |
| worst hold slack | at least 0 | 0.941 ns | 0.291 ns | count[0] to itself |

The routed counter holds four flip-flops, six logic gates, three clock buffers and four buffers from repair (264 um2, 18 % of a 40 um square core). Two of the repair buffers are delay cells on en, which the removal check asked for because it takes the release at the ck rise itself.

## Verification

`signoff/rcosc.toml` includes the locked limits in `signoff/rcosc.limits.toml` and the shared bench list `benches/rcosc_benches.toml`, which lists the RC bank, the divider and the drawn core as cells (the core with its layout, so every bench simulates its extraction), the benches in `benches/`, and the blocks' own rows from the design targets and the design review. `signoff/core.toml` includes `signoff/core.limits.toml` and signs off the drawn core alone: DRC, LVS, capacitance extraction and the core_delay row of the `core` bench, and a planted layout fault. The top-level decks share `benches/harness.spice`, which drives `ibias` with 200 nA through 100 MOhm and 1 pF, drives `en` and the trim pins through 1 kOhm with 2 ns edges, and loads `ck` and `ready` with a kit inverter and 20 fF each. `rcosc/periods.py` turns the top-level waveforms into periods, start-up time and bad edges, and `tests/` checks it on signals with known answers.

Three planted faults, each a patch in `tests/faults/` that signoff applies to a copy: one unit of the input pair drawn with its gate on vref, which LVS of the core catches, the charge switch as one ordinary minimum-length pfet, which the vc leakage row catches at ff_hot (17.9 nA against 0.3 nA in a `signoff sim` run of the patched copy), and ready decoded from the incremented count, so that it rises on the seventh ck edge. The first two were caught in the CI run below. The third was applied by hand to a copy of the repository, where `make -B counter` and `make -s counter-logic` printed 208 failures on the RTL and 208 on the synthesised netlist (0 on the unpatched tree). signoff's faults check has not been run on it.

| bench | what it runs | time a run, one thread |
|---|---|---|
| typical | start-up and three periods at tt, for `make` | 42 s |
| top | VDD ramp with en low, two enables, a 2 us disable in a discharge | 9.7 to 12.3 min a corner |
| restart | as top, with a 50 ns disable | 7.7 to 8.6 min a corner |
| powerdown | one period, then en low | 43 to 56 s a corner |
| supply | nominal code at 1.6 to 2.0 V | 3.8 to 5.1 min a corner |
| temperature | oscillator and RC bank alone at 0, 27 and 70 C | 4.6 to 6.0 min a corner |
| trim | successive approximation at tt | 4.8 min |
| mismatch | untrimmed, one sample a run, 30 runs | 60 to 127 s a run |
| jitter | .noise of the comparator, S2 and the RC node at the crossing | 8 to 9 s a corner |
| window | code 63, comparator window and frequency | 1.8 to 2.3 min a corner |
| bank_codes | RC bank alone at all 64 codes | 19 to 28 s a run (3 corners, 30 mismatch samples) |
| ota_gated, ota_settle, vc_leak | design review runs of the comparator on the extracted core | 6 to 13 s a corner |
| ota_offset | OTA offset on the extracted core, 30 mismatch samples | 8 to 12 s a sample |
| core | core delay on the extracted core alone, three corners | 36 s for the three |
| logic | Icarus benches of the counter, RTL and gates | 1 s |
| flow | stock OpenROAD flow of the counter, then timing at two corners | 56 s of wall time on two cores, in one `signoff sim` run outside CI |

The times are the spans of each run's folder (deck written to last output) in the CI run below, where eight runs share eight cores, so a run has a core to itself; `typical` is from `make` on the same clone. `.ci/run` on a clean clone of commit 174a114, with an empty HOME, builds the counter, draws the core, runs pytest and then `signoff run` on both configurations; it took 26.6 minutes of wall time (1,597 s), of which the oscillator's spec group took 1,542 s, and the runs' spans add up to about 162 minutes of one-thread time. The top bench's time a point on the extracted core was measured at 4.1 ms (ss_cold, 139,206 points) and 4.9 ms (ff_hot, 105,676 points) in `signoff sim` runs that shared the cores with other runs.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| en | input | enable, active high; must stay low until VDD has reached 1.6 V, because it is the only clear of the counter |
| ibias | input | 200 nA sunk into the block from an outside source |
| t5 .. t0 | input | trim code, static; t5 selects the range, t4 .. t0 the fine step; frequency rises with the code |
| ck | output | 32.768 kHz, one low pulse of 200 to 500 ns a period; low while en is low |
| ready | output | rises on the eighth rising ck edge after en rises; cleared while en is low |

## Blocks

Each block is one hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the device and junction areas on every MOS. The core's schematic includes its six blocks and carries no wire-load capacitor, because the drawn core is extracted in its place; the top level keeps estimated wire loads on vc, vref and ck, which run between blocks that are not drawn.

| block | contents |
|---|---|
| rc_bank | res_xhigh_po string with the two-range trim law and NMOS shorting switches at its grounded end, 4 pF of MIM |
| ref_divider | three 2 pF MIM units in series across VDD, grounded while en is low and by each ck low pulse after the first ck rise |
| bias | NMOS diode at ibias, en-gated PMOS diode branches for the OTA and for S1 |
| ota | five-transistor OTA with an lvt PMOS input pair, tail source with a series switch, NMOS output clamp |
| ota_gate | the AND of near and en that enables the OTA |
| schmitt_rc (S1) | current-starved long-channel trigger on vc, held in its vc-low state while en is low |
| schmitt_ota (S2) | six-transistor trigger squaring the OTA output |
| charge_ctrl | NAND latch, reset delay, stacked hvt charge switch, vc hold and ck driver |
| core | wiring of bias, S1, ota_gate, OTA, S2 and charge_ctrl; the drawn leaf cell, laid out by `layout/core.py` |
| ready_counter | SystemVerilog in `rtl/`, synthesised onto sky130_fd_sc_hd and written out as a SPICE netlist of kit cells by `scripts/netlist_to_spice.py` |
| rcosc | top level: rc_bank, ref_divider, core and ready_counter, and the nominal trim code |

## Use

`make` builds the counter netlist, draws the core and simulates the oscillator at the typical corner for a few periods with the extracted core (the `typical` bench, about a minute), printing its frequency, current and start-up time. `make test` runs the Python tests and then `signoff run` on every configuration in `signoff/`: `signoff/core.toml` for the drawn core (DRC, LVS, extraction and the core_delay row) and `signoff/rcosc.toml` for the oscillator. `make flow` places and routes the counter and prints its four flow figures. `make layout` writes `build/layout/core.gds`, `make layout-png` redraws `doc/layout/core.png` from it, and `make crossings` runs the blocks' shortest benches and the window and supply benches at the crossings of the specification's ranges, once and outside CI. `make datasheet` runs the `currents` bench at the three corners and then writes the datasheet's plots and electrical table into `doc/datasheet/` from the last runs of `signoff run` on both configurations and from the model's records; the Python that it runs must have matplotlib, which CI does not install.

The project needs `signoff`, the sign-off command of this design flow, with ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), Magic, Netgen, KLayout's Python module (`$PYTHON_EXE`) and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. What is not met yet is listed in `signoff/pending`, which every run prints.

## Records made on the model

Trim coverage, the raw temperature drift and long jitter records are too long for CI, so they are made on the period model. `make model-records` runs the model, jitter and temperature benches at tt, ss_cold and ff_hot (`signoff sim signoff/rcosc.toml model jitter temperature --corner tt,ss_cold,ff_hot -j 3 --out build/records/runs`, about 10 minutes) and then `python3 -m rcosc.records build/records/runs`, which writes `doc/model_records.rst` and `build/records/records.json`. `make model-records-report` repeats the second step on the runs already there. The raw drift adds the kit's temperature coefficients of res_xhigh_po, which ngspice drops, to the temperature bench's f times tau, and the jitter records draw a million independent periods from a fixed seed with the rms spread from the jitter bench's .noise estimate. signoff sim judges every row at all three corners, the trim rows that the specification gives at tt too, so the target prints its row lines and does not take its status.

```
make model-records
```

## Documents

`doc/design_review.rst` holds the faults found in the plan, the repairs after the first cut and the review of the layout step, each with the runs that cover it. `doc/datasheet.rst` is the datasheet, whose plots and electrical table `make datasheet` generates. `doc/crossings.rst` records the run at the crossings of the specification's ranges. `doc/notes/` holds one note for each design failure met on the way, with its cause and fix.

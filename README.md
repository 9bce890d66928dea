# cavern-tick

cavern-tick is a 32.768 kHz RC relaxation oscillator for the always-on domain of a power-management chip on SKY130 (sky130A). It clocks the sleep timer and wake-up sequencer while the main regulators are off, from 1.6 to 2.0 V and 0 to 70 C, and draws at most 0.8 uA. A 4 pF MIM capacitor is charged to VDD and discharged through a trimmed string of res_xhigh_po and res_high_po until it reaches VDD/3, so the period follows the RC product and a capacitor ratio rather than VDD. The two poly materials drift with temperature in opposite directions, and a four-bit code sets their shares so that the frequency holds over 0 to 70 C. A Schmitt trigger on the RC node powers the comparator only near the end of each discharge.

```
 vdd --[charge switch]--+-- vc --[S1]-- near --+--> ota_gate --> ota_en --> OTA tail switch, output clamp
        ^ charge        |                      +--> latch reset (near low), set enable (near high)
        |               +--[rc_bank: R string, 6-bit trim, 4-bit tc trim, MIM]-- vss
  [NAND latch]<- cross -[S2]<- ota_out -[OTA]<-- vc
        |                                  <-- vref <-- [ref_divider] <-- ck, en
        +--> ck = en and not charge --> [ready_counter] --> ready
```

## Quick start

```
make
make test
```

`make` builds the counter netlist, draws the core and runs the oscillator at the typical corner for a few periods. `make test` runs the Python tests and then `signoff run` on both configurations, as CI does (116.4 minutes and 863.5 CPU-minutes on eight cores for the whole `.ci/run` of commit b77976e on 2026-12-26, within the two hours in which a CI run must end but over the 30 minutes and 200 CPU-minutes that the project must keep; see `signoff/pending`, `doc/notes/ci_time_fast_range.rst` and `doc/notes/ci_time_tolerances.rst`).

## Results

The table gives every row of `signoff run signoff/rcosc.toml` in one `.ci/run` on a clean clone of commit b77976e on 2026-12-26, taken from the run's `values.csv`. The core's configuration ended SIGNOFF PASS. The oscillator's ended SIGNOFF OPEN: every row passed except the two listed in `signoff/pending`, fast_current (3.274 uA at tt against 3 uA) and fast_model_supply (1.809 % at ff_hot against 0.5 %, with no attempt yet), and all seven planted faults were caught.

The cores of the machine that made this run took two to three times the CPU time that the machine of the run of commit 2b72b13 took for the same benches. On it the top, fast_top and ranges benches take up to 67 minutes a run, and they allow 90 (`minutes` in their entries in `benches/`). The clean-clone run of commit ebdefd0 on it took 136 minutes, over the two hours in which a CI run must end. Commit b77976e shortened the benches' runs where their figures allow, with no change to a row, a limit or a circuit (`doc/notes/ci_time_tolerances.rst`), and its run took 116.4 minutes. Between the two runs the frequency and bank-step rows moved by 0.001 percentage points or less and the power-down currents by under 0.01 nA. The held row of the slow range, the largest level of vc or ck after en falls, went from 0.066 to 0.059 mV at tt and from 0.089 to 0.080 mV at ff_hot, now that it is sampled at steps of up to 100 ns. The commit after b77976e starts the fast_top and ranges benches together with the top bench, and ends the fast trim search after its first trial where that lies half again off the target. Neither changes a row's figure, and that commit has not been through a whole `.ci/run`.

In every simulated figure the comparator core is the drawn layout, extracted with capacitance only; the RC bank, the divider and the counter (at transistor level from kit cells) are simulated from their netlists, with estimated wire loads on vc, vref and ck, and the model rows come from the period model on those runs. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, passives high) and ff_hot (ff, 2.0 V, 70 C, passives low). Untrimmed benches use the nominal code 35 in the slow range and the nominal fast code 35 in the fast range, and the nominal tc code 10; the fast trim search found code 34 best at tt in this run. Rows whose names begin with fast, and range_edges and range_ready, are the fast range's own. The fast_jitter figure at ff_hot, 0.0002 %, is far below the other corners' and was not looked into.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| frequency | -0.5 to 0.5 % at tt | -0.0086 % |  |  | trim |
| supply | at most 2 % | 0.0736 % | 0.0502 % | 0.2572 % | supply |
| temperature | at most 1 % | 0.084 % | 0.0481 % | 0.1401 % | temperature |
| powerdown | at most 50 nA | 3.699 nA | 3.229 nA | 5.453 nA | powerdown |
| mismatch | at most 0.006667 at tt | 0.0045 (sigma/mean of 30 samples) | | | mismatch |
| jitter | at most 25 ns | 5.001 ns | 6.770 ns | 3.773 ns | jitter |
| held | at most 10 mV | 0.059 mV | 0.1233 mV | 0.0797 mV | powerdown |
| model_supply | at most 0.3 % | 0.1009 % | 0.1006 % | 0.0654 % | model |
| trim_up | at least 20 % at tt | 20.98 % |  |  | model |
| trim_down | at least 20 % at tt | 20.66 % |  |  | model |
| trim_step | at most 0.8 % | 0.7414 % | 0.7543 % | 0.7491 % | model |
| logic_bench | at most 0 at tt | 0 |  |  | logic |
| logic_reset | at most 0 at tt | 0 |  |  | logic |
| flow_drc | at most 0 at tt | 0 |  |  | flow |
| flow_antenna | at most 0 at tt | 0 |  |  | flow |
| flow_setup | at least 0 ns at tt | 7.607 ns |  |  | flow |
| flow_hold | at least 0 ns at tt | 0.283 ns |  |  | flow |
| core_gated_current | at most 150 nA | 46.82 nA | 44.38 nA | 118.0 nA | ota_gated |
| analog_disabled_current | at most 20 nA | 0.3614 nA | 0.3252 nA | 0.4908 nA | ota_gated |
| ota_settling | at most 1.2 us | 0.0898 us | 0.1981 us | 0.0533 us | ota_settle |
| ota_no_false_cross | at most 0 | 0 | 0 | 0 | ota_settle |
| bank_step | at most 0.8 % | 0.7401 % | 0.7568 % | 0.7432 % | bank_codes |
| vc_leakage | at most 0.3 nA | -0.0015 nA | -0.0012 nA | -0.0037 nA | vc_leak |
| comparator_window | at least 2.3 us | 6.505 us | 6.289 us | 4.897 us | window |
| tc_drift_combined | at most 0.5 % | 0.2243 % | 0.2116 % | 0.2217 % | model |
| tc_drift_other_set | at most 0.5 % | 0.1898 % | 0.2025 % | 0.1969 % | model |
| tc_lsb | at most 60 ppm/K | 54.41 ppm/K | 58.46 ppm/K | 50.57 ppm/K | model |
| tc_code_spread | at most 100 ppm/K | 16.91 ppm/K | 18.26 ppm/K | 16.13 ppm/K | model |
| tc_margin_combined | at least 2 | 5 | 4 | 7 | model |
| tc_margin_other_set | at least 2 | 7 | 7 | 7 | model |
| sag_supply | at most 0.2 % | 0.0521 % | 0.0937 % | 0.0208 % | model |
| sag_temperature | at most 0.2 % | 0.0212 % | 0.0092 % | 0.027 % | model |
| fast_frequency | -0.5 to 0.5 % at tt | 0.1293 % |  |  | fast_trim |
| fast_supply | at most 2 % | 0.2679 % | 1.219 % | 0.3694 % | fast_supply |
| fast_temperature | at most 1 % | 0.6943 % | 0.3368 % | 0.641 % | fast_temperature |
| fast_current | at most 3 uA at tt | 3.274 uA |  |  | fast_top |
| fast_startup | at most 10 us | 1.925 us | 2.302 us | 2.344 us | fast_top |
| fast_vref | at most 0.1 % | 0.0116 % | 0.0057 % | 0.0678 % | fast_top |
| fast_edges | at most 0 | 0 | 0 | 0 | fast_top |
| fast_ready | 8 | 8 | 8 | 8 | fast_top |
| fast_charge_pulse | 20 to 100 ns | 26.62 ns | 34.99 ns | 22.16 ns | fast_top |
| fast_powerdown | at most 50 nA | 3.618 nA | 3.114 nA | 5.420 nA | fast_powerdown |
| fast_held | at most 10 mV | 4.7e-05 mV | 4.5e-05 mV | 7.4e-05 mV | fast_powerdown |
| range_edges | at most 0 | 0 | 0 | 0 | ranges |
| range_ready | 8 | 8 | 8 | 8 | ranges |
| fast_trim_up | at least 20 % at tt | 22.33 % |  |  | fast_model |
| fast_trim_down | at least 20 % at tt | 20.23 % |  |  | fast_model |
| fast_trim_step | at most 0.8 % | 0.7367 % | 0.701 % | 0.7645 % | fast_model |
| fast_model_supply | at most 0.5 % | 0.0221 % | 0.0242 % | 1.809 % | fast_model |
| fast_jitter | at most 1 % | 0.0555 % | 0.0741 % | 0.0002 % | fast_jitter |
| ota_offset_sigma | at most 3.4 mV at tt | 2.280 mV (sigma of 30 samples) | | | ota_offset |
| bank_step_mismatch | at most 0.8 % at tt | 0.7582 % (largest of 30 samples) | | | bank_codes |
| fastest_code | 39.3 to 39.9 kHz at tt | 39.61 kHz |  |  | window |
| bank_switch_closed | at most 1 % at ss_cold |  | 0.5925 % |  | bank_switches |
| bank_switch_leakage | at most 0.1 % at ff_hot |  |  | 0.0097 % | bank_switches |
| tc_resistance_change | at most 0.3 % at tt | 0.0284 % |  |  | model |
| current | at most 0.8 uA at tt | 0.5406 uA |  |  | top |
| startup | at most 300 us | 30.54 us | 0.5351 us | 24.53 us | top |
| edges | at most 0 | 0 | 0 | 0 | top |
| ready | 8 | 8 | 8 | 8 | top |
| ready_cleared | at most 0 | 0 | 0 | 0 | top |
| restart_edges | at most 0 | 0 | 0 | 0 | top |
| restart_ready | 8 | 8 | 8 | 8 | top |
| charge_pulse | 200 to 500 ns | 304.3 ns | 434.5 ns | 236.3 ns | top |
| ready_held | at most 0 | 0 | 0 | 0 | top |

The model rows come from the `model` bench, which fits the period model to block runs at each corner and supply and runs the whole oscillator at 1.6, 1.7, 1.8, 1.9 and 2.0 V, and the fast range's from the `fast_model` bench, which does the same in the fast range at 1.6 and 2.0 V. The trim reach rows and the current rows are judged at tt, as specified, and the other corners are given for information. The trim range does not reach the nominal frequency at ss_cold and ff_hot, where the kit's passive corners move RC by more than the trim span, and the frequency rows are judged at tt, as specified. The trim benches were not run at ss_cold and ff_hot.

Under the kit's combined models, which signoff's header loads, the res_xhigh_po body has no temperature coefficient in ngspice, so the temperature row (f times tau) measures the drift of the rest of the oscillator and the simulated coefficient of res_high_po. The frequency drift at the best tc code is rebuilt on the model: the bench runs the bank alone at 0, 27 and 70 C at every tc code, adds the dropped coefficient to its res_xhigh_po bodies, and takes the model's period with core runs at each temperature. The kit's other ngspice model set keeps the coefficient (tc1 = -1.47e-3) but gives res_xhigh_po 29 % less resistance, so it is judged on its own netlist: in one ngspice run a corner, with that set's own `.lib` line at the corner's process and supply, the model bench runs `rc_bank_other` at 0, 27 and 70 C at every tc code, and the model takes that resistance over temperature in place of the combined bank's. Each set's best tc code lies at least two codes from either end at every corner. The mistake that this replaced, the other set's coefficient put on the combined set's share, is recorded in `doc/notes/tc_range_other_set_share.rst`. Before the tc trim the frequency moved by -6.4 % at 0 C and +11.1 % at 70 C at tt. The bank's resistance row over the tc codes is judged at tt, because the two materials follow different corners; ss_cold and ff_hot are given for information, and the tc code is set before the frequency code. The crossings of the specification's ranges are recorded in `doc/crossings.rst`, run again with the tc trim but not since the base pair and the refit of the bank, which move its frequency by under 0.1 %, and the datasheet, `doc/datasheet.rst`, gives every figure with its minimum and maximum over the corners.

### The drawn core

![Layout of the comparator core](doc/layout/core.png)

`layout/core.py` draws the core's 258 devices, the fast range's trigger, comparator, bias branch and range select among them, from the kit's layers with klayout.db, in rows of equal units: the OTA input pair in common centroid inside a guard ring, dummies on their own diffusion tied to their rail, the long resistors folded. Its area is 19,321 um2 (DRC-clean in KLayout and Magic and LVS matched), from the same CI run. `layout/png.py` writes the picture above (`make layout-png`); the GDS is built in `build/` and never committed.

### The counter's flow

`flow/run.sh` (`make flow`, and the `flow` bench) runs the stock OpenROAD-flow-scripts under `$FLOW_HOME` on ready_counter for sky130hd, from synthesis of `rtl/ready_counter.sv` to the routed and filled design, on two cores and with all its work in `build/flow/`. The flow repairs timing at a slow corner (ss, 1.60 V, -40 C) and a fast one (ff, 1.95 V, -40 C) of the kit's Liberty with a hold margin of 0.1 ns, and once more after the clock tree is built, against the propagated clock. `flow/counter.sdc` gives ck its period of 30.52 us with the shortest low pulse of 200 ns, 25 ns of setup uncertainty for jitter, a buf_1 driver on ck and en, 25 fF on ready and a 5 % derate, early and late, on cells and nets. en's release is timed against the next ck rise 200 ns later, because en rises only while ck is low and the first charge after it lasts at least one charge pulse. Half the period is left to the logic that takes ready. The refresh flag's flop takes the ck fall, so its recovery check is moved one period on, to the first ck fall after the first rise, and `slot` must settle within the low pulse, before the ck rise that opens the divider's window. `fast` is set while en is low and is not timed.

After the flow the script times the routed design in OpenSTA, one session a corner and range, on the final database with the parasitics that OpenRCX extracted in the flow's last step. DRC violations are counted in the detailed router's report and antenna violations by check_antennas on the final database. Before the fast range, the routed counter held four flip-flops, six logic gates, three clock buffers and four buffers from repair (264 um2), with a worst setup slack of 173.17 ns and a worst hold slack of 0.291 ns in the CI run of commit a3a6cec.

The counter with the fast range's refresh count holds seven flip-flops (470 um2, 31 % of the core). `flow/run.sh` times it in four OpenSTA sessions, at each Liberty corner in each range: the slow range's clock as above, and the fast range's 977 ns with the shortest low pulse of 20 ns and 10 ns of setup uncertainty (1 % of the period, the fast range's jitter limit), chosen by `COUNTER_RANGE` in `flow/counter.sdc`. The flow bench prints the worst slack over the four. `make flow` on commit 35c2d71 gave 0 DRC and 0 antenna violations, a worst setup slack of 7.607 ns (recovery of en at the refresh flag's flop, fast range, slow Liberty) and a worst hold slack of 0.283 ns (folder `build/flow`); the CI run's figures are in the results table. `doc/notes/refresh_flag_recovery.rst` records the recovery check that failed in the first run.

### The divider and counter in the fast range

In the fast range the divider is refreshed once every 32 periods. The counter raises `slot` at the ck fall that follows the first ck rise after en rises, and every 32nd rise after that one, and lowers it at the next ck fall; while `fast` is low `slot` is held high. The first refresh thus replaces the stack that en connects within the start-up, which at tt sits 0.2 % above the refreshed `vref`. The divider then grounds its plates from the ck rise until `near` rises, the early part of the discharge, so that `vref` is settled again before the comparator window opens. `slot` moves only at a ck fall, where `near` is still high, so its edges cannot start a partial refresh. In the slow range both blocks behave as before, and the divider's `near` pin, driven by the core, does not matter there.

The `divider_fast_refresh` bench runs the divider alone with ideal `ck`, `near` and `slot` and a load of 48 um2 of lvt PMOS gate (the OTA input pair) and 10 fF on `vref`. At tt the period is 977 ns, the ck low pulse 40 ns and the window 600 ns. All three are scaled by 0.75 at ff_hot and by 1.28 at ss_cold. The settled value is `vref` after a 2 us grounding with en low. Each refresh is judged at the crossing that ends its period, and the spread is the largest deviation of `vref` from its mean over the 64 crossings, which include two refreshes. Both are limited to 0.1 %. The figures below come from `signoff sim signoff/rcosc.toml divider_fast_refresh` (runs in `build/logic/divider_fast_CORNER`, schematic of the divider).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settled vref | 0.52995 V | 0.47787 V | 0.57937 V |
| error at the end of the first refresh | -0.00040 % | -0.00075 % | -0.00019 % |
| error at the end of the second refresh | -0.00036 % | -0.00109 % | -0.00019 % |
| largest deviation from the mean over 64 periods | 0.0014 % | 0.0015 % | 0.0029 % |
| refresh pulses | 2 | 2 | 2 |

A copy of the tt run with a 15 ns window gave refresh errors of -0.59 % and -0.93 %, so the bench does detect a refresh that is too short. In the oscillator the window is shorter than the bench's, about 350 to 520 ns, because the fast trigger enables the comparator earlier than first planned; the fast_vref row of the CI run above judges `vref` there.

## Verification

`signoff/rcosc.toml` includes the locked limits in `signoff/rcosc.limits.toml` and the shared bench list `benches/rcosc_benches.toml`, which lists the RC bank, the divider and the drawn core as cells (the core with its layout, so every bench simulates its extraction), the benches in `benches/`, and the blocks' own rows from the design targets and the design review. `signoff/core.toml` includes `signoff/core.limits.toml` and signs off the drawn core alone: DRC, LVS, capacitance extraction and the core_delay row of the `core` bench, and a planted layout fault. The top-level decks share `benches/harness.spice`, which drives `ibias` with 200 nA through 100 MOhm and 1 pF, drives `en`, the trim pins and the tc pins through 1 kOhm with 2 ns edges, and loads `ck` and `ready` with a kit inverter and 20 fF each. Its operating point goes straight to source stepping, because Newton's method from a zero guess can settle the RC bank on a false solution of its res_xhigh_po bodies at kilovolts (`doc/notes/rc_bank_false_operating_point.rst`); benches of the bank alone start without an operating point and ramp vc to the supply. The bank's switch bench, `benches/bank_switches.sp`, is typed out by `scripts/bank_switches.py` (`make bank-switches`) from the switches of the bank's netlist: it measures each switch's segment and leakage in the first run that holds it open, then closes the switches of one gate at a time. `rcosc/periods.py` turns the top-level waveforms into periods, start-up time and bad edges, and `tests/` checks it on signals with known answers.

Seven planted faults, each a patch in `tests/faults/` that signoff applies to a copy, were all caught in the CI run above (the layout fault in the core's configuration, the others in the oscillator's):

| fault | slip | caught by |
|---|---|---|
| layout_pair_gate | one unit of the OTA input pair drawn with its gate on vref | LVS of the core (the layout's vref net holds one gate more than the schematic's) |
| charge_switch_single | the stacked hvt charge switch as one ordinary minimum-length pfet | vc_leakage at ff_hot (17.86039 nA (at most 0.3) at ff_hot; 3 values from -0.00078154 to 17.86, 1 outside) |
| bank_range_length | the first high_po part of the RC bank's range segment 76.074 um long in place of 476.074 um | the model's trim_down at tt (16.2425 % (at least 20) at tt) |
| tc_pair_length | the high_po half of the largest tc pair at half its length, 355.446 um in place of 710.891 um, which the nominal tc code keeps in the string | fastest_code at tt on the window bench (42.71785 kHz (at least 39.3, at most 39.9) at tt) |
| ready_one_edge_early | ready decoded from the incremented count, so that it rises on the seventh ck edge | the counter's Icarus bench (496 (at most 0) at tt) |
| refresh_count_slip | the refresh flag decoded from count 0 in place of count 1, so that the first fast refresh is missed and each later one comes a period early | the counter's Icarus bench (636 (at most 0) at tt) |
| fast_comparator_inputs | the fast comparator's inputs swapped, so that it trips as soon as the fast trigger enables it | fast_frequency at tt on the fast range's trim search (78.60278 % (at least -0.5, at most 0.5) at tt) |

| bench | what it runs | CPU time a run | CPU time, all its runs |
|---|---|---|---|
| bank_codes | RC bank alone at all 64 codes (3 corners and 30 mismatch samples) | 57 to 106 s | 2350 s |
| bank_switches | both variants of the RC bank alone, each switch closed and open | 52 to 59 s | 110 s |
| fast_jitter | fast range: .noise of the fast comparator and the fast RC node | 160 to 344 s | 722 s |
| fast_model | fast range: block runs, the period model and the oscillator at 1.6 and 2.0 V | 650 to 769 s | 2141 s |
| fast_powerdown | fast range: eight periods, then en low | 251 to 318 s | 834 s |
| fast_supply | fast range: nominal fast code at 1.6, 1.8 and 2.0 V, one settled period each | 312 to 321 s | 946 s |
| fast_temperature | fast range: oscillator and fast string alone at 0, 27 and 70 C | 544 to 758 s | 1933 s |
| fast_top | fast range: one enable, start-up and at least 64 periods | 1796 to 1908 s | 5566 s |
| fast_trim | fast range: successive approximation at tt, the fourth period a code | 770 s | 770 s |
| jitter | .noise of the comparator, S2 and the RC node at the crossing | 58 to 71 s | 195 s |
| mismatch | untrimmed, one settled period, one sample a run, 30 runs | 111 to 142 s | 3734 s |
| model | block runs, the period model, the oscillator at five supplies, the tc runs on both model sets | 2364 to 2419 s | 7182 s |
| ota_gated | design review run of the comparator on the extracted core | 54 to 62 s | 170 s |
| ota_offset | OTA offset on the extracted core, 30 mismatch samples | 23 to 48 s | 978 s |
| ota_settle | design review run of the comparator on the extracted core | 54 to 56 s | 166 s |
| powerdown | one period, then en low | 111 to 146 s | 373 s |
| ranges | enables in the fast, slow and fast range at code 63 | 1598 to 1930 s | 5364 s |
| supply | nominal code at 1.6 to 2.0 V, one settled period each | 441 to 493 s | 1409 s |
| temperature | oscillator and RC bank alone at 0, 27 and 70 C, one settled period each | 434 to 476 s | 1385 s |
| top | VDD ramp with en low; three enables, a 2 us and then a 50 ns disable, each in a discharge | 3139 to 3497 s | 10010 s |
| trim | successive approximation at tt, one settled period a code | 731 s | 731 s |
| vc_leak | design review run of the comparator on the extracted core | 32 to 34 s | 100 s |
| window | code 63, comparator window and the frequency over one period | 188 to 219 s | 615 s |

CPU time (user and system) is that of each run's ngspice processes in the `.ci/run` of commit b77976e on a clean clone with an empty HOME on eight cores, sampled from `/proc` every two seconds by `scripts/cpu_sample.py`. The spec group's ngspice runs held 796.4 CPU-minutes in all, against 868.7 in the run of commit ebdefd0 on the same machine. On the machine of the run of commit 2b72b13, whose cores took a half to a third of the CPU time for the same runs, the group held 419.8 CPU-minutes with the top bench stopped at its time-out, and over the whole `.ci/run` of commit cbce9d8, before the fast range, the same benches took 101.3 CPU-minutes and `make test` 879 s. The runs are longer now mainly because each Newton iteration of a top-level run costs about 2.3 times what it did (`doc/notes/ci_time_fast_range.rst`), because the counter's flip-flops hold the top-level decks to steps of 10 ns and the top bench to `reltol=1e-5` (`doc/notes/ci_time_tolerances.rst`), and because the fast range adds its own benches at three corners. In the run of b77976e the whole `.ci/run` took 116.4 minutes of wall time and 863.5 CPU-minutes (51,636 s user and 172 s system, from `/usr/bin/time`), nearly all of it in `make test` (6,981 s). That is within the two hours in which a CI run must end, but over the 30 minutes and 200 CPU-minutes that the project must keep, and it is listed in `signoff/pending`.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.6 to 2.0 V |
| en | input | enable, active high; must stay low until VDD has reached 1.6 V, because it is the only clear of the counter |
| ibias | input | 200 nA sunk into the block from an outside source |
| t5 .. t0 | input | trim code, static; t5 selects the coarse half of the trim law, t4 .. t0 the fine step; frequency rises with the code |
| tc3 .. tc0 | input | temperature-coefficient code, static, set before the trim code; the bank's coefficient rises with the code |
| fast | input | selects the 1.024 MHz range with the same trim and tc codes; changed only while en is low |
| ck | output | 32.768 kHz with one low pulse of 200 to 500 ns a period, or 1.024 MHz with one of 20 to 100 ns with fast high; low while en is low |
| ready | output | rises on the eighth rising ck edge after en rises; cleared while en is low |

## Blocks

Each block is one SPICE subcircuit in `spice/`, with the reason for each size beside the device and junction areas on every MOS. Every block is hand-written except the RC bank's two netlists, `spice/rc_bank.spice` and `spice/rc_bank_other.spice`, which `scripts/rc_bank.py` (`make rc-bank`) types out from the trim law, the kit's sheet formulas and the scale factors fitted to the bank's simulated discharge times. The two are the base variants of the bank. They differ only in a base pair of equal halves, 16.2 % of the string each, of which `rc_bank` keeps the res_high_po half and `rc_bank_other` the res_xhigh_po half, the other half strapped by metal and kept on its net as a shorted device. `rc_bank` centres the TC range on the kit's combined models, which every bench under signoff's header runs, and `rc_bank_other` on the kit's other ngspice model set, whose res_xhigh_po has a coefficient 1e-3 per kelvin smaller and 29 % less resistance. Silicon takes one of them, chosen once by the slope of the first parts (see the datasheet).

The scale factors are fitted by `scripts/fit_rc_bank.py` (`make rc-bank-fit`). The `bank_fit` bench, which no row reads, prints the discharge time of the bank alone from VDD to VDD/3 at every code at tt. The script adds the 0.7 us that `bank_codes` allows for the core's delay and charge pulse, and fits the base, the range segment, the five bit groups and the five step segments to these periods by least squares. The periods are taken in units of the fitted period at code 63, which stands for the law's string of 5.06 MOhm, so the base is the reference of the scale and keeps its factor. Each other group's factor is scaled to its value in the law, and the target then types out both netlists again. The committed factors come from two passes of the target, the second of which moved no factor by more than 0.05 %. The core's schematic includes its six blocks and carries no wire-load capacitor, because the drawn core is extracted in its place; the top level keeps estimated wire loads on vc, vref and ck, which run between blocks that are not drawn.

| block | contents |
|---|---|
| rc_bank | string of res_xhigh_po and res_high_po with the two-range trim law, four tc pairs of one half of each material at its grounded end, lvt NMOS shorting switches sized to their segments, 4 pF of MIM; the tc complements come in on tcb3 .. tcb0 |
| rc_bank_other | the same bank with the other half of the base pair strapped, centred on the kit's other ngspice model set; ports as rc_bank |
| ref_divider | three 2 pF MIM units in series across VDD, grounded while en is low; in the slow range by each ck low pulse after the first ck rise, in the fast range only in the period flagged by `slot`, from the ck rise until `near` rises |
| bias | NMOS diode at ibias, PMOS diode branches for the OTA and for S1 (on in the slow range) and a 200 nA branch for the fast units (on in the fast range), and a start-up boost of about 300 nA on each branch for about 1.5 us after en rises |
| ota | five-transistor OTA with an lvt PMOS input pair, tail source with a series switch, NMOS output clamp |
| ota_gate | the AND of near and the range's enable that enables the OTA or the fast comparator |
| schmitt_rc (S1) | current-starved long-channel trigger on vc, held in its vc-low state while en is low |
| schmitt_ota (S2) | six-transistor trigger squaring the OTA output |
| charge_ctrl | NAND latch, reset delay (bypassed past its resistor and held low in the fast range), stacked hvt charge switch, vc hold and ck driver |
| range_select | the range's enables (en_slow, en_fast), near as the AND of both triggers' outputs, cross as the OR of both comparators' outputs, and the switch that takes the slow OTA's and S1's inputs off vc and grounds them in the fast range |
| schmitt_fast | the fast range's S1, a small current-starved trigger on vc with about 10 fF of gate, fed from the fast branch, with an lvt diode under its nfet stack that sets the falling threshold near half of VDD |
| comparator_fast | the fast range's comparator, a 0.8 uA lvt PMOS pair of 1 um2 a side with an lvt second gain stage on 400 nA and an output inverter |
| core | wiring of bias, S1, ota_gate, OTA, S2, charge_ctrl and the fast range's blocks; brings out near for the divider; the drawn leaf cell, laid out by `layout/core.py` |
| ready_counter | `ready` on the eighth ck rise and, in the fast range, `slot` for the period after the first ck rise and every 32nd rise after it; SystemVerilog in `rtl/`, synthesised onto sky130_fd_sc_hd and written out as a SPICE netlist of kit cells by `scripts/netlist_to_spice.py` |
| rcosc | top level: rc_bank, ref_divider, core, ready_counter, four kit inverters for the tc complements, and the nominal trim and tc codes |

### The core's fast range

With `fast` high the core times a 0.5 pF capacitor instead of the 4 pF one. The slow OTA's and S1's inputs (about 0.5 pF of gate) are switched off vc and grounded, and a trigger and a comparator of the fast range's own watch vc with about 20 fF of gate. They are fed by a 200 nA branch that is off in the slow range, and the reset delay is bypassed past its resistor and its pull-up is cut, so the delay node is no longer charged every period. `near` is the AND of both triggers' outputs, and the idle trigger holds its output high, so `near` behaves as S1's output in both ranges. For the first 1.5 us after `en` rises every bias branch gets an extra sink of about 300 nA.

The `core_fast` bench runs the core alone in the fast range on an ideal 1.6 MOhm resistor and 0.5 pF with 20 fF of wire, `vref` held at VDD/3 on 3 pF, and repeats the run at 1.6, 1.8 and 2.0 V. It has no row yet. The table gives its figures from two runs: the schematic, run directly in ngspice with signoff's model header at commit 8875b37, and the extracted core of commit 187d67b under `signoff sim` (runs in `build/core4/fast_CORNER`).

| figure | target | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| period | | 1013.7 ns | 1008.0 ns | 1026.8 ns | schematic |
| t_d + t_c | under 100 ns | 68.9 ns | 71.6 ns | 79.6 ns | schematic |
| ck low pulse | 20 to 100 ns | 27.7 ns | 28.8 ns | 38.8 ns | schematic |
| core current at the corner's supply | at most 3 uA at tt | 2.14 uA | 1.79 uA | 2.73 uA | schematic |
| start-up to within 1 % of the final period | at most 10 us | 0.03 us | 0.04 us | 1.09 us | schematic |
| period change over 1.6 to 2.0 V | within 2 % | 0.43 % | 0.47 % | 0.51 % | schematic |
| period | | 1118.2 ns | 1136.6 ns | 1111.1 ns | extracted core |
| t_d + t_c | under 100 ns | 94.3 ns | 112.1 ns | 85.5 ns | extracted core |
| ck low pulse | 20 to 100 ns | 26.6 ns | 38.4 ns | 22.1 ns | extracted core |
| core current at the corner's supply | at most 3 uA at tt | 2.61 uA | 2.22 uA | 3.34 uA | extracted core |
| start-up to within 1 % of the final period | at most 10 us | 2.22 us | 2.28 us | 2.19 us | extracted core |
| period change over 1.6 to 2.0 V | within 2 % | 0.97 % | 1.26 % | 0.57 % | extracted core |

The ideal resistor and capacitor do not move with the corner, so the period differs between corners only through the core. On the extracted core t_d + t_c is still over 100 ns at ss_cold, most of it the fast comparator's own delay from the crossing to its second stage. The core's current at tt is 0.2 uA above the 2.4 uA aimed for. The charge of vc takes about 0.65 uA of it, and the comparator's tail, which is switched on 300 to 600 ns ahead of the crossing (see the note "Fast comparator enabled after the crossing at ff_hot"), about 0.46 uA (see the note "Fast core current at tt"). The whole oscillator draws 3.30 uA at tt in the fast_top bench (run `build/core4/fast_top_tt`, extracted core), above the 3 uA of its row, because the bank's shorter period and larger capacitance raise the core's own share to 3.06 uA. The slow range's frequency at code 63 fell below its row with the fast range's load on vc (see the note "Slow range at code 63 below 39.3 kHz after the fast range was added"). Temperature was not swept in this bench.

### The RC bank on the joined oscillator

The fast string is fitted with a term for the capacitance above its fine bits (about 156 fF against C_f), and its range segment takes that term at the boundary of t5. Its law counts 100 ns of core delay and charge pulse and has a fine step of its own, 0.67 %. Its fast code sweep and fit place 110 fF on vc for the joined core and wiring, and the string is scaled to 0.988 Mohm at code 63 so that the joined oscillator is centred on the fast model. The slow string is scaled to 4.926 Mohm at code 63 to make up for the joined core's load on vc. The bank benches ramp the trim pins with the supply and void any code whose idle string leaves vss. The table gives the figures of `signoff sim` runs on this netlist (run folders in `build/bank3/` for the slow rows, `build/bank4/` for the fast code sweep and `build/bank5/` for the other fast rows), on the schematic of the bank alone except the window, fast_trim and fast_model benches, which run the joined oscillator with the extracted core (the fast model on bank and divider runs of their schematics).

| figure | limit | tt | ss_cold | ff_hot | run folder |
|---|---|---|---|---|---|
| largest step of the slow code sweep (bank_codes) | at most 0.8 % | 0.740 % | 0.758 % | 0.742 % | `codes1_CORNER` |
| slow range's frequency at code 63 (window) | 39.3 to 39.9 kHz at tt | 39.60 kHz | | | `window1` |
| comparator window at code 63 (window) | at least 2.3 us | 6.50 us | | | `window1` |
| largest step of the fast code sweep (bank_fast_codes) | under 0.78 % | 0.733 % | 0.771 % | 0.719 % | `codes2_CORNER` |
| smallest step of the fast code sweep | | 0.606 % | 0.644 % | 0.570 % | `codes2_CORNER` |
| fast reach above and below 1.024 MHz, bank estimate with the joined load | at least 20.3 % at tt | 21.16 % and 21.31 % | 2.42 % and 33.98 % | 44.65 % and 5.02 % | `codes2_CORNER` |
| best slow code and its error (trim) | within 0.5 % at tt | code 35, -0.011 % (32.764 kHz) | | | `trim` |
| f times tau over 0 to 70 C at the nominal code (temperature) | within 1 % | 0.084 % | | | `temperature` |
| best fast code and its error on the joined oscillator (fast_trim) | within 0.5 % at tt | code 35, -0.086 % (1023.1 kHz) | | | `trim0` |
| fast fit, largest residual (bank_fast_fit) | 0.325 ns | 0.16 ns | | | `fit0` |
| fast reach above and below 1.024 MHz (fast_model) | at least 20 % at tt | 21.44 % and 20.69 % | 0.33 % and 33.06 % | 52.95 % and 1.30 % | `model1_CORNER` |
| largest fast trim step (fast_model) | at most 0.8 % | 0.734 % (codes 58 to 59) | 0.698 % (codes 59 to 60) | 0.773 % (codes 61 to 62) | `model1_CORNER` |
| fast model against transistors, 1.6 and 2.0 V (fast_model) | at most 0.5 % | 0.019 % | 0.015 % | 0.028 % | `model1_CORNER` |

The nominal codes in `spice/rcosc.spice` are the best codes of the trim and fast_trim benches, 35 and 35. The fast_trim bench runs the joined oscillator with the extracted core. The fast model puts code 35 at 1024.8 kHz at tt (`model1_tt`), which was run with the former nominal fast code 33. Only the fast string's lines of the bank's netlist changed with the fast law, so the slow rows above were not run again. The fast code sweep rows come from the string with 0.74 % fine steps, before the fine step was narrowed, and the bank_fast_codes, bank_switches, bank_codes and window benches were not run on the present netlist. The notes Idle fast string on a false solution in the slow code sweep, Fast string's fit bowed by the capacitance above its fine bits, Fast string centred on the bank alone and Fast model's largest step at code 63 above the bank estimate record the failures behind these changes.

## Use

`make` builds the counter netlist, draws the core and simulates the oscillator at the typical corner for a few periods with the extracted core (the `typical` bench, about a minute), printing its frequency, current and start-up time. `make test` runs the Python tests and then `signoff run` on every configuration in `signoff/`: `signoff/core.toml` for the drawn core (DRC, LVS, extraction and the core_delay row) and `signoff/rcosc.toml` for the oscillator. The two run side by side; the oscillator's output is printed as it comes and the core's after it. `make flow` places and routes the counter and prints its four flow figures. `make layout` writes `build/layout/core.gds`, `make layout-png` redraws `doc/layout/core.png` from it, and `make crossings` runs the blocks' shortest benches and the window and supply benches at the crossings of the specification's ranges, once and outside CI. `make datasheet` runs the `currents` bench at the three corners and then writes the datasheet's plots and electrical table into `doc/datasheet/` from the last runs of `signoff run` on both configurations and from the model's records; the Python that it runs must have matplotlib, which CI does not install.

The project needs `signoff`, the sign-off command of this design flow, with ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), Magic, Netgen, KLayout's Python module (`$PYTHON_EXE`) and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. What is not met yet is listed in `signoff/pending`, which `make test` prints before the sign-off runs.

## Records made on the model

Trim coverage, the temperature drift and long jitter records are too long for CI, so they are made on the period model. `make model-records` runs the model, jitter and temperature benches at tt, ss_cold and ff_hot (`signoff sim signoff/rcosc.toml model jitter temperature --corner tt,ss_cold,ff_hot -j 3 --out build/records/runs`, about 10 minutes) and then `python3 -m rcosc.records build/records/runs`, which writes `doc/model_records.rst` and `build/records/records.json`. `make model-records-report` repeats the second step on the runs already there. The drift is read from the model bench's `model.json`, in which the model's frequency at every TC code is rebuilt at 0, 27 and 70 C for each of the kit's two ngspice model sets: for the combined models with the body coefficient of res_xhigh_po that ngspice drops added back, and for the other set from its own variant of the bank run on that set's own netlist. The records in `doc/model_records.rst` were made at commit 3eaa100. The records give each set's drift at its best TC code and at the nominal one. The jitter records draw a million independent periods from a fixed seed with the rms spread from the jitter bench's .noise estimate. signoff sim judges every row at all three corners, the trim rows that the specification gives at tt too, so the target prints its row lines and does not take its status.

```
make model-records
```

The records of the TC trim are made on the RC bank alone and on the whole oscillator of the other model set, also outside CI. `make tc-records`, which `make model-records` runs at its end, extracts the core and runs `python3 -m rcosc.tc_records build/records/tc --model-runs build/records/runs --workers 3`, with at most three ngspice runs at once. It reads the model bench's `model.json` at tt, ss_cold and ff_hot and fails if one is missing. It runs the other set's bank variant beside its rebuild under the combined models, the trim procedure on both model sets (each on its own variant) at three corners on 30 mismatch samples each, the whole oscillator with the extracted core on the other set at 0, 27 and 70 C at that set's best TC code and at the nominal one, and the bank_codes bench on 200 mismatch samples at tt, 74 minutes in all in the run that the document names. It writes the document Records of the TC trim (`doc/tc_records.rst`) and `build/records/tc/tc_records.json`. A run that fails is written into the records, and the target then fails. In its run at commit 47a7e10 every part chose its best TC code, with a worst residual drift of -0.225 %, -0.226 % and -0.221 % at tt, ss_cold and ff_hot on the combined set and -0.199 %, -0.196 % and -0.202 % on the other set (schematic of the bank alone). The oscillator on the other set (extracted core, tt) drifted by -0.180 % at 0 C and -0.269 % at 70 C at TC code 7, against -0.206 % and -0.148 % in the model. The largest trim step over 200 samples was 0.767 %, none above 0.8 %. The model bench runs up to four ngspice runs at once for each corner, so the `-j 3` of `make model-records` runs up to twelve at once.

## Documents

`doc/design_review.rst` holds the faults found in the plan, the repairs after the first cut, the review of the layout step, the review of the temperature-coefficient trim and the review of the tc range against both model sets, each with the runs that cover it. `doc/model_records.rst` and `doc/tc_records.rst` are the generated records made outside CI. `doc/datasheet.rst` is the datasheet, whose plots and electrical table `make datasheet` generates. `doc/crossings.rst` records the run at the crossings of the specification's ranges. `doc/notes/` holds one note for each design failure met on the way, with its cause and fix.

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

Figures come from the schematic with estimated wire loads (the core is not drawn yet). Each names the bench that made it, run with `signoff sim signoff/rcosc.toml BENCH --corner CORNER`.

The table gives the figures of one `signoff run signoff/rcosc.toml` of 2026-12-24 on the committed design (its last line read SIGNOFF OPEN, with the open items of `signoff/pending`). Per-corner values come from the same run's logs. Every figure is from the schematic, with estimated wire loads and the counter at transistor level. Nothing is extracted yet, because the core is not drawn. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, passives high) and ff_hot (ff, 2.0 V, 70 C, passives low). Untrimmed benches use the nominal code 34.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| frequency error at the best code | within 0.5 % at tt | -0.10 % (code 34, 32.737 kHz) | | | trim |
| supply, frequency over 1.6 to 2.0 V | within 2 % | 0.047 % | 0.068 % | 0.025 % | supply |
| temperature, f times tau over 0 to 70 C | within 1 % | 0.18 % | 0.15 % | 0.21 % | temperature |
| VDD current | at most 0.8 uA at tt | 0.478 uA | 0.345 uA | 0.734 uA | top |
| start-up to within 1 % of the final period | at most 300 us | 0.35 us | 0.56 us | 0.26 us | top |
| power-down current | at most 50 nA | 0.33 nA | 0.26 nA | 1.06 nA | powerdown |
| ck and vc while disabled | at most 10 mV | 0.009 mV | 0.011 mV | 0.010 mV | powerdown |
| bad ck edges, two enables | 0 | 0 | 0 | 0 | top, restart |
| ck edges to ready, each enable | 8 | 8 | 8 | 8 | top, restart |
| ready high while disabled | 0 | 0 | 0 | 0 | top |
| untrimmed spread, sigma/mean of 30 samples (stretch) | at most 0.667 % | 0.567 % | | | mismatch |
| cycle-to-cycle jitter, estimate from .noise (stretch) | below 25 ns | 9.8 ns | 12.6 ns | 17.2 ns | jitter |
| frequency at the nominal code | | 32.74 kHz | 25.61 kHz | 42.99 kHz | top |
| frequency at code 63 | 39.3 to 39.9 kHz at tt | 39.78 kHz | 31.12 kHz | 52.21 kHz | window |
| largest trim step of the RC bank | at most 0.8 % | 0.736 % | 0.740 % | 0.729 % | bank_codes |
| ck low pulse | 200 to 500 ns | 298 ns | 448 ns | 223 ns | top |
| OTA on, share of the period | | 29.5 % | 26.6 % | 28.3 % | top |

The rows of the Python model (supply agreement and trim coverage) and of the counter's OpenROAD flow are open, because neither is built yet. The trim range does not reach 32.768 kHz at ss_cold and ff_hot, where the kit's passive corners move RC by more than the trim span, and the frequency row is judged at tt, as specified. Run there with `signoff sim`, the trim bench ends at code 63 with 31.12 kHz (-5.0 %) at ss_cold and at code 0 with 34.32 kHz (+4.7 %) at ff_hot. The kit's res_xhigh_po model has no temperature coefficient in ngspice, so the temperature row measures the drift of the rest of the oscillator. The OTA offset sigma of 3.42 mV (30 samples, ota_offset bench) is just above its 3.4 mV target, which the configuration prints as a stretch row.

## Verification

`signoff/rcosc.toml` lists the leaf blocks as cells, the benches in `benches/` and rows of its own from the design targets and the design review, and includes the locked limits in `signoff/rcosc.limits.toml`. The top-level decks share `benches/harness.spice`, which drives `ibias` with 200 nA through 100 MOhm and 1 pF, drives `en` and the trim pins through 1 kOhm with 2 ns edges, and loads `ck` and `ready` with a kit inverter and 20 fF each. `rcosc/periods.py` turns the top-level waveforms into periods, start-up time and bad edges, and `tests/` checks it on signals with known answers.

| bench | what it runs | CPU time on one thread |
|---|---|---|
| top | VDD ramp with en low, two enables, a 2 us disable in a discharge | 8.5 to 8.9 min a corner |
| restart | as top, with a 50 ns disable | 8.5 to 8.9 min a corner |
| powerdown | one period, then en low | 35 to 40 s a corner |
| supply | nominal code at 1.6 to 2.0 V | 3.2 min a corner |
| temperature | oscillator and RC bank alone at 0, 27 and 70 C | 3.8 to 4.5 min a corner |
| trim | successive approximation at tt | 4.0 min |
| mismatch | untrimmed, one sample a run, 30 runs | 58 s a run |
| jitter | .noise of the comparator at the crossing, RC node at kT/C | 12 s a corner |
| window | code 63, comparator window and frequency | 1.2 min a corner |
| bank_codes | RC bank alone at all 64 codes | 19 s a corner |
| ota_gated, ota_settle, vc_leak | design review runs of the comparator | 2 to 4 s a corner |
| ota_offset | OTA offset, 30 mismatch samples | 35 s for 30 |
| logic | Icarus benches of the counter, RTL and gates | 1 s |

The times come from `signoff sim` runs on this machine. A whole `signoff run` took 21 minutes of wall time and 128 minutes of CPU time on eight cores, and `.ci/run` on a clean clone, which builds the counter, runs pytest and then `signoff run`, took 22.5 minutes of wall time and 139 minutes of CPU time.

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

`make` builds the counter netlist, draws the core and simulates the oscillator at the typical corner for a few periods with the extracted core (the `typical` bench, about a minute), printing its frequency, current and start-up time. `make test` runs the Python tests and then `signoff run` on every configuration in `signoff/`: `signoff/core.toml` for the drawn core (DRC, LVS, extraction and the core_delay row) and `signoff/rcosc.toml` for the oscillator. `make layout` writes `build/layout/core.gds`, `make layout-png` redraws `doc/layout/core.png` from it, and `make crossings` runs the blocks' shortest benches and the window and supply benches at the crossings of the specification's ranges, once and outside CI.

The project needs `signoff`, the sign-off command of this design flow, with ngspice, Yosys (with read_slang), Icarus Verilog, Magic, Netgen, KLayout's Python module (`$PYTHON_EXE`) and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. What is not met yet is listed in `signoff/pending`, which every run prints.

## Documents

`doc/design_review.rst` holds the faults found in the plan, the repairs after the first cut and the review of the layout step, each with the runs that cover it. `doc/crossings.rst` records the run at the crossings of the specification's ranges. `doc/notes/` holds one note for each design failure met on the way, with its cause and fix.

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

The table gives the figures of `signoff run signoff/rcosc.toml` of 2026-12-24 (the last line read SIGNOFF OPEN, with the open items of `signoff/pending`), and the per-corner values come from the same run's logs. Every figure is from the schematic, with estimated wire loads and the counter at transistor level. Nothing is extracted yet, because the core is not drawn. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, passives high) and ff_hot (ff, 2.0 V, 70 C, passives low). Untrimmed benches use the nominal code 35.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| frequency error at the best code | within 0.5 % | +0.17 % (code 35, 32.824 kHz) | | | trim |
| supply, frequency over 1.6 to 2.0 V | within 2 % | 0.049 % | 0.065 % | 0.023 % | supply |
| temperature, f times tau over 0 to 70 C | within 1 % | 0.18 % | 0.15 % | 0.21 % | temperature |
| VDD current | at most 0.8 uA at tt | 0.483 uA | 0.350 uA | 0.744 uA | top |
| start-up to within 1 % of the final period | at most 300 us | 0.45 us | 0.70 us | 0.33 us | top |
| power-down current | at most 50 nA | 0.33 nA | 0.26 nA | 1.06 nA | powerdown |
| ck and vc while disabled | at most 10 mV | 0.009 mV | 0.011 mV | 0.010 mV | powerdown |
| bad ck edges, two enables | 0 | 0 | 0 | 0 | top |
| ck edges to ready | 8 | 8 | 8 | 8 | top |
| ready high while disabled | 0 | 0 | 0 | 0 | top |
| untrimmed spread, sigma/mean of 30 samples (stretch) | at most 0.667 % | 0.565 % | | | mismatch |
| cycle-to-cycle jitter, estimate from .noise (stretch) | below 25 ns | 9.8 ns | 12.5 ns | 17.1 ns | jitter |
| frequency at the nominal code | | 32.82 kHz | 25.68 kHz | 43.09 kHz | top |
| frequency at code 63 | 39.3 to 39.9 kHz at tt | 39.61 kHz | 30.99 kHz | 51.98 kHz | window |
| largest trim step of the RC bank | at most 0.8 % | 0.736 % | 0.740 % | 0.729 % | bank_codes |
| OTA on, share of the period | | 29.4 % | 26.5 % | 28.2 % | top |
| ck low pulse | 200 to 500 ns | 428 ns | | | top |

The rows of the Python model (supply agreement and trim coverage) and of the counter's OpenROAD flow are open, because neither is built yet. The trim range does not reach 32.768 kHz at ss_cold and ff_hot, where the kit's passive corners move RC by more than the trim span; the frequency row is judged at tt, as specified.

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

Each block is one hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the device, junction areas on every MOS and estimated wire capacitance on every net.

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
| core | wiring of bias, S1, ota_gate, OTA, S2 and charge_ctrl |
| ready_counter | SystemVerilog in `rtl/`, synthesised onto sky130_fd_sc_hd and written out as a SPICE netlist of kit cells by `scripts/netlist_to_spice.py` |
| rcosc | top level: rc_bank, ref_divider, core and ready_counter, and the nominal trim code |

## Use

`make` builds the counter netlist and simulates the oscillator at the typical corner, printing its frequency, current and start-up time. `make test` runs the Python tests and then `signoff run` on every configuration in `signoff/`.

The project needs `signoff`, the sign-off command of this design flow, with ngspice, Yosys (with read_slang), Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. What is not met yet is listed in `signoff/pending`, which every run prints.

## Documents

`doc/design_review.rst` holds the faults found in the plan and the runs that cover them, and `doc/notes/` one note for each design failure met on the way, with its cause and fix.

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

RESULTS_TABLE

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

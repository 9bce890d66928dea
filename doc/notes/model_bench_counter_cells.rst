Model benches missing three of the counter's kit cells
======================================================

Symptom
-------

The fast_model bench at tt stopped at its first oscillator run with
``unknown subckt ... sky130_fd_sc_hd__or3b_1`` in the counter (run folder
``build/bank4/model_tt``), so none of its rows was measured. The fast_trim
bench, which takes the cells from the shared list, ran on the same netlist.

Cause
-----

The model and fast_model benches list the counter's kit cells by hand. The
counter netlist that ``make counter`` writes from the refresh count's RTL
maps to sky130_fd_sc_hd__nor4b_1, sky130_fd_sc_hd__o21bai_1 and
sky130_fd_sc_hd__or3b_1, which neither list held.

Fix
---

The three cells were added to the ``cell`` lists of both model benches. The
lists must follow the cells of ``build/ready_counter/ready_counter.spice``
whenever the counter is synthesized again.

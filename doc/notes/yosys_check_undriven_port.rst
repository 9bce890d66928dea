Yosys check reports the ready port as undriven
==============================================

Symptom
-------

``check -assert`` in the counter synthesis stopped with
``Wire ready_counter.\ready is used but has no driver`` although the netlist
drives ``ready`` from the Q pin of a ``sky130_fd_sc_hd__dfrtp_1``.

Cause
-----

After ``dfflibmap`` and ``abc`` the design holds Liberty cells that Yosys
knows only by name. Without their port directions ``check`` cannot tell an
output pin from an input pin, so every net driven by a cell looks undriven.

Fix
---

The synthesis script reads the typical Liberty with ``read_liberty -lib``
before the design. The cells become black boxes with known port directions,
``check -assert`` passes, and ``write_verilog`` still writes only the
``ready_counter`` module.

Reset bench counts unknowns on known outputs
============================================

Symptom
-------

After ``slot`` was added to the counter, the reset bench printed
``unknowns = 294`` on both the RTL and the gate netlist, while every message
it printed showed ``ready = 0, slot = 0``.

Cause
-----

The check was written as ``$isunknown({ready, slot})``. Under Icarus
Verilog this returned true for a concatenation of two known nets. The same
outputs tested one at a time were never unknown. The cause inside the
simulator was not looked into.

Fix
---

The bench tests ``$isunknown(ready) || $isunknown(slot)``. The bench still
catches a real unknown: with the asynchronous clear taken off the refresh
flag's flop, it printed ``unknowns = 1`` on the RTL and ``unknowns = 3`` on
the gate netlist.

Model decks reading near inside the core after it became a port
================================================================

Symptom
-------

The first run of the fast range's model bench at tt stopped in every divider
run with ``Error: no such vector xcore.near`` from the ``wrdata`` line. The
slow range's decks of the model bench hold the same line and fail in the same
way on the core that brings out ``near``.

Cause
-----

The core, as drawn for the fast range, has ``near`` on its port list. ngspice
merges a port with the net outside, so ``xcore.near`` no longer exists. The
decks had read ``near`` as an inner net of the extracted core, which it was
before the fast range was added.

Fix
---

The core and divider decks of the model bench read ``v(near)``, the net on
the core's port. The slow range's model figures come from a core with a new
port list and must be taken again from a run of the ``model`` bench.

ngspice's own ``.if`` in the same decks
---------------------------------------

The decks select their range with ``.if (fast_range == 1)`` blocks. Under
signoff's header ngspice's own ``.if`` left the parameters of the kit's model
files undefined (``Undefined parameter [rrdl]`` and dozens more), so the model
bench takes the branch itself before it writes the deck into the run folder.

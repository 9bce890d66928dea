Counter flops miss ck edges in ngspice
======================================

Symptom
-------

The first runs of the counter bench printed ``ready_edges = 12`` at tt, which
means that ready never rose. The waveform showed the first flop (``count_0``)
starting to toggle on the second ck edge and then returning to its old value,
so the count stayed at 1.

Cause
-----

With the default transient tolerances (``reltol=1e-3``, ``trtol=7``) ngspice
took a single 0.57 ns step across the ck edge. In that step the master latch,
the slave latch and the flop output all moved at once, and the solver accepted
a point at which the master had already taken the new D value. The flop itself
is sound. The same cell toggles correctly when it is fed back through a lone
inverter, and the counter counts correctly when the step is limited to 0.1 ns.

The same deck was run at tt with ``.tran 10n`` and four changes to the
default settings.

=================================  ===========  ==========
Change                             ready_edges  CPU time
=================================  ===========  ==========
none                               12           3 s
``method=gear``                    12           3 s
``trtol=1``                        8            3.5 s
``reltol=1e-4``                    8            3.8 s
maximum step 0.1 ns                8            170 s
=================================  ===========  ==========

Fix
---

The bench sets ``.options reltol=1e-4 trtol=1``. Both shorten the steps at
every switching event and leave the long quiet stretches cheap, so a run takes
about 5 s. Every bench that simulates kit flip-flops needs the same care. A
count that comes out too high, with the flops stuck after one edge, points to
this fault rather than to the logic.

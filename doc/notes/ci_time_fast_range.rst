CI time after the fast range was joined
=======================================

Symptom
-------

A `.ci/run` of commit 347c8fe, the first with all three fast-range blocks joined, was stopped after
about 50 minutes with the fast range's long benches and the faults still to run. From the CPU
sampler (``scripts/cpu_sample.py``) the benches it had finished already held about 270 CPU-minutes,
against 200 for the whole of `make test`. The slow range's own benches rose most: the mismatch bench
from 548 to 2,291 CPU-seconds over its 30 samples, the top bench from 1,777 to 2,900, the model bench
from 1,334 to 2,999, and the supply and temperature benches about threefold each. The machine was
shared with other runs, which inflates these figures by an unknown share.

Cause
-----

The mismatch bench's first sample (tt, 75 us, the whole oscillator) was copied from that run and
run alone with ngspice's ``rusage``, each variant beside the others so that they shared the same
load. The number of time points barely moved (3,290 before the fast range, 3,813 after), but each
Newton iteration cost far more.

======================================================  ==========  ================  ============
netlist                                                 iterations  analysis time     per iteration
======================================================  ==========  ================  ============
before the fast range (CI clone of cbce9d8)            14,708      14.9 s            1.0 ms
joined, extracted core                                  17,323      49.9 s            2.9 ms
joined, core from its schematic                         18,107      36.4 s            2.0 ms
joined, extracted core, fast string removed             17,145      32.9 s            1.9 ms
======================================================  ==========  ================  ============

The idle fast string of the bank (113 elements, its xhigh_po pieces and switches) and the larger
extracted core (19,300 um2 and about 1,300 capacitors, against 13,200 um2 and 500) each cost about as
much as the rest of the oscillator did before. The counter's seven flip-flops add less. ngspice's
``bypass`` option made the operating point fail and was not kept.

Fix
---

Not found yet. The fast range's benches were shortened where no row needs the time (the fourth
period in the short benches, code 63 and a settled supply in the alternating run, three supplies in
the fast supply bench), which does not reach the limit. The CI time is listed in
``signoff/pending``. The cost of each iteration stays. Later cuts to the number of time points are
in the note on CI over two hours on slower cores (``ci_time_tolerances.rst``).

Time-outs on slower cores
-------------------------

A clean-clone `.ci/run` of commit 65189a2 on eight cores whose runs took two to three times the CPU
time of the earlier machine's ended SIGNOFF FAIL: every run of the top and fast_top benches and two
of the three of the ranges bench passed signoff's 30-minute time-out at about 93 % of a core, and
their 17 rows gave no value. These three benches now allow 90 minutes a run (``minutes`` in their
bench entries), which changes no row. In the run of ebdefd0 on the same machine their runs took 28
to 67 minutes, every row of theirs had a value, and the run ended SIGNOFF OPEN, but the whole
`.ci/run` took 136 minutes. The cause, the cost of each top-level iteration, is not fixed.

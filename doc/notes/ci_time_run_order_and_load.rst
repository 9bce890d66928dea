CI over its time with the top bench started late
================================================

Symptom
-------

With the tc trim's benches in place, ``make test`` in ``.ci/run`` took 1,579 s
(commit 276bae4) and 1,312 s (commit 74ce536), against the 20 minutes that the
project aims at, and the whole run 186.6 and 162.0 CPU-minutes against 130.
Both runs were on clean clones with an empty HOME, on eight cores.

Cause
-----

CPU time of each run's ngspice processes, sampled from ``/proc`` every two
seconds during the run of 74ce536 (``scripts/cpu_sample.py``), showed three
things.

- signoff started the first eight runs in the order of the locked limits'
  rows: the trim bench at tt, the supply and temperature benches at three
  corners and the top bench at tt. The top bench at ss_cold and ff_hot, the
  longest runs, started only when the first of those ended, 180 and 192 s later,
  and ended the spec group at 1,204 s. Including the top bench's own rows
  ahead of the locked file, as an earlier fix did, does not put them first.
- Each corner of the model bench started up to seven ngspice runs at once, so
  the machine held up to 21 runs on eight cores. The top bench at tt took 771 s
  of CPU time there, against 638 s in a ``signoff sim`` run with three other
  runs beside it.
- The supply, temperature, trim, mismatch and window benches and the model's
  oscillator runs measured the frequency over two or more periods. At tt the
  second and third periods of the oscillator agree to 2e-6 of a period, and
  only the first is shortened by the start-up (by 0.5 %).

Fix
---

Those benches measure one period, the second (the third at code 63, where the
window is taken), and stop after it. The model bench runs at most four ngspice
runs at once for each corner, its longest jobs first. The oscillator's transient
decks take the KLU solver from the shared harness: the top and supply benches
at tt took 8 and 15 % less CPU time with it, with their figures unchanged to
four digits. The bank's code sweep took no less with it (22 to 30 s a run
before, 24 to 30 s with it), so it keeps the default solver.

KLU was first set for every deck in the configurations' options. In that CI
run (commit 89c312e) the jitter bench printed nothing, because ngspice runs no
``.noise`` with KLU, and the gated OTA's bench at ss_cold found a false
operating point with the reset delay's res_xhigh_po body at 2.9 kV, so the
core_gated_current and analog_disabled_current rows failed at 1.5 mA. KLU is
therefore set only in the harness of the oscillator's decks, whose rows were
met at every corner in that run and again in the CI run of commit a3a6cec,
which took 990 s for ``make test`` and 112.0 CPU-minutes in all.

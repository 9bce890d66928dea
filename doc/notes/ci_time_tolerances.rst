CI over two hours on slower cores
=================================

Symptom
-------

The clean-clone `.ci/run` of commit ebdefd0 on eight cores took 136 minutes and 947.5 CPU-minutes,
over the two hours in which a CI run must end. The spec group held the cores at 7.5 to 9 runs at a
time for 110 minutes, and the faults check then ran for 21 more minutes on one to three cores,
most of it the fast range's trim search of the swapped comparator inputs.

Cause
-----

Every run below simulates the extracted core, with the bank, the divider and the counter from
their netlists. A copy of one mismatch run (tt, the whole oscillator for 75 us) was run alone with
ngspice's ``rusage``. It took 17,631 Newton iterations at about 3.5 ms each, three quarters of that in
loading the devices. About 5,200 time points were taken, of which a quarter were rejected, and
nine tenths of them fell in the 1 us around each charge pulse and each turn-on of the OTA, where
steps of 10 to 100 ps follow the edges. The counter's kit cells take about 30 % of each
iteration and the behavioural bodies of the bank's poly resistors about 15 %.

Several decks ran longer, or with finer steps, than their figures need. The top bench's 10 ns
step cap and its ``reltol=1e-5`` cannot be eased, because of the counter. Copies of the top
bench's decks from that CI run, run with ngspice outside signoff, showed it. All but the one at
ss_cold with the 10 ns cap ran without the hsa compatibility mode that signoff's start-up file
sets. Those at tt and ff_hot with the 10 ns cap still matched the CI run's figures to four digits.

==========================================================  =======================================
top bench, outside CI                                       counter
==========================================================  =======================================
``reltol=1e-4``, 10 ns cap, tt and ff_hot                   every figure as in CI
``reltol=1e-4``, 10 ns cap, ss_cold                         ready on the 9th rising edge of the third
                                                            enable, whose first edge came 0.47 us
                                                            after en rose
``reltol=1e-4``, steps up to 100 ns, tt                     ready never rose in the third enable
``reltol=1e-4``, steps up to 100 ns, ss_cold                ready on the 6th and 4th rising edge
``reltol=1e-4 chgtol=1e-13``, 10 ns cap, tt                 ready never rose in the first enable
==========================================================  =======================================

With a 20 ns cap and ``reltol=1e-4``, in ``signoff sim`` runs, the top bench's ``ready`` never rose
in its second enable at tt, and the alternating range bench raised ``ready`` on the 19th rising
edge of its slow enable at tt. The counter bench alone counts correctly up to ``trtol=20`` at tt
(and at ``trtol=7``, the largest tried there, at ss_cold and ff_hot), so it does not show this
hazard. A looser truncation tolerance for the decks that do not judge the counter was tried as
well: with ``trtol=3`` in the configuration, the supply bench at tt found the period at 1.9 V
78 ns short, a 0.28 % deviation against 0.07 % with ``trtol=1``, while the other four supplies
moved by under 1 ns. The configuration therefore keeps ``trtol=1``, and every deck that judges the
counter keeps its 10 ns cap.

Fix
---

- The bank's code sweep takes steps of up to 300 ns and stops at 52 us, about 6 us after its
  slowest crossing (code 0 at ss_cold). No code's frequency moved by more than 0.007 % against
  100 ns steps at tt.
- The power-down benches take steps of up to 100 ns. The counter is cleared while ``en`` is
  low, and neither row reads it. In ``signoff sim`` runs at tt the power-down currents came out
  at 3.6985 and 3.6182 nA, against 3.6989 and 3.6187 nA in the CI run.
- The trim searches set the trim pins with ``alter`` instead of a ``reset`` for each trial. In
  ``signoff sim`` runs at tt, with the stop below as well, both found the code of the CI run,
  with errors of -0.0086 % and 0.1293 % against -0.0086 % and 0.1290 % there.
- The decks that measure between rises of ``ck`` (supply, temperature, trim, mismatch, window,
  fast_supply, fast_trim, and the period finders of the top and fast_top benches) stop their
  transient once ``ck`` has risen for the last measured edge, by ``stop when`` on ``ck`` and
  ``resume``, and keep their stop times only as a bound. A copy of the fast supply deck's run at
  1.8 V gave the same frequency to ten digits with and without the stop. In ``signoff sim`` runs
  at tt of the changed decks every frequency moved by a few parts in a million at most, and every
  row kept its figure to the digits that the README gives, except the supply row, 0.0736 %
  against 0.0742 %. The core's bench stops once ``ck`` has fallen after the crossing, and gave the
  CI run's 686.59 ns at tt.
- The fast_temperature deck, whose bank alone falls after the last edge, stops at 7 us instead of
  8 us, 1 us after the latest fall in the CI run of ebdefd0.
- The OTA offset ramp spans 20 mV on either side of ``vref`` at the same slope, instead of 40 mV.
  The offset of the first mismatch sample moved by 0.00002 mV.
- `make test` runs the core's configuration beside the oscillator's, instead of ahead of it,
  which took about four minutes of the CI run of ebdefd0 on three cores.

Result
------

The clean-clone `.ci/run` of commit b77976e on the same machine took 116.4 minutes and 863.5
CPU-minutes, within the two hours. It ended SIGNOFF PASS for the core and SIGNOFF OPEN for the
oscillator, with the two listed rows as before and every fault caught. The spec group's ngspice
runs held 796.4 CPU-minutes against 868.7. The group ended after 105 minutes, its last five on
four cores or fewer, because the alternating range bench had started only after 69 minutes. The
faults check took 11 minutes. The swapped comparator inputs ran the fast range's trim search
through all seven of its trials, ending 2.5 minutes after the model bench of the range segment's
fault.

Two changes followed, neither of which has been through a whole `.ci/run`. The fast_top and ranges
benches each have one row in the file of the longest benches' rows, so that they start with the
top bench. The fast trim search stops after its first trial at code 32 when that lies half again
off the target, with the end code on that side as its result. A part so far off has no code within
the trim range, and the full search ends on the same code. In ``signoff sim`` runs at tt the
search found code 34 and 0.1293 % as in the CI run, and on a copy with the swapped comparator
inputs it ran two trials and gave 78.604 % at code 0, against 78.603 % at code 0 after seven trials
in the CI run of ebdefd0.

Step pacer of the top bench did not hold the step
================================================

Symptom
-------

The top bench was to take steps of up to 100 ns in the quiet part of each
discharge and keep steps of 10 ns at most where ``ck`` moves. A first pacer,
one sine of 10 us on a capacitor of its own, switched on while ``ck`` was low
or the OTA was on, still let the run take 100 ns steps inside that window.
With two sines in quadrature the steps stayed under 10.5 ns, but where the
gate switched they fell to about 10 fs, so ``wrdata`` wrote equal times and
the bench's script refused ``top.dat``. Both came from 160 us runs of the
oscillator with the extracted core at tt, made with ``signoff sim`` outside
CI.

Cause
-----

ngspice limits the step by the truncation error of each capacitor's charge.
For one sine that limit lapses twice a period, where the sine's current and
its third derivative pass through zero together. The gate switched the sines'
amplitude within a nanosecond, which is a jump in charge.

Fix
---

The pacer drives two capacitors with a sine and a cosine of 0.9 us, so that
one of them always holds the step, and multiplies both by a gate smoothed
over 30 ns. The gate is on while ``ck`` is low and while ``vc`` is within
30 mV of ``vref``, from the comparator's last approach to the end of the
charge pulse. The deck writes ``top.dat`` with all sixteen digits, because
late in a run at ss_cold the tiny steps at a gate edge are below the ten
digits that ``wrdata`` writes by default.

A gate on ``ota_en`` instead held the step near 10 ns over 29 % of every
period, and the folded top bench at tt then took 530 s of CPU time against
603 s with 10 ns steps everywhere.

The pacer was removed again. In the ``.ci/run`` of commit 266b4cb, on the
bank refitted after these runs, the top bench at tt had not finished after
30 minutes, while ss_cold and ff_hot finished, and signoff failed every row
of the bench at tt. Its log ends after the operating point of the paced
run, so that transient stalled. The cause was not traced further, and the
``signoff sim`` runs before the refit had not met it. The top bench now caps
the step at 10 ns over the whole run, as before, and keeps the fold of the
restart into its third enable. With twelve, eleven and nine periods in its
enables it took 2,417 s of CPU time for the three corners in a ``signoff sim``
run outside CI, against 959 s at tt alone for the top and restart benches of
the earlier design rerun alone. The first enable was then cut to about eleven
periods and the second to nine, which is what the rows need.

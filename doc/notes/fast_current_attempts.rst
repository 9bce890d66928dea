Fast range current over its row
===============================

Symptom
-------

The fast_current row limits the whole oscillator's mean VDD current in the fast range to 3 uA at
tt. The fast_top bench, with the extracted core, the bank and divider from their netlists and the
counter from kit cells, has not met it.

Attempts
--------

Each attempt below was judged on the extracted core. The first two figures come from the core_fast
bench, which puts an ideal 1.6 MOhm and 0.52 pF on vc and reads about 0.45 uA low against the whole
oscillator, because the period there is longer and the bank adds capacitance on vc.

=====  =====================================================  ==============================  ==============
no.    change                                                 figure at tt                    run folder
=====  =====================================================  ==============================  ==============
1      fast range built: its own comparator (2.4 uA tail by   core_fast 2.76 uA, core only    build/core/second
       its comment), trigger, 200 nA branch and reset bypass
2      trigger threshold raised by an lvt diode, comparator   core_fast 2.96 uA, core only;   build/core3/fast2_tt
       second stage in lvt against two load units             fast_top 3.03 uA on the earlier build/dev/fast_top
                                                              core (run at 35c2d71)
3      reset delay's pull-up held off in the fast range       core_fast 2.61 uA, core only;   build/core4/fast_tt,
       (xdupf), which recharged the 0.13 pF node each period   fast_top 3.30 uA                build/core4/fast_top_tt
=====  =====================================================  ==============================  ==============

The whole oscillator's figure rose from attempt 2 to 3 although the core's fell, because the fast
string was centred in between: the period at the nominal fast code fell from 1.19 us to 0.96 us,
and every part that is paid once a period rose with the frequency.

Cause
-----

At tt in the oscillator the core draws 3.06 uA and the rest 0.24 uA (run
``build/core4/parts/top_split``). Charging vc (1.25 V on about 0.6 pF, once a period) is about
0.8 uA at 1.04 MHz. The comparator's tail carries 0.80 uA for about 420 ns of each period, because
the trigger enables it that long before the crossing, while the comparator settles within about
170 ns of its enable (run ``build/core4/parts/e_tt``). The range gates, the fast bias branch and
the trigger draw about 0.7 uA.

Open
----

An enable about 250 ns ahead of the crossing would save about 0.14 uA in the oscillator, which is
not enough on its own. The row stays open at 3.30 uA at the centred fast code. The 3.03 uA of
attempt 2 was taken at 839 kHz, before the centring, and does not compare.

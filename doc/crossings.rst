Crossings of the specification's ranges
=======================================

The sign-off corners (tt, ss_cold and ff_hot) pair slow process with cold,
low supply and high passives, and fast process with hot, high supply and low
passives. The specification's ranges (1.6 to 2.0 V, 0 to 70 C, the kit's
process and passive corners) also allow the crossings below, which
``crossings/rcosc_crossings.toml`` defines. That configuration lies outside
``signoff/``, so CI does not run it. It includes the project's cells and
benches (``benches/rcosc_benches.toml``), so the core is the extracted layout
and the RC bank, the divider and the counter are simulated from their netlists.

=====================  =======  =====  =====  =========
Crossing               process  temp   VDD    passives
=====================  =======  =====  =====  =========
ss_0c_1v6_rclow        ss       0 C    1.6 V  low
ff_70c_1v6             ff       70 C   1.6 V  nominal
ff_70c_2v0_rchigh      ff       70 C   2.0 V  high
ss_0c_2v0              ss       0 C    2.0 V  nominal
=====================  =======  =====  =====  =========

The run
-------

``make crossings`` ran once on 2026-12-24 on the design of this document,
with the nominal code 34. It runs ``ota_tail`` with ``signoff sim`` at the four
crossings (the tail current has no row, so it is only printed), then
``signoff run crossings/rcosc_crossings.toml --only spec``, which runs every
row of the shared bench list (the shortest bench of each block: ``ota_gated``,
``ota_settle``, ``vc_leak``, ``bank_codes``, ``window``) and the configuration's
own rows (``supply``, ``jitter`` as a stretch row, and ``tail_headroom`` from the
``ota_offset`` bench). It took 422 s of wall time on eight cores and ended
SIGNOFF PARTIAL (only the spec group was asked for), with every row met except
the jitter row at ss_0c_2v0.

All figures below come from that run, with the extracted core, except the
jitter figures, which come from the mended bench described after the table.

Rows
----

==========================================  =========  ===============  ==========  =================  ==========
Row or figure (bench)                       limit      ss_0c_1v6_rclow  ff_70c_1v6  ff_70c_2v0_rchigh  ss_0c_2v0
==========================================  =========  ===============  ==========  =================  ==========
core current, OTA gated (ota_gated)         <= 150 nA  43.9 nA          76.5 nA     117.6 nA           46.6 nA
core current, en low (ota_gated)            <= 20 nA   0.255 nA         0.298 nA    0.328 nA           0.287 nA
S1 falling trip / VDD (ota_gated)                      0.420            0.468       0.445              0.428
OTA settling (ota_settle)                   <= 1.2 us  0.126 us         0.106 us    0.045 us           0.051 us
false cross at OTA turn-on (ota_settle)     0          0                0           0                  0
vc leakage (vc_leak)                        <= 0.3 nA  0.00067 nA       -0.00019 nA -0.00008 nA        0.00063 nA
largest bank step (bank_codes)              <= 0.8 %   0.726 %          0.734 %     0.741 %            0.736 %
comparator window at code 63 (window)       >= 2.3 us  3.56 us          7.57 us     7.93 us            5.56 us
comparator delay at code 63 (window)                   0.567 us         0.654 us    0.716 us           0.627 us
frequency at code 63 (window)                          51.83 kHz        39.52 kHz   31.18 kHz          39.80 kHz
supply, 1.6 to 2.0 V (supply)               <= 2 %     0.267 %          0.267 %     0.200 %            0.199 %
frequency at 1.8 V, nominal code (supply)              42.87 kHz        32.65 kHz   25.64 kHz          32.74 kHz
OTA tail source VDS, balanced (ota_offset)  >= 100 mV  414.8 mV         607.6 mV    884.5 mV           646.7 mV
OTA tail current (ota_tail, printed only)              386.5 nA         400.0 nA    414.4 nA           403.5 nA
jitter estimate (jitter, stretch)           < 25 ns    4.09 ns          6.76 ns     6.18 ns            4.19 ns
==========================================  =========  ===============  ==========  =================  ==========

The supply bench sweeps VDD from 1.6 to 2.0 V itself, so its figure at a
crossing depends on the crossing's process, temperature and passives, not on
the crossing's VDD.

The failure and its mend
------------------------

In the run, the jitter row printed 191,384 ns at ss_0c_2v0 (4.09, 6.76 and
6.18 ns at the other three). The bench's operating point at that crossing
still needed gmin stepping, which releases the nodesets, and S2 came out on
its high branch, where its gain from vc is near zero. The bench was mended in
two ways: Newton now gets 1000 iterations (``itl1``), with which the operating
point converges from the nodesets at this crossing too, and the figures are
printed only when S2 sits on its low branch, so a wrong state fails the row
instead of giving a number. The row stays in the configuration.

After the mend, ``signoff sim crossings/rcosc_crossings.toml jitter --corner
CROSSING`` gave, at each crossing (comparator, S2 and RC node contributors,
then the estimate, all from .noise on the extracted core):

=====================  ==========  =======  =======  ========
Crossing               comparator  S2       RC node  estimate
=====================  ==========  =======  =======  ========
ss_0c_1v6_rclow        3.80 ns     0.24 ns  1.48 ns  4.09 ns
ff_70c_1v6             6.37 ns     0.40 ns  2.22 ns  6.76 ns
ff_70c_2v0_rchigh      5.73 ns     0.24 ns  2.29 ns  6.18 ns
ss_0c_2v0              3.88 ns     0.18 ns  1.58 ns  4.19 ns
=====================  ==========  =======  =======  ========

The other three crossings give the same figures as in the run.

What the crossings show
-----------------------

- The worst comparator window (3.56 us) is at ss_0c_1v6_rclow, where low
  passives make code 63 fastest (51.8 kHz); it keeps 1.5 times the 2.3 us
  limit.
- The tail source keeps 415 mV of headroom at ss, 0 C and 1.6 V, four times
  its 100 mV target.
- The gated core current is largest at ff, 70 C and 2.0 V (117.6 nA against
  150 nA), as at ff_hot.
- At ss_0c_1v6_rclow the bank's estimate gives 38.7 kHz at code 0, and at
  ff_70c_2v0_rchigh 34.5 kHz at code 63, so the trim does not reach
  32.768 kHz at those passive corners. The specification judges the trimmed
  frequency at the typical corner, and the same limit of the trim range is
  recorded for ss_cold and ff_hot in the README.

Run with the tc trim
--------------------

``make crossings`` ran again on 2026-12-25 at commit b6de655, on the bank of
res_xhigh_po and res_high_po with its tc trim, the nominal code 34 and the
nominal tc code 10. The bench list now also holds the model bench's own rows
of the tc trim, so the model bench ran at every crossing. The spec group took
705 s on eight cores, beside a CI run, and met every row except the jitter
stretch row at ff_70c_2v0_rchigh, which printed 66.6 ns. There the bank
alone in the jitter bench had reached a false solution at the noise operating
point, with 952 uV of noise on its RC node. Every node of that bank now has a
nodeset at 0 V (note on false operating points in ``doc/notes``), and
``signoff sim crossings/rcosc_crossings.toml jitter`` at commit 4c83976 gave
the jitter figures below. All other figures come from the crossing run, with
the extracted core.

==========================================  ===========  ===============  ==========  =================  ==========
Row or figure (bench)                       limit        ss_0c_1v6_rclow  ff_70c_1v6  ff_70c_2v0_rchigh  ss_0c_2v0
==========================================  ===========  ===============  ==========  =================  ==========
core current, OTA gated (ota_gated)         <= 150 nA    43.9 nA          76.5 nA     117.6 nA           46.6 nA
core current, en low (ota_gated)            <= 20 nA     0.255 nA         0.298 nA    0.328 nA           0.287 nA
OTA settling (ota_settle)                   <= 1.2 us    0.126 us         0.106 us    0.045 us           0.051 us
false cross at OTA turn-on (ota_settle)     0            0                0           0                  0
vc leakage (vc_leak)                        <= 0.3 nA    0.00067 nA       -0.00019 nA -0.00008 nA        0.00063 nA
largest bank step (bank_codes)              <= 0.8 %     0.752 %          0.754 %     0.763 %            0.757 %
comparator window at code 63 (window)       >= 2.3 us    3.42 us          8.00 us     8.29 us            5.35 us
frequency at code 63 (window)                            53.63 kHz        37.81 kHz   30.08 kHz          41.34 kHz
supply, 1.6 to 2.0 V (supply)               <= 2 %       0.343 %          0.286 %     0.218 %            0.271 %
OTA tail source VDS, balanced (ota_offset)  >= 100 mV    414.8 mV         607.6 mV    884.5 mV           646.7 mV
model against transistors (model)           <= 0.3 %     0.043 %          0.027 %     0.025 %            0.042 %
largest trim step (model)                   <= 0.8 %     0.754 %          0.754 %     0.763 %            0.759 %
drift at the best tc code, combined (model) <= 0.5 %     0.219 %          0.231 %     0.207 %            0.198 %
drift at the best tc code, other (model)    <= 0.5 %     0.204 %          0.206 %     0.213 %            0.188 %
codes to the nearer end (model)             >= 1         4                3           3                  4
largest tc step (model)                     <= 60 ppm/K  52.5 ppm/K       53.3 ppm/K  56.3 ppm/K         55.4 ppm/K
coefficient spread over codes (model)       <= 100 ppm/K 17.8 ppm/K       15.9 ppm/K  15.7 ppm/K         17.1 ppm/K
sag term over supply (model)                <= 0.2 %     0.038 %          0.005 %     0.018 %            0.019 %
sag term over temperature (model)           <= 0.2 %     0.055 %          0.041 %     0.014 %            0.010 %
OTA tail current (ota_tail, printed only)                386.5 nA         400.0 nA    414.4 nA           403.5 nA
jitter estimate (jitter, stretch)           < 25 ns      3.98 ns          7.13 ns     6.46 ns            4.07 ns
==========================================  ===========  ===============  ==========  =================  ==========

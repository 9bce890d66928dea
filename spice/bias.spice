.subckt bias vdd vss en ibias nbias pbias_ota pbias_s1

* input diode
xdiode0 ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode1 ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode2 ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode3 ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode4 ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode5 ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode6 ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode7 ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode8 ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode9 ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA

* ibias and nbias are one net. the metal1 strap lets both be ports.
* one square of metal1
rstrap ibias nbias sky130_fd_pr__res_generic_m1 w=0.5 l=0.5

* ota branch
* one diode unit for 20 nA
xmirror_ota sink_ota nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=1 to leak under 0.1 nA at ff, 70 C
xswitch_ota pbias_ota en sink_ota vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l=3 against four w=5 l=1 tail units gives 20 times the branch current
xdiode_ota pbias_ota pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* minimum width, it only holds the node at vdd
xpullup_ota pbias_ota en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 100 um2, about 0.8 pF, keeps the tail switching step near 9 mV
xcap_ota vdd pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* s1 branch
* one diode unit for 20 nA
xmirror_s1 sink_s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=1 to leak under 0.1 nA at ff, 70 C
xswitch_s1 pbias_s1 en sink_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the unit that s1 repeats for its starving sources; small, so the node settles within 10 us of en
xdiode_s1 pbias_s1 pbias_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, it only holds the node at vdd
xpullup_s1 pbias_s1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
cw_sink_ota sink_ota vss 1f
cw_sink_s1 sink_s1 vss 1f

.ends

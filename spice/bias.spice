.subckt bias vdd vss en ibias pbias_ota pbias_s1

* input diode
xdiode0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode7 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode8 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA
xdiode9 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten branch units, weak inversion at 200 nA

* ota branch
* one diode unit for 20 nA
xmirror_ota sink_ota ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=1 to leak under 0.1 nA at ff, 70 C
xswitch_ota pbias_ota en sink_ota vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one unit of the tail's size, so the twenty tail units give 20 times the branch current
xdiode_ota pbias_ota pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, it only holds the node at vdd
xpullup_ota pbias_ota en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 100 um2, about 0.8 pF, keeps the tail switching step near 9 mV
xcap_ota vdd pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* s1 branch
* one diode unit for 20 nA
xmirror_s1 sink_s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=1 to leak under 0.1 nA at ff, 70 C
xswitch_s1 pbias_s1 en sink_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the unit that s1 repeats for its starving sources; small, so the node settles within 10 us of en
xdiode_s1 pbias_s1 pbias_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, it only holds the node at vdd
xpullup_s1 pbias_s1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt bias vdd vss en en_slow en_fast ibias pbias_ota pbias_s1 pbias_fast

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
xswitch_ota pbias_ota en_slow sink_ota vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one unit of the tail's size, so the twenty tail units give 20 times the branch current
xdiode_ota pbias_ota pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, it only holds the node at vdd
xpullup_ota pbias_ota en_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 100 um2, about 0.8 pF, keeps the tail switching step near 9 mV
xcap_ota vdd pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* s1 branch
* one diode unit for 20 nA
xmirror_s1 sink_s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* l=1 to leak under 0.1 nA at ff, 70 C
xswitch_s1 pbias_s1 en_slow sink_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the unit that s1 repeats for its starving sources; small, so the node settles within 10 us of en
xdiode_s1 pbias_s1 pbias_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, it only holds the node at vdd
xpullup_s1 pbias_s1 en_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fast branch
* ten diode units in one device, 200 nA
xmirror_fast sink_fast ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswitch_fast pbias_fast en_fast sink_fast vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the unit of the fast comparator's tail and of the fast trigger's starving source
xdiode_fast pbias_fast pbias_fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullup_fast pbias_fast en_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up boost timer
* the timer node is held at vdd while en is low and falls on one 20 nA unit into its gate capacitor
* after en rises, so the boost lasts about 1.5 us and draws nothing once it ends
xtimer_pullup timer en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtimer_switch timer en timer_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtimer_mirror timer_sink ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer_cap vss timer vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost = en and timer
xbp1 boost_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 boost_b timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn1 boost_b en boost_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l=2 limits the crowbar while the timer ramps through the threshold
xbn2 boost_mid timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbip boost boost_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbin boost boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost sinks, about 300 nA each, behind the branch switches so the idle range gets none
xboost_ota sink_ota boost boost_ota vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost_ota_mirror boost_ota ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_s1 sink_s1 boost boost_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost_s1_mirror boost_s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_fast sink_fast boost boost_fast vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost_fast_mirror boost_fast ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

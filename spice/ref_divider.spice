.subckt ref_divider vdd vss en ck fast slot near vref

* capacitor stack, vref = vdd/3
* 31.5 um square mim units, 2 pF each; bottom plates face mid so that vref sees top plates only
xc1 top mid sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc2 vref mid sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc3 vref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* gates use l=0.5 for low leakage

* en, ck, fast and near inverters
xeip en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xein en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcip ck_b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcin ck_b ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfip fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfin fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnip near_b near vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnin near_b near vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* arming latch, set by the first ck high after en rises and cleared while en is low
xa1p1 armed ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa1p2 armed armed_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa1n1 armed ck_b a1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa1n2 a1 armed_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa2p1 armed_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa2p2 armed_b armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa2n1 armed_b en a2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa2n2 a2 armed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* slow range: refresh on each ck low pulse once armed
xr1p1 hold armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr1p2 hold ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr1p3 hold fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr1n1 hold armed r1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr1n2 r1 ck_b r3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr1n3 r3 fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* fast range: refresh in the slot period from the ck rise until near rises
* slot moves only at the ck fall, where near is still high, so its edges never reach refresh
xf1p1 hold_fast fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xf1p2 hold_fast slot vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xf1p3 hold_fast ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xf1p4 hold_fast near_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xf1n1 hold_fast near_b f1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xf1n2 f1 ck f2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xf1n3 f2 slot f3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xf1n4 f3 fast vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* refresh = !en | slow term | fast term
xr2p1 refresh hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr2p2 refresh en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr2p3 refresh hold_fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr2n1 refresh hold r2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr2n2 r2 hold_fast r4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr2n3 r4 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* delayed refresh, two slow inverters
* l=2 gives a few ns, so the stack is lowered before the plates are grounded and released before it is raised
xd1p refresh_b refresh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1n refresh_b refresh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2p refresh_d refresh_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2n refresh_d refresh_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* top plate driver, nor of refresh and its delayed copy
xtp1 tp refresh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp2 top refresh_d tp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn1 top refresh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn2 top refresh_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* plate grounding, and of refresh and its delayed copy
xgp1 ground_b refresh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgp2 ground_b refresh_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgn1 ground_b refresh g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgn2 g1 refresh_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgip ground ground_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgin ground ground_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* l=1 keeps the droop of vref from switch leakage under 1 mV a period at ff_hot
xsmid mid ground vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsref vref ground vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
cw_top top vss 5f
cw_mid mid vss 5f
cw_vref_wire vref vss 5f
cw_en_b en_b vss 1f
cw_ck_b ck_b vss 1f
cw_fast_b fast_b vss 1f
cw_near_b near_b vss 1f
cw_armed armed vss 1f
cw_armed_b armed_b vss 1f
cw_a1 a1 vss 0.5f
cw_a2 a2 vss 0.5f
cw_hold hold vss 1f
cw_r1 r1 vss 0.5f
cw_r2 r2 vss 0.5f
cw_r3 r3 vss 0.5f
cw_r4 r4 vss 0.5f
cw_hold_fast hold_fast vss 1f
cw_f1 f1 vss 0.5f
cw_f2 f2 vss 0.5f
cw_f3 f3 vss 0.5f
cw_refresh refresh vss 2f
cw_refresh_b refresh_b vss 1f
cw_refresh_d refresh_d vss 2f
cw_tp tp vss 0.5f
cw_ground_b ground_b vss 1f
cw_g1 g1 vss 0.5f
cw_ground ground vss 2f
.ends

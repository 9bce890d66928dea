.subckt charge_ctrl vdd vss en fast near cross vc ck charge

* logic gates use l=0.5, which cuts the ff_hot leakage of the always-on logic about tenfold over minimum length

* en inverter
xeip en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xein en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set: aoi21, set_b = !((cross & near) | en_b), so disabling forces the charge state
xsp1 sp en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsp2 set_b cross sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsp3 set_b near sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn1 set_b cross sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn2 sn near vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn3 set_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset delay
* near_b inverter
xdip near_b near vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdin near_b near vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fast rise of the delayed copy, so a rising near lifts the reset at once
* cut in the fast range, where recharging the delay node every period cost about 0.3 uA and a
* crowbar against the fast pull-down; near_b alone lifts the reset there
xdupf dup fast vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdup delay near_b dup vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* slow fall through 0.94 Mohm into 0.13 pF and the resistor's own wiring, which with the response of s1
* keeps the ck low pulse between 200 ns at ff_hot and 500 ns at ss_cold on the extracted core
xddn rdel near_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 127 um of 0.35 um xhigh_po, 0.94 Mohm; 190 um gave a 572 ns pulse at ss_cold once extracted
xrdel delay rdel vss sky130_fd_pr__res_xhigh_po_0p35 l=127
* 8 um square mim, 0.13 pF
xcdel delay vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* fast range: the delay node is pulled down directly, past the resistor, so the pulse is set by
* the fast trigger and this stack
* four times minimum width, so the 0.13 pF falls within a few ns
xdfn1 delay near_b dfast vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdfn2 dfast fast vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
* l=1 limits the crowbar of the slow ramp
xdbp delay_b delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdbn delay_b delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reset_b = near | delayed near, so a reset needs both low
xrp1 reset_b near_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrp2 reset_b delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrn1 reset_b near_b rn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrn2 rn delay_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* nand latch, charge high while the capacitor is charged
xl1p1 charge set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1p2 charge charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1n1 charge set_b l1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1n2 l1 charge_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2p1 charge_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2p2 charge_b charge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2n1 charge_b reset_b l2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2n2 l2 charge vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* charge switch gate, on only while charge and en
xgp1 switch_b charge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2 switch_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn1 switch_b charge gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn2 gn en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charge switch
* two stacked hvt devices keep the off leakage into vc far below 0.3 nA at ff_hot; 4 um charges 4 pF in about 100 ns at ss
xcs1 cmid switch_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs2 vc switch_b cmid vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vc hold while disabled
* 4 pF to ground within 1 us at ss; l=1 for low leakage while running
xhold vc en_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ck driver, ck = en & !charge
xkp1 ck_b charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkp2 ck_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkn1 ck_b charge_b kn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkn2 kn en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* drives the counter, the divider and the output load with edges of a few ns
* l=0.35, because at minimum length the off device leaks about 50 nA at ff_hot
xkop ck ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkon ck ck_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

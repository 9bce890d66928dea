.subckt schmitt_fast vdd vss en pbias_fast nbias vc charge near

* starving sources
* two fast units, 400 nA
xps0 top pbias_fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps1 top pbias_fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a few uA from the 20 nA nbias unit, so the trip node and its wiring fall within tens of ns after
* the charge starts, which ends the fast ck pulse; the series switch cuts it in the slow range,
* where vc rises to vdd while the trip node is held high
xns bot nbias bot_switch vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnen bot_switch en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charge boost
* about 1.5 uA more on the trip node, only while charge is high, so near falls within 20 to 30 ns
* of vc reaching vdd in spite of the trip node's wiring; the falling threshold, set while charge
* is low, keeps the balance of the starving sources
xboost_switch bot charge boost vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost0 boost nbias bot_switch vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xboost1 boost nbias bot_switch vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xboost2 boost nbias bot_switch vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xboost3 boost nbias bot_switch vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trigger stacks
* the gates on vc add about 10 fF, the ratio of lvt to nfet of s1 kept
xp1 pmid vc top vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 trip vc pmid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 trip vc nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1 nmid vc nsrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the lvt diode under the stack raises the falling threshold to about half of vdd, so near, and with
* it the comparator, rises 300 to 600 ns ahead of the crossing at every corner and supply. without
* it the threshold sat at or below vref at ff_hot. the bypass shorts the diode during the charge
* pulse to keep the pull-down of the trip node
xnd nsrc nsrc bot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb nsrc charge bot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* hysteresis
xhps hpsrc pbias_fast top vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpw trip low hpsrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhnw trip low hnsrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhns hnsrc nbias bot vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold the vc-low state while disabled
xpe trip en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer
xb1p low trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1n low trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* nand with en, so near is high while disabled
xnap near low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnbp near en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnan near low nand vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnbn nand en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

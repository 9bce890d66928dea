core in the fast range on an ideal rc node, at 1.6, 1.8 and 2.0 V whatever the corner's supply
.include ../spice/core.spice
.param supply = {vdd}

vsup vdd 0 {supply}
vmeter vdd_core vdd 0

* bias as in benches/harness.spice
ibias 0 ibias 200n
rbias ibias 0 100meg
cbias ibias 0 1p

* en from 1 us, fast high throughout, both through 1 kohm
ven en_source 0 pwl(0 0 1u 0 1.002u {supply})
ren en_source en 1k
vfast fast_source 0 {supply}
rfast fast_source fast 1k

* vref from vdd/3 held on 3 pF
vvref vref_source 0 {supply/3}
rvref vref_source vref 1g
cvref vref 0 3p

* ideal fast rc: 1.6 Mohm, 0.5 pF and 20 fF of wire
rf vc 0 1.6meg
cf vc 0 0.5p
cw_vc vc 0 20f

xcore vdd_core 0 en ibias vc vref fast ck near core

* ck load, a kit inverter and 20 fF of wire
xck_load ck 0 0 vdd vdd ck_load sky130_fd_sc_hd__inv_1
cck ck 0 20f

.ic v(vc)=0
.save v(en) v(ck) v(vc) v(vref) i(vmeter)

.control
* a 1 ns step cap, so the tens-of-ns ck pulse and the vc crossing are resolved
alterparam supply = 1.6
reset
tran 0.2n 20u 0 1n
wrdata core_fast_1p6.dat v(en) v(ck) v(vc) v(vref) i(vmeter)
alterparam supply = 1.8
reset
tran 0.2n 20u 0 1n
wrdata core_fast_1p8.dat v(en) v(ck) v(vc) v(vref) i(vmeter)
alterparam supply = 2.0
reset
tran 0.2n 20u 0 1n
wrdata core_fast_2p0.dat v(en) v(ck) v(vc) v(vref) i(vmeter)
.endc
.end

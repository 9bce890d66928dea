core delay from vc falling through vref to ck falling
.include ../spice/rc_bank.spice
* the top level for its cells and the nominal tc code; only the bank and the core are placed
.include ../spice/rcosc.spice

vdd vdd 0 {vdd}
.csparam supply = {vdd}

* the operating point goes straight to source stepping, as in benches/harness.spice
.options noopiter gminsteps=0

* bias: 200 nA from its own source, 100 Mohm and 1 pF
ibias 0 ibias 200n
rbias ibias 0 100meg
cbias ibias 0 1p

* en through 1 kohm with a 2 ns edge
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_source en 1k

* vref from vdd/3 through 100 kohm onto a 2 pF mim unit of the divider's size
vvref vref_source 0 {vdd/3}
rvref vref_source vref 100k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* rc bank at code 34, tau near 27 us; trim pins through 1 kohm
vhigh high 0 {vdd}
rt0 0 t0 1k
rt1 high t1 1k
rt2 0 t2 1k
rt3 0 t3 1k
rt4 0 t4 1k
rt5 high t5 1k
.param supply = {vdd}
.include tc_pins.spice
xbank vc 0 t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 0 vdd vdd rc_bank

xcore vdd 0 en ibias vc vref 0 ck near core

* ck load, a kit inverter and 20 fF of wire
xck_load ck 0 0 vdd vdd ck_load sky130_fd_sc_hd__inv_1
cck ck 0 20f

.ic v(vc)=0
.save v(vc) v(vref) v(ck)

.control
let half = supply/2
* stop once ck has fallen after the crossing, the last edge that is measured
stop when v(ck) > $&half
tran 2n 45u
delete all
stop when v(ck) < $&half
resume
delete all
meas tran crossing when v(vc)=v(vref) fall=1
meas tran ck_fall when v(ck)=$&half fall=1 td=$&crossing
let delay_ns = (ck_fall - crossing)*1e9
print delay_ns
.endc
.end

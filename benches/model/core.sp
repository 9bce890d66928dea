extracted core on the rc bank at one code in either range, vref from a source at the divider's level
.include setup.spice

vdd vdd 0 {supply}

* the operating point goes straight to source stepping, as in benches/harness.spice
.options noopiter gminsteps=0

* bias: 200 nA from its own source, 100 Mohm and 1 pF
ibias 0 ibias 200n
rbias ibias 0 100meg
cbias ibias 0 1p

* en through 1 kohm with a 2 ns edge
ven en_source 0 pwl(0 0 1u 0 1.002u {supply})
ren en_source en 1k

* vref through 100 kohm onto a 2 pF mim unit of the divider's size
vvref vref_source 0 {reference}
rvref vref_source vref 100k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* trim pins through 1 kohm
vt0 t0_source 0 {supply*trim_t0}
vt1 t1_source 0 {supply*trim_t1}
vt2 t2_source 0 {supply*trim_t2}
vt3 t3_source 0 {supply*trim_t3}
vt4 t4_source 0 {supply*trim_t4}
vt5 t5_source 0 {supply*trim_t5}
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k
rt5 t5_source t5 1k

* tc pins through 1 kohm
vtc0 tc0_source 0 {supply*trim_tc0}
vtc1 tc1_source 0 {supply*trim_tc1}
vtc2 tc2_source 0 {supply*trim_tc2}
vtc3 tc3_source 0 {supply*trim_tc3}
rtc0 tc0_source tc0 1k
rtc1 tc1_source tc1 1k
rtc2 tc2_source tc2 1k
rtc3 tc3_source tc3 1k
vtcb0 tcb0 0 {supply*(1 - trim_tc0)}
vtcb1 tcb1 0 {supply*(1 - trim_tc1)}
vtcb2 tcb2 0 {supply*(1 - trim_tc2)}
vtcb3 tcb3 0 {supply*(1 - trim_tc3)}

.if (fast_range == 1)
vfast fast 0 {supply}
xbank vc 0 t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 fast 0 vdd rc_bank
xcore vdd 0 en ibias vc vref fast ck near core
.else
xbank vc 0 t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 0 vdd vdd rc_bank
xcore vdd 0 en ibias vc vref 0 ck near core
.endif

* top-level wire estimates and the ck load, a kit inverter and 20 fF
cw_vc vc 0 {wire_vc}
cw_vref vref 0 {wire_vref}
cw_ck ck 0 {wire_ck}
xck_load ck 0 0 vdd vdd ck_load sky130_fd_sc_hd__inv_1
cck ck 0 20f

.ic v(vc)=0
.save v(vc) v(vref) v(ck) v(near)

.control
set celsius_value = $&celsius
option temp = $celsius_value
* a step of a few ns in the fast range, for its tens-of-ns ck pulse
if fast_range = 1
  tran $&time_step $&stop_time
else
  tran 50n $&stop_time
end
wrdata core.dat v(vc) v(vref) v(ck) v(near)
.endc
.end

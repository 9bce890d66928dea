divider loaded by the extracted core, one refresh and a discharge of vc through vref
.include setup.spice

vdd vdd 0 {supply}

* bias: 200 nA from its own source, 100 Mohm and 1 pF
ibias 0 ibias 200n
rbias ibias 0 100meg
cbias ibias 0 1p

* en through 1 kohm with a 2 ns edge
ven en_source 0 pwl(0 0 1u 0 1.002u {supply})
ren en_source en 1k

* ck from a kit inverter: armed at 2 us, one refresh pulse ending at refresh_end
vck_source ck_b 0 pwl(0 {supply} 2u {supply} 2.002u 0 {refresh_end - pulse} 0 {refresh_end - pulse + 2n} {supply} {refresh_end} {supply} {refresh_end + 2n} 0)
xck_driver ck_b 0 0 vdd vdd ck sky130_fd_sc_hd__inv_1

* vc held high, then discharged as in the oscillator, so that S1 turns the OTA on and vc crosses vref
vvc vc_source 0 exp({supply} 0 {refresh_end} {tau_estimate} 1 1)
rvc vc_source vc 1k

xdivider vdd 0 en ck vref ref_divider
xcore vdd 0 en ibias vc vref core_ck core

* top-level wire estimates and the ck loads
cw_vc vc 0 {wire_vc}
cw_vref vref 0 {wire_vref}
cw_ck ck 0 {wire_ck}
xck_load core_ck 0 0 vdd vdd core_ck_load sky130_fd_sc_hd__inv_1
cck core_ck 0 20f

.save v(vc) v(vref) v(xcore.near)

.control
tran 10n $&stop_time
wrdata divider.dat v(vc) v(vref) v(xcore.near)
.endc
.end

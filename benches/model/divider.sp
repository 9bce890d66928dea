divider loaded and clocked by the extracted core, with vc driven through two discharges
.include setup.spice

vdd vdd 0 {supply}

* bias: 200 nA from its own source, 100 Mohm and 1 pF
ibias 0 ibias 200n
rbias ibias 0 100meg
cbias ibias 0 1p

* en through 1 kohm with a 2 ns edge
ven en_source 0 pwl(0 0 1u 0 1.002u {supply})
ren en_source en 1k

* vc follows the oscillator's waveform: the first discharge turns the OTA on and off and ends in a
* refresh, as every period does, so the second one sees the divider and the OTA as the oscillator does
.include vc_drive.spice
rvc vc_source vc 1k

* slot is held high in the fast range, so both discharges are refreshed as the flagged one is
.if (fast_range == 1)
vfast fast 0 {supply}
xdivider vdd 0 en ck fast vdd near vref ref_divider
xcore vdd 0 en ibias vc vref fast ck near core
.else
xdivider vdd 0 en ck 0 vdd near vref ref_divider
xcore vdd 0 en ibias vc vref 0 ck near core
.endif

* top-level wire estimates and the ck load, a kit inverter and 20 fF
cw_vc vc 0 {wire_vc}
cw_vref vref 0 {wire_vref}
cw_ck ck 0 {wire_ck}
xck_load ck 0 0 vdd vdd ck_load sky130_fd_sc_hd__inv_1
cck ck 0 20f

.save v(vc) v(vref) v(ck) v(near)

.control
if fast_range = 1
  tran $&time_step $&stop_time
else
  tran 50n $&stop_time
end
wrdata divider.dat v(vc) v(vref) v(ck) v(near)
.endc
.end

.include bias.spice
.include schmitt_rc.spice
.include ota_gate.spice
.include ota.spice
.include schmitt_ota.spice
.include charge_ctrl.spice
.include range_select.spice
.include schmitt_fast.spice
.include comparator_fast.spice

.subckt core vdd vss en ibias vc vref fast ck near

xselect vdd vss en fast vc vc_slow near_slow near_fast cross_slow cross_fast en_slow en_fast near cross range_select
xbias vdd vss en en_slow en_fast ibias pbias_ota pbias_s1 pbias_fast bias

* slow range
xs1 vdd vss en_slow pbias_s1 ibias vc_slow near_slow schmitt_rc
xgate vdd vss en_slow near ota_en ota_gate
xota vdd vss ota_en pbias_ota vc_slow vref ota_out ota
xs2 vdd vss ota_out cross_slow schmitt_ota

* fast range
xs1_fast vdd vss en_fast pbias_fast ibias vc charge near_fast schmitt_fast
xgate_fast vdd vss en_fast near ota_en_fast ota_gate
xcomparator_fast vdd vss ota_en_fast pbias_fast vc vref cross_fast comparator_fast

xctrl vdd vss en fast near cross vc ck charge charge_ctrl
.ends

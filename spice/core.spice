.include bias.spice
.include schmitt_rc.spice
.include ota_gate.spice
.include ota.spice
.include schmitt_ota.spice
.include charge_ctrl.spice

.subckt core vdd vss en ibias vc vref ck

xbias vdd vss en ibias pbias_ota pbias_s1 bias
xs1 vdd vss en pbias_s1 ibias vc near schmitt_rc
xgate vdd vss en near ota_en ota_gate
xota vdd vss ota_en pbias_ota vc vref ota_out ota
xs2 vdd vss ota_out cross schmitt_ota
xctrl vdd vss en near cross vc ck charge_ctrl
.ends

.subckt core vdd vss en ibias vc vref ck

xbias vdd vss en ibias nbias pbias_ota pbias_s1 bias
xs1 vdd vss en pbias_s1 nbias vc near schmitt_rc
xgate vdd vss en near ota_en ota_gate
xota vdd vss ota_en pbias_ota vc vref ota_out ota
xs2 vdd vss ota_out cross schmitt_ota
xctrl vdd vss en near cross vc ck charge_ctrl

* wire estimates
cw_nbias nbias vss 10f
cw_pbias_ota pbias_ota vss 5f
cw_pbias_s1 pbias_s1 vss 5f
cw_near near vss 5f
cw_ota_en ota_en vss 3f
cw_ota_out ota_out vss 3f
cw_cross cross vss 3f
.ends

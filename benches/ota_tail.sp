ota tail current with the ota enabled and vc above vref
.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/schmitt_ota.spice

vdd vdd 0 {vdd}
* the ota takes its supply through its own meter, so the tail is all that flows there
vmeter vdd ota_vdd 0

ibias 0 ibias 200n
rbias ibias 0 100meg
cbias ibias 0 1p
ven en 0 {vdd}
vvref vref 0 {vdd/3}
vvc vc 0 {1.15*vdd/3}

xbias vdd 0 en ibias pbias_ota pbias_s1 bias
xota ota_vdd 0 en pbias_ota vc vref ota_out ota
xs2 vdd 0 ota_out cross schmitt_ota

.save i(vmeter) v(ota_out)

.control
tran 100n 40u
meas tran tail avg i(vmeter) from=30u to=40u
let ota_tail_na = tail*1e9
print ota_tail_na
.endc
.end

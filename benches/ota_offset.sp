ota input offset and tail headroom from a slow ramp of vc through vref

vsup vdd 0 {vdd}

* bias input from its own supply
vibias_supply ibias_supply 0 {vdd}
iibias ibias_supply ibias 200n
ribias ibias_supply ibias 100meg
cibias ibias_supply ibias 1p

* enables held high
ven en_drive 0 {vdd}
ren en_drive en 1k
vota_en ota_en_drive 0 {vdd}
rota_en ota_en_drive ota_en 1k

* vc = vref + vdiff, falling at 0.17 mV/us
* a ramp is used because a dc sweep stalls in gmin stepping where s2 flips. at this rate the
* output lags a dc sweep without s2 by under 0.1 mV.
vvref vref 0 {vdd/3}
vdiff vc vref pwl(0 40m 480u -40m)

xbias vdd 0 en ibias pbias_ota pbias_s1 bias
xota vdd 0 ota_en pbias_ota vc vref ota_out ota
xs2 vdd 0 ota_out cross schmitt_ota
xload cross 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1
cload cross 0 2f

.save v(vdd) v(vc) v(vref) v(ota_out) v(xota.tail_top) v(xota.tail)
.tran 100n 480u

* trip point, ota_out rises through vdd/2 as vc falls
.meas tran ota_offset_mv find par('(v(vc)-v(vref))*1000') when v(ota_out)={vdd/2} rise=1

* tail source and switch drops with vc at vref
.meas tran ota_source_vds_mv find par('(v(vdd)-v(xota.tail_top))*1000') at=240u
.meas tran ota_switch_vds_mv find par('(v(xota.tail_top)-v(xota.tail))*1000') at=240u

.end

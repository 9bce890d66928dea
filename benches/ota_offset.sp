ota input offset and tail headroom from a slow ramp of vc through vref
.include ../spice/core.spice

vsup vdd 0 {vdd}

* bias input from its own supply
vibias_supply ibias_supply 0 {vdd}
iibias ibias_supply ibias 200n
ribias ibias_supply ibias 100meg
cibias ibias_supply ibias 1p

* en rises at 1 us
ven en_drive 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_drive en 1k

* vref held on 3 pF
vvref_source vref_source 0 {vdd/3}
rvref vref_source vref 1g
cvref vref 0 3p

* vc = vref + vdiff: high to end the first charge and held while the bias settles, then from
* 20 mV above vref to 20 mV below it at 0.17 mV/us
* a ramp is used because a dc sweep stalls in gmin stepping where s2 flips. at this rate the
* output lags a dc sweep without s2 by under 0.1 mV.
vdiff vc_source vref_source pwl(0 {-vdd/3} 1u {-vdd/3} 1.2u {2*vdd/3} 60u {2*vdd/3} 61u 20m 301u -20m)
rvc vc_source vc 1k
cvc vc 0 4p

xcore vdd 0 en ibias vc vref 0 ck near core
xck_load ck 0 0 vdd vdd ck_load sky130_fd_sc_hd__inv_1
cck ck 0 20f

* inner nets carry the extracted core's names, each block and net joined by an underscore
.save v(vdd) v(vc) v(vref) v(xcore.ota_out) v(xcore.xota_mirror) v(xcore.xota_tail_top) v(xcore.xota_tail)

.control
tran 100n 301u

* trip point, ota_out rises through the mirror gate level as vc falls
* the first 10 us after the ota turns on are left out, because its start can lift ota_out past the mirror level
* s2 flips above this level and sets the latch, whose charge switch then pulls vc away, so ota_out
* is taken where the two load devices carry equal currents
meas tran t_balanced when v(xcore.ota_out)=v(xcore.xota_mirror) rise=1 td=71u
let offset = (v(vc) - v(vref))*1000
meas tran ota_offset_mv find offset at=t_balanced

* tail source and switch drops at the same point, vc at vref plus the offset
let source_vds = (v(vdd) - v(xcore.xota_tail_top))*1000
let switch_vds = (v(xcore.xota_tail_top) - v(xcore.xota_tail))*1000
meas tran ota_source_vds_mv find source_vds at=t_balanced
meas tran ota_switch_vds_mv find switch_vds at=t_balanced
.endc

.end

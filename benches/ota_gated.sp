ota supply current gated, enabled and with en low

* trapezoidal integration leaves slowly decaying false currents of tens of nA in the kit's charge models, so gear is used
.options method=gear

* supplies, one meter per block
vsup vdd 0 {vdd}
vmeter_bias vdd vdd_bias 0
vmeter_ota vdd vdd_ota 0
vmeter_s2 vdd vdd_s2 0

* bias input from its own supply
vibias_supply ibias_supply 0 {vdd}
iibias ibias_supply ibias 200n
ribias ibias_supply ibias 100meg
cibias ibias_supply ibias 1p

* en high until 135 us, ota_en high from 110 to 130 us
ven en_drive 0 pwl(0 {vdd} 135u {vdd} 135.002u 0)
ren en_drive en 1k
vota_en ota_en_drive 0 pwl(0 0 110u 0 110.002u {vdd} 130u {vdd} 130.002u 0)
rota_en ota_en_drive ota_en 1k

* vref held on 3 pF
vvref_source vref_source 0 {vdd/3}
rvref vref_source vref 1g
cvref vref 0 3p

* vc from vdd down to vref over 100 us, back to 1.15 vref for the enabled window, ground with en low
vvc vc 0 pwl(0 {vdd} 5u {vdd} 105u {vdd/3} 106u {vdd/3} 108u {1.15*vdd/3} 135u {1.15*vdd/3} 136u 0)

xbias vdd_bias 0 en ibias pbias_ota pbias_s1 bias
xota vdd_ota 0 ota_en pbias_ota vc vref ota_out ota
xs2 vdd_s2 0 ota_out cross schmitt_ota
xload cross 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1
cload cross 0 2f

.save i(vmeter_bias) i(vmeter_ota) i(vmeter_s2)
.tran 20n 150u

* gated sweep
.meas tran ota_gated_na max par('(i(vmeter_ota)+i(vmeter_s2))*1e9') from=5u to=105u
.meas tran bias_idd_na avg par('i(vmeter_bias)*1e9') from=5u to=105u

* enabled, after settling
.meas tran ota_on_na avg par('i(vmeter_ota)*1e9') from=120u to=130u

* en low, from 10 us after it falls
.meas tran ota_off_en_low_na avg par('(i(vmeter_bias)+i(vmeter_ota)+i(vmeter_s2))*1e9') from=145u to=150u

.end

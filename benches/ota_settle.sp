ota settling after ota_en and delay from the vref crossing to cross

vsup vdd 0 {vdd}

* bias input from its own supply
vibias_supply ibias_supply 0 {vdd}
iibias ibias_supply ibias 200n
ribias ibias_supply ibias 100meg
cibias ibias_supply ibias 1p

* vc ramps from 1.15 vref at 30 mV/us (at 1.8 V, scaled with vdd) and crosses vref at 3 us
.param slope={0.03e6*vdd/1.8}
.param t_cross={0.15*vdd/3/slope}
.param t_end={t_cross+3u}
vvc vc 0 pwl(0 {1.15*vdd/3} {t_end} {1.15*vdd/3-slope*t_end})

* ota_en rises 2.3 us before the crossing
.param t_enable={t_cross-2.3u}
ven en_drive 0 {vdd}
ren en_drive en 1k
vota_en ota_en_drive 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
rota_en ota_en_drive ota_en 1k

* vref held on 3 pF, so the kick of the input pair is seen
vvref_source vref_source 0 {vdd/3}
rvref vref_source vref 1g
cvref vref 0 3p

xbias vdd 0 en ibias pbias_ota pbias_s1 bias
xota vdd 0 ota_en pbias_ota vc vref ota_out ota
xs2 vdd 0 ota_out cross schmitt_ota
xload cross 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1
cload cross 0 2f

.save v(vdd) v(vc) v(vref) v(ota_en) v(ota_out) v(cross) v(xota.mirror) v(pbias_ota)

.control
tran 2n 6u
let supply = v(vdd)[0]
let half = supply/2

meas tran t_enabled when v(ota_en)=half rise=1
meas tran t_vc_at_vref when v(vc)=v(vref) fall=1
meas tran t_cross_rise when v(cross)=half rise=1

* low levels 1 us before the crossing, with vc still 1.05 vref
let t_final = t_vc_at_vref - 1u
meas tran out_low find v(ota_out) at=t_final
meas tran mirror_low find v(xota.mirror) at=t_final

* settled once ota_out stays within 0.1 vdd of its low level and the mirror gate within 10 % of its own
let window = (time gt t_enabled) and (time lt t_final)
let mirror_off = abs(v(xota.mirror) - mirror_low) gt 0.1*mirror_low
let out_off = abs(v(ota_out) - out_low) gt 0.1*supply
let t_last = vecmax(time * window * (mirror_off or out_off))
let settle = (t_last - t_enabled) * 1e6
if settle lt 0
  let settle = 0
end
echo "ota_settle_us = $&settle"

let delay = (t_cross_rise - t_vc_at_vref) * 1e6
echo "ota_delay_us = $&delay"

* turn-on disturbances
let glitch = vecmax(v(ota_out) * window) * 1000
let before = (time gt t_enabled) and (time lt t_vc_at_vref)
echo "ota_glitch_mv = $&glitch"
let pbias_start = v(pbias_ota)[0]
let pbias_step = vecmax(abs(v(pbias_ota) - pbias_start) * before) * 1000
echo "ota_pbias_step_mv = $&pbias_step"
let vref_start = v(vref)[0]
let vref_kick = vecmax(abs(v(vref) - vref_start) * before) * 1000
echo "ota_vref_kick_mv = $&vref_kick"

let false_cross = vecmax((v(cross) gt half) * (time lt t_vc_at_vref))
echo "ota_false_cross = $&false_cross"
.endc

.end

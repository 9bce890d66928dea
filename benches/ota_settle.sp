ota settling after s1 enables it and delay from the vref crossing to cross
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

* vref held on 3 pF, so the kick of the input pair is seen
vvref_source vref_source 0 {vdd/3}
rvref vref_source vref 1g
cvref vref 0 3p

* vc high to end the first charge and held there while the ota bias settles, then a fast fall
* through the s1 threshold to 1.15 vref, from where it ramps at 30 mV/us (at 1.8 V, scaled with
* vdd) and crosses vref 3 us later
.param t_fall = 60u
.param t_ramp = {t_fall + 0.5u}
.param slope = {0.03e6*vdd/1.8}
.param t_cross = {t_ramp + 0.15*vdd/3/slope}
.param t_end = {t_cross + 3u}
.csparam t_fall_s = {t_fall}
.csparam t_cross_s = {t_cross}
.csparam t_end_s = {t_end}
vvc vc_source 0 pwl(0 0 1u 0 1.2u {vdd} {t_fall} {vdd} {t_ramp} {1.15*vdd/3} {t_end} {1.15*vdd/3 - slope*(t_end - t_ramp)})
rvc vc_source vc 1k
cvc vc 0 4p

xcore vdd 0 en ibias vc vref 0 ck near core
xck_load ck 0 0 vdd vdd ck_load sky130_fd_sc_hd__inv_1
cck ck 0 20f

* inner nets carry the extracted core's names, each block and net joined by an underscore
.save v(vdd) v(vc) v(vref) v(xcore.ota_en) v(xcore.ota_out) v(xcore.cross) v(xcore.xota_mirror) v(xcore.pbias_ota)

.control
let stop = t_end_s
tran 2n $&stop 0 10n
let supply = v(vdd)[0]
let half = supply/2

let start = t_fall_s
meas tran t_enabled when v(xcore.ota_en)=half rise=1 td=$&start
meas tran t_vc_at_vref when v(vc)=v(vref) fall=1 td=$&start
meas tran t_cross_rise when v(xcore.cross)=half rise=1 td=$&start
let window_us = (t_cross_s - t_enabled)*1e6
echo "ota_window_us = $&window_us"

* low levels 1 us before the crossing, with vc still 1.05 vref
let t_final = t_cross_s - 1u
meas tran out_low find v(xcore.ota_out) at=t_final
meas tran mirror_low find v(xcore.xota_mirror) at=t_final

* settled once ota_out stays within 0.1 vdd of its low level and the mirror gate within 10 % of its own
let window = (time gt t_enabled) and (time lt t_final)
let mirror_off = abs(v(xcore.xota_mirror) - mirror_low) gt 0.1*mirror_low
let out_off = abs(v(xcore.ota_out) - out_low) gt 0.1*supply
let t_last = vecmax(time * window * (mirror_off or out_off))
let settle = (t_last - t_enabled) * 1e6
if settle lt 0
  let settle = 0
end
echo "ota_settle_us = $&settle"

let delay = (t_cross_rise - t_vc_at_vref) * 1e6
echo "ota_delay_us = $&delay"

* turn-on disturbances
let glitch = vecmax(v(xcore.ota_out) * window) * 1000
let before = (time gt t_enabled) and (time lt t_cross_s)
echo "ota_glitch_mv = $&glitch"
meas tran pbias_start find v(xcore.pbias_ota) at=t_enabled
let pbias_step = vecmax(abs(v(xcore.pbias_ota) - pbias_start) * before) * 1000
echo "ota_pbias_step_mv = $&pbias_step"
meas tran vref_start find v(vref) at=t_enabled
let vref_kick = vecmax(abs(v(vref) - vref_start) * before) * 1000
echo "ota_vref_kick_mv = $&vref_kick"

* cross before the crossing, from the end of the first charge
let false_cross = vecmax((v(xcore.cross) gt half) * (time gt start) * (time lt t_cross_s))
echo "ota_false_cross = $&false_cross"
.endc

.end

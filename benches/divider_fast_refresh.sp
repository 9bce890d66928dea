divider alone in the fast range, ideal ck, near and slot, refreshed every 32 periods
.include ../spice/ref_divider.spice

vsup vdd 0 {vdd}

* the fast period moves with the corner's passives: about 0.75 of tt at ff_hot and 1.28 at ss_cold;
* the three corners differ in supply, so the supply picks the timing
.param timing = {vdd < 1.7 ? 1.28 : (vdd > 1.9 ? 0.75 : 1)}
.param period = {977n*timing}
.param ck_low = {40n*timing}
.param window = {600n*timing}
.param t_en = 2u
.param periods = 64
.param first_slot = 16
.param t_stop = {t_en + (periods + 1)*period}

* en rises after a long grounding, which gives the settled value
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren en_drive en 1k

* ck falls at t_en + k period and rises ck_low later; it is low while en is low
vck ck 0 pulse(0 {vdd} {t_en + ck_low} 2n 2n {period - ck_low - 4n} {period})

* near falls 5 ns after the ck fall, as the charge lifts vc, and rises window after the ck rise
vnear near 0 pulse({vdd} 0 {t_en + 5n} 2n 2n {ck_low + window - 5n} {period})

* slot as the counter drives it, one period in 32, moving 1 ns after the ck fall
vslot slot 0 pulse(0 {vdd} {t_en + first_slot*period + 1n} 2n 2n {period - 2n} {32*period})

xdut vdd 0 en ck vdd slot near vref ref_divider

* load of the OTA input pair, 48 um2 of lvt gate in inversion, and the top level's wire estimate
xload0 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xload1 vdd vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_vref vref 0 10f

.save v(vref) v(ck) v(near) v(slot) v(xdut.refresh)

.csparam t_en_s = {t_en}
.csparam period_s = {period}
.csparam ck_low_s = {ck_low}
.csparam window_s = {window}
.csparam periods_s = {periods}
.csparam first_slot_s = {first_slot}
.csparam t_stop_s = {t_stop}
.csparam supply_s = {vdd}

.control
let stop = t_stop_s
tran 1n $&stop 0 20n

* settled value, in the first discharge after the long grounding
let t_settled = t_en_s + 0.5*period_s
meas tran vref_settled find v(vref) at=$&t_settled
let vref_settled_v = vref_settled
print vref_settled_v

* vref at every crossing, 2 ns before the ck fall
let crossings = vector(periods_s)
let k = 1
while k <= periods_s
  let t_cross = t_en_s + k*period_s - 2n
  meas tran vref_cross find v(vref) at=$&t_cross
  let crossings[k - 1] = vref_cross
  let k = k + 1
end

* error at the end of each refresh, at the crossing that closes its period
let errors = vector(2)
let first_end = first_slot_s + 1
let errors[0] = 100*(crossings[first_end - 1]/vref_settled - 1)
let errors[1] = 100*(crossings[first_end + 31]/vref_settled - 1)
let refresh1_error_pct = errors[0]
let refresh2_error_pct = errors[1]
let refresh_error_pct = vecmax(abs(errors))
print refresh1_error_pct refresh2_error_pct refresh_error_pct

* spread of vref over the 64 crossings as a share of its mean
let mean_vref = mean(crossings)
let vref_spread_pct = 100*vecmax(abs(crossings/mean_vref - 1))
let vref_span_pct = 100*(vecmax(crossings) - vecmin(crossings))/mean_vref
print vref_spread_pct vref_span_pct

* refresh pulses, each as long as the window
let refresh_high = v(xdut.refresh) gt supply_s/2
let last = length(time) - 1
let rising = refresh_high[1,last]*(1 - refresh_high[0,last - 1])
let refresh_rises = mean(rising)*length(rising)
print refresh_rises
.endc

.end

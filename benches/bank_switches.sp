closed share and open leakage of every switch of both variants of the rc bank, with vc at the supply
* typed out by scripts/bank_switches.py (make bank-switches); change the script, not this file
.include ../spice/rcosc.spice

.param supply = {vdd}
.csparam supply = {vdd}

* a 1 us ramp on vc settles each string from zero, because an operating point with vc at the supply
* can land on a false solution of the xhigh_po bodies
vvc vc 0 pwl(0 0 1u {vdd})
vvc_other vc_other 0 pwl(0 0 1u {vdd})

vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vtc0 tc0 0 0
vtc1 tc1 0 0
vtc2 tc2 0 0
vtc3 tc3 0 0
vtcb0 tcb0 0 0
vtcb1 tcb1 0 0
vtcb2 tcb2 0 0
vtcb3 tcb3 0 0

xbank vc 0 t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 rc_bank
xbank_other vc_other 0 t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 rc_bank_other

* segment ends and switch currents
.save i(vvc) v(vc) v(xbank.bit0_top) v(xbank.bit1_top) v(xbank.bit2_top)
.save v(xbank.bit3_top) v(xbank.bit4_top) v(xbank.range_top) v(xbank.step0_top)
.save v(xbank.step1_top) v(xbank.step2_top) v(xbank.step3_top) v(xbank.step4_top)
.save v(xbank.tc0_mid) v(xbank.tc0_top) v(xbank.tc1_mid) v(xbank.tc1_top)
.save v(xbank.tc2_mid) v(xbank.tc2_top) v(xbank.tc3_mid) v(xbank.tc3_top)
.save i(vvc_other) v(vc_other) v(xbank_other.bit0_top) v(xbank_other.bit1_top)
.save v(xbank_other.bit2_top) v(xbank_other.bit3_top) v(xbank_other.bit4_top)
.save v(xbank_other.range_top) v(xbank_other.step0_top) v(xbank_other.step1_top)
.save v(xbank_other.step2_top) v(xbank_other.step3_top) v(xbank_other.step4_top)
.save v(xbank_other.tc0_mid) v(xbank_other.tc0_top) v(xbank_other.tc1_mid)
.save v(xbank_other.tc1_top) v(xbank_other.tc2_mid) v(xbank_other.tc2_top)
.save v(xbank_other.tc3_mid) v(xbank_other.tc3_top)
.save @m.xbank.xrange_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xbit4_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xstep4_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xstep4_range.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xbit3_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xstep3_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xstep3_range.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xbit2_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xstep2_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xstep2_range.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xbit1_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xstep1_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xstep1_range.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xbit0_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xstep0_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xstep0_range.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xpair_msb_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xpair_msb_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xpair_third_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xpair_third_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xpair_second_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xpair_second_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xpair_lsb_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank.xpair_lsb_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xrange_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xbit4_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xstep4_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xstep4_range.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xbit3_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xstep3_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xstep3_range.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xbit2_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xstep2_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xstep2_range.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xbit1_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xstep1_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xstep1_range.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xbit0_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xstep0_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xstep0_range.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xpair_msb_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xpair_msb_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xpair_third_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xpair_third_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xpair_second_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xpair_second_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xpair_lsb_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbank_other.xpair_lsb_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]

.control
* results live in the constant plot, so that they outlast each run
let leak_bit0_switch = 0
let leak_bit1_switch = 0
let leak_bit2_switch = 0
let leak_bit3_switch = 0
let leak_bit4_switch = 0
let leak_combined_pct = 0
let leak_other_bit0_switch = 0
let leak_other_bit1_switch = 0
let leak_other_bit2_switch = 0
let leak_other_bit3_switch = 0
let leak_other_bit4_switch = 0
let leak_other_pair_lsb_h_switch = 0
let leak_other_pair_lsb_x_switch = 0
let leak_other_pair_msb_h_switch = 0
let leak_other_pair_msb_x_switch = 0
let leak_other_pair_second_h_switch = 0
let leak_other_pair_second_x_switch = 0
let leak_other_pair_third_h_switch = 0
let leak_other_pair_third_x_switch = 0
let leak_other_pct = 0
let leak_other_range_switch = 0
let leak_other_step0_range = 0
let leak_other_step0_switch = 0
let leak_other_step1_range = 0
let leak_other_step1_switch = 0
let leak_other_step2_range = 0
let leak_other_step2_switch = 0
let leak_other_step3_range = 0
let leak_other_step3_switch = 0
let leak_other_step4_range = 0
let leak_other_step4_switch = 0
let leak_pair_lsb_h_switch = 0
let leak_pair_lsb_x_switch = 0
let leak_pair_msb_h_switch = 0
let leak_pair_msb_x_switch = 0
let leak_pair_second_h_switch = 0
let leak_pair_second_x_switch = 0
let leak_pair_third_h_switch = 0
let leak_pair_third_x_switch = 0
let leak_range_switch = 0
let leak_step0_range = 0
let leak_step0_switch = 0
let leak_step1_range = 0
let leak_step1_switch = 0
let leak_step2_range = 0
let leak_step2_switch = 0
let leak_step3_range = 0
let leak_step3_switch = 0
let leak_step4_range = 0
let leak_step4_switch = 0
let on_bit0_switch = 0
let on_bit1_switch = 0
let on_bit2_switch = 0
let on_bit3_switch = 0
let on_bit4_switch = 0
let on_combined_pct = 0
let on_other_bit0_switch = 0
let on_other_bit1_switch = 0
let on_other_bit2_switch = 0
let on_other_bit3_switch = 0
let on_other_bit4_switch = 0
let on_other_pair_lsb_h_switch = 0
let on_other_pair_lsb_x_switch = 0
let on_other_pair_msb_h_switch = 0
let on_other_pair_msb_x_switch = 0
let on_other_pair_second_h_switch = 0
let on_other_pair_second_x_switch = 0
let on_other_pair_third_h_switch = 0
let on_other_pair_third_x_switch = 0
let on_other_pct = 0
let on_other_range_switch = 0
let on_other_step0_range = 0
let on_other_step0_switch = 0
let on_other_step1_range = 0
let on_other_step1_switch = 0
let on_other_step2_range = 0
let on_other_step2_switch = 0
let on_other_step3_range = 0
let on_other_step3_switch = 0
let on_other_step4_range = 0
let on_other_step4_switch = 0
let on_pair_lsb_h_switch = 0
let on_pair_lsb_x_switch = 0
let on_pair_msb_h_switch = 0
let on_pair_msb_x_switch = 0
let on_pair_second_h_switch = 0
let on_pair_second_x_switch = 0
let on_pair_third_h_switch = 0
let on_pair_third_x_switch = 0
let on_range_switch = 0
let on_step0_range = 0
let on_step0_switch = 0
let on_step1_range = 0
let on_step1_switch = 0
let on_step2_range = 0
let on_step2_switch = 0
let on_step3_range = 0
let on_step3_switch = 0
let on_step4_range = 0
let on_step4_switch = 0
let segment_bit0_switch = 0
let segment_bit1_switch = 0
let segment_bit2_switch = 0
let segment_bit3_switch = 0
let segment_bit4_switch = 0
let segment_other_bit0_switch = 0
let segment_other_bit1_switch = 0
let segment_other_bit2_switch = 0
let segment_other_bit3_switch = 0
let segment_other_bit4_switch = 0
let segment_other_pair_lsb_h_switch = 0
let segment_other_pair_lsb_x_switch = 0
let segment_other_pair_msb_h_switch = 0
let segment_other_pair_msb_x_switch = 0
let segment_other_pair_second_h_switch = 0
let segment_other_pair_second_x_switch = 0
let segment_other_pair_third_h_switch = 0
let segment_other_pair_third_x_switch = 0
let segment_other_range_switch = 0
let segment_other_step0_range = 0
let segment_other_step0_switch = 0
let segment_other_step1_range = 0
let segment_other_step1_switch = 0
let segment_other_step2_range = 0
let segment_other_step2_switch = 0
let segment_other_step3_range = 0
let segment_other_step3_switch = 0
let segment_other_step4_range = 0
let segment_other_step4_switch = 0
let segment_pair_lsb_h_switch = 0
let segment_pair_lsb_x_switch = 0
let segment_pair_msb_h_switch = 0
let segment_pair_msb_x_switch = 0
let segment_pair_second_h_switch = 0
let segment_pair_second_x_switch = 0
let segment_pair_third_h_switch = 0
let segment_pair_third_x_switch = 0
let segment_range_switch = 0
let segment_step0_range = 0
let segment_step0_switch = 0
let segment_step1_range = 0
let segment_step1_switch = 0
let segment_step2_range = 0
let segment_step2_switch = 0
let segment_step3_range = 0
let segment_step3_switch = 0
let segment_step4_range = 0
let segment_step4_switch = 0

* open_low: frequency code 0, tc code 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vtc0 dc = 0
alter vtcb0 dc = $&supply
alter vtc1 dc = 0
alter vtcb1 dc = $&supply
alter vtc2 dc = 0
alter vtcb2 dc = $&supply
alter vtc3 dc = 0
alter vtcb3 dc = $&supply
tran 20n 8u uic
let last = length(time) - 1
let string_current = abs(i(vvc)[last])
let const.segment_range_switch = (v(xbank.range_top)[last] - v(xbank.bit4_top)[last])/string_current
let drain = @m.xbank.xrange_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_range_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_bit4_switch = (v(xbank.bit4_top)[last] - v(xbank.step4_top)[last])/string_current
let drain = @m.xbank.xbit4_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_bit4_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_step4_switch = (v(xbank.step4_top)[last] - v(xbank.bit3_top)[last])/string_current
let drain = @m.xbank.xstep4_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_step4_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_step4_range = (v(xbank.step4_top)[last] - v(xbank.bit3_top)[last])/string_current
let drain = @m.xbank.xstep4_range.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_step4_range = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_bit3_switch = (v(xbank.bit3_top)[last] - v(xbank.step3_top)[last])/string_current
let drain = @m.xbank.xbit3_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_bit3_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_step3_switch = (v(xbank.step3_top)[last] - v(xbank.bit2_top)[last])/string_current
let drain = @m.xbank.xstep3_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_step3_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_step3_range = (v(xbank.step3_top)[last] - v(xbank.bit2_top)[last])/string_current
let drain = @m.xbank.xstep3_range.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_step3_range = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_bit2_switch = (v(xbank.bit2_top)[last] - v(xbank.step2_top)[last])/string_current
let drain = @m.xbank.xbit2_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_bit2_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_step2_switch = (v(xbank.step2_top)[last] - v(xbank.bit1_top)[last])/string_current
let drain = @m.xbank.xstep2_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_step2_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_step2_range = (v(xbank.step2_top)[last] - v(xbank.bit1_top)[last])/string_current
let drain = @m.xbank.xstep2_range.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_step2_range = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_bit1_switch = (v(xbank.bit1_top)[last] - v(xbank.step1_top)[last])/string_current
let drain = @m.xbank.xbit1_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_bit1_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_step1_switch = (v(xbank.step1_top)[last] - v(xbank.bit0_top)[last])/string_current
let drain = @m.xbank.xstep1_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_step1_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_step1_range = (v(xbank.step1_top)[last] - v(xbank.bit0_top)[last])/string_current
let drain = @m.xbank.xstep1_range.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_step1_range = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_bit0_switch = (v(xbank.bit0_top)[last] - v(xbank.step0_top)[last])/string_current
let drain = @m.xbank.xbit0_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_bit0_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_step0_switch = (v(xbank.step0_top)[last] - v(xbank.tc3_top)[last])/string_current
let drain = @m.xbank.xstep0_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_step0_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_step0_range = (v(xbank.step0_top)[last] - v(xbank.tc3_top)[last])/string_current
let drain = @m.xbank.xstep0_range.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_step0_range = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_pair_msb_x_switch = (v(xbank.tc3_top)[last] - v(xbank.tc3_mid)[last])/string_current
let drain = @m.xbank.xpair_msb_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_pair_msb_x_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_pair_third_x_switch = (v(xbank.tc2_top)[last] - v(xbank.tc2_mid)[last])/string_current
let drain = @m.xbank.xpair_third_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_pair_third_x_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_pair_second_x_switch = (v(xbank.tc1_top)[last] - v(xbank.tc1_mid)[last])/string_current
let drain = @m.xbank.xpair_second_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_pair_second_x_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_pair_lsb_x_switch = (v(xbank.tc0_top)[last] - v(xbank.tc0_mid)[last])/string_current
let drain = @m.xbank.xpair_lsb_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_pair_lsb_x_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let string_current = abs(i(vvc_other)[last])
let const.segment_other_range_switch = (v(xbank_other.range_top)[last] - v(xbank_other.bit4_top)[last])/string_current
let drain = @m.xbank_other.xrange_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_range_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_bit4_switch = (v(xbank_other.bit4_top)[last] - v(xbank_other.step4_top)[last])/string_current
let drain = @m.xbank_other.xbit4_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_bit4_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_step4_switch = (v(xbank_other.step4_top)[last] - v(xbank_other.bit3_top)[last])/string_current
let drain = @m.xbank_other.xstep4_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_step4_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_step4_range = (v(xbank_other.step4_top)[last] - v(xbank_other.bit3_top)[last])/string_current
let drain = @m.xbank_other.xstep4_range.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_step4_range = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_bit3_switch = (v(xbank_other.bit3_top)[last] - v(xbank_other.step3_top)[last])/string_current
let drain = @m.xbank_other.xbit3_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_bit3_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_step3_switch = (v(xbank_other.step3_top)[last] - v(xbank_other.bit2_top)[last])/string_current
let drain = @m.xbank_other.xstep3_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_step3_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_step3_range = (v(xbank_other.step3_top)[last] - v(xbank_other.bit2_top)[last])/string_current
let drain = @m.xbank_other.xstep3_range.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_step3_range = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_bit2_switch = (v(xbank_other.bit2_top)[last] - v(xbank_other.step2_top)[last])/string_current
let drain = @m.xbank_other.xbit2_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_bit2_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_step2_switch = (v(xbank_other.step2_top)[last] - v(xbank_other.bit1_top)[last])/string_current
let drain = @m.xbank_other.xstep2_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_step2_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_step2_range = (v(xbank_other.step2_top)[last] - v(xbank_other.bit1_top)[last])/string_current
let drain = @m.xbank_other.xstep2_range.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_step2_range = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_bit1_switch = (v(xbank_other.bit1_top)[last] - v(xbank_other.step1_top)[last])/string_current
let drain = @m.xbank_other.xbit1_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_bit1_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_step1_switch = (v(xbank_other.step1_top)[last] - v(xbank_other.bit0_top)[last])/string_current
let drain = @m.xbank_other.xstep1_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_step1_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_step1_range = (v(xbank_other.step1_top)[last] - v(xbank_other.bit0_top)[last])/string_current
let drain = @m.xbank_other.xstep1_range.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_step1_range = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_bit0_switch = (v(xbank_other.bit0_top)[last] - v(xbank_other.step0_top)[last])/string_current
let drain = @m.xbank_other.xbit0_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_bit0_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_step0_switch = (v(xbank_other.step0_top)[last] - v(xbank_other.tc3_top)[last])/string_current
let drain = @m.xbank_other.xstep0_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_step0_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_step0_range = (v(xbank_other.step0_top)[last] - v(xbank_other.tc3_top)[last])/string_current
let drain = @m.xbank_other.xstep0_range.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_step0_range = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_pair_msb_x_switch = (v(xbank_other.tc3_top)[last] - v(xbank_other.tc3_mid)[last])/string_current
let drain = @m.xbank_other.xpair_msb_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_pair_msb_x_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_pair_third_x_switch = (v(xbank_other.tc2_top)[last] - v(xbank_other.tc2_mid)[last])/string_current
let drain = @m.xbank_other.xpair_third_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_pair_third_x_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_pair_second_x_switch = (v(xbank_other.tc1_top)[last] - v(xbank_other.tc1_mid)[last])/string_current
let drain = @m.xbank_other.xpair_second_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_pair_second_x_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_pair_lsb_x_switch = (v(xbank_other.tc0_top)[last] - v(xbank_other.tc0_mid)[last])/string_current
let drain = @m.xbank_other.xpair_lsb_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_pair_lsb_x_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
destroy

* open_high: frequency code 0, tc code 15
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vtc0 dc = $&supply
alter vtcb0 dc = 0
alter vtc1 dc = $&supply
alter vtcb1 dc = 0
alter vtc2 dc = $&supply
alter vtcb2 dc = 0
alter vtc3 dc = $&supply
alter vtcb3 dc = 0
tran 20n 8u uic
let last = length(time) - 1
let string_current = abs(i(vvc)[last])
let const.segment_pair_msb_h_switch = (v(xbank.tc3_mid)[last] - v(xbank.tc2_top)[last])/string_current
let drain = @m.xbank.xpair_msb_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_pair_msb_h_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_pair_third_h_switch = (v(xbank.tc2_mid)[last] - v(xbank.tc1_top)[last])/string_current
let drain = @m.xbank.xpair_third_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_pair_third_h_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_pair_second_h_switch = (v(xbank.tc1_mid)[last] - v(xbank.tc0_top)[last])/string_current
let drain = @m.xbank.xpair_second_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_pair_second_h_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let const.segment_pair_lsb_h_switch = (v(xbank.tc0_mid)[last] - 0)/string_current
let drain = @m.xbank.xpair_lsb_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_pair_lsb_h_switch = leak
if leak gt const.leak_combined_pct
  let const.leak_combined_pct = leak
end
let string_current = abs(i(vvc_other)[last])
let const.segment_other_pair_msb_h_switch = (v(xbank_other.tc3_mid)[last] - v(xbank_other.tc2_top)[last])/string_current
let drain = @m.xbank_other.xpair_msb_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_pair_msb_h_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_pair_third_h_switch = (v(xbank_other.tc2_mid)[last] - v(xbank_other.tc1_top)[last])/string_current
let drain = @m.xbank_other.xpair_third_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_pair_third_h_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_pair_second_h_switch = (v(xbank_other.tc1_mid)[last] - v(xbank_other.tc0_top)[last])/string_current
let drain = @m.xbank_other.xpair_second_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_pair_second_h_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
let const.segment_other_pair_lsb_h_switch = (v(xbank_other.tc0_mid)[last] - 0)/string_current
let drain = @m.xbank_other.xpair_lsb_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let leak = 100*abs(drain[last])/string_current
let const.leak_other_pair_lsb_h_switch = leak
if leak gt const.leak_other_pct
  let const.leak_other_pct = leak
end
destroy

* bit0: frequency code 1
alter vt0 dc = $&supply
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vtc0 dc = 0
alter vtcb0 dc = $&supply
alter vtc1 dc = $&supply
alter vtcb1 dc = 0
alter vtc2 dc = 0
alter vtcb2 dc = $&supply
alter vtc3 dc = $&supply
alter vtcb3 dc = 0
tran 20n 8u uic
let last = length(time) - 1
let string_current = abs(i(vvc)[last])
let drain = @m.xbank.xbit0_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.bit0_top)[last] - v(xbank.step0_top)[last])/abs(drain[last]))/const.segment_bit0_switch
let const.on_bit0_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xstep0_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.step0_top)[last] - v(xbank.tc3_top)[last])/abs(drain[last]))/const.segment_step0_switch
let const.on_step0_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let string_current = abs(i(vvc_other)[last])
let drain = @m.xbank_other.xbit0_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.bit0_top)[last] - v(xbank_other.step0_top)[last])/abs(drain[last]))/const.segment_other_bit0_switch
let const.on_other_bit0_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xstep0_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.step0_top)[last] - v(xbank_other.tc3_top)[last])/abs(drain[last]))/const.segment_other_step0_switch
let const.on_other_step0_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
destroy

* bit1: frequency code 2
alter vt0 dc = 0
alter vt1 dc = $&supply
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vtc0 dc = 0
alter vtcb0 dc = $&supply
alter vtc1 dc = $&supply
alter vtcb1 dc = 0
alter vtc2 dc = 0
alter vtcb2 dc = $&supply
alter vtc3 dc = $&supply
alter vtcb3 dc = 0
tran 20n 8u uic
let last = length(time) - 1
let string_current = abs(i(vvc)[last])
let drain = @m.xbank.xbit1_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.bit1_top)[last] - v(xbank.step1_top)[last])/abs(drain[last]))/const.segment_bit1_switch
let const.on_bit1_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xstep1_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.step1_top)[last] - v(xbank.bit0_top)[last])/abs(drain[last]))/const.segment_step1_switch
let const.on_step1_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let string_current = abs(i(vvc_other)[last])
let drain = @m.xbank_other.xbit1_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.bit1_top)[last] - v(xbank_other.step1_top)[last])/abs(drain[last]))/const.segment_other_bit1_switch
let const.on_other_bit1_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xstep1_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.step1_top)[last] - v(xbank_other.bit0_top)[last])/abs(drain[last]))/const.segment_other_step1_switch
let const.on_other_step1_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
destroy

* bit2: frequency code 4
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = $&supply
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vtc0 dc = 0
alter vtcb0 dc = $&supply
alter vtc1 dc = $&supply
alter vtcb1 dc = 0
alter vtc2 dc = 0
alter vtcb2 dc = $&supply
alter vtc3 dc = $&supply
alter vtcb3 dc = 0
tran 20n 8u uic
let last = length(time) - 1
let string_current = abs(i(vvc)[last])
let drain = @m.xbank.xbit2_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.bit2_top)[last] - v(xbank.step2_top)[last])/abs(drain[last]))/const.segment_bit2_switch
let const.on_bit2_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xstep2_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.step2_top)[last] - v(xbank.bit1_top)[last])/abs(drain[last]))/const.segment_step2_switch
let const.on_step2_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let string_current = abs(i(vvc_other)[last])
let drain = @m.xbank_other.xbit2_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.bit2_top)[last] - v(xbank_other.step2_top)[last])/abs(drain[last]))/const.segment_other_bit2_switch
let const.on_other_bit2_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xstep2_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.step2_top)[last] - v(xbank_other.bit1_top)[last])/abs(drain[last]))/const.segment_other_step2_switch
let const.on_other_step2_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
destroy

* bit3: frequency code 8
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $&supply
alter vt4 dc = 0
alter vt5 dc = 0
alter vtc0 dc = 0
alter vtcb0 dc = $&supply
alter vtc1 dc = $&supply
alter vtcb1 dc = 0
alter vtc2 dc = 0
alter vtcb2 dc = $&supply
alter vtc3 dc = $&supply
alter vtcb3 dc = 0
tran 20n 8u uic
let last = length(time) - 1
let string_current = abs(i(vvc)[last])
let drain = @m.xbank.xbit3_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.bit3_top)[last] - v(xbank.step3_top)[last])/abs(drain[last]))/const.segment_bit3_switch
let const.on_bit3_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xstep3_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.step3_top)[last] - v(xbank.bit2_top)[last])/abs(drain[last]))/const.segment_step3_switch
let const.on_step3_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let string_current = abs(i(vvc_other)[last])
let drain = @m.xbank_other.xbit3_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.bit3_top)[last] - v(xbank_other.step3_top)[last])/abs(drain[last]))/const.segment_other_bit3_switch
let const.on_other_bit3_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xstep3_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.step3_top)[last] - v(xbank_other.bit2_top)[last])/abs(drain[last]))/const.segment_other_step3_switch
let const.on_other_step3_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
destroy

* bit4: frequency code 16
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $&supply
alter vt5 dc = 0
alter vtc0 dc = 0
alter vtcb0 dc = $&supply
alter vtc1 dc = $&supply
alter vtcb1 dc = 0
alter vtc2 dc = 0
alter vtcb2 dc = $&supply
alter vtc3 dc = $&supply
alter vtcb3 dc = 0
tran 20n 8u uic
let last = length(time) - 1
let string_current = abs(i(vvc)[last])
let drain = @m.xbank.xbit4_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.bit4_top)[last] - v(xbank.step4_top)[last])/abs(drain[last]))/const.segment_bit4_switch
let const.on_bit4_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xstep4_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.step4_top)[last] - v(xbank.bit3_top)[last])/abs(drain[last]))/const.segment_step4_switch
let const.on_step4_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let string_current = abs(i(vvc_other)[last])
let drain = @m.xbank_other.xbit4_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.bit4_top)[last] - v(xbank_other.step4_top)[last])/abs(drain[last]))/const.segment_other_bit4_switch
let const.on_other_bit4_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xstep4_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.step4_top)[last] - v(xbank_other.bit3_top)[last])/abs(drain[last]))/const.segment_other_step4_switch
let const.on_other_step4_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
destroy

* range: frequency code 32
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $&supply
alter vtc0 dc = 0
alter vtcb0 dc = $&supply
alter vtc1 dc = $&supply
alter vtcb1 dc = 0
alter vtc2 dc = 0
alter vtcb2 dc = $&supply
alter vtc3 dc = $&supply
alter vtcb3 dc = 0
tran 20n 8u uic
let last = length(time) - 1
let string_current = abs(i(vvc)[last])
let drain = @m.xbank.xrange_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.range_top)[last] - v(xbank.bit4_top)[last])/abs(drain[last]))/const.segment_range_switch
let const.on_range_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xstep4_range.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.step4_top)[last] - v(xbank.bit3_top)[last])/abs(drain[last]))/const.segment_step4_range
let const.on_step4_range = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xstep3_range.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.step3_top)[last] - v(xbank.bit2_top)[last])/abs(drain[last]))/const.segment_step3_range
let const.on_step3_range = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xstep2_range.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.step2_top)[last] - v(xbank.bit1_top)[last])/abs(drain[last]))/const.segment_step2_range
let const.on_step2_range = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xstep1_range.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.step1_top)[last] - v(xbank.bit0_top)[last])/abs(drain[last]))/const.segment_step1_range
let const.on_step1_range = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xstep0_range.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.step0_top)[last] - v(xbank.tc3_top)[last])/abs(drain[last]))/const.segment_step0_range
let const.on_step0_range = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let string_current = abs(i(vvc_other)[last])
let drain = @m.xbank_other.xrange_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.range_top)[last] - v(xbank_other.bit4_top)[last])/abs(drain[last]))/const.segment_other_range_switch
let const.on_other_range_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xstep4_range.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.step4_top)[last] - v(xbank_other.bit3_top)[last])/abs(drain[last]))/const.segment_other_step4_range
let const.on_other_step4_range = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xstep3_range.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.step3_top)[last] - v(xbank_other.bit2_top)[last])/abs(drain[last]))/const.segment_other_step3_range
let const.on_other_step3_range = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xstep2_range.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.step2_top)[last] - v(xbank_other.bit1_top)[last])/abs(drain[last]))/const.segment_other_step2_range
let const.on_other_step2_range = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xstep1_range.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.step1_top)[last] - v(xbank_other.bit0_top)[last])/abs(drain[last]))/const.segment_other_step1_range
let const.on_other_step1_range = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xstep0_range.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.step0_top)[last] - v(xbank_other.tc3_top)[last])/abs(drain[last]))/const.segment_other_step0_range
let const.on_other_step0_range = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
destroy

* tc_low: frequency code 63, tc code 0
alter vt0 dc = $&supply
alter vt1 dc = $&supply
alter vt2 dc = $&supply
alter vt3 dc = $&supply
alter vt4 dc = $&supply
alter vt5 dc = $&supply
alter vtc0 dc = 0
alter vtcb0 dc = $&supply
alter vtc1 dc = 0
alter vtcb1 dc = $&supply
alter vtc2 dc = 0
alter vtcb2 dc = $&supply
alter vtc3 dc = 0
alter vtcb3 dc = $&supply
tran 20n 8u uic
let last = length(time) - 1
let string_current = abs(i(vvc)[last])
let drain = @m.xbank.xpair_msb_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.tc3_mid)[last] - v(xbank.tc2_top)[last])/abs(drain[last]))/const.segment_pair_msb_h_switch
let const.on_pair_msb_h_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xpair_third_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.tc2_mid)[last] - v(xbank.tc1_top)[last])/abs(drain[last]))/const.segment_pair_third_h_switch
let const.on_pair_third_h_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xpair_second_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.tc1_mid)[last] - v(xbank.tc0_top)[last])/abs(drain[last]))/const.segment_pair_second_h_switch
let const.on_pair_second_h_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xpair_lsb_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.tc0_mid)[last] - 0)/abs(drain[last]))/const.segment_pair_lsb_h_switch
let const.on_pair_lsb_h_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let string_current = abs(i(vvc_other)[last])
let drain = @m.xbank_other.xpair_msb_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.tc3_mid)[last] - v(xbank_other.tc2_top)[last])/abs(drain[last]))/const.segment_other_pair_msb_h_switch
let const.on_other_pair_msb_h_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xpair_third_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.tc2_mid)[last] - v(xbank_other.tc1_top)[last])/abs(drain[last]))/const.segment_other_pair_third_h_switch
let const.on_other_pair_third_h_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xpair_second_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.tc1_mid)[last] - v(xbank_other.tc0_top)[last])/abs(drain[last]))/const.segment_other_pair_second_h_switch
let const.on_other_pair_second_h_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xpair_lsb_h_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.tc0_mid)[last] - 0)/abs(drain[last]))/const.segment_other_pair_lsb_h_switch
let const.on_other_pair_lsb_h_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
destroy

* tc_high: frequency code 63, tc code 15
alter vt0 dc = $&supply
alter vt1 dc = $&supply
alter vt2 dc = $&supply
alter vt3 dc = $&supply
alter vt4 dc = $&supply
alter vt5 dc = $&supply
alter vtc0 dc = $&supply
alter vtcb0 dc = 0
alter vtc1 dc = $&supply
alter vtcb1 dc = 0
alter vtc2 dc = $&supply
alter vtcb2 dc = 0
alter vtc3 dc = $&supply
alter vtcb3 dc = 0
tran 20n 8u uic
let last = length(time) - 1
let string_current = abs(i(vvc)[last])
let drain = @m.xbank.xpair_msb_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.tc3_top)[last] - v(xbank.tc3_mid)[last])/abs(drain[last]))/const.segment_pair_msb_x_switch
let const.on_pair_msb_x_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xpair_third_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.tc2_top)[last] - v(xbank.tc2_mid)[last])/abs(drain[last]))/const.segment_pair_third_x_switch
let const.on_pair_third_x_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xpair_second_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.tc1_top)[last] - v(xbank.tc1_mid)[last])/abs(drain[last]))/const.segment_pair_second_x_switch
let const.on_pair_second_x_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let drain = @m.xbank.xpair_lsb_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank.tc0_top)[last] - v(xbank.tc0_mid)[last])/abs(drain[last]))/const.segment_pair_lsb_x_switch
let const.on_pair_lsb_x_switch = share
if share gt const.on_combined_pct
  let const.on_combined_pct = share
end
let string_current = abs(i(vvc_other)[last])
let drain = @m.xbank_other.xpair_msb_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.tc3_top)[last] - v(xbank_other.tc3_mid)[last])/abs(drain[last]))/const.segment_other_pair_msb_x_switch
let const.on_other_pair_msb_x_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xpair_third_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.tc2_top)[last] - v(xbank_other.tc2_mid)[last])/abs(drain[last]))/const.segment_other_pair_third_x_switch
let const.on_other_pair_third_x_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xpair_second_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.tc1_top)[last] - v(xbank_other.tc1_mid)[last])/abs(drain[last]))/const.segment_other_pair_second_x_switch
let const.on_other_pair_second_x_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
let drain = @m.xbank_other.xpair_lsb_x_switch.msky130_fd_pr__nfet_01v8_lvt[id]
let share = 100*((v(xbank_other.tc0_top)[last] - v(xbank_other.tc0_mid)[last])/abs(drain[last]))/const.segment_other_pair_lsb_x_switch
let const.on_other_pair_lsb_x_switch = share
if share gt const.on_other_pct
  let const.on_other_pct = share
end
destroy

setplot const
let switch_on_combined_pct = on_combined_pct
let switch_leak_combined_pct = leak_combined_pct
print on_range_switch on_bit4_switch on_step4_switch on_step4_range on_bit3_switch on_step3_switch on_step3_range on_bit2_switch on_step2_switch on_step2_range on_bit1_switch on_step1_switch on_step1_range on_bit0_switch on_step0_switch on_step0_range on_pair_msb_x_switch on_pair_msb_h_switch on_pair_third_x_switch on_pair_third_h_switch on_pair_second_x_switch on_pair_second_h_switch on_pair_lsb_x_switch on_pair_lsb_h_switch
print leak_range_switch leak_bit4_switch leak_step4_switch leak_step4_range leak_bit3_switch leak_step3_switch leak_step3_range leak_bit2_switch leak_step2_switch leak_step2_range leak_bit1_switch leak_step1_switch leak_step1_range leak_bit0_switch leak_step0_switch leak_step0_range leak_pair_msb_x_switch leak_pair_msb_h_switch leak_pair_third_x_switch leak_pair_third_h_switch leak_pair_second_x_switch leak_pair_second_h_switch leak_pair_lsb_x_switch leak_pair_lsb_h_switch
let switch_on_other_pct = on_other_pct
let switch_leak_other_pct = leak_other_pct
print on_other_range_switch on_other_bit4_switch on_other_step4_switch on_other_step4_range on_other_bit3_switch on_other_step3_switch on_other_step3_range on_other_bit2_switch on_other_step2_switch on_other_step2_range on_other_bit1_switch on_other_step1_switch on_other_step1_range on_other_bit0_switch on_other_step0_switch on_other_step0_range on_other_pair_msb_x_switch on_other_pair_msb_h_switch on_other_pair_third_x_switch on_other_pair_third_h_switch on_other_pair_second_x_switch on_other_pair_second_h_switch on_other_pair_lsb_x_switch on_other_pair_lsb_h_switch
print leak_other_range_switch leak_other_bit4_switch leak_other_step4_switch leak_other_step4_range leak_other_bit3_switch leak_other_step3_switch leak_other_step3_range leak_other_bit2_switch leak_other_step2_switch leak_other_step2_range leak_other_bit1_switch leak_other_step1_switch leak_other_step1_range leak_other_bit0_switch leak_other_step0_switch leak_other_step0_range leak_other_pair_msb_x_switch leak_other_pair_msb_h_switch leak_other_pair_third_x_switch leak_other_pair_third_h_switch leak_other_pair_second_x_switch leak_other_pair_second_h_switch leak_other_pair_lsb_x_switch leak_other_pair_lsb_h_switch
let switch_on_pct = max(switch_on_combined_pct, switch_on_other_pct)
let switch_leak_pct = max(switch_leak_combined_pct, switch_leak_other_pct)
print switch_on_combined_pct switch_on_other_pct switch_leak_combined_pct switch_leak_other_pct
print switch_on_pct switch_leak_pct
.endc
.end

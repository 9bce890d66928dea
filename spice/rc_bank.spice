.subckt rc_bank vc vss t0 t1 t2 t3 t4 t5

* timing capacitor
xcap1 vc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pf unit, four give 3.93 pf in 1936 um2
xcap2 vc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pf unit
xcap3 vc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pf unit
xcap4 vc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pf unit

* base
xbase1 vc base1 vss sky130_fd_pr__res_xhigh_po_0p35 l=342.793 $ half of 5.06 meg, narrow poly keeps the substrate capacitance low
xbase2 base1 tap11 vss sky130_fd_pr__res_xhigh_po_0p35 l=342.793 $ half of 5.06 meg

* segment lengths are fitted to simulated discharge times and absorb the switch resistance and the
* string capacitance, so they are not plain multiples of d1 and must not be rounded to them

* range segment
xrange1 tap11 range1 vss sky130_fd_pr__res_xhigh_po_0p69 l=194.234 $ half of 1.23 meg, 0p69 holds the boundary step under mismatch
xrange2 range1 tap10 vss sky130_fd_pr__res_xhigh_po_0p69 l=194.234 $ half of 1.23 meg
xrange_switch tap11 t5 tap10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 300 ohm at ss with 0.3 v on its source

* the lowest bit sits next to vss, so no closed switch has its source above a fifth of vc

* bit 4
xbit4_1 tap10 bit4_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=103.510 $ 4 d1 unit, wide poly for matching
xbit4_2 bit4_1 bit4_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=103.510 $ 4 d1 unit
xbit4_3 bit4_2 bit4_3 vss sky130_fd_pr__res_xhigh_po_1p41 l=103.510 $ 4 d1 unit
xbit4_4 bit4_3 tap9 vss sky130_fd_pr__res_xhigh_po_1p41 l=103.510 $ 4 d1 unit
xbit4_switch tap10 t4 tap9 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 313 ohm at ss with 0.16 v on its source
xstep4 tap9 tap8 vss sky130_fd_pr__res_xhigh_po_1p41 l=99.642 $ 16 (d2 - d1) plus switch correction
xstep4_switch tap9 t4 tap8 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the bit switch
xstep4_range tap9 t5 tap8 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the bit switch

* bit 3
xbit3_1 tap8 bit3_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=103.252 $ 4 d1 unit
xbit3_2 bit3_1 tap7 vss sky130_fd_pr__res_xhigh_po_1p41 l=103.252 $ 4 d1 unit
xbit3_switch tap8 t3 tap7 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ under 300 ohm at ss, source below 0.1 v
xstep3 tap7 tap6 vss sky130_fd_pr__res_xhigh_po_1p41 l=49.829 $ 8 (d2 - d1) plus switch correction
xstep3_switch tap7 t3 tap6 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the bit switch
xstep3_range tap7 t5 tap6 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the bit switch

* bit 2
xbit2_1 tap6 tap5 vss sky130_fd_pr__res_xhigh_po_1p41 l=103.203 $ 4 d1 unit
xbit2_switch tap6 t2 tap5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ under 300 ohm at ss, source below 0.1 v
xstep2 tap5 tap4 vss sky130_fd_pr__res_xhigh_po_1p41 l=25.007 $ 4 (d2 - d1) plus switch correction
xstep2_switch tap5 t2 tap4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the bit switch
xstep2_range tap5 t5 tap4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the bit switch

* bit 1
xbit1_1 tap4 tap3 vss sky130_fd_pr__res_xhigh_po_1p41 l=51.618 $ 2 d1
xbit1_switch tap4 t1 tap3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ under 300 ohm at ss, source below 0.1 v
xstep1 tap3 tap2 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.602 $ 2 (d2 - d1) plus switch correction
xstep1_switch tap3 t1 tap2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the bit switch
xstep1_range tap3 t5 tap2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the bit switch

* bit 0
xbit0_1 tap2 tap1 vss sky130_fd_pr__res_xhigh_po_1p41 l=25.834 $ d1
xbit0_switch tap2 t0 tap1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ under 300 ohm at ss, source below 0.1 v
xstep0 tap1 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=6.398 $ d2 - d1 plus switch correction
xstep0_switch tap1 t0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the bit switch
xstep0_range tap1 t5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the bit switch

* wire estimate
cw_base1 base1 vss 1f
cw_range1 range1 vss 1f
cw_bit4_1 bit4_1 vss 1f
cw_bit4_2 bit4_2 vss 1f
cw_bit4_3 bit4_3 vss 1f
cw_bit3_1 bit3_1 vss 1f
cw_tap1 tap1 vss 2f
cw_tap2 tap2 vss 2f
cw_tap3 tap3 vss 2f
cw_tap4 tap4 vss 2f
cw_tap5 tap5 vss 2f
cw_tap6 tap6 vss 2f
cw_tap7 tap7 vss 2f
cw_tap8 tap8 vss 2f
cw_tap9 tap9 vss 2f
cw_tap10 tap10 vss 2f
cw_tap11 tap11 vss 2f

.ends rc_bank

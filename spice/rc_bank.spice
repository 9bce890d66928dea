* typed out by scripts/rc_bank.py (make rc-bank); change the script, not this file
.subckt rc_bank vc vss t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 fast fastb vdd

* range gates; vdd only biases the pfet wells. Each capacitor sits with its string behind its gate, so
* the discharge current never crosses a gate and only vc's own load sees the gate's resistance
xslow_gate_n vc fastb vc_slow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xslow_gate_p vc fast vc_slow vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xfast_gate_n vc fast vc_fast vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_gate_p vc fastb vc_fast vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6

* timing capacitors
xcap1 vc_slow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pf unit, four give 3.93 pf in 1936 um2
xcap2 vc_slow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pf unit
xcap3 vc_slow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pf unit
xcap4 vc_slow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pf unit
xcap_fast vc_fast vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.50 pf, bottom plate on vss

* tcb3 .. tcb0 are the complements of the tc pins, and fastb that of fast, made in the top level

* switch sizes hold each closed switch under 1 % of its segment at ss, 1.6 v, 0 c with vc at vdd;
* lvt devices because the upper switches see up to 0.7 v on their sources

* base, a fixed share of xhigh_po above high_po
xbase_x1 vc_slow base_x1 vss sky130_fd_pr__res_xhigh_po_0p35 l=58.895 $ xhigh_po share of the fixed string, at vc where the nodes swing most

* base pair of equal halves; the variant centred on the kit's other model set keeps the xhigh_po
* half, because that set's xhigh_po coefficient is 1e-3 smaller and its width rule makes the half
* 29 % smaller, and the variant centred on the combined models keeps the high_po half. The other
* half is strapped by metal and stays on the net as a shorted device
xbase_pair_x base_x1 base_x1 vss sky130_fd_pr__res_xhigh_po_0p35 l=105.988 $ xhigh_po half of the base pair, strapped in this variant
xbase_pair_h base_x1 base_pair vss sky130_fd_pr__res_high_po_0p35 l=783.353 $ high_po half of the base pair, equal to the other half at tt
xbase_h1 base_pair base_h1 vss sky130_fd_pr__res_high_po_0p35 l=288.311 $ eighth of the rest of the base high_po, narrow poly keeps its substrate capacitance low
xbase_h2 base_h1 base_h2 vss sky130_fd_pr__res_high_po_0p35 l=288.311
xbase_h3 base_h2 base_h3 vss sky130_fd_pr__res_high_po_0p35 l=288.311
xbase_h4 base_h3 base_h4 vss sky130_fd_pr__res_high_po_0p35 l=288.311
xbase_h5 base_h4 base_h5 vss sky130_fd_pr__res_high_po_0p35 l=288.311
xbase_h6 base_h5 base_h6 vss sky130_fd_pr__res_high_po_0p35 l=288.311
xbase_h7 base_h6 base_h7 vss sky130_fd_pr__res_high_po_0p35 l=288.311
xbase_h8 base_h7 range_top vss sky130_fd_pr__res_high_po_0p35 l=288.311

* range segment
xrange_x range_top range_x vss sky130_fd_pr__res_xhigh_po_0p69 l=78.689 $ range segment, xhigh_po and high_po in the frequency segments' ratio
xrange_h1 range_x range_h1 vss sky130_fd_pr__res_high_po_0p35 l=476.074 $ half of the range segment's high_po
xrange_h2 range_h1 bit4_top vss sky130_fd_pr__res_high_po_0p35 l=476.074
xrange_switch range_top t5 bit4_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 3 kohm at ss with 0.7 v on its source, 1 % of the segment is 12 kohm

* segment lengths are fitted to simulated discharge times and absorb the switches and the string
* capacitance, so they are not plain multiples of d1 and must not be rounded to them

* bit 4
xbit4_1_x bit4_top bit4_1_x vss sky130_fd_pr__res_xhigh_po_1p41 l=20.773 $ 4 d1 unit, a fifth xhigh_po in wide poly for matching
xbit4_1_h bit4_1_x bit4_1 vss sky130_fd_pr__res_high_po_0p35 l=117.155 $ 4 d1 unit, four fifths high_po
xbit4_2_x bit4_1 bit4_2_x vss sky130_fd_pr__res_xhigh_po_1p41 l=20.773
xbit4_2_h bit4_2_x bit4_2 vss sky130_fd_pr__res_high_po_0p35 l=117.155
xbit4_3_x bit4_2 bit4_3_x vss sky130_fd_pr__res_xhigh_po_1p41 l=20.773
xbit4_3_h bit4_3_x bit4_3 vss sky130_fd_pr__res_high_po_0p35 l=117.155
xbit4_4_x bit4_3 bit4_4_x vss sky130_fd_pr__res_xhigh_po_1p41 l=20.773
xbit4_4_h bit4_4_x step4_top vss sky130_fd_pr__res_high_po_0p35 l=117.155
xbit4_switch bit4_top t4 step4_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 % of its 600 kohm needs under 6 kohm
xstep4_x step4_top step4_x vss sky130_fd_pr__res_xhigh_po_1p41 l=19.346 $ 16 (d2 - d1), composed like the units
xstep4_h step4_x bit3_top vss sky130_fd_pr__res_high_po_0p35 l=109.056
xstep4_switch step4_top t4 bit3_top vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 % of its 150 kohm needs under 1.5 kohm
xstep4_range step4_top t5 bit3_top vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the bit switch

* bit 3
xbit3_1_x bit3_top bit3_1_x vss sky130_fd_pr__res_xhigh_po_1p41 l=20.671
xbit3_1_h bit3_1_x bit3_1 vss sky130_fd_pr__res_high_po_0p35 l=116.575
xbit3_2_x bit3_1 bit3_2_x vss sky130_fd_pr__res_xhigh_po_1p41 l=20.671
xbit3_2_h bit3_2_x step3_top vss sky130_fd_pr__res_high_po_0p35 l=116.575
xbit3_switch bit3_top t3 step3_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 % of its 300 kohm
xstep3_x step3_top step3_x vss sky130_fd_pr__res_xhigh_po_1p41 l=9.655 $ 8 (d2 - d1)
xstep3_h step3_x bit2_top vss sky130_fd_pr__res_high_po_0p35 l=54.037
xstep3_switch step3_top t3 bit2_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 % of its 75 kohm
xstep3_range step3_top t5 bit2_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the bit switch

* bit 2
xbit2_x bit2_top bit2_x vss sky130_fd_pr__res_xhigh_po_1p41 l=20.630 $ one 4 d1 unit
xbit2_h bit2_x step2_top vss sky130_fd_pr__res_high_po_0p35 l=116.345
xbit2_switch bit2_top t2 step2_top vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 % of its 150 kohm
xstep2 step2_top bit1_top vss sky130_fd_pr__res_high_po_0p35 l=33.723 $ 4 (d2 - d1), high_po alone, too short to compose
xstep2_switch step2_top t2 bit1_top vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ 1 % of its 37 kohm
xstep2_range step2_top t5 bit1_top vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ same as the bit switch

* bit 1, high_po alone, because its share moves the composite coefficient by under 0.02e-3
xbit1 bit1_top step1_top vss sky130_fd_pr__res_high_po_0p35 l=73.777 $ 2 d1, high_po alone
xbit1_switch bit1_top t1 step1_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 % of its 75 kohm
xstep1 step1_top bit0_top vss sky130_fd_pr__res_high_po_0p35 l=16.195 $ 2 (d2 - d1)
xstep1_switch step1_top t1 bit0_top vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.6 ps=28.6 $ 1 % of its 18 kohm, about 125 ohm at ss with 0.45 v on its source
xstep1_range step1_top t5 bit0_top vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.6 ps=28.6 $ same as the bit switch

* bit 0
xbit0 bit0_top step0_top vss sky130_fd_pr__res_high_po_0p35 l=38.280 $ d1
xbit0_switch bit0_top t0 step0_top vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ 1 % of its 38 kohm
xstep0 step0_top tc3_top vss sky130_fd_pr__res_high_po_0p35 l=7.235 $ d2 - d1
xstep0_switch step0_top t0 tc3_top vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.6 ps=56.6 $ 1 % of its 9 kohm needs under 90 ohm
xstep0_range step0_top t5 tc3_top vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.6 ps=56.6 $ same as the bit switch

* tc pairs below the frequency segments: each bit of the tc code swaps equal resistances of the two
* materials, so the string keeps its length while its coefficient moves by the pair's share

* tc bit 3
xpair_msb_x tc3_top tc3_mid vss sky130_fd_pr__res_xhigh_po_0p35 l=96.199 $ 8 p0 of xhigh_po
xpair_msb_x_switch tc3_top tc3 tc3_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the xhigh_po half when tc3 is high
xpair_msb_h tc3_mid tc2_top vss sky130_fd_pr__res_high_po_0p35 l=710.891 $ 8 p0 of high_po, equal to its pair at tt
xpair_msb_h_switch tc3_mid tcb3 tc2_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the high_po half when tc3 is low

* tc bit 2
xpair_third_x tc2_top tc2_mid vss sky130_fd_pr__res_xhigh_po_0p35 l=48.114 $ 4 p0
xpair_third_x_switch tc2_top tc2 tc2_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair_third_h tc2_mid tc1_top vss sky130_fd_pr__res_high_po_0p35 l=354.962 $ 4 p0
xpair_third_h_switch tc2_mid tcb2 tc1_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tc bit 1
xpair_second_x tc1_top tc1_mid vss sky130_fd_pr__res_xhigh_po_0p35 l=24.071 $ 2 p0
xpair_second_x_switch tc1_top tc1 tc1_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair_second_h tc1_mid tc0_top vss sky130_fd_pr__res_high_po_0p35 l=176.997 $ 2 p0
xpair_second_h_switch tc1_mid tcb1 tc0_top vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tc bit 0
xpair_lsb_x tc0_top tc0_mid vss sky130_fd_pr__res_xhigh_po_0p35 l=12.050 $ p0 of xhigh_po, 1.8 % of the string at code 63
xpair_lsb_x_switch tc0_top tc0 tc0_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 % of its 91 kohm at the grounded end
xpair_lsb_h tc0_mid vss vss sky130_fd_pr__res_high_po_0p35 l=88.015 $ p0 of high_po
xpair_lsb_h_switch tc0_mid tcb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its pair

* fast string, the slow string's law and composition on its own scale; its tc pairs take the same
* tc pins, so one tc code serves both ranges

* fast base
xfast_base_x1 vc_fast fast_base_x1 vss sky130_fd_pr__res_xhigh_po_0p35 l=11.132

* fast base pair, strapped like the slow one
xfast_base_pair_x fast_base_x1 fast_base_x1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20.014
xfast_base_pair_h fast_base_x1 fast_base_pair vss sky130_fd_pr__res_high_po_0p35 l=146.963
xfast_base_h1 fast_base_pair fast_base_h1 vss sky130_fd_pr__res_high_po_0p35 l=66.176
xfast_base_h2 fast_base_h1 fast_base_h2 vss sky130_fd_pr__res_high_po_0p35 l=66.176
xfast_base_h3 fast_base_h2 fast_base_h3 vss sky130_fd_pr__res_high_po_0p35 l=66.176
xfast_base_h4 fast_base_h3 fast_base_h4 vss sky130_fd_pr__res_high_po_0p35 l=66.176
xfast_base_h5 fast_base_h4 fast_base_h5 vss sky130_fd_pr__res_high_po_0p35 l=66.176
xfast_base_h6 fast_base_h5 fast_base_h6 vss sky130_fd_pr__res_high_po_0p35 l=66.176
xfast_base_h7 fast_base_h6 fast_base_h7 vss sky130_fd_pr__res_high_po_0p35 l=66.176
xfast_base_h8 fast_base_h7 fast_range_top vss sky130_fd_pr__res_high_po_0p35 l=66.176

* fast range segment
xfast_range_x fast_range_top fast_range_x vss sky130_fd_pr__res_xhigh_po_0p69 l=16.304
xfast_range_h1 fast_range_x fast_range_h1 vss sky130_fd_pr__res_high_po_0p35 l=97.871
xfast_range_h2 fast_range_h1 fast_tc3_top vss sky130_fd_pr__res_high_po_0p35 l=97.871
xfast_range_switch fast_range_top t5 fast_tc3_top vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast tc bit 3
xfast_pair_msb_x fast_tc3_top fast_tc3_mid vss sky130_fd_pr__res_xhigh_po_0p35 l=17.402
xfast_pair_msb_x_switch fast_tc3_top tc3 fast_tc3_mid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfast_pair_msb_h fast_tc3_mid fast_tc2_top vss sky130_fd_pr__res_high_po_0p35 l=127.633
xfast_pair_msb_h_switch fast_tc3_mid tcb3 fast_tc2_top vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast tc bit 2
xfast_pair_third_x fast_tc2_top fast_tc2_mid vss sky130_fd_pr__res_xhigh_po_0p35 l=8.716
xfast_pair_third_x_switch fast_tc2_top tc2 fast_tc2_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfast_pair_third_h fast_tc2_mid fast_tc1_top vss sky130_fd_pr__res_high_po_0p35 l=63.333
xfast_pair_third_h_switch fast_tc2_mid tcb2 fast_tc1_top vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fast tc bit 1
xfast_pair_second_x fast_tc1_top fast_tc1_mid vss sky130_fd_pr__res_xhigh_po_0p35 l=4.372
xfast_pair_second_x_switch fast_tc1_top tc1 fast_tc1_mid vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6
xfast_pair_second_h fast_tc1_mid fast_tc0_top vss sky130_fd_pr__res_high_po_0p35 l=31.183
xfast_pair_second_h_switch fast_tc1_mid tcb1 fast_tc0_top vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6

* fast tc bit 0
xfast_pair_lsb_x fast_tc0_top fast_tc0_mid vss sky130_fd_pr__res_xhigh_po_0p35 l=2.201
xfast_pair_lsb_x_switch fast_tc0_top tc0 fast_tc0_mid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xfast_pair_lsb_h fast_tc0_mid fast_bit4_top vss sky130_fd_pr__res_high_po_0p35 l=15.108
xfast_pair_lsb_h_switch fast_tc0_mid tcb0 fast_bit4_top vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6

* fast bit 4
xfast_bit4_1_x fast_bit4_top fast_bit4_1_x vss sky130_fd_pr__res_xhigh_po_1p41 l=4.060
xfast_bit4_1_h fast_bit4_1_x fast_bit4_1 vss sky130_fd_pr__res_high_po_0p35 l=22.268
xfast_bit4_2_x fast_bit4_1 fast_bit4_2_x vss sky130_fd_pr__res_xhigh_po_1p41 l=4.060
xfast_bit4_2_h fast_bit4_2_x fast_bit4_2 vss sky130_fd_pr__res_high_po_0p35 l=22.268
xfast_bit4_3_x fast_bit4_2 fast_bit4_3_x vss sky130_fd_pr__res_xhigh_po_1p41 l=4.060
xfast_bit4_3_h fast_bit4_3_x fast_bit4_3 vss sky130_fd_pr__res_high_po_0p35 l=22.268
xfast_bit4_4_x fast_bit4_3 fast_bit4_4_x vss sky130_fd_pr__res_xhigh_po_1p41 l=4.060
xfast_bit4_4_h fast_bit4_4_x fast_step4_top vss sky130_fd_pr__res_high_po_0p35 l=22.268
xfast_bit4_switch fast_bit4_top t4 fast_step4_top vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_step4_x fast_step4_top fast_step4_x vss sky130_fd_pr__res_xhigh_po_1p41 l=3.505
xfast_step4_h fast_step4_x fast_bit3_top vss sky130_fd_pr__res_high_po_0p35 l=19.121
xfast_step4_switch fast_step4_top t4 fast_bit3_top vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6
xfast_step4_range fast_step4_top t5 fast_bit3_top vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6

* fast bit 3
xfast_bit3_1_x fast_bit3_top fast_bit3_1_x vss sky130_fd_pr__res_xhigh_po_1p41 l=4.031
xfast_bit3_1_h fast_bit3_1_x fast_bit3_1 vss sky130_fd_pr__res_high_po_0p35 l=22.107
xfast_bit3_2_x fast_bit3_1 fast_bit3_2_x vss sky130_fd_pr__res_xhigh_po_1p41 l=4.031
xfast_bit3_2_h fast_bit3_2_x fast_step3_top vss sky130_fd_pr__res_high_po_0p35 l=22.107
xfast_bit3_switch fast_bit3_top t3 fast_step3_top vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfast_step3_x fast_step3_top fast_step3_x vss sky130_fd_pr__res_xhigh_po_1p41 l=1.733
xfast_step3_h fast_step3_x fast_bit2_top vss sky130_fd_pr__res_high_po_0p35 l=9.062
xfast_step3_switch fast_step3_top t3 fast_bit2_top vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xfast_step3_range fast_step3_top t5 fast_bit2_top vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6

* fast bit 2
xfast_bit2_x fast_bit2_top fast_bit2_x vss sky130_fd_pr__res_xhigh_po_1p41 l=4.014
xfast_bit2_h fast_bit2_x fast_step2_top vss sky130_fd_pr__res_high_po_0p35 l=22.011
xfast_bit2_switch fast_bit2_top t2 fast_step2_top vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xfast_step2 fast_step2_top fast_bit1_top vss sky130_fd_pr__res_high_po_0p35 l=5.353
xfast_step2_switch fast_step2_top t2 fast_bit1_top vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 ad=6.38 as=6.38 pd=44.6 ps=44.6
xfast_step2_range fast_step2_top t5 fast_bit1_top vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 ad=6.38 as=6.38 pd=44.6 ps=44.6

* fast bit 1
xfast_bit1 fast_bit1_top fast_step1_top vss sky130_fd_pr__res_high_po_0p35 l=13.472
xfast_bit1_switch fast_bit1_top t1 fast_step1_top vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xfast_step1 fast_step1_top fast_bit0_top vss sky130_fd_pr__res_high_po_0p35 l=2.192
xfast_step1_switch fast_step1_top t1 fast_bit0_top vss sky130_fd_pr__nfet_01v8_lvt w=43 l=0.15 ad=12.5 as=12.5 pd=86.6 ps=86.6
xfast_step1_range fast_step1_top t5 fast_bit0_top vss sky130_fd_pr__nfet_01v8_lvt w=43 l=0.15 ad=12.5 as=12.5 pd=86.6 ps=86.6

* fast bit 0
xfast_bit0 fast_bit0_top fast_step0_top vss sky130_fd_pr__res_high_po_0p35 l=6.238
xfast_bit0_switch fast_bit0_top t0 fast_step0_top vss sky130_fd_pr__nfet_01v8_lvt w=19 l=0.15 ad=5.51 as=5.51 pd=38.6 ps=38.6
xfast_step0 fast_step0_top vss vss sky130_fd_pr__res_high_po_0p35 l=0.608
xfast_step0_switch fast_step0_top t0 vss vss sky130_fd_pr__nfet_01v8_lvt w=85 l=0.15 ad=24.6 as=24.6 pd=171 ps=171
xfast_step0_range fast_step0_top t5 vss vss sky130_fd_pr__nfet_01v8_lvt w=85 l=0.15 ad=24.6 as=24.6 pd=171 ps=171

* wire estimate
cw_vc_slow vc_slow vss 1f
cw_base_x1 base_x1 vss 1f
cw_base_pair base_pair vss 1f
cw_base_h1 base_h1 vss 1f
cw_base_h2 base_h2 vss 1f
cw_base_h3 base_h3 vss 1f
cw_base_h4 base_h4 vss 1f
cw_base_h5 base_h5 vss 1f
cw_base_h6 base_h6 vss 1f
cw_base_h7 base_h7 vss 1f
cw_range_top range_top vss 2f
cw_range_x range_x vss 1f
cw_range_h1 range_h1 vss 1f
cw_bit4_top bit4_top vss 2f
cw_bit4_1_x bit4_1_x vss 1f
cw_bit4_1 bit4_1 vss 1f
cw_bit4_2_x bit4_2_x vss 1f
cw_bit4_2 bit4_2 vss 1f
cw_bit4_3_x bit4_3_x vss 1f
cw_bit4_3 bit4_3 vss 1f
cw_bit4_4_x bit4_4_x vss 1f
cw_step4_top step4_top vss 2f
cw_step4_x step4_x vss 1f
cw_bit3_top bit3_top vss 2f
cw_bit3_1_x bit3_1_x vss 1f
cw_bit3_1 bit3_1 vss 1f
cw_bit3_2_x bit3_2_x vss 1f
cw_step3_top step3_top vss 2f
cw_step3_x step3_x vss 1f
cw_bit2_top bit2_top vss 2f
cw_bit2_x bit2_x vss 1f
cw_step2_top step2_top vss 2f
cw_bit1_top bit1_top vss 2f
cw_step1_top step1_top vss 2f
cw_bit0_top bit0_top vss 2f
cw_step0_top step0_top vss 2f
cw_tc3_top tc3_top vss 2f
cw_tc3_mid tc3_mid vss 1f
cw_tc2_top tc2_top vss 2f
cw_tc2_mid tc2_mid vss 1f
cw_tc1_top tc1_top vss 2f
cw_tc1_mid tc1_mid vss 1f
cw_tc0_top tc0_top vss 2f
cw_tc0_mid tc0_mid vss 1f
cw_vc_fast vc_fast vss 1f
cw_fast_base_x1 fast_base_x1 vss 1f
cw_fast_base_pair fast_base_pair vss 1f
cw_fast_base_h1 fast_base_h1 vss 1f
cw_fast_base_h2 fast_base_h2 vss 1f
cw_fast_base_h3 fast_base_h3 vss 1f
cw_fast_base_h4 fast_base_h4 vss 1f
cw_fast_base_h5 fast_base_h5 vss 1f
cw_fast_base_h6 fast_base_h6 vss 1f
cw_fast_base_h7 fast_base_h7 vss 1f
cw_fast_range_top fast_range_top vss 2f
cw_fast_range_x fast_range_x vss 1f
cw_fast_range_h1 fast_range_h1 vss 1f
cw_fast_tc3_top fast_tc3_top vss 2f
cw_fast_tc3_mid fast_tc3_mid vss 1f
cw_fast_tc2_top fast_tc2_top vss 2f
cw_fast_tc2_mid fast_tc2_mid vss 1f
cw_fast_tc1_top fast_tc1_top vss 2f
cw_fast_tc1_mid fast_tc1_mid vss 1f
cw_fast_tc0_top fast_tc0_top vss 2f
cw_fast_tc0_mid fast_tc0_mid vss 1f
cw_fast_bit4_top fast_bit4_top vss 2f
cw_fast_bit4_1_x fast_bit4_1_x vss 1f
cw_fast_bit4_1 fast_bit4_1 vss 1f
cw_fast_bit4_2_x fast_bit4_2_x vss 1f
cw_fast_bit4_2 fast_bit4_2 vss 1f
cw_fast_bit4_3_x fast_bit4_3_x vss 1f
cw_fast_bit4_3 fast_bit4_3 vss 1f
cw_fast_bit4_4_x fast_bit4_4_x vss 1f
cw_fast_step4_top fast_step4_top vss 2f
cw_fast_step4_x fast_step4_x vss 1f
cw_fast_bit3_top fast_bit3_top vss 2f
cw_fast_bit3_1_x fast_bit3_1_x vss 1f
cw_fast_bit3_1 fast_bit3_1 vss 1f
cw_fast_bit3_2_x fast_bit3_2_x vss 1f
cw_fast_step3_top fast_step3_top vss 2f
cw_fast_step3_x fast_step3_x vss 1f
cw_fast_bit2_top fast_bit2_top vss 2f
cw_fast_bit2_x fast_bit2_x vss 1f
cw_fast_step2_top fast_step2_top vss 2f
cw_fast_bit1_top fast_bit1_top vss 2f
cw_fast_step1_top fast_step1_top vss 2f
cw_fast_bit0_top fast_bit0_top vss 2f
cw_fast_step0_top fast_step0_top vss 2f

.ends rc_bank

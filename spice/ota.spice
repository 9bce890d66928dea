.subckt ota vdd vss ota_en pbias_ota vc vref ota_out

* enable inverter
* minimum size, it drives only the switch and clamp gates
xinv_n ota_en_b ota_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l=0.35 because this width at minimum length leaks 21 nA at ff, 70 C
xinv_p ota_en_b ota_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tail source
* twenty copies of the w=1 l=1 bias diode unit, 400 nA; 20 um2 of gate keeps the switching charge of the old four w=5 l=1
xsource0 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource1 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource2 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource3 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource4 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource5 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource6 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource7 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource8 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource9 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource10 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource11 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource12 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource13 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource14 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource15 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource16 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource17 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource18 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource19 tail_top pbias_ota vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail switch
* drops under 25 mV at 400 nA
xswitch tail ota_en_b tail_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* the wells are on vdd. the body effect raises the tail, which gives ota_out more swing above the trip of s2.
xref0 mirror vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of 48 um2 per side, 2.1 mV of the offset sigma
xref1 mirror vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of 48 um2 per side, 2.1 mV of the offset sigma
xvc0 ota_out vc tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of 48 um2 per side, 2.1 mV of the offset sigma
xvc1 ota_out vc tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of 48 um2 per side, 2.1 mV of the offset sigma

* load mirror
* its gate is kept small, so it turns on before the output side can lift ota_out at enable.
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, 1.5 mV of the offset sigma
xload_out ota_out mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, 1.5 mV of the offset sigma

* output clamp
* minimum size, it only holds the node while the tail is off
xclamp ota_out ota_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

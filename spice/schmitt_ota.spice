.subckt schmitt_ota vdd vss ota_out cross

* the rising threshold sits near 0.8 V at every corner. it must stay below the top of ota_out
* (vref plus the pair's source-gate voltage, 1.1 V at ff, 70 C) and above the 0.3 V that ota_out reaches at enable.

* pull-down stack
xn_low n_mid ota_out vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets the rising threshold, small gate to load ota_out lightly
xn_high inverted ota_out n_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as xn_low
* long and weak, so the rising threshold stays near 0.8 V
xn_feedback vdd inverted n_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up stack
* the hvt devices cut the crowbar current while ota_out rests near 1.1 V after the trip.
xp_high p_mid ota_out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds the threshold low
xp_low inverted ota_out p_mid vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xp_high
* l=0.5 to leak under 0.1 nA at ff, 70 C
xp_feedback vss inverted p_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
* minimum size for one gate input
xout_n cross inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l=0.35 because this width at minimum length leaks 21 nA at ff, 70 C
xout_p cross inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* port orders as in the sky130_fd_sc_hd library, bodies left out
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__inv_1

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__nand2_1

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND
+ VNB VPB VPWR Q
.ends sky130_fd_sc_hd__dfrtp_1

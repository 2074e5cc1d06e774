* Pin orders of five sky130_fd_sc_hd cells, typed from the kit's cell SPICE

.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
.ends

.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends

* split across a continuation line, as the kit does for long pin lists
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB
+ VPB VPWR Q
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends

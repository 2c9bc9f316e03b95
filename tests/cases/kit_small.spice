* Small netlist for the reader tests

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=650000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z
X0 a_1# TE VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Z A a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 a_2# a_3# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X3 Z A a_2# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X4 a_3# TE VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 a_3# TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends

.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
X0 a_1# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR
+ X
Xinner0 A VGND VNB VPB VPWR mid sky130_fd_sc_hd__inv_1
Xinner1 mid VGND VNB VPB
+ VPWR X sky130_fd_sc_hd__inv_1
.ends

* Hand-written cells for the pruning tests, in the kit's style
* (sky130_fd_sc_hd.spice).

* A's inverter drives Y, and two parallel nfet fingers X1 X2 join Y to
* a_1#, which B's nfet takes to VGND. With B low a_1# is a dead end.
.subckt parallel_fingers A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 a_1# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_1# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* The same, but X2 takes a_1# to VGND: with B low a_1# still has a path.
.subckt split_fingers A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 a_1# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_1# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

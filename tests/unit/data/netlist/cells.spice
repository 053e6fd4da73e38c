* Hand-written cells for tests/unit/netlist_test.cpp, in the kit's style
* (sky130_fd_sc_hd.spice): X lines d g s b model w= l=.

* An inverter whose pull-up sources on KAPWR, as the lpflow kapwr cells do.
.subckt inv_kapwr A KAPWR VGND VNB VPB VPWR Y
X0 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* NOR (on VPWR) into an inverter (on KAPWR). B's pfet reaches VPWR only
* through A's pfet in series; the walk must not cross the inverter's gate.
.SUBCKT nor_inv A B KAPWR VGND VNB VPB VPWR Y
X0 a_1# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 nor_out B a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 nor_out A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 VGND B nor_out VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 Y nor_out KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y nor_out VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ENDS

* A miswired cell: Y is pulled up from both VPWR and KAPWR.
.subckt two_supplies A KAPWR VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 KAPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* Ports and a device split over continuation lines, a comment between them,
* and "key = value" written with spaces.
.subckt continued A SLEEP KAPWR VGND VNB VPB VPWR
+ X
X0 X A
* the channel
+ KAPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w = 1e+06u
+ l=150000u
X1 X A VGND VNB sky130_fd_pr__special_nfet_01v8 w=420000u l=150000u
.ends continued

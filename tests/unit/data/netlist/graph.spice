* Hand-written cells for tests/unit/netlist_graph_test.cpp, in the kit's
* style (sky130_fd_sc_hd.spice): X lines d g s b model w= l=. Each is the
* smallest netlist that shows one thing the node graph must refuse.

* A clocked-inverter latch, transparent while EN is high: D's clocked
* inverter and the feedback n2's clocked inverter both drive n1.
.subckt small_latch D EN VGND VNB VPB VPWR Q
X0 en_b EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 en_b EN VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 a_1# D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 n1 en_b a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 n1 EN a_2# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 a_2# D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 a_3# n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X7 n1 EN a_3# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X8 n1 en_b a_4# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X9 a_4# n2 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X10 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X11 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X12 Q n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X13 Q n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* Y's pull-down is one stack of three devices whose gates A, n1 and n2 all
* switch with A: a table over three switching gates.
.subckt three_stack A VGND VNB VPB VPWR Y
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X6 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X7 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X8 a_1# n1 a_2# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X9 a_2# n2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* X2, on while S is high, passes n1 to n2; both gate Y's NAND, so one
* component holds two nodes.
.subckt pass_between A S VGND VNB VPB VPWR Y
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 n2 S n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 Y n1 a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 a_1# n2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* Y is A's inverter with an extra pull-down through n1 (A's inverse) and
* B: with B high it fights the pull-up whenever A is low.
.subckt fight A B VGND VNB VPB VPWR Y
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 Y n1 a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 a_1# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* A ring of a NAND and two inverters that EN starts: it holds with EN low
* and oscillates with EN high; Y buffers it.
.subckt gated_ring EN VGND VNB VPB VPWR Y
X0 n1 EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 n1 n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 n1 EN a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 a_1# n3 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X7 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X8 Y n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X9 Y n3 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* Y is A's inverter with a pull-up that B holds on: that branch has no
* switching gate.
.subckt held_load A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=150000u l=150000u
.ends

* A's inverter drives Y; X2, held off by B, hangs on Y with its other end
* free: a capacitance group over one node.
.subckt lone_group A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 a_1# B Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* Four inverters in a row; the stack X8 X9 X10, held off by B, joins n1, n2,
* n3 and Y: a capacitance group over four nodes.
.subckt wide_group A B VGND VNB VPB VPWR Y
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 Y n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X7 Y n3 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X8 n1 B a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X9 a_1# n2 a_2# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X10 a_2# n3 Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* X5, held off by B, and its series partner X6 hang on the inner net a_1#
* of Y's pull-down stack X3 X4: their capacitance group shares a net with
* a branch table.
.subckt shared_inner A B VGND VNB VPB VPWR Y
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 Y n1 a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 a_1# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 a_3# B a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 Y n1 a_3# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

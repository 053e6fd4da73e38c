* Hand-written cells for the series-stack tests, in the kit's style
* (sky130_fd_sc_hd.spice). Each shows one shape that the stack rule must
* take or refuse.

* A three-pfet pull-up with IN at VPWR and at the middle, EN_B held low:
* a_1# and a_2# are both stack nodes, one and two held devices from OUT,
* and X1 runs between them.
.subckt stack_chain EN_B IN VGND VNB VPB VPWR OUT
X0 a_2# IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_1# EN_B a_2# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 a_1# IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 OUT EN_B a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 OUT IN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* stack_chain with the devices in the other order and the inner nets named
* the other way round.
.subckt stack_chain_reordered EN_B IN VGND VNB VPB VPWR OUT
X0 OUT IN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 OUT EN_B a_2# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 a_2# IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 a_1# EN_B a_2# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 a_1# IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* a_2# lies between the stack node a_1#, OUT and a held pfet to VGND: one
* branch touches two nodes and a rail.
.subckt stack_rail_tap EN_B IN VGND VNB VPB VPWR OUT
X0 a_1# IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_2# EN_B a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 OUT EN_B a_2# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 a_2# EN_B VGND VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 OUT IN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* The stack nodes a_1# and a_3# meet OUT at a_2#, which no switching gate
* touches: one branch touches three nodes.
.subckt stack_three_nodes EN_B IN VGND VNB VPB VPWR OUT
X0 a_1# IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_2# EN_B a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 OUT EN_B a_2# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 a_3# IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 a_2# EN_B a_3# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 OUT IN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* Beside the stack a_1# -> OUT, a second path from a_1# to OUT through IN's
* pfet and n1's: a branch between nodes with two switching gates.
.subckt stack_two_gates EN_B IN VGND VNB VPB VPWR OUT
X0 n1 IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 n1 IN VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 a_1# IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 OUT EN_B a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 a_2# IN a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 OUT n1 a_2# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 OUT IN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* two_pfet_stack with a capacitor from OUT to EN_B: a capacitance group over
* OUT alone that shares no rail with any other group.
.subckt stack_coupled EN_B IN VGND VNB VPB VPWR OUT
X0 a_1# IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 OUT EN_B a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 OUT IN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
C0 OUT EN_B 1f
.ends

* Two stack nodes one held device from OUT each, joined by the held X4:
* neither is farther, so the first in netlist order is the source.
.subckt stack_tie EN_B IN VGND VNB VPB VPWR OUT
X0 a_1# IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 OUT EN_B a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 a_2# IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 OUT EN_B a_2# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 a_2# EN_B a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 OUT IN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

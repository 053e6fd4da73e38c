* Hand-written cells for tests/unit/netlist_stages_test.cpp, in the kit's
* style (sky130_fd_sc_hd.spice): X lines d g s b model w= l=. Each is the
* smallest netlist that shows one thing the stage split must refuse or keep.

* A pulls n1 low; the inverters on n1 and n2 hold each other (a latch's
* storage loop), and Q buffers n2. Three components, but no stage chain.
.subckt cross_coupled A VGND VNB VPB VPWR Q
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 n1 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 n1 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 Q n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Q n2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* A and its inverse n1 meet in one NAND: the NAND stage has two switching
* inputs.
.subckt reconverge A VGND VNB VPB VPWR Y
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 a_1# n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* One inverter's output n1 drives two output inverters: for the arc to
* either output, the other output's inverter is a load on n1.
.subckt fork A VGND VNB VPB VPWR Y Z
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Z n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Z n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* A's chain ends at n2, which drives nothing; Y comes from B; C is on no gate.
.subckt dead_end A B C VGND VNB VPB VPWR Y
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* A pseudo-nmos stage whose diode-connected pfet load is gated by its own
* output n1: the component drives its own gate.
.subckt diode_load A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n1 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* A transmission gate: A reaches Y through a channel, not a gate.
.subckt pass_gate A S S_B VGND VNB VPB VPWR Y
X0 Y S A VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 A S_B Y VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

* An inverter whose output reaches Y through a wire resistance, with a
* wire capacitance to ground, as an extracted netlist writes them: the
* resistor joins n1 and Y, the capacitor joins nothing.
.subckt wired_inverter A VGND VNB VPB VPWR Y
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
R0 n1 Y 12.5
C0 Y VGND 0.2f
.ends

* A cell built from another cell: not flat, so not split.
.subckt hierarchical A VGND VNB VPB VPWR Y
X0 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_2
.ends

* Cell parameters after the ports, which the variant keeps after its
* added ports; a comment before the first device stays with the devices.
.subckt with_params A VGND VNB VPB VPWR X params: wp=1e+06u
* the first stage
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

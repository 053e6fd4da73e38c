* Hand-written cells for the series-stack tests, in the kit's style
* (sky130_fd_sc_hd.spice): X lines d g s b model w= l=.

* IN drives the upper pfet of a two-pfet pull-up and EN_B, held low, the
* lower one, so the inner net a_1# follows OUT while IN is low and holds
* charge of its own; IN's nfet pulls OUT down.
.subckt two_pfet_stack EN_B IN VGND VNB VPB VPWR OUT
X0 a_1# IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 OUT EN_B a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 OUT IN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* The same devices with the held pfet at VPWR and IN's pfet at OUT: a_1#
* sits near VPWR and stays inside the pull-up.
.subckt two_pfet_stack_swapped EN_B IN VGND VNB VPB VPWR OUT
X0 a_1# EN_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 OUT IN a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 OUT IN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

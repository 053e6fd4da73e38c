* Hand-written for tests/unit/netlist_test.cpp: malformed device lines.
.subckt stray_token A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u stray
.ends
.subckt no_model A VGND VNB VPB VPWR Y
X0 w=1e+06u
.ends
.subckt source_inside A VGND VNB VPB VPWR Y
V0 VPWR VGND 1.8
.ends

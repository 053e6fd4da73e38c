* An inverter of the kit's devices with the ports of lpflow_clkinvkapwr_2 and
* a 4 fF gate-drain capacitor. At a 0.01 ns input slew into 10 fF its Miller
* coupling drives Y 0.47 V above the supply and 0.49 V below ground.
.subckt miller_inverter A KAPWR VGND VNB VPB VPWR Y
XP Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Cmiller A Y 4f
.ends

* An inverter of the demo kit's devices, its pull-up a subcircuit of its own.
.subckt demo_inverter A Y VDD VSS
XN Y A VSS VSS DEMO_NFET w=1 l=0.15
XP Y A VDD VDD demo_pullup
D1 VSS A demo_diode area=1
.ends demo_inverter

.subckt demo_pullup d g s b
R1 d s 10k
.ends demo_pullup

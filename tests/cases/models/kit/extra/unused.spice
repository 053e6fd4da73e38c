* Devices no demo cell uses, and a second core that follows the first.
.subckt demo_pfet d g s b
.param l=1 w=1
M1 d g s b demo_pmos l={l} w={w}
.ends demo_pfet

.model demo_pmos.1 pmos level=54 version=4.5
+ toxe = {4.148e-09*tox_ratio}
+ vth0 = -0.4261

.subckt demo_nfet_core d g s b
.param l=1 w=1
M1 d g s b demo_nmos l={l} w={w}
.ends demo_nfet_core

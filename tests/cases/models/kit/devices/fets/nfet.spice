* The n-channel family: a wrapper around its core.
.SUBCKT demo_nfet d g s b
+ mult=1
.param l=1 w=1
Xcore d g s b demo_nfet_core l={l} w={w}
.ENDS demo_nfet

.subckt demo_nfet_core d g s b
.param l=1 w=1
M1 d g s b demo_nmos l = {l} w = {w}
+ delvto = {vth_shift*1.0} ; from the section
.ends demo_nfet_core

.model demo_nmos.1 nmos level=54 version=4.5
+ toxe = {4.148e-09*tox_ratio}
* mobility from the section
+ u0 = {0.03*mobility}

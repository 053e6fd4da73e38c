* The devices every section reads.
.include "fets/nfet.spice"
.include "../extra/unused.spice"
.lib "../lib/shared.lib.spice" common

* A section that nothing here names: its definitions are never read.
.lib spare
.param spare_only = 1
.subckt demo_nfet d g s b
Mspare d g s b demo_nmos l=1 w=1
.ends demo_nfet
.endl spare

.model demo_diode d is=1e-15 n=1.02
.model demo_zener d is=2e-15 bv=5.1

* The output's load beyond C1: the wire and a pad
.include "wire/rc_wire.inc"
Cpad out 0 5f

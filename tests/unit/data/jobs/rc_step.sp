* RC step: a straight ramp through R into C, the output loaded by its wire
.include "{models}/rc_load.inc"
.param rval=1k cval=100f tramp=100p
Vin in 0 PWL(0 0 100p 0 '100p+tramp' 1.8)
R1 in out 'rval'
C1 out 0 'cval'
.control
set noaskquit
*@point
echo @obra begin {id}
alterparam rval={r}
alterparam cval={c}
alterparam tramp={tramp}
reset
tran 1p 3n
meas tran tpd trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
meas tran trise trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
echo @obra {id} tpd $&tpd
echo @obra {id} trise $&trise
echo @obra end {id}
*@end point
quit
.endc
.end

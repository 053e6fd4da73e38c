* RC step: a straight ramp through R into C, one point per (r, c, tramp)
.param rval=1k cval=100f tramp=100p
Vin in 0 PWL(0 0 100p 0 '100p+tramp' {vdd})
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
tran 1p {tstop}
meas tran tpd trig v(in) val='{vdd}/2' rise=1 targ v(out) val='{vdd}/2' rise=1
echo @obra {id} tpd $&tpd
echo @obra end {id}
*@end point
quit
.endc
.end

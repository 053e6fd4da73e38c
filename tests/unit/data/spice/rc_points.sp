* RC step, three points; rc2's RC is too slow for its measures to trigger
* Captured with: stdbuf -oL ngspice -b rc_points.sp > rc_points_out.txt 2>&1
.param rval=1k cval=100f tramp=100p
Vin in 0 PWL(0 0 100p 0 '100p+tramp' 1.8)
R1 in out 'rval'
C1 out 0 'cval'
.control
set noaskquit
echo @obra begin rc1
alterparam rval=1k
alterparam cval=100f
reset
tran 1p 2n
meas tran tpd trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
meas tran trise trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
echo @obra rc1 tpd $&tpd
echo @obra rc1 trise $&trise
echo @obra end rc1
echo @obra begin rc2
alterparam rval=100k
alterparam cval=100f
reset
tran 1p 2n
meas tran tpd trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
meas tran trise trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
echo @obra rc2 tpd $&tpd
echo @obra rc2 trise $&trise
echo @obra end rc2
echo @obra begin rc3
alterparam rval=2k
alterparam cval=100f
reset
tran 1p 2n
meas tran tpd trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
meas tran trise trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
echo @obra rc3 tpd $&tpd
echo @obra rc3 trise $&trise
echo @obra end rc3
quit
.endc
.end

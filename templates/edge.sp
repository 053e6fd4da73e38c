* OBRA enable-arc deck: {cell}, {related_pin} -> {output} ({timing_type}, data {data_pin}), corner {corner}, view {view}.
* Rendered by `obra run` from templates/edge.sp. Each point runs two transients,
* one per output edge, each from the operating point with the latch open and
* {data_pin} at its old level, so {output} starts at the opposite rail.
.include "{models}"
.include "{netlist}"
.temp {temp}

* Supplies at the levels of the kit's voltage_map for this corner.
{supplies}
* Side inputs held at their levels.
{side_inputs}

* Preset: the latch closes at tshut, {data_pin} changes at tdata while it is
* closed, and it opens at topen with the point's ramp (tramp is the full
* 0-100% ramp, so that its slew_lower..slew_upper time is index_1 x slew_derate).
.param ven_open={ven_open} ven_shut={ven_shut} tshut={tshut} tdata={tdata} topen={topen} tfast={tfast}
.param vd_old=0 vd_new=0 tramp=10p cload=1f
V{related_pin} {related_pin} 0 PWL(0 'ven_open' 'tshut' 'ven_open' 'tshut+tfast' 'ven_shut' 'topen' 'ven_shut' 'topen+tramp' 'ven_open')
V{data_pin} {data_pin} 0 PWL(0 'vd_old' 'tdata' 'vd_old' 'tdata+tfast' 'vd_new')
Cload {output} 0 'cload'
Xdut {ports} {cell}

.control
set noaskquit
*@point
* Point {id}: {related_pin} transition {slew} ns, {output} load {load} pF.
echo "@obra begin {id}"
alterparam cload={cload}
alterparam tramp={tramp}
* {data_pin} = 1: {output} rises as the latch opens.
alterparam vd_old=0
alterparam vd_new={vdd}
reset
tran {tstep} {tstop} 0 {tmax}
meas tran rise_before FIND v({output}) AT={topen}
if abs(rise_before) > {vguard}
  echo "preset guard failed: rise_before = $&rise_before V, {output} must be within {vguard} V of 0 V before the opening edge"
end
meas tran cell_rise TRIG v({related_pin}) VAL={vin_open} {open_edge}=1 TD={topen} TARG v({output}) VAL={vout_rise} RISE=1 TD={topen}
meas tran slew_rise TRIG v({output}) VAL={vslew_low_rise} RISE=1 TD={topen} TARG v({output}) VAL={vslew_high_rise} RISE=1 TD={topen}
meas tran rise_end FIND v({output}) AT={tsettle}
let rise_transition = slew_rise / {slew_derate}
echo "@obra {id} rise_before $&rise_before"
echo "@obra {id} cell_rise $&cell_rise"
echo "@obra {id} rise_transition $&rise_transition"
echo "@obra {id} rise_end $&rise_end"
destroy all
* {data_pin} = 0: {output} falls as the latch opens.
alterparam vd_old={vdd}
alterparam vd_new=0
reset
tran {tstep} {tstop} 0 {tmax}
meas tran fall_before FIND v({output}) AT={topen}
if abs(fall_before - {vdd}) > {vguard}
  echo "preset guard failed: fall_before = $&fall_before V, {output} must be within {vguard} V of {vdd} V before the opening edge"
end
meas tran cell_fall TRIG v({related_pin}) VAL={vin_open} {open_edge}=1 TD={topen} TARG v({output}) VAL={vout_fall} FALL=1 TD={topen}
meas tran slew_fall TRIG v({output}) VAL={vslew_high_fall} FALL=1 TD={topen} TARG v({output}) VAL={vslew_low_fall} FALL=1 TD={topen}
meas tran fall_end FIND v({output}) AT={tsettle}
let fall_transition = slew_fall / {slew_derate}
echo "@obra {id} fall_before $&fall_before"
echo "@obra {id} cell_fall $&cell_fall"
echo "@obra {id} fall_transition $&fall_transition"
echo "@obra {id} fall_end $&fall_end"
destroy all
echo "@obra end {id}"
*@end point
quit
.endc
.end

* OBRA arc deck: {cell}, {related_pin} -> {output} ({timing_sense}{when_note}), corner {corner}, view {view}.
* Rendered by `obra run` from templates/arc.sp. Each point runs two transients,
* one per edge of {related_pin}, each from the DC operating point at that edge's
* starting level, so every measured output edge starts at the rail.
.include "{models}"
.include "{netlist}"
.temp {temp}

* Supplies at the levels of the kit's voltage_map for this corner.
{supplies}
* Side inputs held at their `when` levels.
{side_inputs}

* Liberty's default driver: a straight ramp. tramp is the full 0-100% ramp, so
* that its slew_lower..slew_upper time is index_1 x slew_derate_from_library.
.param vstart=0 vend=0 tedge={tedge} tramp=10p cload=1f
V{related_pin} {related_pin} 0 PWL(0 'vstart' 'tedge' 'vstart' 'tedge+tramp' 'vend')
Cload {output} 0 'cload'
Xdut {ports} {cell}

.control
set noaskquit
*@point
* Point {id}: {related_pin} transition {slew} ns, {output} load {load} pF.
echo "@obra begin {id}"
alterparam cload={cload}
* {related_pin} rises; {output} makes its {out_a} edge.
alterparam tramp={tramp_a}
alterparam vstart=0
alterparam vend={vdd}
reset
tran {tstep_a} {tstop_a} 0 {tmax_a}
meas tran cell_{out_a} TRIG v({related_pin}) VAL={vin_rise} RISE=1 TARG v({output}) VAL={vout_a} {edge_a}=1
meas tran slew_{out_a} TRIG v({output}) VAL={vslew_trig_a} {edge_a}=1 TARG v({output}) VAL={vslew_targ_a} {edge_a}=1
meas tran {out_a}_end FIND v({output}) AT={tsettle_a}
let {out_a}_transition = slew_{out_a} / {slew_derate}
echo "@obra {id} cell_{out_a} $&cell_{out_a}"
echo "@obra {id} {out_a}_transition $&{out_a}_transition"
echo "@obra {id} {out_a}_end $&{out_a}_end"
destroy all
* {related_pin} falls; {output} makes its {out_b} edge.
alterparam tramp={tramp_b}
alterparam vstart={vdd}
alterparam vend=0
reset
tran {tstep_b} {tstop_b} 0 {tmax_b}
meas tran cell_{out_b} TRIG v({related_pin}) VAL={vin_fall} FALL=1 TARG v({output}) VAL={vout_b} {edge_b}=1
meas tran slew_{out_b} TRIG v({output}) VAL={vslew_trig_b} {edge_b}=1 TARG v({output}) VAL={vslew_targ_b} {edge_b}=1
meas tran {out_b}_end FIND v({output}) AT={tsettle_b}
let {out_b}_transition = slew_{out_b} / {slew_derate}
echo "@obra {id} cell_{out_b} $&cell_{out_b}"
echo "@obra {id} {out_b}_transition $&{out_b}_transition"
echo "@obra {id} {out_b}_end $&{out_b}_end"
destroy all
echo "@obra end {id}"
*@end point
quit
.endc
.end

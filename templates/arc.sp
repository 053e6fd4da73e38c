* OBRA arc deck: {cell}, its combinational arcs and input capacitances, corner {corner}, view {view}.
* Rendered by `obra run` from templates/arc.sp. Every input has a source of its
* own and every output a load, and each point sets all of them, so the points
* of every arc of the cell share one deck. An arc point runs two transients, one
* per edge of its related pin, each from the DC operating point at that edge's
* starting level, so every measured output edge starts at the rail.
.include "{models}"
.include "{netlist}"
.temp {temp}

* Supplies at the levels of the kit's voltage_map for this corner.
{supplies}

* Liberty's default driver: a straight ramp from v0 to v1 of each input. tramp
* is the full 0-100% ramp, so that its slew_lower..slew_upper time is index_1 x
* slew_derate_from_library. A held input has v0 = v1, and shares the ramp's
* times so that it adds no breakpoint of its own.
.param tedge={tedge} tramp=10p
{inputs}
{loads}
Xdut {ports} {cell}

.control
set noaskquit
*@point arc
* Point {id}: {related_pin} -> {output}{when_note}, {related_pin} transition {slew} ns, {output} load {load} pF.
echo "@obra begin {id}"
{levels}
* {related_pin} rises; {output} makes its {out_a} edge.
alterparam tramp={tramp_a}
alterparam v0_{related_pin}=0
alterparam v1_{related_pin}={vdd}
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
alterparam v0_{related_pin}={vdd}
alterparam v1_{related_pin}=0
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
*@point pincap
* Point {id}: input capacitance of {pin}, transition {slew} ns, every output loaded by {load} pF.
* Charge over swing: the integral of the driving source's current over each
* edge's ramp, the window in which the pin loads its driver, divided by the
* swing. The outputs are loaded and may switch (the other inputs at a state
* that sensitises {pin}), so the Miller charge of the pin is included.
echo "@obra begin {id}"
{levels}
* {pin} rises: the source delivers the charge, so its branch current is negative.
alterparam tramp={tramp_a}
alterparam v0_{pin}=0
alterparam v1_{pin}={vdd}
reset
tran {tstep} {tstop} 0 {tmax}
meas tran q_rise INTEG i(V{pin}) FROM={tedge} TO={ramp_end_a}
let rise_capacitance = -q_rise / {vdd}
echo "@obra {id} rise_capacitance $&rise_capacitance"
destroy all
* {pin} falls: the charge returns into the source.
alterparam tramp={tramp_b}
alterparam v0_{pin}={vdd}
alterparam v1_{pin}=0
reset
tran {tstep} {tstop} 0 {tmax}
meas tran q_fall INTEG i(V{pin}) FROM={tedge} TO={ramp_end_b}
let fall_capacitance = q_fall / {vdd}
echo "@obra {id} fall_capacitance $&fall_capacitance"
destroy all
echo "@obra end {id}"
*@end point
quit
.endc
.end

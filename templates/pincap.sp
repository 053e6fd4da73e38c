* OBRA pin capacitance deck: {cell} pin {pin}, corner {corner}, view {view}.
* Rendered by `obra run` from templates/pincap.sp. Input capacitance is charge
* over swing: the integral of the driving source's current over each edge,
* from the operating point at the edge's starting level until all nodes settle,
* divided by the swing. The output is loaded and may switch (side inputs at a
* sensitising state), so the Miller charge of the pin is included.
.include "{models}"
.include "{netlist}"
.temp {temp}

* Supplies at the levels of the kit's voltage_map for this corner.
{supplies}
* Side inputs held at a state that sensitises {pin}.
{side_inputs}

.param vstart=0 vend=0 tedge={tedge} tramp=10p cload=1f
V{pin} {pin} 0 PWL(0 'vstart' 'tedge' 'vstart' 'tedge+tramp' 'vend')
{loads}
Xdut {ports} {cell}

.control
set noaskquit
*@point
* Point {id}: {pin} transition {slew} ns, outputs loaded by {load} pF.
echo "@obra begin {id}"
alterparam cload={cload}
* {pin} rises: the source delivers the charge, so its branch current is negative.
alterparam tramp={tramp_a}
alterparam vstart=0
alterparam vend={vdd}
reset
tran {tstep} {tstop} 0 {tmax}
meas tran q_rise INTEG i(V{pin}) FROM={tedge} TO={ramp_end_a}
let rise_capacitance = -q_rise / {vdd}
echo "@obra {id} rise_capacitance $&rise_capacitance"
destroy all
* {pin} falls: the charge returns into the source.
alterparam tramp={tramp_b}
alterparam vstart={vdd}
alterparam vend=0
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

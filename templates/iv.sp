* OBRA DC sweep: {cell}, stage {stage} ({stage_input} -> {stage_output}), corner {corner}, view {view}.
* Rendered by `obra run` from templates/iv.sp. The stage's output current
* I({stage_input}, {stage_output}) for the current-source form: both nodes held
* by sources and swept past each rail of voltage_map by the sweep margin, so
* that a node pushed beyond a rail by Miller coupling stays inside the table.
* The current is the one the cell drives into {stage_output}: ngspice's
* i(Vstage_out), positive into the source's + terminal. The sources have names
* of their own, as inner nets carry characters that ngspice's vector names do
* not.
.include "{models}"
.include "{netlist}"
.temp {temp}

* Supplies at the levels of the kit's voltage_map for this corner.
{supplies}
* Side inputs held at their `when` levels.
{side_inputs}
* The cell's other inputs, which this stage's sweep does not drive, held low.
{held_inputs}

Vstage_in {stage_input} 0 0
Vstage_out {stage_output} 0 0
Xdut {ports} {subckt}

.control
set noaskquit
*@point
* Sweep {id}: {stage_output} inner, {stage_input} outer, {vlow} V to {vhigh} V in {vstep} V steps ({count} points each).
echo "@obra begin {id}"
dc Vstage_out {vlow} {vhigh} {vstep} Vstage_in {vlow} {vhigh} {vstep}
let current = i(Vstage_out)
let points = length(current)
echo "@obra {id} points $&points"
* wrdata writes 9 significant digits unless numdgt is set.
set numdgt=15
wrdata {id}.dc current
echo "@obra {id} i wrdata {id}.dc"
destroy all
echo "@obra end {id}"
*@end point
quit
.endc
.end

* OBRA capacitance sweep: {cell}, arc {arc}, group {id}: devices {devices} over {nets}, corner {corner}, view {view}.
* Rendered by `obra run` from templates/cap.sp. The group's devices alone, in
* a subcircuit of their own lines from the kit's netlist. At every point of a
* grid over its nets, each the sweep margin past the rails of voltage_map, one
* small-signal run per net drives that net with 1 V and the others with none.
* The charge per volt that net i takes when net j moves is then
* C(i, j) = -Im(i(Vaxis_i)) / (2 pi f): ngspice's own charge model,
* linearised at that DC point. At 1 MHz an inner net of a weakly-on stack
* still follows only in part (C(a_476_47#, D) of the latch is -0.30 fF at
* 1 kHz and -0.20 fF at 1 MHz); held nets are ideal sources here. A sample on
* a rail is taken 1 mV inside it.
* Each line echoes one run: e<j>p<point> and the column C(1..n, j).
.include "{models}"
.include "{netlist}"
.temp {temp}

* Supplies at the levels of the kit's voltage_map for this corner.
{supplies}
* Nets held at their static levels.
{held}

{axis_sources}
Xdut {ports} {subckt}

.control
set noaskquit
*@point
* Group {id}: {count} points per axis, {vlow} V to {vhigh} V in {vstep} V steps.
echo "@obra begin {id}"
{sweep}
echo "@obra end {id}"
*@end point
quit
.endc
.end

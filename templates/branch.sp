* OBRA DC table: {cell}, arc {arc}, table {id}: devices {devices} into {node}, corner {corner}, view {view}.
* Rendered by `obra run` from templates/branch.sp. The table's devices alone,
* in a subcircuit of their own lines from the kit's netlist, so that the
* current is theirs and no other branch's. The node is swept inner and the
* gates outer, each the sweep margin past the rails of voltage_map; with two
* gates the first is stepped by the .control loop. The currents go to one
* file by wrdata, each sweep appended to the one before, in the order
* first gate, second gate, node.
.include "{models}"
.include "{netlist}"
.temp {temp}

* Supplies at the levels of the kit's voltage_map for this corner.
{supplies}
* Gates held at their static levels.
{held}

Vnode_sweep {node} 0 0
{gate_sources}
Xdut {ports} {subckt}

.control
set noaskquit
*@point
* Table {id}: {rows} sweep(s) of {count} x {count} points, {vlow} V to {vhigh} V in {vstep} V steps.
echo "@obra begin {id}"
set numdgt=15
* The first sweep writes a new file, so nothing older is appended to.
unset appendwrite
set row = 0
while $row < {rows}
  let outer = {vlow} + $row * {vstep}
  {row_alter}
  dc Vnode_sweep {vlow} {vhigh} {vstep} {dc_gate} {vlow} {vhigh} {vstep}
  let current = i(Vnode_sweep)
  wrdata {id}.dc current
  set appendwrite
  destroy all
  let next = $row + 1
  set row = "$&next"
end
unset appendwrite
echo "@obra {id} i wrdata {id}.dc"
echo "@obra end {id}"
*@end point
quit
.endc
.end

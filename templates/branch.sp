* OBRA DC table: {cell}, arc {arc}, table {id}: devices {devices} into {node}, corner {corner}, view {view}.
* Rendered by `obra run` from templates/branch.sp. The table's devices alone,
* in a subcircuit of their own lines from the kit's netlist, so that the
* current is theirs and no other branch's. The node is swept inner and the
* gates outer, each the sweep margin past the rails of voltage_map; with two
* gates the first is stepped by the .control loop. Each line echoes the node's
* sweep at one gate setting: ngspice's echo takes no more than about ten
* thousand words, so a whole sweep does not fit on one.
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
set row = 0
while $row < {rows}
  let outer = {vlow} + $row * {vstep}
  {row_alter}
  dc Vnode_sweep {vlow} {vhigh} {vstep} {dc_gate} {vlow} {vhigh} {vstep}
  let current = i(Vnode_sweep)
  set gate = 0
  while $gate < {count}
    let first = $gate * {count}
    let last = first + {count} - 1
    let line = current[first,last]
    let number = $row * {count} + $gate
    set name = "$&number"
    echo @obra {id} r$name $&line
    let next_gate = $gate + 1
    set gate = "$&next_gate"
  end
  destroy all
  let next = $row + 1
  set row = "$&next"
end
echo "@obra end {id}"
*@end point
quit
.endc
.end

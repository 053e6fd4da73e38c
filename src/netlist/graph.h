// Sequential and fed-back paths (architecture section 5): the devices that
// static levels hold off are pruned, and an arc whose path keeps feedback or
// reconvergence (a latch's enable arc) becomes a node graph of branch tables
// with its preset state.
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "netlist/stages.h"
#include "netlist/subckt.h"

namespace obra::netlist {

// The cell with every fet that a static level holds off removed, then, until
// nothing changes, every device with a channel terminal on a net that no
// other remaining device's channel or gate reaches and that is neither a
// rail nor a port (a series partner left with no path). `levels` gives port
// levels; internal nets take theirs by switch-level evaluation, as
// stage_path does. Ports and devices' order are kept; `text` is the cell's
// text less the removed devices' lines (with their '+' lines). An internal
// net whose level depends on itself (a stored state) or on a port without a
// level is not static and prunes nothing. A level for a net that is not a
// port, or for a rail, is an error, and so is a text whose device lines are
// not where the devices say.
Subckt prune(const Subckt& s, const std::map<std::string, bool>& levels, const std::set<std::string>& rails);

// One DC table of a node graph: the current that one or more series branches
// drive into `node`, over their switching gate nets and the node. A branch is
// a piece of the node's channel-connected component left when the node is
// cut out (its devices joined through inner nets); branches of one node with
// the same switching gates share a table.
struct GraphBranch {
  std::string node;                  // the net it drives
  std::vector<std::string> gates;    // switching gate nets, 1 or 2, from the rail side: the table's axes before the node
  std::map<std::string, bool> held;  // gate nets at a static level (ports, or nets they set), held there by the sweep
  std::vector<std::string> devices;  // device names, in netlist order
  std::string source;                // a branch between two nodes: the other node, also the last of gates; "" for a rail
};

struct GraphNode {
  std::string net;
  bool on_path = false;  // on the longest simple path from the related pin to the output
  std::string driver;    // on the path: the net before it (the related pin for the first); "" off the path
  bool stack = false;    // an inner net of a series stack that switches with the related pin
};

struct NodeGraph {
  // The path's nodes in order (the output last of them), then the nodes off
  // the path in netlist order. A node is a switching net that gates a device
  // or is the output, and from which the output can be reached, or a load's
  // output: a switching net that no longer reaches the output because the
  // devices it gates were pruned (a latch's feedback inverter with the latch
  // open). Its charge still loads the path, so it stays a state. Inner nets
  // of series branches are not nodes. Of several longest paths the first in
  // netlist order is taken.
  std::vector<GraphNode> nodes;
  std::vector<GraphBranch> branches;  // node by node in `nodes` order, then by first device
  // The device groups whose capacitances the form takes from their own
  // sweeps: each branch table's devices as in `branches`, then every other
  // device of the whole cell (the pruned ones among them) grouped through the
  // inner nets they share, over the nodes and the related pin they touch
  // (node: the last of them). A group that touches no node is left out, since
  // its charge does not move.
  std::vector<GraphBranch> capacitances;
  std::map<std::string, bool> preset; // each node's level before the measured edge
  std::vector<std::string> pruned;    // the devices prune() removed: held off, then left with no path
};

// The node graph of `related_pin` -> `output` with `statics` (ports held for
// this edge, e.g. D=1) applied by prune(). `preset` is the sequence of port
// levels that the edge deck applies before its measured edge (e.g. enable 1
// D 0; enable 0 D 0; enable 0 D 1), on the whole cell, not the pruned one,
// since the data pin changes during it; each step is evaluated at switch
// level to a fixed point, a node that nothing drives keeps its level from the step
// before, and the first step must set every node. Each step gives every
// input port (a port on gates alone) and nothing else; the last one must
// agree with `statics`. The last step's levels are the preset. Errors
// (NetlistError naming the cell, the arc and the reason): a node's component
// that holds another node (a pass device between nodes) or a port that is
// not a rail; a table over more than two switching gates, or over none; a
// capacitance group over one node or more than three, or whose inner net
// another device reaches; a node contended or left unknown by the preset,
// or a step that does not settle (an oscillating loop); no path to the
// output; more than 65,536 simple paths from the related pin to the output.
NodeGraph node_graph(const Subckt& s, const std::string& related_pin, const std::string& output,
                     const std::map<std::string, bool>& statics,
                     const std::vector<std::map<std::string, bool>>& preset, const std::set<std::string>& rails);

// The subcircuit of one table's devices alone, for its DC sweep: a comment
// line saying what it is, then the kit's device lines unchanged, named
// `name`; ports in this order: the rails that its devices reach (in the
// cell's port order), the held gates (in name order), the switching gates
// (in `gates` order), the node. Inner nets stay inside. A device not in the
// cell, a port named twice, and a port or gate of the devices that is none
// of these are errors.
// `purpose` completes the comment line: what the subcircuit is swept for.
Variant branch_subckt(const Subckt& s, const GraphBranch& b, const std::set<std::string>& rails, const std::string& name,
                      const std::string& purpose = "the DC sweep of their branch table");

}  // namespace obra::netlist

// Sequential and fed-back paths (architecture section 5): the devices that
// static levels hold off are pruned, and an arc whose path keeps feedback or
// reconvergence (a latch's enable arc) or a series stack with a switching
// inner node becomes a node graph of branch tables with its preset state.
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "netlist/stages.h"
#include "netlist/subckt.h"

namespace obra::netlist {

// The cell with every fet that a static level holds off removed, then, until
// nothing changes, every device with a channel terminal on a net that is
// neither a rail nor a port, that no other remaining device gates, and from
// which no other remaining device's channel leads anywhere but back to the
// device's far terminal (a series partner, or parallel fingers, left with no
// path). `levels` gives port levels; internal nets take theirs by
// switch-level evaluation, as stage_path does. Ports and devices' order are
// kept; `text` is the cell's text less the removed devices' lines (with
// their '+' lines). An internal net whose level depends on itself (a stored
// state) or on a port without a level is not static and prunes nothing. A
// level for a net that is not a port, or for a rail, is an error, and so is
// a text whose device lines are not where the devices say.
Subckt prune(const Subckt& s, const std::map<std::string, bool>& levels, const std::set<std::string>& rails);

// Stack nodes. An inner net of a branch becomes a node of its own when a
// device on it is gated by the related pin or by a node, and it reaches the
// branch's node through devices whose gates are all held at a static level,
// so it follows the node and holds charge apart from it (isobufsrc_4's
// a_27_297# with SLEEP switching and A held). An inner net that reaches a
// rail through held devices instead stays inside its branch.

// One DC table of a node graph: the current that one or more series branches
// drive into `node`, over their switching gate nets and the node. A branch is
// a piece of the node's channel-connected component left when the component's
// nodes (the node and its stack nodes) are cut out, its devices joined
// through inner nets. A piece runs from a rail to one node, or between two
// nodes with no rail: then it drives the node nearer the output from the
// farther one (the stack node), its `source`. Branches of one node with the
// same switching gates and source share a table.
struct GraphBranch {
  std::string node;                  // the net it drives
  std::vector<std::string> gates;    // switching gate nets from the rail side (1 or 2), or from the source (0 or 1) then the source
  std::map<std::string, bool> held;  // gate nets at a static level (ports, or nets they set), held there by the sweep
  std::vector<std::string> devices;  // device names, in netlist order
  std::string source = {};           // a branch between two nodes: the other node, also the last of gates; "" for a rail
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
  // of series branches are not nodes, except stack nodes, which are off the
  // path with no driver. Of several longest paths the first in netlist order
  // is taken.
  std::vector<GraphNode> nodes;
  std::vector<GraphBranch> branches;  // node by node in `nodes` order, then by first device
  // The device groups whose capacitances the form takes from their own
  // sweeps: each branch table's devices as in `branches`, then every other
  // device of the whole cell (the pruned ones among them) grouped through the
  // inner nets they share, over the nodes and the related pin they touch
  // (node: the last of them). A group that touches no node is left out, since
  // its charge does not move. A group that touches one node and otherwise
  // only rails and held nets (X9 X12 X16 X17 of isobufsrc_4, held off on X)
  // joins the first group over that node that shares a rail with it, or
  // else the first group over that node, because a sweep needs two axes.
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
// that holds another node other than its stack nodes (a pass device between
// nodes) or a port that is not a rail; a branch that touches two nodes and a
// rail, or more than two nodes; a table over more than two switching gates
// or over none, or a branch between nodes with more than one; a capacitance
// group over more than three nodes, over one node that it cannot join to
// another group, or whose inner net another device reaches; a node
// contended or left unknown by the preset, or a step that does not settle
// (an oscillating loop); no path to the output; more than 65,536 simple
// paths from the related pin to the output.
NodeGraph node_graph(const Subckt& s, const std::string& related_pin, const std::string& output,
                     const std::map<std::string, bool>& statics,
                     const std::vector<std::map<std::string, bool>>& preset, const std::set<std::string>& rails);

// The stack nodes of the arc's path, those that node_graph would add to the
// components of the nodes on its path, in netlist order. An arc that is no
// latch arc is a node graph exactly when this is not empty. It throws what
// node_graph throws before its branches are cut.
std::vector<std::string> path_stack_nodes(const Subckt& s, const std::string& related_pin, const std::string& output,
                                          const std::map<std::string, bool>& statics, const std::set<std::string>& rails);

// The subcircuit of one table's devices alone, for its DC sweep: a comment
// line saying what it is, then the kit's device lines unchanged, named
// `name`; ports in this order: the rails that its devices reach (in the
// cell's port order), the held gates (in name order), the switching gates
// (in `gates` order, so a branch between nodes has its source last of them),
// the node. Inner nets stay inside. A device not in the cell, a port named
// twice, a port or gate of the devices that is none of these, and a source
// that is not the last of the gates are errors.
// `purpose` completes the comment line: what the subcircuit is swept for.
Variant branch_subckt(const Subckt& s, const GraphBranch& b, const std::set<std::string>& rails, const std::string& name,
                      const std::string& purpose = "the DC sweep of their branch table");

}  // namespace obra::netlist

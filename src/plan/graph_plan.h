// The node graph of an arc in the plan (architecture section 5): one graph
// per output edge, its branch tables and capacitance groups swept once each,
// its nodes with their presets. An edge-triggered arc holds the data pin at
// 1 for the rising output and 0 for the falling one; a combinational arc (a
// latch's D->Q with the enable open, or an arc whose path has a stack node)
// holds its side inputs, and its preset is the related pin's level before
// the edge.
#pragma once
#include <set>
#include <string>

#include "netlist/subckt.h"
#include "plan/plan.h"

namespace obra::plan {

// The DC tables of a graph: two axes in 25 mV steps as a stage's sweep,
// three in 50 mV steps (226,981 points against 14,641).
constexpr double kGraphStep2 = 0.025;
constexpr double kGraphStep3 = 0.05;
// The capacitance sweeps: two axes in 100 mV steps, three in 200 mV steps.
// A point costs one small-signal run per axis. On the latch the worst
// unseen error of either arc moved by less than 0.2 points against 50 mV
// and 100 mV grids.
constexpr double kCapacitanceStep2 = 0.1;
constexpr double kCapacitanceStep3 = 0.2;

// Adds the arc's branch tables, capacitance groups and nodes to the plan and
// returns the number of fitted parameters: one, the factor of every device
// capacitance. A netlist::NetlistError, a non-unate combinational arc, or a
// disagreement between the two edges' graphs propagates, and the plan is
// then unchanged.
size_t plan_node_graph(Plan& plan, const netlist::Subckt& sub, const Arc& arc, const std::set<std::string>& rails,
                       double vmin, double vmax, const std::string& netlist_dir);

}  // namespace obra::plan

// The node graph of an edge-triggered arc in the plan (architecture section
// 5): one graph per output edge (the data pin at 1 for the rising output, 0
// for the falling one), its branch tables swept once each, its nodes with
// their fit starts and presets.
#pragma once
#include <set>
#include <string>

#include "netlist/subckt.h"
#include "plan/plan.h"

namespace obra::plan {

// The DC tables of a graph: two axes in 25 mV steps as a stage's sweep,
// three in 50 mV steps (148,877 points against 11,025).
constexpr double kGraphStep2 = 0.025;
constexpr double kGraphStep3 = 0.05;

// Adds the arc's branch tables and nodes to the plan and returns the number
// of fitted parameters: two per node on the path (its capacitance and its
// Miller capacitance to the net before it) and one shared factor for the
// nodes off the path. A netlist::NetlistError or a disagreement between the
// two edges' graphs propagates, and the plan is then unchanged.
size_t plan_node_graph(Plan& plan, const netlist::Subckt& sub, const Arc& arc, const std::set<std::string>& rails,
                       double vmin, double vmax, const std::string& netlist_dir);

}  // namespace obra::plan

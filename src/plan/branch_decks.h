#pragma once
#include <string>
#include <vector>

#include "jobs/point_runner.h"
#include "plan/plan.h"

namespace obra::plan {

// The DC sweep of one branch table of a node graph (templates/branch.sp):
// one point named by the table, whose one measure is the vector of its
// currents, the node's sweep (count currents) at each setting of the gates.
jobs::DeckGroup branch_group(const Plan& plan, const BranchTable& b, const std::string& templates_dir);
// "i[L * count]", values i.<k * count + j> for node point j at gate setting
// k (the first gate outer, the second inner): L = count for one gate,
// count^2 for two.
std::vector<std::string> branch_measures(const BranchTable& b);
std::string branch_group_name(const BranchTable& b);

// The capacitance sweep of one device group (templates/cap.sp): one point
// named by the group, whose measures are "e<j>p<point>[n]" for the run that
// drives axis j (1 to n, gates then node) at grid point <point> (row-major
// over the axes), each the column C(1..n, j) in farads.
jobs::DeckGroup capacitance_group(const Plan& plan, const BranchTable& c, const std::string& templates_dir);
std::vector<std::string> capacitance_measures(const BranchTable& c);
std::string capacitance_group_name(const BranchTable& c);

}  // namespace obra::plan

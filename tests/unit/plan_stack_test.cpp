#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "plan/plan.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace obra::plan;

namespace {

const std::string iso = "sky130_fd_sc_hd__lpflow_isobufsrc_4";

PlanRequest six_cells(const fs::path& work, int budget) {
  PlanRequest r;
  for (const auto& c : {"lpflow_inputiso1p_1", "lpflow_isobufsrc_4", "lpflow_clkbufkapwr_8", "lpflow_clkinvkapwr_2",
                        "lpflow_inputiso0n_1", "lpflow_inputisolatch_1"})
    r.cells.push_back(std::string("sky130_fd_sc_hd__") + c);
  r.work = work.string();
  r.budget = budget;
  return r;
}

// Each arc as "graph", "chain" or its reason for being left out.
std::map<std::string, std::string> forms(const Plan& p) {
  std::map<std::string, std::string> out;
  for (const auto& a : p.arcs) {
    const bool graph = std::any_of(p.graph_nodes.begin(), p.graph_nodes.end(), [&](const GraphNodeInfo& n) { return n.arc == a.id(); });
    const bool chain = std::any_of(p.stages.begin(), p.stages.end(), [&](const Stage& s) { return s.arc == a.id(); });
    out[a.id()] = !a.unresolved.empty() ? a.unresolved : graph && !chain ? "graph" : chain && !graph ? "chain" : "both or neither";
  }
  return out;
}

size_t points_of(const Plan& p, const std::string& arc) {
  return size_t(std::count_if(p.points.begin(), p.points.end(), [&](const Point& pt) { return pt.arc == arc; }));
}

}  // namespace

// ---- THE SIX CELLS AT BUDGET 10 ---------------------------------------------

TEST(PlanStack, SixCellsPlanAtBudgetTenWithTheSleepArcsAsNodeGraphs) {
  const fs::path d = obra::test::scratch("plan_stack", "six");
  Plan p = make_plan(six_cells(d / "work", 10));
  const std::map<std::string, std::string> want = {
      {"sky130_fd_sc_hd__lpflow_inputiso1p_1:A->X:!SLEEP", "chain"},
      {"sky130_fd_sc_hd__lpflow_inputiso1p_1:SLEEP->X:!A", "graph"},
      {iso + ":A->X:!SLEEP", "chain"},
      {iso + ":SLEEP->X:A", "graph"},
      {"sky130_fd_sc_hd__lpflow_clkbufkapwr_8:A->X", "chain"},
      {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2:A->Y", "chain"},
      {"sky130_fd_sc_hd__lpflow_inputiso0n_1:A->X:SLEEP_B", "chain"},
      {"sky130_fd_sc_hd__lpflow_inputiso0n_1:SLEEP_B->X:A", "graph"},
      {"sky130_fd_sc_hd__lpflow_inputisolatch_1:D->Q:SLEEP_B", "graph"},
      {"sky130_fd_sc_hd__lpflow_inputisolatch_1:SLEEP_B->Q", "graph"}};
  EXPECT_EQ(forms(p), want);
  for (const auto& a : p.arcs) EXPECT_EQ(points_of(p, a.id()), 10u) << a.id();
  EXPECT_LE(p.stages.size() + p.branches.size(), kMaxDcSweeps);
  EXPECT_LE(p.dc_points(), kMaxDcPoints);
  EXPECT_LE(p.capacitance_runs(), kMaxCapacitanceRuns);

  // isobufsrc_4's SLEEP->X: X and the pull-up's inner net, one table from
  // it into X, one from each rail; its A->X stays two stages.
  std::vector<std::string> nodes;
  for (const auto& n : p.graph_nodes)
    if (n.arc == iso + ":SLEEP->X:A") nodes.push_back(n.net + (n.stack ? " (stack)" : "") + (n.on_path ? " <- " + n.driver : ""));
  EXPECT_EQ(nodes, (std::vector<std::string>{"X <- SLEEP", "a_27_297# (stack)"}));
  std::vector<std::string> tables;
  for (const auto& b : p.branches)
    if (b.arc == iso + ":SLEEP->X:A")
      tables.push_back(b.id + " " + b.node + " from " + (b.source.empty() ? "a rail" : b.source) + " over " + b.gates[0] + ", " +
                       std::to_string(b.dims()) + " axes");
  EXPECT_EQ(tables, (std::vector<std::string>{"b1 X from a_27_297# over a_27_297#, 2 axes", "b2 X from a rail over SLEEP, 2 axes",
                                              "b3 a_27_297# from a rail over SLEEP, 2 axes"}));
  size_t iso_stages = 0;
  for (const auto& st : p.stages) iso_stages += st.arc == iso + ":A->X:!SLEEP";
  EXPECT_EQ(iso_stages, 2u);

  // The stack flags and sources read back as written.
  p.write((d / "plan").string());
  const Plan q = Plan::read((d / "plan").string());
  ASSERT_EQ(q.graph_nodes.size(), p.graph_nodes.size());
  for (size_t k = 0; k < p.graph_nodes.size(); ++k) EXPECT_EQ(q.graph_nodes[k].stack, p.graph_nodes[k].stack) << k;
  ASSERT_EQ(q.branches.size(), p.branches.size());
  for (size_t k = 0; k < p.branches.size(); ++k) {
    EXPECT_EQ(q.branches[k].source, p.branches[k].source) << k;
    EXPECT_EQ(q.branches[k].ports, p.branches[k].ports) << k;
  }
  fs::remove_all(d);
}

// ---- THE BUDGET COUNTS FITTED PARAMETERS (R1) -----------------------------------

TEST(PlanStack, ArcsPastTheBudgetAreLeftOutAndTheOthersPlanned) {
  const fs::path d = obra::test::scratch("plan_stack", "budget");
  // Budget 4: a two-stage chain fits four capacitances and needs 5 points;
  // a one-stage chain needs 3 and a node graph 2.
  Plan p = make_plan(six_cells(d / "work", 4));
  const std::string short_of = "budget 4 is below the form's 4 fitted parameter(s) plus one; the arc is left out";
  for (const auto& [arc, form] : forms(p)) {
    const bool two_stages = arc.find("clkbufkapwr_8") != std::string::npos || arc.find(":A->X") != std::string::npos;
    EXPECT_EQ(form, two_stages ? short_of : arc.find("clkinvkapwr_2") != std::string::npos ? "chain" : "graph") << arc;
    EXPECT_EQ(points_of(p, arc), two_stages ? 0u : 4u) << arc;
  }
  for (const auto& st : p.stages) EXPECT_NE(st.arc.find("clkinvkapwr_2"), std::string::npos) << st.arc;

  // One point more and every arc is planned.
  p = make_plan(six_cells(d / "work", 5));
  for (const auto& a : p.arcs) {
    EXPECT_EQ(a.unresolved, "") << a.id();
    EXPECT_EQ(points_of(p, a.id()), 5u) << a.id();
  }

  // Budget 2 holds only the node graphs' one factor; budget 1 holds none,
  // and the plan still stands with every arc named.
  p = make_plan(six_cells(d / "work", 2));
  for (const auto& [arc, form] : forms(p)) EXPECT_TRUE(form == "graph" || form.rfind("budget 2 is below", 0) == 0) << arc << ": " << form;
  p = make_plan(six_cells(d / "work", 1));
  EXPECT_TRUE(p.points.empty());
  EXPECT_TRUE(p.branches.empty());
  EXPECT_TRUE(p.graph_nodes.empty());
  for (const auto& a : p.arcs) EXPECT_EQ(a.unresolved.rfind("budget 1 is below the form's ", 0), 0u) << a.id();
  fs::remove_all(d);
}

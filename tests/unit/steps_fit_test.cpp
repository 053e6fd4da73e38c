#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>

#include "plan/plan.h"
#include "steps/fit_step.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace obra::plan;
using namespace obra::steps;

namespace {

PlanRequest inverter(const fs::path& work) {
  PlanRequest r;
  r.cells = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2"};
  r.work = work.string();
  return r;
}

// A hand-made plan of one arc whose pull-up is a two-device stack (A into
// the stack node s, then s into Y), with its DC tables and capacitance
// sweeps sampled from simple laws on -0.4..2.2 V.
struct StackPlan {
  Plan plan;
  Results results;

  StackPlan() {
    Corner& c = plan.corner;
    c.vdd = 1.8;
    c.time_unit = "1ns";
    c.cap_unit = "pf";
    c.voltage_unit = "1V";
    c.th = {50, 50, 50, 50, 20, 80, 20, 80, 1};
    Arc a;
    a.cell = "stack";
    a.output = "Y";
    a.related_pin = "A";
    a.timing_sense = "negative_unate";
    a.timing_type = "combinational";
    a.kit_index_1 = {0.01, 1.5};
    a.kit_index_2 = {0.0005, 0.2};
    plan.arcs = {a};
    const std::string arc = a.id();
    GraphNodeInfo s, y;
    s.arc = y.arc = arc;
    s.net = "s";
    y.net = "Y";
    s.stack = true;
    s.preset_fall = y.preset_fall = true;
    y.on_path = true;
    y.driver = "A";
    plan.graph_nodes = {s, y};
    auto law = [](double gate, double node) { return (gate - node) * 1e-4; };
    branch("b1", "s", {"A"}, "", law);
    branch("b2", "Y", {"s"}, "s", law);
    branch("b3", "Y", {"A"}, "", law);
    capacitance("c1", "s", {"A"});
    capacitance("c2", "Y", {"s"});
  }

  void branch(const std::string& id, const std::string& node, std::vector<std::string> gates, const std::string& source,
              const std::function<double(double, double)>& law) {
    BranchTable b;
    b.arc = plan.arcs[0].id();
    b.id = id;
    b.edges = "rise fall";
    b.node = node;
    b.gates = std::move(gates);
    b.source = source;
    plan.branches.push_back(b);
    BranchValues v{b.arc, id, 2, -0.4, 0.1, 27, {}, "", ""};
    for (int i = 0; i < 27; ++i)
      for (int j = 0; j < 27; ++j) v.current.push_back(law(-0.4 + 0.1 * i, -0.4 + 0.1 * j));
    results.branches.push_back(v);
  }

  void capacitance(const std::string& id, const std::string& node, std::vector<std::string> gates) {
    BranchTable b;
    b.arc = plan.arcs[0].id();
    b.id = id;
    b.edges = "rise fall";
    b.node = node;
    b.gates = std::move(gates);
    plan.capacitances.push_back(b);
    CapValues v{b.arc, id, 2, -0.4, 0.1, 27, {}, "", ""};
    for (int p = 0; p < 27 * 27; ++p)
      for (double entry : {1e-15, -0.2e-15, -0.2e-15, 2e-15}) v.capacitance.push_back(entry);
    results.capacitances.push_back(v);
  }
};

}  // namespace

TEST(Plan, FitParametersArePrintedByNameWithTheirLimits) {
  fs::path d = obra::test::scratch("steps_fit_test", "theta_text");
  Plan inv = make_plan(inverter(d));
  // Each chain capacitance beside its size-based start (3.84 fF, 1.15 fF),
  // and at its bound a factor of 10 below it however far theta runs.
  const std::string chain = theta_text(inv, inv.arcs[0], {std::log(3.84e-15), -50});
  EXPECT_EQ(chain, "s1 (Y) node 3.84 fF (start 3.84 fF), Miller 0.115 fF (start 1.15 fF) (at its bound)");
  // A merged node has no capacitance of its own and takes no parameter.
  EXPECT_EQ(theta_text(inv, inv.arcs[0], {std::log(1.2e-15)}, {"s1"}), "s1 (Y) node merged into Miller, Miller 1.2 fF (start 1.15 fF)");
  EXPECT_THROW(theta_text(inv, inv.arcs[0], {std::log(1.2e-15)}), std::runtime_error);  // one value, two parameters
  EXPECT_THROW(theta_text(inv, inv.arcs[0], {0.0}), std::runtime_error);  // fewer values than the form
  PlanRequest r = inverter(d);
  r.cells = {"sky130_fd_sc_hd__lpflow_inputisolatch_1"};
  Plan latch = make_plan(r);
  // A graph arc fits one factor of its devices' capacitance tables.
  const std::string graph = theta_text(latch, latch.arcs[1], {-50});  // far past its bound
  EXPECT_EQ(graph, "device capacitances x 0.25 (at its bound)");
  EXPECT_EQ(theta_text(latch, latch.arcs[1], {0.0}), "device capacitances x 1");
  EXPECT_THROW(theta_text(latch, latch.arcs[1], {0.0, 0.0}), std::runtime_error);  // more values than the form
}

TEST(FitTable, MergedStagesReadBackAndAGarbledListFails) {
  fs::path d = obra::test::scratch("steps_fit_test", "fit_table");
  std::vector<ArcFit> fits = {{"cell:A->Y", {-34.4}, "", {"s1"}}, {"cell:A->X", {-33.0, -34.0, -33.5, -34.5}, "", {}},
                              {"cell:B->X", {}, "the DC sweep failed", {}}};
  write_fits((d / "fit.tsv").string(), fits);
  const std::vector<ArcFit> back = read_fits((d / "fit.tsv").string());
  ASSERT_EQ(back.size(), 3u);
  EXPECT_EQ(back[0].merged, std::vector<std::string>{"s1"});
  EXPECT_EQ(back[0].theta, fits[0].theta);
  EXPECT_TRUE(back[1].merged.empty());
  EXPECT_EQ(back[2].failure, "the DC sweep failed");
  std::string text = obra::test::slurp(d / "fit.tsv");
  text.replace(text.find("\ts1\t"), 4, "\ts1,,s2\t");
  std::ofstream(d / "fit.tsv") << text;
  EXPECT_THROW(read_fits((d / "fit.tsv").string()), std::runtime_error);
}

TEST(Fit, AStackNodeIsAStateThatTakesItsCapacitanceFromItsTables) {
  StackPlan p;
  const obra::fit::ArcSetup setup = arc_setup(p.plan, p.plan.arcs[0], p.results);
  ASSERT_TRUE(setup.graph);
  const obra::fit::GraphForm& g = *setup.graph;
  ASSERT_EQ(g.nodes.size(), 2u);
  EXPECT_EQ(g.nodes[0].name, "s");
  EXPECT_TRUE(g.nodes[0].stack);
  EXPECT_FALSE(g.nodes[1].stack);
  EXPECT_EQ(g.nodes[0].theta, obra::fit::GraphForm::kTablesOnly);
  // One fitted factor of the device capacitances, however many nodes (R1).
  EXPECT_EQ(g.parameter_count(), 1u);
  EXPECT_EQ(setup.theta0, std::vector<double>{0.0});
  // The series branch draws from s; the others from a rail.
  for (const auto* v : {&g.rise, &g.fall}) {
    ASSERT_EQ(v->tables.size(), 3u);
    EXPECT_EQ(v->tables[0].source, -1);
    EXPECT_EQ(v->tables[1].source, 0);
    EXPECT_EQ(v->tables[1].node, 1);
    EXPECT_EQ(v->tables[1].gates, std::vector<int>{0});
    EXPECT_EQ(v->tables[2].source, -1);
  }
  // Every branch here follows its gate, so before either edge both nodes
  // sit at the input's level, whatever their presets.
  for (double vin : {0.0, 1.8}) {
    const std::vector<double> before = g.steady_state(false, vin);
    EXPECT_NEAR(before[0], vin, 1e-9);
    EXPECT_NEAR(before[1], vin, 1e-9);
  }
}

TEST(Fit, AStackNodeWithoutACapacitanceSweepOrASeriesBranchFromThePinFails) {
  auto message = [](StackPlan& p) {
    try {
      arc_setup(p.plan, p.plan.arcs[0], p.results);
    } catch (const std::exception& e) {
      return std::string(e.what());
    }
    return std::string("no error");
  };
  StackPlan no_cap;
  no_cap.plan.capacitances[0].edges = "rise";
  no_cap.plan.capacitances[1].gates = {"A"};
  EXPECT_EQ(message(no_cap), "node graph: stack node s takes its capacitance from tables, but the fall edge has no capacitance table of it");
  StackPlan from_pin;
  from_pin.plan.branches[1].source = "A";
  from_pin.plan.branches[1].gates = {"A"};
  EXPECT_EQ(message(from_pin), "stack:A->Y: DC table b2 draws from the related pin A, not from a node of the graph");
  StackPlan unknown;
  unknown.plan.branches[1].source = "t";
  EXPECT_EQ(message(unknown), "stack:A->Y: net t is neither the related pin nor a node of the graph");
}

// Arcs fitted on three threads give the fits of one thread, in the plan's
// order, a failed arc in its place.
TEST(FitArcs, ThreadsGiveTheFitsOfOneThreadInThePlansOrder) {
  fs::path d = obra::test::scratch("fit_step", "threads");
  PlanRequest r;
  r.cells = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"};
  r.work = d.string();
  Plan plan = make_plan(r);
  ASSERT_EQ(plan.arcs.size(), 2u);
  const Results results = obra::test::linear_results(plan);
  Plan with_failure = plan;
  with_failure.arcs.insert(with_failure.arcs.begin() + 1, with_failure.arcs[0]);
  with_failure.arcs[1].related_pin = "B";
  with_failure.arcs[1].unresolved = "left out for this test";

  const auto one = fit_arcs(with_failure, results, 1);
  const auto three = fit_arcs(with_failure, results, 3);
  ASSERT_EQ(one.size(), 3u);
  ASSERT_EQ(three.size(), 3u);
  for (size_t i = 0; i < one.size(); ++i) {
    SCOPED_TRACE(one[i].arc);
    EXPECT_EQ(three[i].arc, with_failure.arcs[i].id());
    EXPECT_EQ(three[i].theta, one[i].theta);
    EXPECT_EQ(three[i].failure, one[i].failure);
    EXPECT_EQ(three[i].merged, one[i].merged);
  }
  EXPECT_EQ(one[0].failure, "");
  EXPECT_EQ(one[2].failure, "");
  EXPECT_FALSE(one[2].theta.empty());
  EXPECT_NE(one[1].failure.find("left out for this test"), std::string::npos);
  EXPECT_THROW(fit_arcs(plan, results, 0), std::invalid_argument);
}

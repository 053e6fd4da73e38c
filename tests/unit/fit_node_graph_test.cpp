// The node graph form: its tables off the grid, the graph of a chain against
// the chain form itself, a latch-like bistable pair whose preset picks its
// state, the shared factor of the nodes off the path, series stacks whose
// inner node is a state, and bad graphs.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include "fit/node_graph.h"
#include "fit/stage_chain.h"
#include "fit/surrogate.h"

using obra::fit::ChainForm;
using obra::fit::Edge;
using obra::fit::EdgeResult;
using obra::fit::FitError;
using obra::fit::GraphForm;
using obra::fit::GridTable;
using obra::fit::IvTable;

namespace {

constexpr double kVdd = 1.8;
constexpr double kTiny = 1e-21;

// An ideal inverter through R and a linear buffer through R.
double inverter_law(double vin, double v, double r) { return ((vin < kVdd / 2 ? kVdd : 0.0) - v) / r; }
double buffer_law(double vin, double v, double r) { return (vin - v) / r; }

GridTable grid2(const std::string& name, const std::function<double(double, double)>& law, double step = 0.025) {
  return GridTable::sample(name, 2, -0.4, kVdd + 0.4, step, [&](const double* v) { return law(v[0], v[1]); });
}
IvTable iv(const std::string& name, const std::function<double(double, double)>& law) {
  return IvTable::sample(name, -0.4, kVdd + 0.4, 0.025, law);
}

// Two stages as a graph: node 0 driven by the input, node 1 (the output) by
// node 0; node capacitances theta 0 and 2, Miller theta 1 (to the input) and
// 3 (node 0 to node 1), as ChainForm orders them.
GraphForm two_stage_graph(const std::function<double(double, double)>& law1, const std::function<double(double, double)>& law2,
                          double preset0, double preset1) {
  GraphForm g;
  g.nodes = {{"n1", 0, 0}, {"out", 2, 0}};
  g.millers = {{0, GraphForm::kInput, 1}, {1, 0, 3}};
  g.output = 1;
  GraphForm::Variant v;
  v.tables = {{grid2("stage 1", law1), {GraphForm::kInput}, 0}, {grid2("stage 2", law2), {0}, 1}};
  v.preset = {preset0, preset1};
  g.rise = v;
  g.fall = v;
  g.fall.preset = {kVdd - preset0, kVdd - preset1};
  return g;
}

}  // namespace

// ---- GridTable ----------------------------------------------------------------

TEST(GridTable, BilinearOffTheGridInBothAxesAndInTheLastInterval) {
  // A 3 x 3 table whose nine values all differ: c(i, j) = 10 i + j + i j / 4.
  GridTable t;
  t.name = "hand";
  t.dims = 2;
  t.v0 = 0;
  t.dv = 0.5;
  t.n = 3;
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 3; ++j) t.current.push_back(10 * i + j + i * j / 4.0);
  // (0.2, 0.4): cell (0, 0), fractions 0.4 and 0.8.
  double a[2] = {0.2, 0.4};
  const double c00 = 0, c01 = 1, c10 = 10, c11 = 11.25;
  EXPECT_DOUBLE_EQ(t.at(a), 0.6 * (0.2 * c00 + 0.8 * c01) + 0.4 * (0.2 * c10 + 0.8 * c11));
  // (0.9, 0.75): the last interval of the gate axis, fractions 0.8 and 0.5.
  double b[2] = {0.9, 0.75};
  const double d01 = 11.25, d02 = 12.5, d11 = 21.5, d12 = 23;  // c(1,1), c(1,2), c(2,1), c(2,2)
  EXPECT_DOUBLE_EQ(t.at(b), 0.2 * (0.5 * d01 + 0.5 * d02) + 0.8 * (0.5 * d11 + 0.5 * d12));
  // The last grid point itself belongs to the last interval.
  double c[2] = {1.0, 1.0};
  EXPECT_DOUBLE_EQ(t.at(c), 23);
  // Just past the sweep in either axis is an error, never a clamp.
  double past1[2] = {1.0 + 1e-6, 0.5}, past2[2] = {0.5, -1e-6};
  EXPECT_THROW(t.at(past1), FitError);
  EXPECT_THROW(t.at(past2), FitError);
}

TEST(GridTable, TrilinearOffTheGridInEveryAxis) {
  // Eight corners that all differ: c = 100 a + 10 b + c + a b c.
  GridTable t = GridTable::sample("cube", 3, 0.0, 1.0, 1.0, [](const double* v) { return 100 * v[0] + 10 * v[1] + v[2] + v[0] * v[1] * v[2]; });
  ASSERT_EQ(t.n, 2);
  const double x = 0.3, y = 0.6, z = 0.9;
  double at[3] = {x, y, z};
  // The trilinear form of the corners reproduces this law exactly (it is multilinear).
  EXPECT_NEAR(t.at(at), 100 * x + 10 * y + z + x * y * z, 1e-12);
  // Storage order: gate 1, gate 2, node, the node fastest.
  EXPECT_DOUBLE_EQ(t.current[1], 1);     // (0, 0, 1)
  EXPECT_DOUBLE_EQ(t.current[2], 10);    // (0, 1, 0)
  EXPECT_DOUBLE_EQ(t.current[4], 100);   // (1, 0, 0)
  EXPECT_DOUBLE_EQ(t.current[7], 112);   // (1, 1, 1)
}

TEST(GridTable, AStencilGivesTheSameValueForEveryTableOnItsGrid) {
  // Two tables on one 3-D grid, their corners all different.
  GridTable a = GridTable::sample("a", 3, 0.0, 1.0, 0.5, [](const double* v) { return 100 * v[0] + 10 * v[1] + v[2] + v[0] * v[1] * v[2]; });
  GridTable b = GridTable::sample("b", 3, 0.0, 1.0, 0.5, [](const double* v) { return 7 * v[0] * v[0] - 3 * v[1] + 2 * v[2] * v[0]; });
  for (const auto& at : {std::vector<double>{0.3, 0.6, 0.9}, std::vector<double>{0.95, 0.55, 0.05}, std::vector<double>{1.0, 1.0, 1.0}}) {
    const GridTable::Stencil s = a.stencil(at.data());
    EXPECT_EQ(s.count, 8);
    EXPECT_DOUBLE_EQ(a.at(s), a.at(at.data()));
    EXPECT_DOUBLE_EQ(b.at(s), b.at(at.data()));
  }
  GridTable c = GridTable::sample("c", 2, 0.0, 1.0, 0.5, [](const double* v) { return 3 * v[0] - v[1] + v[0] * v[1]; });
  const double at2[2] = {0.7, 0.2};
  EXPECT_EQ(c.stencil(at2).count, 4);
  EXPECT_DOUBLE_EQ(c.at(c.stencil(at2)), c.at(at2));
  const double past[2] = {0.7, 1.0 + 1e-6};
  EXPECT_THROW(c.stencil(past), FitError);
}

TEST(GridTable, SlopeAlongTheNodeAxisOnly) {
  // Steep along the gate (100 A/V), gentle along the node (3 A/V).
  GridTable t = GridTable::sample("slopes", 2, 0.0, 1.0, 0.5, [](const double* v) { return 100 * v[0] + 3 * v[1]; });
  EXPECT_NEAR(t.max_abs_slope(), 3, 1e-12);
}

TEST(GridTable, SlopeAlongEachAxis) {
  // Quadratic along each axis, so each axis has its steepest interval at
  // one end: 150 A/V along the first gate, 10 along the second, 3 along the node.
  GridTable t = GridTable::sample("axes", 3, 0.0, 1.0, 0.5, [](const double* v) {
    return 100 * v[0] * v[0] + 10 * (1 - v[1]) * (1 - v[1]) / 1.5 + 3 * v[2] * v[2] / 1.5;
  });
  EXPECT_NEAR(t.max_abs_slope(0), 150, 1e-9);
  EXPECT_NEAR(t.max_abs_slope(1), 10, 1e-9);
  EXPECT_NEAR(t.max_abs_slope(2), 3, 1e-9);
  EXPECT_DOUBLE_EQ(t.max_abs_slope(), t.max_abs_slope(2));
  EXPECT_THROW(t.max_abs_slope(3), FitError);
  EXPECT_THROW(t.max_abs_slope(-1), FitError);
}

TEST(GridTable, ALookupJustPastEitherEndNamesTheBranchAndTheVoltage) {
  // The node at -0.400003 V is the two-stage buffer's case of issue 12.
  GridTable t = GridTable::sample("b2 a_27_297#", 2, -0.4, kVdd + 0.4, 0.05, [](const double* v) { return v[0] - v[1]; });
  const double low[2] = {0.9, -0.4}, high[2] = {0.9, kVdd + 0.4};
  EXPECT_NO_THROW(t.at(low));
  EXPECT_NO_THROW(t.at(high));
  auto message = [&](double gate, double node) {
    const double at[2] = {gate, node};
    try {
      t.at(at);
    } catch (const FitError& e) {
      return std::string(e.what());
    }
    return std::string("no error");
  };
  EXPECT_EQ(message(0.9, -0.400003),
            "branch table 'b2 a_27_297#': lookup at (0.9, -0.400003) V is outside the sweep -0.4..2.2 V: the node is 3e-06 V below it");
  // 2.200003 V prints as 2.2 V in six digits; the excess shows it is past.
  EXPECT_EQ(message(0.9, 2.200003),
            "branch table 'b2 a_27_297#': lookup at (0.9, 2.2) V is outside the sweep -0.4..2.2 V: the node is 3e-06 V above it");
  EXPECT_EQ(message(-0.400003, 0.9),
            "branch table 'b2 a_27_297#': lookup at (-0.400003, 0.9) V is outside the sweep -0.4..2.2 V: gate 1 is 3e-06 V below it");
  EXPECT_EQ(message(0.9, NAN), "branch table 'b2 a_27_297#': lookup at (0.9, nan) V is outside the sweep -0.4..2.2 V: the node is not a number");
}

TEST(GridTable, GarbledTablesFail) {
  GridTable t = GridTable::sample("ok", 2, 0.0, 1.0, 0.5, [](const double* v) { return v[0]; });
  EXPECT_NO_THROW(t.validate());
  GridTable short_one = t;
  short_one.current.pop_back();
  EXPECT_THROW(short_one.validate(), FitError);
  GridTable nan_one = t;
  nan_one.current[4] = std::nan("");
  EXPECT_THROW(nan_one.validate(), FitError);
  GridTable four_axes = t;
  four_axes.dims = 4;
  EXPECT_THROW(four_axes.validate(), FitError);
}

// ---- GraphForm ----------------------------------------------------------------

TEST(GraphForm, AChainAsAGraphEqualsTheChainForm) {
  // Two inverters with Miller capacitances: the same equations, so the same
  // numbers to rounding.
  auto law = [](double vin, double v) { return inverter_law(vin, v, 5e3); };
  ChainForm chain;
  chain.stages = {iv("stage 1", law), iv("stage 2", law)};
  const double steady0 = chain.stages[0].steady_vout(0.0), steady1 = chain.stages[1].steady_vout(steady0);
  GraphForm graph = two_stage_graph(law, law, steady0, steady1);
  graph.fall.preset = {chain.stages[0].steady_vout(kVdd), chain.stages[1].steady_vout(chain.stages[0].steady_vout(kVdd))};
  const std::vector<double> theta = {std::log(2e-15), std::log(0.5e-15), std::log(3e-15), std::log(1e-15)};
  for (bool input_rises : {true, false}) {
    const Edge e{input_rises, input_rises};  // two inversions
    for (double tramp : {2e-11, 5e-10}) {
      const EdgeResult a = chain.simulate(theta, e, tramp, 20e-15);
      const EdgeResult b = graph.simulate(theta, e, tramp, 20e-15);
      EXPECT_NEAR(b.delay_s, a.delay_s, 1e-6 * std::fabs(a.delay_s)) << input_rises << " " << tramp;
      EXPECT_NEAR(b.transition_s, a.transition_s, 1e-6 * a.transition_s) << input_rises << " " << tramp;
    }
  }
}

TEST(GraphForm, TwoTablesIntoANodeEqualOneTableOfTheirSum) {
  // Node 1 driven by a pull-up over node 0 and a pull-down over the input:
  // as two 2-D tables, and as one 3-D table over (input, node 0, node 1).
  auto up = [](double g, double v) { return g < kVdd / 2 ? (kVdd - v) / 4e3 : 0.0; };
  auto down = [](double g, double v) { return g > kVdd / 2 ? -v / 3e3 : 0.0; };
  auto buffer = [](double vin, double v) { return buffer_law(vin, v, 2e3); };
  GraphForm split;
  split.nodes = {{"n0", 0, 0}, {"out", 1, 0}};
  split.output = 1;
  GraphForm::Variant v;
  v.tables = {{grid2("buffer", buffer, 0.05), {GraphForm::kInput}, 0}, {grid2("up", up, 0.05), {0}, 1}, {grid2("down", down, 0.05), {GraphForm::kInput}, 1}};
  v.preset = {0.0, kVdd};
  split.rise = split.fall = v;
  GraphForm joined = split;
  GraphForm::Variant w;
  w.tables = {{grid2("buffer", buffer, 0.05), {GraphForm::kInput}, 0},
              {GridTable::sample("both", 3, -0.4, kVdd + 0.4, 0.05, [&](const double* x) { return up(x[1], x[2]) + down(x[0], x[2]); }),
               {GraphForm::kInput, 0},
               1}};
  w.preset = {0.0, kVdd};
  joined.rise = joined.fall = w;
  const std::vector<double> theta = {std::log(2e-15), std::log(4e-15)};
  const EdgeResult a = split.simulate(theta, Edge{true, false}, 1e-10, 10e-15);
  const EdgeResult b = joined.simulate(theta, Edge{true, false}, 1e-10, 10e-15);
  // Multilinear interpolation is linear in the data and each law is constant
  // along the other's gate, so on one grid the two agree to rounding.
  EXPECT_NEAR(b.delay_s, a.delay_s, 1e-9 * a.delay_s);
  EXPECT_NEAR(b.transition_s, a.transition_s, 1e-9 * a.transition_s);
}

TEST(GraphForm, ThePresetPicksTheStateOfABistablePair) {
  // Two cross-coupled inverters (nodes q and qb) hold either state; an input
  // stage drives q weakly. The preset q low or q high picks which state the
  // graph starts from.
  auto inv = [](double g, double v) { return inverter_law(g, v, 2e3); };
  GraphForm g;
  g.nodes = {{"q", 0, 0}, {"qb", 1, 0}};
  g.output = 0;
  GraphForm::Variant v;
  v.tables = {{grid2("qb to q", inv), {1}, 0}, {grid2("q to qb", inv), {0}, 1}, {grid2("weak input", [](double vin, double q) { return 0.0 * vin * q; }), {GraphForm::kInput}, 0}};
  v.preset = {0.1, 1.7};
  g.rise = v;
  v.preset = {1.7, 0.1};
  g.fall = v;
  const auto low = g.steady_state(true, 0.0), high = g.steady_state(false, 0.0);
  EXPECT_NEAR(low[0], 0.0, 1e-6);
  EXPECT_NEAR(low[1], kVdd, 1e-6);
  EXPECT_NEAR(high[0], kVdd, 1e-6);
  EXPECT_NEAR(high[1], 0.0, 1e-6);
}

TEST(GraphForm, NodesOffThePathShareOneFactorOfTheirDeviceEstimate) {
  // The same two-stage graph with node 0 off the path (device estimate
  // 1.5 fF, factor 2 by theta) equals node 0 fitted at 3 fF.
  auto law = [](double vin, double v) { return inverter_law(vin, v, 5e3); };
  GraphForm fitted = two_stage_graph(law, law, kVdd, 0.0);
  fitted.millers.clear();
  fitted.nodes = {{"n1", 0, 0}, {"out", 1, 0}};
  GraphForm shared = fitted;
  shared.nodes = {{"n1", -1, 1.5e-15}, {"out", 0, 0}};
  shared.shared = 1;
  EXPECT_EQ(shared.parameter_count(), 2u);
  const EdgeResult a = fitted.simulate({std::log(3e-15), std::log(2e-15)}, Edge{true, true}, 1e-10, 10e-15);
  // The factor is exp(B tanh(theta / B)): theta = B atanh(ln 2 / B) gives 2.
  const double b_ = GraphForm::kSharedBound, two = b_ * std::atanh(std::log(2.0) / b_);
  EXPECT_NEAR(shared.shared_factor({0.0, two}), 2.0, 1e-12);
  const EdgeResult b = shared.simulate({std::log(2e-15), two}, Edge{true, true}, 1e-10, 10e-15);
  EXPECT_NEAR(a.delay_s, b.delay_s, 1e-9 * a.delay_s);
  EXPECT_NEAR(a.transition_s, b.transition_s, 1e-9 * a.transition_s);
  // However far LM drives it, the factor stays within 1/4 and 4.
  EXPECT_LE(shared.shared_factor({0.0, 50.0}), 4.0);
  EXPECT_GT(shared.shared_factor({0.0, 50.0}), 3.99);
  EXPECT_GE(shared.shared_factor({0.0, -50.0}), 0.25);
  EXPECT_LT(shared.shared_factor({0.0, -50.0}), 0.2501);
  EXPECT_DOUBLE_EQ(shared.shared_factor({0.0, 0.0}), 1.0);
}

TEST(GraphForm, EachOutputEdgeUsesItsOwnTables) {
  // The rise graph's output stage is twice as strong as the fall graph's.
  auto law = [](double vin, double v) { return buffer_law(vin, v, 5e3); };
  GraphForm g;
  g.nodes = {{"out", 0, 0}};
  g.output = 0;
  g.rise.tables = {{grid2("strong", [&](double a, double b) { return 2 * law(a, b); }), {GraphForm::kInput}, 0}};
  g.rise.preset = {0.0};
  g.fall.tables = {{grid2("weak", law), {GraphForm::kInput}, 0}};
  g.fall.preset = {0.0};
  // Both edges start from a low input here: the fall graph's buffer holds
  // its output low, so asked to fall it never crosses.
  const EdgeResult rise = g.simulate({std::log(10e-15)}, Edge{true, true}, 1e-12, 0.0);
  EXPECT_NEAR(rise.delay_s, 2.5e3 * 10e-15 * std::log(2.0), 0.01 * 2.5e3 * 10e-15 * std::log(2.0));
  EXPECT_THROW(g.simulate({std::log(10e-15)}, Edge{true, false}, 1e-12, 0.0), FitError);
}

TEST(GraphForm, BadGraphsFail) {
  auto law = [](double vin, double v) { return inverter_law(vin, v, 5e3); };
  GraphForm ok = two_stage_graph(law, law, kVdd, 0.0);
  EXPECT_NO_THROW(ok.validate());
  GraphForm undriven = ok;
  undriven.fall.tables.pop_back();  // the output has no table in the fall graph
  EXPECT_THROW(undriven.validate(), FitError);
  GraphForm bad_gate = ok;
  bad_gate.rise.tables[1].gates.assign(1, 7);
  EXPECT_THROW(bad_gate.validate(), FitError);
  GraphForm bad_preset = ok;
  bad_preset.rise.preset.pop_back();
  EXPECT_THROW(bad_preset.validate(), FitError);
  GraphForm no_factor = ok;
  no_factor.nodes[0].theta = -1;
  no_factor.nodes[0].device_f = 1e-15;
  EXPECT_THROW(no_factor.validate(), FitError);  // no shared parameter
  EXPECT_THROW(ok.simulate({0.0}, Edge{true, true}, 1e-11, 1e-15), FitError);  // theta size
}

TEST(GraphForm, TooFewStepsIsAFailureNotANumber) {
  auto law = [](double vin, double v) { return inverter_law(vin, v, 5e3); };
  GraphForm g = two_stage_graph(law, law, kVdd, 0.0);
  const std::vector<double> theta = {std::log(2e-15), std::log(kTiny), std::log(2e-15), std::log(kTiny)};
  g.max_steps = GraphForm::kMinSteps - 1;
  EXPECT_THROW(g.simulate(theta, Edge{true, true}, 1e-11, 10e-15), FitError);
  g.max_steps = GraphForm::kMinSteps;
  EXPECT_NO_THROW(g.simulate(theta, Edge{true, true}, 1e-11, 10e-15));
}

TEST(GraphForm, SurrogateOfAnEdgeTriggeredArcTakesBothEdgesFromTheTrigger) {
  // A rising trigger makes the rise from the rise graph and the fall from
  // the fall graph: a buffer output that rises, and an inverter output that
  // falls, both on a rising input.
  GraphForm g;
  g.nodes = {{"out", 0, 0}};
  g.output = 0;
  g.rise.tables = {{grid2("buffer", [](double a, double b) { return buffer_law(a, b, 5e3); }), {GraphForm::kInput}, 0}};
  g.rise.preset = {0.0};
  g.fall.tables = {{grid2("inverter", [](double a, double b) { return inverter_law(a, b, 5e3); }), {GraphForm::kInput}, 0}};
  g.fall.preset = {kVdd};
  obra::fit::ArcSetup s;
  s.graph = std::make_shared<const GraphForm>(g);
  s.edge_triggered = true;
  s.trigger_rises = true;
  s.slew_to_tramp = 1e-9 / 0.6;
  s.s_range = {0.01, 1.5};
  s.c_range = {0.0005, 0.2};
  std::vector<obra::fit::TrainingPoint> pts;
  for (double slew : {0.01, 0.1, 1.0})
    for (double load : {0.001, 0.01, 0.1}) {
      obra::fit::TrainingPoint p{slew, load, {}};
      for (bool rises : {true, false}) {
        const EdgeResult e = g.simulate({std::log(5e-15)}, Edge{true, rises}, slew * s.slew_to_tramp, load * 1e-12);
        p.sim.q[rises ? obra::fit::kCellRise : obra::fit::kCellFall] = e.delay_s * 1e9;
        p.sim.q[rises ? obra::fit::kRiseTransition : obra::fit::kFallTransition] = e.transition_s * 1e9;
      }
      pts.push_back(p);
    }
  s.theta0 = {std::log(2e-15)};
  auto sur = obra::fit::Surrogate::fit(s, pts);
  EXPECT_NEAR(std::exp(sur.theta()[0]), 5e-15, 0.01e-15);  // the capacitance the points were made with
  const auto q = sur.predict(0.3, 0.03);
  const EdgeResult rise = g.simulate({std::log(5e-15)}, Edge{true, true}, 0.3 * s.slew_to_tramp, 0.03e-12);
  EXPECT_NEAR(q.q[obra::fit::kCellRise], rise.delay_s * 1e9, 1e-6);
}

// ---- CAPACITANCE TABLES -------------------------------------------------------

namespace {

// A table over two nets whose four entries follow `law(i, j, v)`, v the
// two axis voltages.
GraphForm::CapTable cap_table(const std::string& name, std::vector<int> nets,
                              const std::function<double(int, int, const double*)>& law, int factor = -1) {
  GraphForm::CapTable t;
  t.name = name;
  t.nets = std::move(nets);
  t.factor = factor;
  for (int i = 0; i < 2; ++i)
    for (int j = 0; j < 2; ++j)
      t.entries.push_back(GridTable::sample(name, 2, -0.4, kVdd + 0.4, 0.1, [&](const double* v) { return law(i, j, v); }));
  return t;
}

// A constant node capacitance cn plus a Miller capacitance cm to the
// driver, as the charge per volt that a table holds.
GraphForm::CapTable constant_table(const std::string& name, std::vector<int> nets, double cn_driver, double cn, double cm) {
  return cap_table(name, std::move(nets), [=](int i, int j, const double*) {
    if (i != j) return -cm;
    return (i == 0 ? cn_driver : cn) + cm;
  });
}

}  // namespace

TEST(GraphForm, ConstantCapacitanceTablesEqualTheFittedConstants) {
  // The two-stage graph with capacitances 2 fF and 3 fF and Miller 0.5 fF
  // and 0.7 fF, then the same charges as tables: node 0's row in the input
  // table holds its own 2 fF and the 0.5 fF to the input, the second table
  // the 0.7 fF between the nodes and the output's 3 fF.
  auto law = [](double vin, double v) { return inverter_law(vin, v, 5e3); };
  const GraphForm constant = two_stage_graph(law, law, kVdd, 0.0);
  const std::vector<double> theta = {std::log(2e-15), std::log(0.5e-15), std::log(3e-15), std::log(0.7e-15)};
  GraphForm tabled = constant;
  tabled.millers.clear();
  tabled.nodes = {{"n1", GraphForm::kTablesOnly, 0}, {"out", GraphForm::kTablesOnly, 0}};
  tabled.rise.caps = {constant_table("input", {GraphForm::kInput, 0}, 0.0, 2e-15, 0.5e-15), constant_table("nodes", {0, 1}, 0.0, 3e-15, 0.7e-15)};
  tabled.fall.caps = tabled.rise.caps;
  EXPECT_EQ(tabled.parameter_count(), 0u);
  for (bool rises : {true, false}) {
    const EdgeResult a = constant.simulate(theta, Edge{rises, rises}, 30e-12, 5e-15);
    const EdgeResult b = tabled.simulate({}, Edge{rises, rises}, 30e-12, 5e-15);
    EXPECT_NEAR(a.delay_s, b.delay_s, 1e-4 * a.delay_s) << rises;
    EXPECT_NEAR(a.transition_s, b.transition_s, 1e-4 * a.transition_s) << rises;
  }
}

TEST(GraphForm, AVoltageDependentCapacitanceFollowsItsChargeLaw) {
  // A buffer through R into C(v) = C0 + k v after a step: the time to reach v
  // is R ((C0 + k Vdd) ln(Vdd / (Vdd - v)) - k v). Bilinear in v is exact;
  // the 0.5% allows for the step and the linear crossing.
  const double r = 5e3, c0 = 2e-15, k = 1e-15;
  GraphForm g;
  g.nodes = {{"out", GraphForm::kTablesOnly, 0}};
  g.output = 0;
  g.rise.tables = {{grid2("buffer", [&](double a, double b) { return buffer_law(a, b, r); }), {GraphForm::kInput}, 0}};
  g.rise.preset = {0.0};
  g.rise.caps = {cap_table("c(v)", {GraphForm::kInput, 0}, [&](int i, int j, const double* v) {
    return i == 1 && j == 1 ? c0 + k * v[1] : (i == j ? 1e-15 : 0.0);
  })};
  g.fall = g.rise;
  auto t = [&](double v) { return r * ((c0 + k * kVdd) * std::log(kVdd / (kVdd - v)) - k * v); };
  const double tramp = 1e-14;
  const EdgeResult e = g.simulate({}, Edge{true, true}, tramp, 0.0);
  EXPECT_NEAR(e.delay_s, t(0.9) - tramp / 2, 0.005 * t(0.9));
  EXPECT_NEAR(e.transition_s, t(1.44) - t(0.36), 0.005 * (t(1.44) - t(0.36)));
  // Against the constant C0 the edge is slower by the charge k v.
  GraphForm flat = g;
  flat.rise.caps = {constant_table("c0", {GraphForm::kInput, 0}, 0.0, c0, 0.0)};
  const EdgeResult f = flat.simulate({}, Edge{true, true}, tramp, 0.0);
  EXPECT_NEAR(f.delay_s, r * c0 * std::log(2.0) - tramp / 2, 0.005 * r * c0 * std::log(2.0));
  EXPECT_GT(e.delay_s, f.delay_s * 1.2);
}

TEST(GraphForm, OneFactorScalesEveryEntryOfItsTables) {
  auto law = [](double vin, double v) { return inverter_law(vin, v, 5e3); };
  GraphForm g = two_stage_graph(law, law, kVdd, 0.0);
  g.millers.clear();
  g.nodes = {{"n1", GraphForm::kTablesOnly, 0}, {"out", GraphForm::kTablesOnly, 0}};
  GraphForm twice = g;
  g.rise.caps = {constant_table("input", {GraphForm::kInput, 0}, 0.0, 2e-15, 0.5e-15), constant_table("nodes", {0, 1}, 0.0, 3e-15, 0.7e-15)};
  for (auto& c : g.rise.caps) c.factor = 0;
  g.fall.caps = g.rise.caps;
  twice.rise.caps = {constant_table("input", {GraphForm::kInput, 0}, 0.0, 4e-15, 1e-15), constant_table("nodes", {0, 1}, 0.0, 6e-15, 1.4e-15)};
  twice.fall.caps = twice.rise.caps;
  EXPECT_EQ(g.parameter_count(), 1u);
  const double b = GraphForm::kSharedBound, two = b * std::atanh(std::log(2.0) / b);
  EXPECT_NEAR(GraphForm::bounded_factor(two), 2.0, 1e-12);
  const EdgeResult x = g.simulate({two}, Edge{true, true}, 30e-12, 0.0);
  const EdgeResult y = twice.simulate({}, Edge{true, true}, 30e-12, 0.0);
  EXPECT_NEAR(x.delay_s, y.delay_s, 1e-9 * y.delay_s);
  EXPECT_NEAR(x.transition_s, y.transition_s, 1e-9 * y.transition_s);
}

TEST(GraphForm, BadCapacitanceTablesFail) {
  auto law = [](double vin, double v) { return inverter_law(vin, v, 5e3); };
  GraphForm ok = two_stage_graph(law, law, kVdd, 0.0);
  ok.millers.clear();
  ok.nodes = {{"n1", GraphForm::kTablesOnly, 0}, {"out", GraphForm::kTablesOnly, 0}};
  ok.rise.caps = {constant_table("input", {GraphForm::kInput, 0}, 0.0, 2e-15, 0.5e-15), constant_table("nodes", {0, 1}, 0.0, 3e-15, 0.7e-15)};
  ok.fall.caps = ok.rise.caps;
  EXPECT_NO_THROW(ok.validate());
  auto fails = [&](const std::function<void(GraphForm&)>& garble, const std::string& says) {
    GraphForm g = ok;
    garble(g);
    try {
      g.validate();
      ADD_FAILURE() << "no error for: " << says;
    } catch (const FitError& e) {
      EXPECT_NE(std::string(e.what()).find(says), std::string::npos) << e.what();
    }
  };
  fails([](GraphForm& g) { g.rise.caps[1].entries.pop_back(); }, "has 3 entries for 2 nets");
  fails([](GraphForm& g) { g.rise.caps[1].nets = {0}; g.rise.caps[1].entries.resize(1); }, "has 1 nets; a table has 2 or 3");
  fails([](GraphForm& g) { g.rise.caps[1].nets = {0, 1, GraphForm::kInput, 0}; }, "has 4 nets; a table has 2 or 3");
  fails([](GraphForm& g) { g.rise.caps[1].nets = {1, 1}; }, "names a net twice");
  fails([](GraphForm& g) { g.rise.caps[1].nets = {0, 7}; }, "has a net that names no node");
  fails([](GraphForm& g) { g.rise.caps[1].entries[2] = GridTable::sample("cube", 3, -0.4, kVdd + 0.4, 0.2, [](const double*) { return 1e-15; }); },
        "capacitance table nodes has an entry of 3 axes");
  fails([](GraphForm& g) { g.fall.caps.pop_back(); }, "node out takes its capacitance from tables, but the fall edge has no capacitance table of it");
  fails([](GraphForm& g) { g.rise.caps[0].factor = -2; }, "names parameter -2");
  // A table with a bad entry is named by its own name.
  fails([](GraphForm& g) { g.rise.caps[0].entries[3].current[5] = NAN; }, "current number 5 is not finite");
}

// ---- SERIES STACKS ------------------------------------------------------------

namespace {

double logistic(double x) { return 1 / (1 + std::exp(-x)); }

// A pull-up stack into the output: an upper pfet from vdd into the stack node
// s, gated by the input, and a lower pfet held on between s and the output;
// an nfet pulls the output down. The upper device saturates in vs, the lower
// one's current depends on both of its terminals unequally, and both gated
// devices leak when off, so the DC levels sit off the rails.
struct Stack {
  static double up(double vin, double vs) { return 300e-6 * logistic((0.9 - vin) / 0.15) * std::tanh((kVdd - vs) / 0.3); }
  static double series(double vs, double vo) { return 5e-4 * (vs - vo) * (1 + 0.3 * (vs + vo) / kVdd); }
  static double down(double vin, double vo) { return -4e-4 * logistic((vin - 0.9) / 0.15) * vo; }
  static constexpr double kStack = 3e-15, kOut = 2e-15, kMiller = 0.5e-15;  // node s, node out, input to s

  GraphForm form;
  std::vector<double> theta = {std::log(kStack), std::log(kOut), std::log(kMiller)};

  Stack() {
    form.nodes = {{"s", 0, 0, true}, {"out", 1, 0}};
    form.millers = {{0, GraphForm::kInput, 2}};
    form.output = 1;
    GraphForm::Variant v;
    v.tables = {{grid2("up", up), {GraphForm::kInput}, 0},
                {grid2("series", series), {0}, 1, 0},
                {grid2("down", down), {GraphForm::kInput}, 1}};
    v.preset = {0.0, 0.0};  // input high before the output rises
    form.rise = v;
    v.preset = {kVdd, kVdd};
    form.fall = v;
  }
};

}  // namespace

TEST(GraphForm, TheStackNodeStartsAtTheDcSolutionOfEitherStartingLevel) {
  Stack stack;
  stack.form.validate();
  const auto& tables = stack.form.rise.tables;
  for (bool rises : {true, false}) {
    const double vin = rises ? kVdd : 0.0;
    const std::vector<double> v = stack.form.steady_state(rises, vin);
    const double in_up[2] = {vin, v[0]}, in_series[2] = {v[0], v[1]}, in_down[2] = {vin, v[1]};
    const double up = tables[0].table.at(in_up), series = tables[1].table.at(in_series), down = tables[2].table.at(in_down);
    // Kirchhoff's current law of the tables: the series current leaves s and
    // reaches the output (leakage of about 1 uA flows through both).
    EXPECT_NEAR(up - series, 0.0, 1e-14) << rises;
    EXPECT_NEAR(series + down, 0.0, 1e-14) << rises;
    EXPECT_GT(std::fabs(series), 5e-7) << rises;
    // The leakage through the stack holds s above the output, and both off
    // the rails.
    EXPECT_GT(v[0], v[1]) << rises;
    EXPECT_GT(v[1], 0.001) << rises;
    EXPECT_LT(v[0], kVdd - 0.001) << rises;
  }
}

TEST(GraphForm, AStackAgreesWithAFineExplicitEuler) {
  // The falling input turns the upper pfet on: s rises first and the output
  // follows through the series pfet. Euler integrates the laws themselves at
  // 1 fs, a thousandth of the form's step.
  Stack stack;
  const double tramp = 40e-12, load = 10e-15;
  const EdgeResult form = stack.form.simulate(stack.theta, Edge{false, true}, tramp, load);

  const std::vector<double> start = stack.form.steady_state(true, kVdd);
  double vs = start[0], vo = start[1];
  const double h = 1e-15, slope = -kVdd / tramp;
  double t = 0, crossed[3] = {NAN, NAN, NAN};
  const double levels[3] = {0.5 * kVdd, 0.2 * kVdd, 0.8 * kVdd};
  while (std::isnan(crossed[2]) && t < 2e-9) {
    const double vin = std::max(0.0, kVdd + slope * t), ramp = t < tramp ? slope : 0.0;
    const double series = Stack::series(vs, vo);
    const double dvs = (Stack::up(vin, vs) - series + Stack::kMiller * ramp) / (Stack::kStack + Stack::kMiller);
    const double dvo = (series + Stack::down(vin, vo)) / (Stack::kOut + load);
    const double vo_next = vo + h * dvo;
    for (int q = 0; q < 3; ++q)
      if (std::isnan(crossed[q]) && vo < levels[q] && vo_next >= levels[q]) crossed[q] = t + h * (levels[q] - vo) / (vo_next - vo);
    vs += h * dvs;
    vo = vo_next;
    t += h;
  }
  ASSERT_FALSE(std::isnan(crossed[2]));
  const double half = form.delay_s + tramp / 2;  // the 50% crossing from the edge's start
  EXPECT_NEAR(half, crossed[0], 0.005 * crossed[0]);
  EXPECT_NEAR(form.transition_s, crossed[2] - crossed[1], 0.005 * (crossed[2] - crossed[1]));
}

TEST(GraphForm, ABranchBetweenNodesMovesItsChargeFromSourceToNode) {
  // Charge sharing: s is precharged to vdd and the output discharged while
  // the input is low; as it rises both keepers turn off by 0.3 V and a pass
  // device between s and the output turns on from 0.5 V. No rail current
  // flows once the nodes move, so the charge s loses through the pass device
  // must reach the output, at every state the integration visits.
  auto keeper = [](double vin) { return 1e-3 * std::max(0.0, 1 - vin / 0.3); };
  auto pass = [](double vin) { return 1e-3 * std::max(0.0, vin - 0.5) / 1.3; };
  const double cs = 30e-15, co = 2e-15, cm = 0.3e-15;
  GraphForm g;
  g.nodes = {{"s", 0, 0, true}, {"out", 1, 0}};
  g.millers = {{1, 0, 2}};
  g.output = 1;
  GraphForm::Variant v;
  v.tables = {{GridTable::sample("pass", 3, -0.4, kVdd + 0.4, 0.05, [&](const double* x) { return pass(x[0]) * (x[1] - x[2]); }),
               {GraphForm::kInput, 0},
               1,
               0},
              {grid2("precharge", [&](double vin, double vs) { return keeper(vin) * (kVdd - vs); }, 0.05), {GraphForm::kInput}, 0},
              {grid2("discharge", [&](double vin, double vo) { return -keeper(vin) * vo; }, 0.05), {GraphForm::kInput}, 1}};
  v.preset = {kVdd, 0.0};
  g.rise = g.fall = v;
  const std::vector<double> theta = {std::log(cs), std::log(co), std::log(cm)};
  // The charge on each node's capacitors, Miller included.
  auto charge_s = [&](const std::vector<double>& x) { return cs * x[0] + cm * (x[0] - x[1]); };
  auto charge_out = [&](const std::vector<double>& x) { return co * x[1] + cm * (x[1] - x[0]); };
  const std::vector<double> start = g.steady_state(true, 0.0);
  double worst = 0, moved = 0;
  long visits = 0;
  g.observer = [&](double, const std::vector<double>& x) {
    const double lost = charge_s(start) - charge_s(x), gained = charge_out(x) - charge_out(start);
    worst = std::max(worst, std::fabs(lost - gained));
    moved = std::max(moved, gained);
    ++visits;
  };
  g.simulate(theta, Edge{true, true}, 50e-12, 0.0);
  EXPECT_GT(visits, 40);
  // Past the output's 80% level, over 3 fC has moved through the pass device.
  EXPECT_GT(moved, 3e-15);
  EXPECT_LT(worst, 1e-9 * moved);
}

TEST(GraphForm, TheStepDoesNotDependOnTheOrderOfTheTables) {
  // Two pull-ups of unequal conductance into s, a series branch from s into
  // the output whose slope along s (4 mS) is four times its slope along the
  // output, and a pull-down: every order of the four gives one step. The
  // series branch counts 4 mS at s, so s limits the step at
  // 0.5 x 1 fF / (1 + 0.5 + 4) mS; counted at its node's slope it would be 0.5 x 1 fF / 3 mS.
  auto linear = [](double g) { return [g](double, double v) { return -g * v; }; };
  std::vector<GraphForm::Table> tables = {{grid2("weak up", linear(0.5e-3)), {GraphForm::kInput}, 0},
                                          {grid2("strong up", linear(1e-3)), {GraphForm::kInput}, 0},
                                          {grid2("series", [](double vs, double vo) { return 4e-3 * vs - 1e-3 * vo; }), {0}, 1, 0},
                                          {grid2("down", linear(2e-3)), {GraphForm::kInput}, 1}};
  GraphForm g;
  g.nodes = {{"s", 0, 0, true}, {"out", 1, 0}};
  g.output = 1;
  g.rise.preset = g.fall.preset = {0.0, 0.0};
  const std::vector<double> theta = {std::log(1e-15), std::log(1e-15)};
  const double expected = 0.5 * 1e-15 / 5.5e-3;
  std::vector<int> order = {0, 1, 2, 3};
  double first = 0;
  int orders = 0;
  do {
    g.rise.tables.clear();
    for (int k : order) g.rise.tables.push_back(tables[static_cast<size_t>(k)]);
    g.fall.tables = g.rise.tables;
    g.validate();
    const double h = g.step_s(theta, true, 1e-10, 0.0);
    if (orders++ == 0) first = h;
    EXPECT_EQ(h, first) << order[0] << order[1] << order[2] << order[3];
  } while (std::next_permutation(order.begin(), order.end()));
  EXPECT_EQ(orders, 24);
  EXPECT_NEAR(first, expected, 1e-9 * expected);
}

TEST(GraphForm, ABranchBetweenNodesMustDrawFromItsLastGate) {
  Stack stack;
  auto fails = [&](const std::function<void(GraphForm&)>& garble, const std::string& says) {
    GraphForm g = stack.form;
    garble(g);
    try {
      g.validate();
      ADD_FAILURE() << "no error for: " << says;
    } catch (const FitError& e) {
      EXPECT_NE(std::string(e.what()).find(says), std::string::npos) << e.what();
    }
  };
  EXPECT_NO_THROW(stack.form.validate());
  fails([](GraphForm& g) { g.rise.tables[1].source = 1; }, "table series draws from its own node out");
  fails([](GraphForm& g) { g.fall.tables[1].source = 5; }, "table series draws from source 5, which names no node");
  fails([](GraphForm& g) { g.rise.tables[1].source = -3; }, "table series draws from source -3, which names no node");
  fails([](GraphForm& g) { g.rise.tables[1].gates.assign(1, GraphForm::kInput); }, "table series draws from stack node s, which is not its last gate axis");
  // A stack node with no table of its own but the source of a series branch
  // is driven through it.
  GraphForm only_source = stack.form;
  only_source.fall.tables.erase(only_source.fall.tables.begin());
  EXPECT_NO_THROW(only_source.validate());
  // With neither, the stack node is named as one.
  only_source.fall.tables.erase(only_source.fall.tables.begin());
  fails([&](GraphForm& g) { g = only_source; }, "stack node s has no table in the fall graph");
}

TEST(GraphForm, AStackNodeWithoutACapacitanceTableIsNamedAsOne) {
  Stack stack;
  GraphForm g = stack.form;
  g.millers.clear();
  g.nodes = {{"s", GraphForm::kTablesOnly, 0, true}, {"out", GraphForm::kTablesOnly, 0}};
  g.rise.caps = {constant_table("stack", {GraphForm::kInput, 0}, 0.0, 3e-15, 0.5e-15), constant_table("output", {0, 1}, 0.0, 2e-15, 0.3e-15)};
  g.fall.caps = g.rise.caps;
  EXPECT_NO_THROW(g.validate());
  EXPECT_EQ(g.parameter_count(), 0u);
  g.fall.caps = {constant_table("output", {GraphForm::kInput, 1}, 0.0, 2e-15, 0.3e-15)};
  try {
    g.validate();
    ADD_FAILURE() << "no error";
  } catch (const FitError& e) {
    EXPECT_EQ(std::string(e.what()), "node graph: stack node s takes its capacitance from tables, but the fall edge has no capacitance table of it");
  }
}

TEST(GraphForm, ANodePushedPastTheSweepFailsNamingTheBranch) {
  // A node held at a rail through 10 kOhm, swept from 0 to vdd only, and a
  // Miller capacitance twice its own to a 10 ps input: the input's rise
  // pushes it above vdd and its fall below 0.
  GraphForm g;
  g.nodes = {{"n", 0, 0}};
  g.millers = {{0, GraphForm::kInput, 1}};
  g.output = 0;
  auto held = [](const std::string& name, double level) {
    return GridTable::sample(name, 2, 0.0, kVdd, 0.05, [=](const double* v) { return (level - v[1]) / 1e4; });
  };
  g.rise.tables = {{held("held high", kVdd), {GraphForm::kInput}, 0}};
  g.rise.preset = {kVdd};
  g.fall.tables = {{held("held low", 0.0), {GraphForm::kInput}, 0}};
  g.fall.preset = {0.0};
  const std::vector<double> theta = {std::log(1e-15), std::log(2e-15)};
  auto message = [&](const Edge& e) {
    try {
      g.simulate(theta, e, 10e-12, 0.0);
    } catch (const FitError& err) {
      return std::string(err.what());
    }
    return std::string("no error");
  };
  const std::string above = message(Edge{true, true}), below = message(Edge{false, false});
  EXPECT_NE(above.find("node graph, input rise / output rise"), std::string::npos) << above;
  EXPECT_NE(above.find("branch table 'held high': lookup at (0"), std::string::npos) << above;
  EXPECT_NE(above.find("V is outside the sweep 0..1.8 V"), std::string::npos) << above;
  EXPECT_NE(below.find("node graph, input fall / output fall"), std::string::npos) << below;
  EXPECT_NE(below.find("branch table 'held low': lookup at ("), std::string::npos) << below;
  EXPECT_NE(below.find(", -0."), std::string::npos) << below;
}

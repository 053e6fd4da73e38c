#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include <Eigen/Dense>
#include <unsupported/Eigen/MatrixFunctions>

#include "fit/stage_chain.h"
#include "fit/surrogate.h"
#include "plan/plan.h"
#include "steps/fit_step.h"
#include "steps/results.h"
#include "support.h"

using obra::fit::ChainForm;
using obra::fit::Edge;
using obra::fit::EdgeResult;
using obra::fit::FitError;
using obra::fit::IvTable;

namespace {

constexpr double kVdd = 1.8;
constexpr double kTiny = 1e-21;  // a capacitance that does not count: Cm of an uncoupled node

// The sweep range of a real stage.
IvTable sweep(const std::string& name, const std::function<double(double, double)>& i) {
  return IvTable::sample(name, -obra::plan::kSweepMargin, kVdd + obra::plan::kSweepMargin, obra::plan::kSweepStep, i);
}

// The part of a table from lo to hi on both axes, both grid points of it.
IvTable cut(const IvTable& t, double lo, double hi) {
  IvTable c;
  c.name = t.name + " cut to " + std::to_string(lo) + ".." + std::to_string(hi) + " V";
  const int first = static_cast<int>(std::lround((lo - t.vout0) / t.dvout));
  const int n = static_cast<int>(std::lround((hi - lo) / t.dvout)) + 1;
  c.vin0 = c.vout0 = t.vout0 + first * t.dvout;
  c.dvin = c.dvout = t.dvout;
  c.nin = c.nout = n;
  for (int i = 0; i < n; ++i)
    for (int j = 0; j < n; ++j) c.current.push_back(t.current[static_cast<size_t>(first + i) * t.nout + (first + j)]);
  c.validate();
  return c;
}

// An ideal inverter through R: I = (V_target - V_out) / R.
IvTable ideal_inverter(double r) {
  return sweep("ideal inverter", [r](double vin, double v) { return ((vin < kVdd / 2 ? kVdd : 0.0) - v) / r; });
}

// A linear buffer through R: the output follows the input, I = (vin - v) / R.
IvTable linear_buffer(double r) {
  return sweep("linear buffer", [r](double vin, double v) { return (vin - v) / r; });
}

ChainForm chain(std::vector<IvTable> stages) {
  ChainForm f;
  f.stages = std::move(stages);
  return f;
}

// First time in [lo, hi] where an increasing f reaches level, by bisection.
double crossing(const std::function<double(double)>& f, double level, double lo, double hi) {
  for (int k = 0; k < 200; ++k) {
    double mid = 0.5 * (lo + hi);
    (f(mid) < level ? lo : hi) = mid;
  }
  return 0.5 * (lo + hi);
}

// A ramp of duration T (0 to vdd) into RC, from t = 0 at the ramp's start.
double rc_ramp_response(double t, double tau, double T) {
  if (t <= T) return kVdd * (t - tau * (1 - std::exp(-t / tau))) / T;
  double v_end = kVdd * (T - tau * (1 - std::exp(-T / tau))) / T;
  return kVdd - (kVdd - v_end) * std::exp(-(t - T) / tau);
}

}  // namespace

TEST(StageChain, StepIntoInverterGivesRcLn2) {
  const double r = 10e3, cn = 2e-15, load = 10e-15;
  ChainForm f = chain({ideal_inverter(r)});
  const double tau = r * (cn + kTiny + load);
  for (bool input_rises : {true, false}) {
    EdgeResult e = f.simulate({std::log(cn), std::log(kTiny)}, Edge{input_rises, !input_rises}, 1e-15, load);
    EXPECT_NEAR(e.delay_s, tau * std::log(2.0), 0.005 * tau * std::log(2.0)) << "input rises " << input_rises;
    // 20% to 80% of an exponential: tau ln 4.
    EXPECT_NEAR(e.transition_s, tau * std::log(4.0), 0.005 * tau * std::log(4.0)) << "input rises " << input_rises;
  }
}

TEST(StageChain, RampIntoBufferMatchesTheRcRampResponse) {
  const double r = 10e3, cn = 2e-15, load = 8e-15;
  const double tau = r * (cn + kTiny + load);  // 100 ps
  ChainForm f = chain({linear_buffer(r)});
  // A ramp shorter than tau (the output crosses in the tail) and a longer one.
  for (double T : {200e-12, 2e-9}) {
    EdgeResult e = f.simulate({std::log(cn), std::log(kTiny)}, Edge{true, true}, T, load);
    auto v = [&](double t) { return rc_ramp_response(t, tau, T); };
    double delay = crossing(v, 0.5 * kVdd, 0, T + 40 * tau) - 0.5 * T;
    double slew = crossing(v, 0.8 * kVdd, 0, T + 40 * tau) - crossing(v, 0.2 * kVdd, 0, T + 40 * tau);
    EXPECT_NEAR(e.delay_s, delay, 0.005 * delay) << "rel " << (e.delay_s - delay) / delay << "ramp " << T;
    EXPECT_NEAR(e.transition_s, slew, 0.005 * slew) << "rel " << (e.transition_s - slew) / slew << "ramp " << T;
  }
}

TEST(StageChain, ThresholdsAndDerateAreTheLibrarys) {
  // The RC ramp response again, with thresholds away from 50% and a derate.
  // Falling: input 30%, output 40%, slew 90% then 10%. Rising: output 90%
  // above its slew_upper of 60%, so the delay threshold is the last one crossed.
  const double r = 10e3, cn = 2e-15, load = 8e-15, T = 300e-12;
  const double tau = r * (cn + kTiny + load);
  ChainForm f = chain({linear_buffer(r)});
  f.th.in_fall = 0.3, f.th.out_fall = 0.4, f.th.slew_upper_fall = 0.9, f.th.slew_lower_fall = 0.1;
  f.th.in_rise = 0.7, f.th.out_rise = 0.9, f.th.slew_lower_rise = 0.3, f.th.slew_upper_rise = 0.6;
  f.th.slew_derate = 0.5;
  const std::vector<double> theta = {std::log(cn), std::log(kTiny)};
  auto rise = [&](double t) { return rc_ramp_response(t, tau, T); };  // a falling edge is vdd minus this
  auto t_rise = [&](double fraction) { return crossing(rise, fraction * kVdd, 0, T + 40 * tau); };

  EdgeResult fall = f.simulate(theta, Edge{false, false}, T, load);
  const double fall_delay = t_rise(1 - 0.4) - (1 - 0.3) * T;
  const double fall_slew = (t_rise(1 - 0.1) - t_rise(1 - 0.9)) / 0.5;
  EXPECT_NEAR(fall.delay_s, fall_delay, 0.005 * fall_delay);
  EXPECT_NEAR(fall.transition_s, fall_slew, 0.005 * fall_slew);

  EdgeResult up = f.simulate(theta, Edge{true, true}, T, load);
  const double rise_delay = t_rise(0.9) - 0.7 * T;
  const double rise_slew = (t_rise(0.6) - t_rise(0.3)) / 0.5;
  EXPECT_NEAR(up.delay_s, rise_delay, 0.005 * rise_delay);
  EXPECT_NEAR(up.transition_s, rise_slew, 0.005 * rise_slew);

  f.th.slew_lower_rise = 0.7;  // above its slew_upper: garbled
  EXPECT_THROW(f.simulate(theta, Edge{true, true}, T, load), FitError);
}

TEST(StageChain, OnePicosecondNodeOverA17nsWindowStaysFiniteAndExact) {
  // A 10 ns ramp at a heavy load: window 0.1 + 10 + 2 + 40 ns/pF x 0.1225 pF = 17 ns.
  const double load = 0.1225e-12, cn = 1e-15, tau = 1e-12, T = 10e-9;
  const double r = tau / (cn + kTiny + load);
  ChainForm f = chain({linear_buffer(r)});
  const std::vector<double> theta = {std::log(cn), std::log(kTiny)};
  EXPECT_NEAR(f.window_s(T, load), 17e-9, 1e-15);
  EXPECT_NEAR(f.step_s(theta, T, load), 0.5 * tau, 1e-6 * tau);  // the stability bound, not window / 2000
  EdgeResult e = f.simulate(theta, Edge{true, true}, T, load);
  auto v = [&](double t) { return rc_ramp_response(t, tau, T); };
  double delay = crossing(v, 0.5 * kVdd, 0, 2 * T) - 0.5 * T;
  ASSERT_TRUE(std::isfinite(e.delay_s) && std::isfinite(e.transition_s));
  EXPECT_NEAR(e.delay_s, delay, 0.005 * delay) << "rel " << (e.delay_s - delay) / delay;
  EXPECT_NEAR(e.transition_s, 0.6 * T, 0.005 * 0.6 * T);
}

TEST(StageChain, StepIsTheSmallerOfWindowShareAndStabilityBound) {
  ChainForm slow = chain({linear_buffer(1e6)});
  const std::vector<double> theta = {std::log(1e-15), std::log(kTiny)};
  // tau = 1 MOhm x 11 fF = 11 ns: the window share wins.
  EXPECT_DOUBLE_EQ(slow.step_s(theta, 1e-10, 10e-15), slow.window_s(1e-10, 10e-15) / ChainForm::kMinSteps);
  ChainForm fast = chain({linear_buffer(100)});
  EXPECT_NEAR(fast.step_s(theta, 1e-10, 10e-15), 0.5 * 100 * (11e-15 + kTiny), 1e-22);
}

TEST(StageChain, StepFollowsEachNodesOwnTimeConstant) {
  // A weak first stage on a light node (10 kOhm, 1 fF: 10 ps) and a strong
  // output stage on a heavy load (8 Ohm, 0.1235 pF: about 1 ps). The step is
  // half the faster node's tau; pairing the light node with the strong stage
  // (1 fF x 8 Ohm) would ask for 4 fs steps, over 4 million on this window.
  const double load = 0.1225e-12;
  ChainForm f = chain({linear_buffer(1e4), linear_buffer(8)});
  const std::vector<double> theta = {std::log(1e-15), std::log(kTiny), std::log(1e-15), std::log(kTiny)};
  const double tau2 = 8 * (1e-15 + kTiny + load);
  EXPECT_NEAR(f.step_s(theta, 10e-9, load), 0.5 * tau2, 1e-3 * tau2);
  EXPECT_NO_THROW(f.simulate(theta, Edge{true, true}, 10e-9, load));
}

TEST(StageChain, MillerTiedLightNodesGetAStepForTheirCommonMode) {
  // Two light nodes (1 aF each) joined by 10 fF: min M_kk is about 10 fF, but
  // the pair moves together on 2 aF. The step must follow the 2 aF mode.
  ChainForm f = chain({linear_buffer(1e4), linear_buffer(1e4)});
  const std::vector<double> theta = {std::log(1e-18), std::log(kTiny), std::log(1e-18), std::log(10e-15)};
  double h = f.step_s(theta, 1e-10, 0.0);
  EXPECT_LT(h, 0.5 * 2.1e-18 * 1e4);
}

TEST(StageChain, MillerCoupledPairMatchesTheTwoByTwoAnswer) {
  // Two linear buffers; Cm1 couples the input to node 1, Cm2 node 1 to node 2.
  const double r1 = 5e3, r2 = 2e3, cn1 = 3e-15, cm1 = 1e-15, cn2 = 1e-15, cm2 = 2e-15, load = 10e-15;
  ChainForm f = chain({linear_buffer(r1), linear_buffer(r2)});
  const double tramp = 1e-15;
  EdgeResult e = f.simulate({std::log(cn1), std::log(cm1), std::log(cn2), std::log(cm2)}, Edge{true, true}, tramp, load);

  Eigen::Matrix2d m, a;
  m << cn1 + cm1 + cm2, -cm2, -cm2, cn2 + cm2 + load;
  a << 1 / r1, 0, -1 / r2, 1 / r2;
  const Eigen::Vector2d v_final(kVdd, kVdd);
  // The step's charge through Cm1 lands at once: M dV = b dVin.
  const Eigen::Vector2d v0 = m.inverse() * Eigen::Vector2d(cm1 * kVdd, 0);
  const Eigen::Matrix2d k = m.inverse() * a;
  auto v2 = [&](double t) { return (v_final + (-k * t).exp() * (v0 - v_final))[1]; };
  double delay = crossing(v2, 0.5 * kVdd, 0, 1e-9) - 0.5 * tramp;
  double slew = crossing(v2, 0.8 * kVdd, 0, 1e-9) - crossing(v2, 0.2 * kVdd, 0, 1e-9);
  EXPECT_NEAR(e.delay_s, delay, 0.005 * delay) << "rel " << (e.delay_s - delay) / delay;
  EXPECT_NEAR(e.transition_s, slew, 0.005 * slew) << "rel " << (e.transition_s - slew) / slew;
}

TEST(StageChain, TwoInvertersStartAtTheirSteadyLevels) {
  // Node 1 starts high and node 2 low for a low input. After a step, node 1
  // falls with tau1 until stage 2 switches (its table blends the target between
  // 0.875 and 0.9 V on node 1: midpoint 0.8875 V), then node 2 rises with tau2.
  // A node started at the wrong rail would give tau2 ln 2 alone.
  const double r = 5e3, c1 = 2e-15, c2 = 2e-15, load = 5e-15;
  ChainForm f = chain({ideal_inverter(r), ideal_inverter(r)});
  const std::vector<double> theta = {std::log(c1), std::log(kTiny), std::log(c2), std::log(kTiny)};
  const double tau1 = r * (c1 + 2 * kTiny), tau2 = r * (c2 + kTiny + load);
  const double expected = tau1 * std::log(kVdd / 0.8875) + tau2 * std::log(2.0);
  EdgeResult e = f.simulate(theta, Edge{true, true}, 1e-15, load);
  EXPECT_NEAR(e.delay_s, expected, 0.01 * expected);
  EXPECT_NEAR(e.transition_s, tau2 * std::log(4.0), 0.01 * tau2 * std::log(4.0));
}

TEST(StageChain, TooFewStepsIsAFailureNotANumber) {
  ChainForm f = chain({ideal_inverter(10e3)});
  const std::vector<double> theta = {std::log(2e-15), std::log(kTiny)};
  f.max_steps = ChainForm::kMinSteps - 1;  // the window needs at least kMinSteps
  try {
    f.simulate(theta, Edge{true, false}, 1e-11, 10e-15);
    FAIL() << "no throw";
  } catch (const FitError& err) {
    EXPECT_NE(std::string(err.what()).find("limit of 1999"), std::string::npos) << err.what();
    EXPECT_NE(std::string(err.what()).find("load 0.01 pF"), std::string::npos) << err.what();
  }
  f.max_steps = ChainForm::kMinSteps;  // just enough
  EXPECT_NO_THROW(f.simulate(theta, Edge{true, false}, 1e-11, 10e-15));
}

TEST(StageChain, WrongDirectionNeverCrossesAndFails) {
  ChainForm f = chain({ideal_inverter(10e3)});
  // An inverter asked for a rising output on a rising input.
  EXPECT_THROW(f.simulate({std::log(2e-15), std::log(kTiny)}, Edge{true, true}, 1e-11, 10e-15), FitError);
}

TEST(StageChain, LookupOutsideTheSweepFails) {
  // A sweep that stops at 1.0 V on the input: the ramp to 1.8 V leaves it.
  ChainForm f = chain({IvTable::sample("short sweep", -0.4, 1.0, 0.025, [](double vin, double v) { return (vin - v) / 1e4; })});
  EXPECT_THROW(f.simulate({std::log(2e-15), std::log(kTiny)}, Edge{true, true}, 1e-11, 10e-15), FitError);
}

TEST(StageChain, BadArgumentsFail) {
  ChainForm f = chain({linear_buffer(1e4)});
  EXPECT_THROW(f.simulate({std::log(2e-15)}, Edge{true, true}, 1e-11, 1e-15), FitError);                   // theta size
  EXPECT_THROW(f.simulate({std::log(2e-15), 1e6}, Edge{true, true}, 1e-11, 1e-15), FitError);              // exp overflows
  EXPECT_THROW(f.simulate({std::log(2e-15), std::log(kTiny)}, Edge{true, true}, 0.0, 1e-15), FitError);    // no ramp
  EXPECT_THROW(f.simulate({std::log(2e-15), std::log(kTiny)}, Edge{true, true}, 1e-11, -1e-15), FitError); // negative load
  ChainForm empty;
  EXPECT_THROW(empty.simulate({}, Edge{true, true}, 1e-11, 1e-15), FitError);
}

TEST(StageChain, CapacitancesStayWithinAFactorOfTenOfTheirStarts) {
  ChainForm f = chain({linear_buffer(1e4)});
  f.start_f = {2e-15, 0.5e-15};
  // At the start, and far past it either way: the bound, never beyond.
  std::vector<double> c = f.capacitances({std::log(2e-15), std::log(0.5e-15)});
  EXPECT_NEAR(c[0], 2e-15, 1e-27);
  EXPECT_NEAR(c[1], 0.5e-15, 1e-27);
  c = f.capacitances({-200.0, 200.0});
  EXPECT_NEAR(c[0], 0.2e-15, 1e-24);
  EXPECT_NEAR(c[1], 5e-15, 1e-24);
  c = f.capacitances({200.0, -200.0});
  EXPECT_NEAR(c[0], 20e-15, 1e-24);
  EXPECT_NEAR(c[1], 0.05e-15, 1e-24);
  // Near its start a capacitance follows exp(theta): a step of 0.01 moves it 1%.
  c = f.capacitances({std::log(2e-15) + 0.01, std::log(0.5e-15)});
  EXPECT_NEAR(c[0] / 2e-15, std::exp(0.01), 1e-5);
  // Without starts, exp(theta) unbounded.
  f.start_f.clear();
  EXPECT_NEAR(f.capacitances({std::log(1e-21), 0.0})[0], 1e-21, 1e-30);
  // A start list of the wrong size, or a start that is no capacitance, fails.
  f.start_f = {2e-15};
  EXPECT_THROW(f.capacitances({0.0, 0.0}), FitError);
  f.start_f = {2e-15, -1e-15};
  EXPECT_THROW(f.capacitances({0.0, 0.0}), FitError);
  f.start_f = {2e-15, std::nan("")};
  EXPECT_THROW(f.simulate({std::log(2e-15), std::log(kTiny)}, Edge{true, true}, 1e-11, 1e-15), FitError);
}

TEST(StageChain, AMergedNodeHasNoCapacitanceAndTakesNoParameter) {
  ChainForm f = chain({linear_buffer(1e4), linear_buffer(1e4)});
  f.start_f = {2e-15, 0.5e-15, 3e-15, 0.4e-15};
  f.merged = {true};
  EXPECT_EQ(f.parameter_count(), 3u);
  const std::vector<double> c = f.capacitances({std::log(0.5e-15), std::log(3e-15), std::log(0.4e-15)});
  ASSERT_EQ(c.size(), 4u);
  EXPECT_EQ(c[0], 0.0);
  EXPECT_NEAR(c[1], 0.5e-15, 1e-27);
  EXPECT_NEAR(c[2], 3e-15, 1e-27);
  EXPECT_THROW(f.capacitances({0.0, 0.0, 0.0, 0.0}), FitError);  // four values, three parameters
  // The parameters of one value per capacitance: the merged node's is dropped.
  EXPECT_EQ(f.parameters_of({1.0, 2.0, 3.0, 4.0}), (std::vector<double>{2.0, 3.0, 4.0}));
  EXPECT_THROW(f.parameters_of({1.0, 2.0, 3.0}), FitError);
  ASSERT_EQ(f.theta_bounds().size(), 3u);
  EXPECT_NEAR(f.theta_bounds()[0].first, std::log(0.05e-15), 1e-12);
  EXPECT_NEAR(f.theta_bounds()[2].second, std::log(4e-15), 1e-12);
  f.merged = {false, false, true};
  EXPECT_THROW(f.capacitances({0.0, 0.0, 0.0, 0.0}), FitError);  // merges a stage the chain lacks

  // Merged, the chain equals the unmerged one with a node far below a femtofarad.
  ChainForm open = chain({linear_buffer(1e4)}), merged = chain({linear_buffer(1e4)});
  merged.merged = {true};
  const EdgeResult a = open.simulate({std::log(1e-22), std::log(2e-15)}, Edge{true, true}, 50e-12, 5e-15);
  const EdgeResult b = merged.simulate({std::log(2e-15)}, Edge{true, true}, 50e-12, 5e-15);
  EXPECT_NEAR(a.delay_s, b.delay_s, 1e-6 * a.delay_s);
  EXPECT_NEAR(a.transition_s, b.transition_s, 1e-6 * a.transition_s);
}

// The inverter of tests/cases/miller_inverter.spice in place of
// clkinvkapwr_2 (the same ports): its DC sweep and transients from the
// product's decks, the form fitted on four points, and at the fastest input
// into a mid load, where its Miller capacitor drives Y past both rails, the
// form's delays against ngspice's. The same form on a sweep cut to 0.4 V past
// the rails leaves it there, as the lpflow buffers' forms did.
TEST(StageChainAgainstNgspice, MillerKickPastTheRailsStaysInsideTheSweep) {
  namespace fs = std::filesystem;
  using namespace obra;
  const fs::path work = test::scratch("fit_stage_chain_test", "miller");
  plan::PlanRequest request;
  request.cells = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2"};
  request.work = work.string();
  plan::Plan p = plan::make_plan(request);
  ASSERT_EQ(p.arcs.size(), 1u);
  ASSERT_EQ(p.stages.size(), 1u);
  p.write((work / "plan").string());  // the reduced models: the case uses the cell's own devices

  plan::CellInfo& cell = p.cells.at(0);
  cell.name = cell.sweep_subckt = "miller_inverter";
  cell.netlist = cell.sweep_netlist = fs::absolute("tests/cases/miller_inverter.spice").string();
  ASSERT_TRUE(fs::exists(cell.netlist)) << cell.netlist;
  plan::Arc& arc = p.arcs[0];
  arc.cell = cell.name;
  plan::Stage& stage = p.stages[0];
  stage.arc = arc.id();
  stage.cn0 = 2e-15;  // the devices' junctions and overlaps
  stage.cm0 = 4e-15;  // the case's capacitor
  p.pincaps.clear();
  p.points.clear();
  for (auto [slew, load] : std::vector<std::pair<double, double>>{{0.01, 0.03}, {0.03, 0.005}, {0.2, 0.01}, {1.0, 0.05}})
    p.points.push_back({arc.id(), plan::point_id(slew, load), 0, 0, slew, load, "fit"});
  const double slew = 0.01, load = 0.01;
  p.points.push_back({arc.id(), plan::point_id(slew, load), 0, 0, slew, load, "check"});

  steps::RunSettings settings;
  settings.work = work.string();
  const steps::Results results = steps::run_plan(p, settings);
  ASSERT_EQ(results.failed(), 0u);
  const fit::ArcSetup setup = steps::arc_setup(p, arc, results);
  const IvTable& table = setup.form.stages.at(0);
  EXPECT_NEAR(table.vout0, -plan::kSweepMargin, 1e-12);
  EXPECT_NEAR(table.vout_max(), kVdd + plan::kSweepMargin, 1e-9);

  const fit::Surrogate surrogate = fit::Surrogate::fit(setup, steps::training_points(p, arc, results));
  fit::Quantities form{};
  try {
    form = surrogate.form(slew, load);
  } catch (const FitError& e) {
    FAIL() << e.what();
  }
  const steps::PointValues& direct = results.points.back();
  ASSERT_EQ(direct.point, plan::point_id(slew, load));
  for (auto [q, name] : {std::pair{fit::kCellRise, "cell_rise"}, std::pair{fit::kCellFall, "cell_fall"},
                         std::pair{fit::kRiseTransition, "rise_transition"}, std::pair{fit::kFallTransition, "fall_transition"}}) {
    const double sim = direct.values.at(name);
    EXPECT_NEAR(form.q[q], sim, 0.02 * sim) << name << ": form " << form.q[q] << " ns, ngspice " << sim << " ns";
  }

  // Input rising kicks Y above the supply, falling below ground.
  ChainForm short_sweep = surrogate.setup().form;
  short_sweep.stages[0] = cut(table, -0.4, kVdd + 0.4);
  for (bool input_rises : {true, false}) {
    try {
      short_sweep.simulate(surrogate.theta(), Edge{input_rises, !input_rises}, slew * setup.slew_to_tramp, load * setup.cap_f);
      ADD_FAILURE() << "input " << (input_rises ? "rise" : "fall") << ": the form stayed within 0.4 V of the rails";
    } catch (const FitError& e) {
      EXPECT_NE(std::string(e.what()).find("outside the sweep"), std::string::npos) << e.what();
    }
  }
}

// The arc's surrogate on a synthetic truth: the form itself with known
// capacitances plus a smooth bias that no capacitance can follow. The fitted
// form absorbs what it can; the residual must bring unseen points closer.
#include <gtest/gtest.h>

#include <cmath>
#include <memory>
#include <string>

#include "fit/surrogate.h"

using obra::fit::ArcSetup;
using obra::fit::ChainForm;
using obra::fit::Edge;
using obra::fit::FitError;
using obra::fit::IvTable;
using obra::fit::kQuantities;
using obra::fit::Quantities;
using obra::fit::Quantity;
using obra::fit::Surrogate;
using obra::fit::TrainingPoint;

namespace {

constexpr double kVdd = 1.8;

// A smooth inverter that saturates like a transistor pair.
IvTable smooth_inverter(const std::string& name, double drive) {
  return IvTable::sample(name, -0.4, kVdd + 0.4, 0.025, [drive](double vin, double v) {
    double on_n = 1 / (1 + std::exp(-(vin - 0.85) / 0.08));
    return drive * ((1 - on_n) * std::tanh((kVdd - v) / 0.3) - 1.5 * on_n * std::tanh(v / 0.3));
  });
}

ArcSetup inverter_arc() {
  ArcSetup s;
  s.form.stages = {smooth_inverter("stage 1", 100e-6)};
  s.positive_unate = false;
  s.slew_to_tramp = 1e-9 / 0.6;  // 20-80% thresholds, derate 1
  s.s_range = {0.01, 1.5};        // ns
  s.c_range = {0.0005, 0.05};     // pF
  return s;
}

// A point at scaled (x_s, x_c) in [0, 1]^2 of the log ranges.
std::pair<double, double> at_scaled(const ArcSetup& s, double xs, double xc) {
  return {s.s_range.first * std::pow(s.s_range.second / s.s_range.first, xs),
          s.c_range.first * std::pow(s.c_range.second / s.c_range.first, xc)};
}

const std::vector<double> kTruthTheta = {std::log(3e-15), std::log(0.7e-15)};

// The truth: the form at known capacitances plus a smooth bias of a few ps
// that differs per quantity: smooth at the residual's length scale, in the
// (log s, log C) plane it works in.
Quantities truth(const Surrogate& true_form, const ArcSetup& s, double slew, double load) {
  Quantities y = true_form.form(slew, load);
  double xs = std::log(slew / s.s_range.first) / std::log(s.s_range.second / s.s_range.first);
  double xc = std::log(load / s.c_range.first) / std::log(s.c_range.second / s.c_range.first);
  for (int q = 0; q < kQuantities; ++q) y.q[q] += 0.005 * (std::sin(2.0 * xs + 0.7 * q) + xc * xs);
  return y;
}

// The inverter's arc at loads of 2 fF and up, where a Miller kick stays
// inside the sweep, and the exact form of it at nine points for the given
// node and Miller capacitances.
ArcSetup heavy_inverter_arc() {
  ArcSetup s = inverter_arc();
  s.c_range = {0.002, 0.05};
  return s;
}
std::vector<TrainingPoint> exact_points(double node_f, double miller_f) {
  const ArcSetup s = heavy_inverter_arc();
  TrainingPoint dummy{0.1, 0.005, {{0.1, 0.1, 0.1, 0.1}}};
  const Surrogate truth = Surrogate::rebuild(s, {std::log(node_f), std::log(miller_f)}, {dummy});
  std::vector<TrainingPoint> points;
  for (double xs : {0.0, 0.5, 1.0})
    for (double xc : {0.0, 0.5, 1.0}) {
      auto [slew, load] = at_scaled(s, xs, xc);
      points.push_back({slew, load, truth.form(slew, load)});
    }
  return points;
}

class SurrogateFit : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    setup_ = std::make_unique<ArcSetup>(inverter_arc());
    // The true form alone: rebuilt at its capacitances on one dummy point.
    TrainingPoint dummy{0.1, 0.005, {{0.1, 0.1, 0.1, 0.1}}};
    true_form_ = std::make_unique<Surrogate>(Surrogate::rebuild(*setup_, kTruthTheta, {dummy}));
    std::vector<TrainingPoint> points;
    for (double xs : {0.0, 0.5, 1.0})
      for (double xc : {0.0, 0.5, 1.0}) {
        auto [slew, load] = at_scaled(*setup_, xs, xc);
        points.push_back({slew, load, truth(*true_form_, *setup_, slew, load)});
      }
    fitted_ = std::make_unique<Surrogate>(Surrogate::fit(*setup_, points));
  }
  static void TearDownTestSuite() {
    fitted_.reset();
    true_form_.reset();
    setup_.reset();
  }
  static std::unique_ptr<ArcSetup> setup_;
  static std::unique_ptr<Surrogate> true_form_, fitted_;
};
std::unique_ptr<ArcSetup> SurrogateFit::setup_;
std::unique_ptr<Surrogate> SurrogateFit::true_form_, SurrogateFit::fitted_;

}  // namespace

TEST_F(SurrogateFit, ResidualBringsUnseenPointsCloserThanTheFormAlone) {
  // Absolute errors in ns: a delay may be near zero or negative at slow inputs.
  double form_error[kQuantities] = {}, predict_error[kQuantities] = {};
  for (double xs : {0.25, 0.75})
    for (double xc : {0.25, 0.75}) {
      auto [slew, load] = at_scaled(*setup_, xs, xc);
      Quantities y = truth(*true_form_, *setup_, slew, load), y0 = fitted_->form(slew, load),
                 yp = fitted_->predict(slew, load);
      for (int q = 0; q < kQuantities; ++q) {
        form_error[q] += std::fabs(y0.q[q] - y.q[q]);
        predict_error[q] += std::fabs(yp.q[q] - y.q[q]);
      }
    }
  for (int q = 0; q < kQuantities; ++q) {
    const char* name = obra::fit::quantity_name(static_cast<Quantity>(q));
    EXPECT_LT(predict_error[q], 0.5 * form_error[q]) << name << ": form " << form_error[q] << ", predict " << predict_error[q];
  }
}

TEST_F(SurrogateFit, PredictionIsTheSimulationAtTrainingPoints) {
  for (const auto& p : fitted_->points()) {
    Quantities y = fitted_->predict(p.slew_ns, p.load_pf);
    for (int q = 0; q < kQuantities; ++q) EXPECT_NEAR(y.q[q], p.sim.q[q], 1e-9 + 1e-8 * std::fabs(p.sim.q[q]));
  }
}

TEST_F(SurrogateFit, FittedCapacitancesStayNearTheTruth) {
  // The bias moves them, but only by the few percent it adds.
  ASSERT_EQ(fitted_->theta().size(), 2u);
  EXPECT_NEAR(fitted_->theta()[0], kTruthTheta[0], 0.2);
}

TEST_F(SurrogateFit, RebuildGivesTheSamePredictionsBitForBit) {
  Surrogate again = Surrogate::rebuild(*setup_, fitted_->theta(), fitted_->points());
  for (double xs : {0.1, 0.6, 0.9})
    for (double xc : {0.2, 0.8}) {
      auto [slew, load] = at_scaled(*setup_, xs, xc);
      Quantities a = fitted_->predict(slew, load), b = again.predict(slew, load);
      for (int q = 0; q < kQuantities; ++q) EXPECT_EQ(a.q[q], b.q[q]);
    }
}

TEST(Surrogate, UnateSenseMapsEachInputEdgeToItsTables) {
  // A buffer (two inverters, positive unate) and an inverter (negative unate).
  ArcSetup buffer = inverter_arc();
  buffer.form.stages = {smooth_inverter("stage 1", 50e-6), smooth_inverter("stage 2", 200e-6)};
  buffer.positive_unate = true;
  const std::vector<double> buffer_theta = {std::log(2e-15), std::log(0.5e-15), std::log(4e-15), std::log(0.5e-15)};
  const ArcSetup inverter = inverter_arc();
  const std::vector<double> inverter_theta = {std::log(2e-15), std::log(0.5e-15)};
  const TrainingPoint p{0.2, 0.01, {{0.1, 0.1, 0.1, 0.1}}};
  const double tramp = 0.2 * buffer.slew_to_tramp, load = 0.01e-12;
  for (bool positive : {true, false}) {
    const ArcSetup& s = positive ? buffer : inverter;
    const auto& theta = positive ? buffer_theta : inverter_theta;
    Quantities y = Surrogate::rebuild(s, theta, {p}).form(0.2, 0.01);
    // The input's rising edge drives the output's rising edge only when positive unate.
    auto rise_in = s.form.simulate(theta, Edge{true, positive}, tramp, load);
    auto fall_in = s.form.simulate(theta, Edge{false, !positive}, tramp, load);
    const auto& out_rise = positive ? rise_in : fall_in;
    const auto& out_fall = positive ? fall_in : rise_in;
    EXPECT_EQ(y.q[obra::fit::kCellRise], out_rise.delay_s / 1e-9) << positive;
    EXPECT_EQ(y.q[obra::fit::kRiseTransition], out_rise.transition_s / 1e-9) << positive;
    EXPECT_EQ(y.q[obra::fit::kCellFall], out_fall.delay_s / 1e-9) << positive;
    EXPECT_EQ(y.q[obra::fit::kFallTransition], out_fall.transition_s / 1e-9) << positive;
  }
  // Each chain told the wrong sense finds no crossing.
  buffer.positive_unate = false;
  EXPECT_THROW(Surrogate::rebuild(buffer, buffer_theta, {p}), FitError);
  ArcSetup follower = inverter;
  follower.positive_unate = true;
  EXPECT_THROW(Surrogate::rebuild(follower, inverter_theta, {p}), FitError);
}

TEST(Surrogate, TooFewStepsFailsTheFitNamingThePoint) {
  ArcSetup s = inverter_arc();
  s.form.max_steps = ChainForm::kMinSteps - 1;
  std::vector<TrainingPoint> points = {{0.1, 0.005, {{0.05, 0.05, 0.08, 0.08}}}, {0.5, 0.02, {{0.2, 0.2, 0.3, 0.3}}}};
  try {
    Surrogate::fit(s, points);
    FAIL() << "no throw";
  } catch (const FitError& e) {
    EXPECT_NE(std::string(e.what()).find("point (slew 0.1, load 0.005)"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("steps"), std::string::npos) << e.what();
  }
}

TEST(Surrogate, GarbledInputsFailClearly) {
  ArcSetup s = inverter_arc();
  const std::vector<double> theta = {std::log(2e-15), std::log(0.5e-15)};
  const TrainingPoint good{0.1, 0.005, {{0.05, 0.05, 0.08, 0.08}}};
  EXPECT_THROW(Surrogate::fit(s, {}), FitError);
  for (int q = 0; q < kQuantities; ++q) {
    TrainingPoint bad = good;
    bad.sim.q[q] = std::nan("");
    EXPECT_THROW(Surrogate::fit(s, {bad}), FitError) << q;
  }
  for (double t : {0.0, -0.01}) {
    TrainingPoint bad = good;
    bad.sim.q[obra::fit::kFallTransition] = t;
    EXPECT_THROW(Surrogate::fit(s, {bad}), FitError) << t;
  }
  TrainingPoint no_slew = good;
  no_slew.slew_ns = 0;
  EXPECT_THROW(Surrogate::fit(s, {no_slew}), FitError);
  EXPECT_THROW(Surrogate::rebuild(s, {theta[0]}, {good}), FitError);
  EXPECT_THROW(Surrogate::rebuild(s, {theta[0], std::nan("")}, {good}), FitError);
  ArcSetup no_floor = s;
  no_floor.floor_ns = 0;
  EXPECT_THROW(Surrogate::fit(no_floor, {good}), FitError);
  Surrogate ok = Surrogate::rebuild(s, theta, {good});
  EXPECT_THROW(ok.predict(-0.1, 0.005), FitError);
  EXPECT_THROW(ok.predict(0.1, 0.0), FitError);
}

// Both residuals are exact at the training points, including a value that
// crosses zero (a delay at a slow input): the relative one is taken on the
// fit's own measure, max(|y0|, floor), so a form value near zero does not
// blow it up.
TEST(Surrogate, BothResidualsAreExactAtTheirPointsThroughZero) {
  ArcSetup s = inverter_arc();
  TrainingPoint dummy{0.1, 0.005, {{0.1, 0.1, 0.1, 0.1}}};
  Surrogate form = Surrogate::rebuild(s, kTruthTheta, {dummy});
  std::vector<TrainingPoint> points;
  for (double xs : {0.0, 0.5, 1.0}) {
    auto [slew, load] = at_scaled(s, xs, 0.3);
    Quantities y = form.form(slew, load);
    y.q[obra::fit::kCellFall] = -0.001 + 0.002 * xs;  // -1 ps, 0, +1 ps
    points.push_back({slew, load, y});
  }
  for (bool relative : {true, false}) {
    s.relative_residual = relative;
    Surrogate r = Surrogate::rebuild(s, kTruthTheta, points);
    for (const auto& p : points) {
      Quantities y = r.predict(p.slew_ns, p.load_pf);
      for (int q = 0; q < kQuantities; ++q)
        EXPECT_NEAR(y.q[q], p.sim.q[q], 1e-9 + 1e-8 * std::fabs(p.sim.q[q])) << (relative ? "relative " : "absolute ") << q;
    }
  }
}

TEST(Surrogate, ACapacitanceFarBelowItsStartFailsNamingIt) {
  ArcSetup s = inverter_arc();
  s.theta0 = {std::log(3e-15), std::log(1e-15)};
  TrainingPoint p{0.1, 0.005, {{0.02, 0.02, 0.03, 0.03}}};
  // Just inside 1e-3 of the start, then just past it, node and Miller.
  EXPECT_NO_THROW(check_capacitance_starts(s, {std::log(3.01e-18), std::log(1e-15)}));
  try {
    check_capacitance_starts(s, {std::log(2.99e-18), std::log(1e-15)});
    ADD_FAILURE() << "a node capacitance below 1e-3 of its start passed";
  } catch (const FitError& e) {
    EXPECT_NE(std::string(e.what()).find("stage 1 node capacitance"), std::string::npos) << e.what();
  }
  try {
    check_capacitance_starts(s, {std::log(3e-15), std::log(0.99e-18)});
    ADD_FAILURE() << "a Miller capacitance below 1e-3 of its start passed";
  } catch (const FitError& e) {
    EXPECT_NE(std::string(e.what()).find("stage 1 Miller capacitance"), std::string::npos) << e.what();
  }
  // A fit table read back with the inverter's vanished node (8.5e-254 fF) fails to rebuild.
  EXPECT_THROW(Surrogate::rebuild(s, {-583.4 + std::log(1e-15), std::log(1e-15)}, {p}), FitError);
  // With the starts in the form too: no fit can write such a theta, so a
  // table that holds one fails to rebuild, though the clamp would hold it.
  s.form.start_f = {3e-15, 1e-15};
  EXPECT_THROW(Surrogate::rebuild(s, {-583.4 + std::log(1e-15), std::log(1e-15)}, {p}), FitError);
  EXPECT_NO_THROW(Surrogate::rebuild(s, {std::log(0.3e-15), std::log(1e-15)}, {p}));  // on its bound
}

TEST(Surrogate, ANodeDrivenToItsBoundIsMergedIntoItsMillerCapacitance) {
  // The truth: an inverter whose output node holds nothing of its own.
  std::vector<TrainingPoint> points = exact_points(1e-22, 0.3e-15);

  // Started from 4 fF and 0.4 fF, the node runs to 0.4 fF and is merged.
  ArcSetup s = heavy_inverter_arc();
  s.form.start_f = {4e-15, 0.4e-15};
  s.theta0 = {std::log(4e-15), std::log(0.4e-15)};
  const Surrogate fitted = Surrogate::fit(s, points);
  ASSERT_TRUE(fitted.setup().form.is_merged(0));
  ASSERT_EQ(fitted.theta().size(), 1u);
  EXPECT_NEAR(fitted.setup().form.capacitances(fitted.theta())[1], 0.3e-15, 0.003e-15);
  for (const auto& p : points) {
    const Quantities y = fitted.form(p.slew_ns, p.load_pf);
    for (int q = 0; q < kQuantities; ++q) EXPECT_NEAR(y.q[q], p.sim.q[q], 1e-4 * std::fabs(p.sim.q[q]) + 1e-7);
  }

  // A node the points hold at 3 fF stays its own.
  const Surrogate kept = Surrogate::fit(s, exact_points(3e-15, 0.3e-15));
  EXPECT_FALSE(kept.setup().form.is_merged(0));
  EXPECT_EQ(kept.theta().size(), 2u);
  EXPECT_NEAR(kept.setup().form.capacitances(kept.theta())[0], 3e-15, 0.05e-15);
}

TEST(Surrogate, AParameterPastItsUpperBoundStopsThereWithThetaInside) {
  const std::vector<TrainingPoint> points = exact_points(3e-15, 0.3e-15);
  // The Miller capacitance wants 0.3 fF, past ten times its start of 0.02 fF.
  ArcSetup s = heavy_inverter_arc();
  s.form.start_f = {3e-15, 0.02e-15};
  s.theta0 = {std::log(3e-15), std::log(0.02e-15)};
  const Surrogate fitted = Surrogate::fit(s, points);
  ASSERT_EQ(fitted.theta().size(), 2u);
  EXPECT_NEAR(fitted.theta()[1], std::log(0.2e-15), 1e-12);
  EXPECT_LE(fitted.theta()[0], std::log(30e-15));
  EXPECT_GE(fitted.theta()[0], std::log(0.3e-15));
}

TEST(Surrogate, AMergeThatFitsThePointsWorseIsNotKept) {
  // A node of 0.35 fF below a tenth of its 4 fF start: the points set it, so
  // merging it into the Miller capacitance would fit them worse.
  const std::vector<TrainingPoint> points = exact_points(0.35e-15, 0.3e-15);
  ArcSetup s = heavy_inverter_arc();
  s.form.start_f = {3.5e-15 / 0.9, 0.3e-15};  // the node's lower bound, 0.389 fF, just above the truth
  s.theta0 = {std::log(s.form.start_f[0]), std::log(0.3e-15)};
  const Surrogate fitted = Surrogate::fit(s, points);
  EXPECT_FALSE(fitted.setup().form.is_merged(0));
  ASSERT_EQ(fitted.theta().size(), 2u);
  EXPECT_NEAR(fitted.setup().form.capacitances(fitted.theta())[0], s.form.start_f[0] / 10, 1e-21);
}

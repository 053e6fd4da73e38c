// Levenberg-Marquardt: recovers known parameters, is bit-for-bit repeatable,
// treats a failed trial as a rejected step and a failed start as an error.
#include <gtest/gtest.h>

#include <cmath>
#include <vector>

#include "fit/levenberg_marquardt.h"
#include "fit/stage_chain.h"

using obra::fit::ChainForm;
using obra::fit::Edge;
using obra::fit::EdgeResult;
using obra::fit::FitError;
using obra::fit::IvTable;
using obra::fit::levenberg_marquardt;
using obra::fit::LmResult;

namespace {

constexpr double kVdd = 1.8;

// A smooth inverter that saturates like a transistor pair: each side's drive
// follows the input through a sigmoid and its current saturates in V_out.
IvTable smooth_inverter() {
  return IvTable::sample("smooth inverter", -0.4, kVdd + 0.4, 0.025, [](double vin, double v) {
    double on_n = 1 / (1 + std::exp(-(vin - 0.85) / 0.08));
    double up = 100e-6 * (1 - on_n) * std::tanh((kVdd - v) / 0.3);
    double down = 150e-6 * on_n * std::tanh(v / 0.3);
    return up - down;
  });
}

struct Point {
  double tramp_s, load_f;
};

std::vector<double> edges(const ChainForm& f, const std::vector<double>& theta, const std::vector<Point>& points) {
  std::vector<double> y;
  for (const auto& p : points)
    for (bool input_rises : {true, false}) {
      EdgeResult e = f.simulate(theta, Edge{input_rises, !input_rises}, p.tramp_s, p.load_f);
      y.push_back(e.delay_s);
      y.push_back(e.transition_s);
    }
  return y;
}

}  // namespace

TEST(LevenbergMarquardt, RecoversAnExponentialAndRepeatsBitForBit) {
  const std::vector<double> x = {0, 0.5, 1, 1.5, 2, 3};
  auto r = [&](const std::vector<double>& p) {
    std::vector<double> out;
    for (double xi : x) out.push_back(p[0] * std::exp(p[1] * xi) - 2.0 * std::exp(-0.7 * xi));
    return out;
  };
  LmResult a = levenberg_marquardt(r, {1.0, 0.0}, 40);
  EXPECT_NEAR(a.theta[0], 2.0, 1e-9);
  EXPECT_NEAR(a.theta[1], -0.7, 1e-9);
  EXPECT_LT(a.cost, 1e-20);
  LmResult b = levenberg_marquardt(r, {1.0, 0.0}, 40);
  EXPECT_EQ(a.theta, b.theta);
  EXPECT_EQ(a.cost, b.cost);
  EXPECT_EQ(a.iterations, b.iterations);
}

TEST(LevenbergMarquardt, RecoversTheCapacitancesOfASingleStageForm) {
  ChainForm f;
  f.stages = {smooth_inverter()};
  const std::vector<double> truth = {std::log(3e-15), std::log(0.7e-15)};
  const std::vector<Point> points = {{20e-12, 2e-15}, {100e-12, 2e-15}, {400e-12, 2e-15},
                                     {20e-12, 10e-15}, {100e-12, 10e-15}, {400e-12, 10e-15}};
  const std::vector<double> target = edges(f, truth, points);
  auto relative = [&](const std::vector<double>& theta) {
    std::vector<double> y = edges(f, theta, points), r;
    for (size_t i = 0; i < y.size(); ++i) r.push_back((y[i] - target[i]) / std::fabs(target[i]));
    return r;
  };
  const std::vector<double> start(2, std::log(1e-15));
  LmResult a = levenberg_marquardt(relative, start, 40);
  EXPECT_NEAR(a.theta[0], truth[0], 1e-3);
  EXPECT_NEAR(a.theta[1], truth[1], 1e-3);
  LmResult b = levenberg_marquardt(relative, start, 40);
  EXPECT_EQ(a.theta, b.theta);
  EXPECT_EQ(a.cost, b.cost);
}

TEST(LevenbergMarquardt, AFailedTrialIsARejectedStep) {
  // The minimum at 3 lies where the residuals fail (above 2.5): LM stays on
  // the working side, closer to the minimum than its start, and never throws.
  auto r = [](const std::vector<double>& p) {
    if (p[0] > 2.5) throw FitError("no crossing");
    return std::vector<double>{p[0] - 3.0, 0.1 * (p[0] - 3.0)};
  };
  LmResult a = levenberg_marquardt(r, {0.0}, 60);
  EXPECT_LE(a.theta[0], 2.5);
  EXPECT_GT(a.theta[0], 2.0);
  // Non-finite residuals are rejected the same way.
  auto nan_side = [](const std::vector<double>& p) {
    return std::vector<double>{p[0] > 2.5 ? std::nan("") : p[0] - 3.0};
  };
  LmResult b = levenberg_marquardt(nan_side, {0.0}, 60);
  EXPECT_LE(b.theta[0], 2.5);
  EXPECT_GT(b.theta[0], 2.0);
}

TEST(LevenbergMarquardt, AFailedStartIsAnError) {
  auto r = [](const std::vector<double>&) -> std::vector<double> { throw FitError("no crossing at the start"); };
  EXPECT_THROW(levenberg_marquardt(r, {0.0}, 10), FitError);
  auto nan_start = [](const std::vector<double>&) { return std::vector<double>{std::nan("")}; };
  EXPECT_THROW(levenberg_marquardt(nan_start, {0.0}, 10), FitError);
  auto none = [](const std::vector<double>&) { return std::vector<double>{}; };
  EXPECT_THROW(levenberg_marquardt(none, {0.0}, 10), FitError);
  auto fine = [](const std::vector<double>& p) { return std::vector<double>{p[0]}; };
  EXPECT_THROW(levenberg_marquardt(fine, {}, 10), FitError);
  EXPECT_THROW(levenberg_marquardt(fine, {0.0}, -1), FitError);
}

TEST(LevenbergMarquardt, BoundsHoldEachParameterInsideItsBox) {
  // (theta0 - 3)^2 + (theta1 + 1)^2 with theta0 <= 2 and theta1 >= -0.5: the
  // box's corner (2, -0.5), reached by projection.
  auto r = [](const std::vector<double>& t) { return std::vector<double>{t[0] - 3, t[1] + 1}; };
  const LmResult bounded = levenberg_marquardt(r, {0.0, 0.0}, 40, {{-5, 2}, {-0.5, 5}});
  EXPECT_NEAR(bounded.theta[0], 2.0, 1e-9);
  EXPECT_NEAR(bounded.theta[1], -0.5, 1e-9);
  EXPECT_NEAR(bounded.cost, 1.0 + 0.25, 1e-9);
  // Unequal bounds in the other order: the free optimum inside the box is the unbounded one, bit for bit.
  const LmResult inside = levenberg_marquardt(r, {0.0, 0.0}, 40, {{-5, 4}, {-2, 5}});
  const LmResult free = levenberg_marquardt(r, {0.0, 0.0}, 40);
  EXPECT_EQ(inside.theta, free.theta);
  // A start outside its box, or a box per wrong count, is an error.
  EXPECT_THROW(levenberg_marquardt(r, {3.0, 0.0}, 40, {{-5, 2}, {-0.5, 5}}), FitError);
  EXPECT_THROW(levenberg_marquardt(r, {0.0, 0.0}, 40, {{-5, 2}}), FitError);
}

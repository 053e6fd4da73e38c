// The closed-form baseline on its own truth: known a0..a5 per table, ten
// points of the kit's 7 x 7 grid, every grid point recovered within 0.1%.
#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <limits>
#include <vector>

#include "fit/closed_form.h"
#include "fit/fit_error.h"

using obra::fit::ClosedForm;
using obra::fit::FitError;
using obra::fit::kQuantities;
using obra::fit::Quantities;
using obra::fit::TrainingPoint;

namespace {

// clkinvkapwr_2's kit grid at tt (ns, pF).
const std::vector<double> kIndex1 = {0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
const std::vector<double> kIndex2 = {0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518};

// cell_rise, cell_fall, rise_transition, fall_transition of a small inverter's size.
const std::array<ClosedForm::Coefficients, kQuantities> kTruth = {{
    {0.010, 4.2, 0.08, 0.30, 3.0, 0.08},
    {0.012, 2.6, 0.10, 0.25, 2.0, 0.05},
    {0.004, 8.5, 0.20, 0.50, 6.0, 0.12},
    {0.003, 5.4, 0.18, 0.45, 4.0, 0.10},
}};

// The plan's ten-point design on this grid: (i, j) into kIndex1, kIndex2.
const std::vector<std::pair<int, int>> kDesign = {{0, 0}, {0, 6}, {3, 3}, {4, 0}, {4, 2},
                                                  {5, 1}, {5, 3}, {6, 0}, {6, 2}, {6, 6}};

std::vector<TrainingPoint> truth_points(const std::vector<std::pair<int, int>>& design) {
  const ClosedForm truth = ClosedForm::from_coefficients(kTruth);
  std::vector<TrainingPoint> pts;
  for (auto [i, j] : design) pts.push_back({kIndex1[i], kIndex2[j], truth.predict(kIndex1[i], kIndex2[j])});
  return pts;
}

constexpr double kFloor = 0.002;  // ns

}  // namespace

TEST(ClosedForm, ValueIsTheForm) {
  // 1 + 2 + 3 + 4 * 1 / (1 + 5 + 6)
  EXPECT_DOUBLE_EQ(ClosedForm::value({1, 2, 3, 4, 5, 6}, 1.0, 1.0), 6.0 + 1.0 / 3.0);
}

TEST(ClosedForm, RecoversItsOwnTruthWithinATenthOfAPercentOnTheGrid) {
  const ClosedForm truth = ClosedForm::from_coefficients(kTruth);
  const ClosedForm fit = ClosedForm::fit(truth_points(kDesign), kFloor);
  double worst = 0;
  for (double s : kIndex1)
    for (double c : kIndex2) {
      const Quantities want = truth.predict(s, c), got = fit.predict(s, c);
      for (int q = 0; q < kQuantities; ++q) {
        const double rel = std::fabs(got.q[q] - want.q[q]) / std::fabs(want.q[q]);
        worst = std::max(worst, rel);
        EXPECT_LT(rel, 1e-3) << "quantity " << q << " at " << s << " ns, " << c << " pF";
      }
    }
  RecordProperty("worst_relative_error", std::to_string(worst));
}

TEST(ClosedForm, SamePointsGiveTheSameBits) {
  const auto pts = truth_points(kDesign);
  const ClosedForm a = ClosedForm::fit(pts, kFloor), b = ClosedForm::fit(pts, kFloor);
  EXPECT_EQ(a.coefficients(), b.coefficients());
}

TEST(ClosedForm, FewerPointsThanParametersStillGiveOneFiniteAnswer) {
  const auto pts = truth_points({{0, 0}, {3, 3}, {6, 6}, {6, 0}});
  const ClosedForm a = ClosedForm::fit(pts, kFloor), b = ClosedForm::fit(pts, kFloor);
  EXPECT_EQ(a.coefficients(), b.coefficients());
  for (int q = 0; q < kQuantities; ++q) {
    for (double v : a.coefficients()[q]) EXPECT_TRUE(std::isfinite(v));
    EXPECT_GE(a.coefficients()[q][4], 0);
    EXPECT_GE(a.coefficients()[q][5], 0);
  }
  EXPECT_TRUE(std::isfinite(a.predict(0.1, 0.01).q[0]));
}

TEST(ClosedForm, UnusableInputsFail) {
  const auto good = truth_points(kDesign);
  EXPECT_THROW(ClosedForm::fit({}, kFloor), FitError);
  EXPECT_THROW(ClosedForm::fit(good, 0.0), FitError);
  auto bad_slew = good;
  bad_slew[2].slew_ns = 0;
  EXPECT_THROW(ClosedForm::fit(bad_slew, kFloor), FitError);
  auto bad_value = good;
  bad_value[4].sim.q[3] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(ClosedForm::fit(bad_value, kFloor), FitError);

  const ClosedForm f = ClosedForm::from_coefficients(kTruth);
  EXPECT_THROW(f.predict(0.1, 0.0), FitError);
  EXPECT_THROW(f.predict(-0.1, 0.01), FitError);
  auto pair = kTruth;
  pair[1][4] = 0;  // at the limit: T alone keeps the denominator positive
  pair[1][5] = 0;
  EXPECT_NO_THROW(ClosedForm::from_coefficients(pair));
  pair[1][4] = -1e-9;  // just past it
  EXPECT_THROW(ClosedForm::from_coefficients(pair), FitError);
  pair = kTruth;
  pair[2][5] = -1e-9;
  EXPECT_THROW(ClosedForm::from_coefficients(pair), FitError);
}

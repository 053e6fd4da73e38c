// The Gaussian-process residual: exact at its points, zero far from them, and
// a two-point case worked by hand.
#include <gtest/gtest.h>

#include <cmath>

#include "fit/fit_error.h"
#include "fit/residual.h"

using obra::fit::FitError;
using obra::fit::Residual;

namespace {
const std::pair<double, double> kS = {0.01, 1.5}, kC = {0.0005, 0.05};  // ns, pF
}

TEST(Residual, ExactAtItsPoints) {
  std::vector<std::pair<double, double>> at = {{0.01, 0.0005}, {0.1, 0.002}, {1.5, 0.0005}, {0.3, 0.05}, {1.5, 0.05}, {0.05, 0.01}};
  std::vector<double> r = {0.004, -0.0012, 0.03, 0.011, -0.02, 0.0007};
  Residual res(at, r, kS, kC);
  for (size_t i = 0; i < at.size(); ++i) EXPECT_NEAR(res(at[i].first, at[i].second), r[i], 1e-9 * std::fabs(r[i])) << i;
}

TEST(Residual, ZeroFarFromThePointsAndWithoutPoints) {
  Residual res({{0.1, 0.002}, {0.3, 0.01}}, {0.5, -0.4}, kS, kC);
  EXPECT_NEAR(res(1e6, 0.05), 0.0, 1e-12);
  EXPECT_NEAR(res(0.1, 500.0), 0.0, 1e-12);
  EXPECT_EQ(Residual()(0.1, 0.002), 0.0);
}

TEST(Residual, TwoPointsByHand) {
  // The points sit at the scaled corners (0, 0) and (1, 1); the query at the
  // geometric centre of both ranges is (0.5, 0.5).
  const double l = 0.3, n = Residual::kNugget, r1 = 1.0, r2 = 2.0;
  Residual res({{kS.first, kC.first}, {kS.second, kC.second}}, {r1, r2}, kS, kC, l);
  const double k12 = std::exp(-2.0 / (2 * l * l));   // distance^2 2
  const double kq = std::exp(-0.5 / (2 * l * l));    // distance^2 0.5 to either point
  const double det = (1 + n) * (1 + n) - k12 * k12;
  const double a1 = ((1 + n) * r1 - k12 * r2) / det, a2 = ((1 + n) * r2 - k12 * r1) / det;
  const double s_mid = std::sqrt(kS.first * kS.second), c_mid = std::sqrt(kC.first * kC.second);
  EXPECT_NEAR(res(s_mid, c_mid), kq * (a1 + a2), 1e-12);
  EXPECT_NEAR(res(s_mid, c_mid), 0.187, 0.001);  // 0.0622 x 3.0, to see the size
}

TEST(Residual, GarbledInputsFail) {
  EXPECT_THROW(Residual({{0.1, 0.002}}, {0.1, 0.2}, kS, kC), FitError);                   // counts differ
  EXPECT_THROW(Residual({{0.0, 0.002}}, {0.1}, kS, kC), FitError);                        // log of 0
  EXPECT_THROW(Residual({{0.1, 0.002}}, {std::nan("")}, kS, kC), FitError);                // value
  EXPECT_THROW(Residual({{0.1, 0.002}}, {0.1}, {1.5, 0.01}, kC), FitError);                // range reversed
  EXPECT_THROW(Residual({{0.1, 0.002}}, {0.1}, kS, {0.01, 0.01}), FitError);               // one value
  EXPECT_THROW(Residual({{0.1, 0.002}}, {0.1}, kS, kC, 0.0), FitError);                    // length scale
  Residual res({{0.1, 0.002}}, {0.1}, kS, kC);
  EXPECT_THROW(res(-0.1, 0.002), FitError);
}

// Grid refinement: kit values kept, midpoints only where a cell's centre
// interpolates worse than max(1%, 0.5 ps), a limit by construction.
#include <gtest/gtest.h>

#include <cmath>

#include "steps/refine.h"

using namespace obra::steps;

namespace {
const std::vector<double> k1 = {0.01, 0.05, 0.2, 1.0};
const std::vector<double> k2 = {0.001, 0.01, 0.1};
std::array<double, 4> all(double v) { return {v, v, v, v}; }
}  // namespace

TEST(RefineGrid, BilinearSurfaceInsertsNothing) {
  auto g = refine_grid(k1, k2, [](double s, double c) { return all(0.1 + 2 * s + 3 * c + 5 * s * c); });
  EXPECT_EQ(g.index_1, k1);
  EXPECT_EQ(g.index_2, k2);
}

TEST(RefineGrid, CurvatureInOneAxisInsertsOnlyThere) {
  // Curved in index_1 (s^2), linear in index_2: index_1 gains midpoints, index_2 none.
  auto g = refine_grid(k1, k2, [](double s, double c) { return all(0.01 + 2 * s * s + c); });
  EXPECT_EQ(g.index_2, k2);
  EXPECT_GT(g.index_1.size(), k1.size());
  for (double v : k1) EXPECT_NE(std::find(g.index_1.begin(), g.index_1.end(), v), g.index_1.end()) << "kit value moved";
  // The last interval [0.2, 1.0]: s^2 at its centre 0.6 is 0.72 against 1.04 bilinear, far past 1%.
  EXPECT_NE(std::find(g.index_1.begin(), g.index_1.end(), std::sqrt(0.2 * 1.0)), g.index_1.end());
}

TEST(RefineGrid, JustInsideAndJustPastTheRule) {
  // One cell; the surface's centre error is chosen against the 0.5 ps floor.
  const std::vector<double> a = {1.0, 2.0}, b = {1.0, 2.0};
  // f = y0 + e * (s - 1)(2 - s) * 4: zero at the corners, e at the centre s = 1.5.
  auto with = [&](double e) {
    return refine_grid(a, b, [e](double s, double) { return all(0.01 + e * 4 * (s - 1) * (2 - s)); });
  };
  // Centre value 0.01 + e; 1% of it is about 0.0001, so the 0.5 ps floor (0.0005 ns) rules.
  EXPECT_EQ(with(0.000499).index_1.size(), 2u);
  EXPECT_EQ(with(0.000501).index_1.size(), 3u);
}

TEST(RefineGrid, ATableCrossingZeroStopsWithinTheCandidates) {
  // Near zero 1% of |y| is nothing; the 0.5 ps floor and the fixed candidates bound it.
  auto g = refine_grid(k1, k2, [](double s, double c) { return all(std::sin(40 * s) * 0.01 + c - 0.05); });
  EXPECT_LE(g.index_1.size(), 2 * k1.size() - 1);
  EXPECT_LE(g.index_2.size(), 2 * k2.size() - 1);
}

TEST(RefineGrid, BadAxesAndNonFiniteValuesFail) {
  EXPECT_THROW(refine_grid({0.1}, k2, [](double, double) { return all(1); }), std::runtime_error);
  EXPECT_THROW(refine_grid({0.2, 0.1}, k2, [](double, double) { return all(1); }), std::runtime_error);
  EXPECT_THROW(refine_grid(k1, k2, [](double, double) { return all(NAN); }), std::runtime_error);
}

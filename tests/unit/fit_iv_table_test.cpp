// The DC sweep table: bilinear lookup, its range, its steepest slope and the
// steady output that starts every edge.
#include <gtest/gtest.h>

#include <utility>
#include <vector>

#include <cmath>
#include <limits>

#include "fit/fit_error.h"
#include "fit/iv_table.h"

using obra::fit::FitError;
using obra::fit::IvTable;

namespace {

// 3 x 4 grid whose corners all differ and that no bilinear function fits:
// vin 0, 0.5, 1.0; vout -0.2, 0.1, 0.4, 0.7.
IvTable uneven() {
  IvTable t;
  t.name = "uneven";
  t.vin0 = 0, t.dvin = 0.5, t.nin = 3;
  t.vout0 = -0.2, t.dvout = 0.3, t.nout = 4;
  for (int i = 0; i < t.nin; ++i)
    for (int j = 0; j < t.nout; ++j) t.current.push_back(1e-6 * (i * i * 7 + j * j * j + 3 * i * j + 1));
  return t;
}

double corner(const IvTable& t, int i, int j) { return t.current[i * t.nout + j]; }

double by_hand(const IvTable& t, int i, int j, double fu, double fw) {
  return (1 - fu) * (1 - fw) * corner(t, i, j) + (1 - fu) * fw * corner(t, i, j + 1) + fu * (1 - fw) * corner(t, i + 1, j) +
         fu * fw * corner(t, i + 1, j + 1);
}

}  // namespace

TEST(IvTable, BilinearOffGridInBothAxes) {
  IvTable t = uneven();
  t.validate();
  // First cell: vin 0.1 (fu 0.2), vout 0.0 (fw 2/3).
  EXPECT_NEAR(t.at(0.1, 0.0), by_hand(t, 0, 0, 0.2, 2.0 / 3), 1e-18);
  // Last interval of both axes: vin 0.9 (i 1, fu 0.8), vout 0.65 (j 2, fw 5/6).
  EXPECT_NEAR(t.at(0.9, 0.65), by_hand(t, 1, 2, 0.8, 5.0 / 6), 1e-18);
  // The last grid point itself belongs to the last interval.
  EXPECT_NEAR(t.at(1.0, 0.7), corner(t, 2, 3), 1e-18);
  EXPECT_NEAR(t.at(0.0, -0.2), corner(t, 0, 0), 1e-18);
}

TEST(IvTable, LookupJustOutsideTheSweepThrowsNamingTheVoltages) {
  IvTable t = uneven();
  EXPECT_THROW(t.at(-0.001, 0.0), FitError);
  EXPECT_THROW(t.at(1.001, 0.0), FitError);
  EXPECT_THROW(t.at(0.5, -0.201), FitError);
  EXPECT_THROW(t.at(0.5, 0.701), FitError);
  EXPECT_THROW(t.at(std::nan(""), 0.0), FitError);
  try {
    t.at(1.25, 0.3);
    FAIL() << "no throw";
  } catch (const FitError& e) {
    EXPECT_NE(std::string(e.what()).find("vin 1.25 V"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("uneven"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("vin is 0.25 V above it"), std::string::npos) << e.what();
  }
  // A few microvolts past an end print as the end; the excess says which.
  for (const auto& [vout, says] : std::vector<std::pair<double, std::string>>{{0.700003, "vout is 3e-06 V above it"},
                                                                                {-0.200003, "vout is 3e-06 V below it"}}) {
    try {
      t.at(0.5, vout);
      FAIL() << "no throw at " << vout;
    } catch (const FitError& e) {
      EXPECT_NE(std::string(e.what()).find(says), std::string::npos) << e.what();
    }
  }
}

TEST(IvTable, MaxAbsSlopeIsTheSteepestInEitherOrderOfRows) {
  // Row slopes 2 S and -5 S, then the same rows swapped: 5 S both times.
  for (bool swapped : {false, true}) {
    IvTable t;
    t.name = "slopes";
    t.vin0 = 0, t.dvin = 1, t.nin = 2;
    t.vout0 = 0, t.dvout = 0.5, t.nout = 3;
    std::vector<double> gentle = {0, 1, 2}, steep = {0, -2.5, -5};
    const auto& first = swapped ? steep : gentle;
    const auto& second = swapped ? gentle : steep;
    t.current = first;
    t.current.insert(t.current.end(), second.begin(), second.end());
    t.validate();
    EXPECT_DOUBLE_EQ(t.max_abs_slope(), 5.0) << (swapped ? "swapped" : "in order");
  }
}

TEST(IvTable, SteadyVoutFindsTheRootBetweenGridPoints) {
  // I = (0.737 - v) / 1 kOhm: the root is off the 25 mV grid.
  IvTable t = IvTable::sample("linear", -0.4, 2.2, 0.025, [](double, double v) { return (0.737 - v) / 1e3; });
  EXPECT_NEAR(t.steady_vout(0.3), 0.737, 1e-12);
  // An inverter-like stage: the root follows the input.
  IvTable inv = IvTable::sample("inv", -0.4, 2.2, 0.025, [](double vin, double v) { return ((vin < 0.9 ? 1.8 : 0.0) - v) / 1e4; });
  EXPECT_NEAR(inv.steady_vout(0.0), 1.8, 1e-12);
  EXPECT_NEAR(inv.steady_vout(1.8), 0.0, 1e-12);
}

TEST(IvTable, NoSignChangeHasNoSteadyOutput) {
  IvTable t = IvTable::sample("always charging", -0.4, 2.2, 0.025, [](double, double v) { return 1e-6 * (3 + v); });
  EXPECT_THROW(t.steady_vout(0.5), FitError);
}

TEST(IvTable, ValidateRejectsGarbledTables) {
  IvTable t = uneven();
  t.current.pop_back();
  EXPECT_THROW(t.validate(), FitError);
  t = uneven();
  t.current[5] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(t.validate(), FitError);
  t = uneven();
  t.dvout = 0;
  EXPECT_THROW(t.validate(), FitError);
  t = uneven();
  t.nin = 1;
  EXPECT_THROW(t.validate(), FitError);
}

// verify's gate: max(5%, 2 ps) just past and just inside each limit; the
// worst per table in both orders; seen points not counted; the median; the
// centre values read from the written table; a cell's verdict.
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>

#include "liberty/table.h"
#include "verify/checks.h"

using namespace obra::verify;

namespace {

Check at(double model, double sim, double index_1 = 0.5, double index_2 = 0.05, bool seen = false) {
  Check c;
  c.cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  c.arc = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2:A->Y";
  c.table = "cell_fall";
  c.kind = "point";
  c.index_1 = index_1;
  c.index_2 = index_2;
  c.model = model;
  c.sim = sim;
  c.seen = seen;
  return c;
}

}  // namespace

TEST(VerifyBound, FivePercentWhereItIsTheLarger) {
  const Bound b;
  EXPECT_DOUBLE_EQ(allowed(1.0, b), 0.05);
  EXPECT_TRUE(at(1.0501, 1.0).miss(b));
  EXPECT_FALSE(at(1.0499, 1.0).miss(b));
  EXPECT_TRUE(at(0.9499, 1.0).miss(b));  // below as well as above
}

TEST(VerifyBound, TwoPicosecondsWhereItIsTheLarger) {
  const Bound b;
  EXPECT_DOUBLE_EQ(allowed(0.010, b), 0.002);  // 5% of 10 ps is 0.5 ps
  EXPECT_TRUE(at(0.01201, 0.010).miss(b));
  EXPECT_FALSE(at(0.01199, 0.010).miss(b));
}

TEST(VerifyBound, ANumberThatCannotBeComparedIsAMiss) {
  const Bound b;
  EXPECT_TRUE(at(std::nan(""), 1.0).miss(b));
  EXPECT_TRUE(at(1.0, std::numeric_limits<double>::infinity()).miss(b));
}

TEST(VerifySummarise, WorstIsTheLargestRatioInBothOrders) {
  const Bound b;
  Check small = at(1.01, 1.0, 0.1, 0.01);  // ratio 0.2
  Check large = at(1.03, 1.0, 1.5, 0.2);   // ratio 0.6
  for (auto checks : {std::vector<Check>{small, large}, std::vector<Check>{large, small}}) {
    auto s = summarise(checks, b);
    ASSERT_EQ(s.size(), 1u);
    EXPECT_EQ(s[0].worst.index_1, 1.5);
    EXPECT_NEAR(s[0].worst_ratio, 0.6, 1e-12);
    EXPECT_NEAR(s[0].worst_rel, 0.03, 1e-12);
    EXPECT_NEAR(s[0].worst_abs, 0.03, 1e-12);
  }
}

TEST(VerifySummarise, WorstIsByRatioNotByRelativeError) {
  const Bound b;
  // 15% of 10 ps is 1.5 ps: inside 2 ps (ratio 0.75); 4% of 1 ns is ratio 0.8.
  Check tiny = at(0.0115, 0.010, 0.1, 0.01);
  Check big = at(1.04, 1.0, 1.5, 0.2);
  for (auto checks : {std::vector<Check>{tiny, big}, std::vector<Check>{big, tiny}}) {
    auto s = summarise(checks, b);
    EXPECT_EQ(s[0].worst.index_1, 1.5);
    EXPECT_EQ(s[0].misses, 0u);
  }
}

TEST(VerifySummarise, SeenPointsAreNotCountedAndTheMedianIsOfUnseen) {
  const Bound b;
  std::vector<Check> checks = {
      at(1.50, 1.0, 0.1, 0.01, true),  // the fit's own point: 50% off, ignored
      at(1.01, 1.0), at(1.04, 1.0), at(0.98, 1.0), at(1.10, 1.0),
  };
  auto s = summarise(checks, b);
  ASSERT_EQ(s.size(), 1u);
  EXPECT_EQ(s[0].unseen, 4u);
  EXPECT_EQ(s[0].misses, 1u);                  // 10%
  EXPECT_NEAR(s[0].median_rel, 0.03, 1e-12);  // 1%, 2%, 4%, 10% -> (2 + 4) / 2
  EXPECT_NEAR(s[0].worst_rel, 0.10, 1e-12);
}

TEST(VerifySummarise, OnePerTableInFirstAppearanceOrder) {
  Check rise = at(1.0, 1.0);
  rise.table = "cell_rise";
  Check fall = at(1.0, 1.0);
  auto s = summarise({fall, rise, fall}, Bound());
  ASSERT_EQ(s.size(), 2u);
  EXPECT_EQ(s[0].table, "cell_fall");
  EXPECT_EQ(s[1].table, "cell_rise");
  EXPECT_EQ(s[0].unseen, 2u);
}

TEST(VerifySummarise, ANonFiniteRunThrowsNamingThePoint) {
  try {
    summarise({at(1.0, std::nan(""), 1.5, 0.3955)}, Bound());
    FAIL() << "no error";
  } catch (const std::runtime_error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find("cell_fall 1.5 ns, 0.3955 pF"), std::string::npos) << m;
    EXPECT_NE(m.find("missing run"), std::string::npos) << m;
  }
}

TEST(VerifyMedian, OddEvenEmpty) {
  EXPECT_EQ(median({3, 1, 2}), 2);
  EXPECT_EQ(median({4, 1, 3, 2}), 2.5);
  EXPECT_THROW(median({}), std::runtime_error);
  EXPECT_THROW(median({1, std::nan("")}), std::runtime_error);
}

TEST(VerifyCentres, MiddleOfEachCellAndTheBilinearValue) {
  obra::liberty::Table t;
  t.index_1 = {0.1, 0.5, 1.5};
  t.index_2 = {0.01, 0.05};
  t.values = {{1, 2}, {3, 5}, {6, 9}};
  auto c = centres(t);
  ASSERT_EQ(c.size(), 2u);
  EXPECT_DOUBLE_EQ(c[0].index_1, 0.3);
  EXPECT_DOUBLE_EQ(c[0].index_2, 0.03);
  EXPECT_DOUBLE_EQ(c[0].model, (1 + 2 + 3 + 5) / 4.0);
  EXPECT_DOUBLE_EQ(c[1].index_1, 1.0);
  EXPECT_DOUBLE_EQ(c[1].model, (3 + 5 + 6 + 9) / 4.0);
}

TEST(VerifyVerdict, PassFailMissingAndUnchecked) {
  const Bound b;
  const std::string inv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  const std::string arc = inv + ":A->Y";
  std::vector<WrittenCell> cells = {{inv, {arc}}};

  auto pass = cell_verdicts(cells, {at(1.01, 1.0)}, {}, b);
  ASSERT_EQ(pass.size(), 1u);
  EXPECT_TRUE(pass[0].passed);

  Check c = at(1.071, 1.0, 1.5, 0.3955);
  c.kind = "centre";
  auto fail = cell_verdicts(cells, {at(1.01, 1.0), c}, {}, b);
  EXPECT_FALSE(fail[0].passed);
  EXPECT_EQ(fail[0].worst, "worst unseen error 7.10% (71.00 ps) at A->Y cell_fall 1.5 ns, 0.3955 pF (centre)");

  Missing m;
  m.cell = inv;
  m.arc = arc;
  m.table = "fall_transition";
  m.kind = "point";
  m.index_1 = 0.5;
  m.index_2 = 0.05;
  m.why = "ngspice failed";
  auto missing = cell_verdicts(cells, {at(1.01, 1.0)}, {m}, b);
  EXPECT_FALSE(missing[0].passed);
  EXPECT_NE(missing[0].worst.find("1 missing direct run(s), first A->Y fall_transition 0.5 ns, 0.05 pF (point): ngspice failed"),
            std::string::npos)
      << missing[0].worst;

  auto unchecked = cell_verdicts(cells, {at(1.0, 1.0, 0.1, 0.01, true)}, {}, b);
  EXPECT_FALSE(unchecked[0].passed);
  EXPECT_NE(unchecked[0].worst.find("no unseen check of A->Y"), std::string::npos) << unchecked[0].worst;

  EXPECT_THROW(cell_verdicts({{"other", {"other:A->Y"}}}, {at(1.0, 1.0)}, {}, b), std::runtime_error);
}

TEST(VerifyVerdict, WorstOfACellInBothOrders) {
  const Bound b;
  const std::string inv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  std::vector<WrittenCell> cells = {{inv, {inv + ":A->Y"}}};
  Check a = at(1.06, 1.0, 0.1, 0.01);
  Check z = at(1.08, 1.0, 1.5, 0.2);
  for (auto checks : {std::vector<Check>{a, z}, std::vector<Check>{z, a}}) {
    auto v = cell_verdicts(cells, checks, {}, b);
    EXPECT_NE(v[0].worst.find("8.00% (80.00 ps) at A->Y cell_fall 1.5 ns, 0.2 pF"), std::string::npos) << v[0].worst;
    EXPECT_NE(v[0].worst.find("2 unseen points miss"), std::string::npos) << v[0].worst;
  }
}

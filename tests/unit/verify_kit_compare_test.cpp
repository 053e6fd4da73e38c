// The kit comparison: medians per arc and per library by hand.
#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

#include "verify/kit_compare.h"

using namespace obra::verify;

namespace {
KitEntry entry(const std::string& arc, const std::string& table, double ours, double kit) {
  return {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2", arc, table, 0.5, 0.05, ours, kit};
}
}  // namespace

TEST(VerifyKit, MediansPerArcAndLibraryByHand) {
  // Arc A->Y: 10%, 2%, 30% -> 10%. Arc B->Y: 4%, 20% -> 12%.
  // Library: 2, 4, 10, 20, 30 -> 10%.
  std::vector<KitEntry> e = {
      entry("A->Y", "cell_rise", 1.10, 1.0), entry("B->Y", "cell_rise", 0.48, 0.5), entry("A->Y", "cell_fall", 0.98, 1.0),
      entry("B->Y", "rise_transition", 0.24, 0.2), entry("A->Y", "fall_transition", 0.13, 0.1),
  };
  KitMedians m = kit_medians(e);
  ASSERT_EQ(m.per_arc.size(), 2u);
  EXPECT_EQ(m.per_arc[0].first, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2:A->Y");
  EXPECT_NEAR(m.per_arc[0].second, 0.10, 1e-12);
  EXPECT_EQ(m.per_arc[1].first, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2:B->Y");
  EXPECT_NEAR(m.per_arc[1].second, 0.12, 1e-12);
  EXPECT_NEAR(m.library, 0.10, 1e-12);
  EXPECT_EQ(m.entries, 5u);
}

TEST(VerifyKit, NoEntriesOrANonNumberThrows) {
  EXPECT_THROW(kit_medians({}), std::runtime_error);
  EXPECT_THROW(kit_medians({entry("A->Y", "cell_rise", std::nan(""), 1.0)}), std::runtime_error);
}

TEST(VerifyKit, HistogramsPerArcClassAndKindByHand) {
  // ours against kit 1.0: relative errors 2%, 7%, 12%, 20%, 30% and 60%, in
  // two classes and both kinds; a value on a bin's edge falls in the upper bin.
  std::vector<KitEntry> e = {
      {"c", "c:A->Y", "cell_rise", 0.1, 0.01, 1.02, 1.0, "combinational negative_unate"},
      {"c", "c:A->Y", "cell_fall", 0.1, 0.01, 1.07, 1.0, "combinational negative_unate"},
      {"c", "c:A->Y", "rise_transition", 0.1, 0.01, 1.12, 1.0, "combinational negative_unate"},
      {"d", "d:A->X", "cell_rise", 0.1, 0.01, 1.20, 1.0, "combinational positive_unate"},
      {"d", "d:A->X", "cell_fall", 0.1, 0.01, 0.70, 1.0, "combinational positive_unate"},
      {"d", "d:A->X", "fall_transition", 0.1, 0.01, 1.60, 1.0, "combinational positive_unate"},
      {"d", "d:A->X", "rise_transition", 0.1, 0.01, 1.05, 1.0, "combinational positive_unate"},
  };
  KitMedians m = kit_medians(e);
  ASSERT_EQ(m.histograms.size(), 4u);
  EXPECT_EQ(m.histograms[0].arc_class, "combinational negative_unate");
  EXPECT_EQ(m.histograms[0].kind, "delay");
  EXPECT_EQ(m.histograms[0].counts, (std::array<size_t, 6>{1, 1, 0, 0, 0, 0}));
  EXPECT_EQ(m.histograms[1].kind, "transition");
  EXPECT_EQ(m.histograms[1].counts, (std::array<size_t, 6>{0, 0, 1, 0, 0, 0}));
  EXPECT_EQ(m.histograms[2].arc_class, "combinational positive_unate");
  EXPECT_EQ(m.histograms[2].counts, (std::array<size_t, 6>{0, 0, 0, 1, 1, 0}));
  // 1.05 is exactly 5% (to rounding): it sits on the edge of the first bin.
  size_t low = m.histograms[3].counts[0] + m.histograms[3].counts[1];
  EXPECT_EQ(low, 1u);
  EXPECT_EQ(m.histograms[3].counts[5], 1u);
}

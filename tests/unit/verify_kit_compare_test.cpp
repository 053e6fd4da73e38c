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

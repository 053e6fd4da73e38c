// obra query: bilinear answers off the grid, and extrapolation reported just
// past each end of each axis, not just inside.
#include <gtest/gtest.h>

#include "liberty/parser.h"
#include "liberty/query.h"

using namespace obra::liberty;

namespace {

// A hand-written cell whose table corners all differ.
const char* kLib = R"lib(library (test) {
  cell (c1) {
    pin (A) { direction : input ; }
    pin (B) { direction : input ; }
    pin (Y) {
      direction : output ;
      function : "(!A&!B)" ;
      timing () {
        related_pin : "A" ;
        when : "!B" ;
        cell_rise (t) { index_1 ("0.1, 0.2, 0.4") ; index_2 ("0.01, 0.02") ; values ("1.0, 2.0", "3.0, 5.0", "4.0, 9.0") ; }
        rise_transition (t) { index_1 ("0.1, 0.2, 0.4") ; index_2 ("0.01, 0.02") ; values ("0.5, 0.7", "0.6, 0.9", "0.8, 1.3") ; }
        cell_fall (t) { index_1 ("0.1, 0.2, 0.4") ; index_2 ("0.01, 0.02") ; values ("1.1, 2.1", "3.1, 5.1", "4.1, 9.1") ; }
        fall_transition (t) { index_1 ("0.1, 0.2, 0.4") ; index_2 ("0.01, 0.02") ; values ("0.4, 0.6", "0.5, 0.8", "0.7, 1.2") ; }
      }
    }
  }
})lib";

Query at(double s, double c, const std::string& edge = "rise") { return {"c1", "A", "Y", "!B", edge, s, c}; }

}  // namespace

TEST(Query, BilinearInTheLastIntervalOfBothAxes) {
  Group lib = parse_text(kLib, "test.lib");
  // In the cell [0.2, 0.4] x [0.01, 0.02], a quarter along index_1 and 0.3 along index_2:
  // cell_rise corners 3, 5, 4, 9 -> (1 - 0.25)(0.7*3 + 0.3*5) + 0.25(0.7*4 + 0.3*9) = 2.7 + 1.375 = 4.075.
  Answer a = query(lib, at(0.25, 0.013));
  EXPECT_FALSE(a.extrapolated());
  EXPECT_NEAR(a.delay.value, 4.075, 1e-12);
  Answer f = query(lib, at(0.25, 0.013, "fall"));
  EXPECT_NEAR(f.delay.value, 4.175, 1e-12);
}

TEST(Query, JustPastEachEndIsExtrapolationJustInsideIsNot) {
  Group lib = parse_text(kLib, "test.lib");
  EXPECT_FALSE(query(lib, at(0.4, 0.02)).extrapolated());
  EXPECT_FALSE(query(lib, at(0.1, 0.01)).extrapolated());
  EXPECT_FALSE(query(lib, at(0.4 * (1 - 1e-9), 0.02 * (1 - 1e-9))).extrapolated());
  auto past_1 = query(lib, at(0.4 * (1 + 1e-6), 0.015));
  EXPECT_TRUE(past_1.extrapolated());
  EXPECT_EQ(past_1.delay.axis, "index_1");
  auto below_1 = query(lib, at(0.1 * (1 - 1e-6), 0.015));
  EXPECT_TRUE(below_1.extrapolated());
  EXPECT_EQ(below_1.delay.axis, "index_1");
  auto past_2 = query(lib, at(0.3, 0.02 * (1 + 1e-6)));
  EXPECT_TRUE(past_2.extrapolated());
  EXPECT_EQ(past_2.delay.axis, "index_2");
  auto below_2 = query(lib, at(0.3, 0.01 * (1 - 1e-6)));
  EXPECT_TRUE(below_2.extrapolated());
  EXPECT_EQ(below_2.delay.axis, "index_2");
}

TEST(Query, MissingCellPinGroupOrBadEdgeFails) {
  Group lib = parse_text(kLib, "test.lib");
  Query q = at(0.2, 0.01);
  q.cell = "c2";
  EXPECT_THROW(query(lib, q), std::runtime_error);
  q = at(0.2, 0.01);
  q.output = "Z";
  EXPECT_THROW(query(lib, q), std::runtime_error);
  q = at(0.2, 0.01);
  q.when = "B";
  EXPECT_THROW(query(lib, q), std::runtime_error);
  q = at(0.2, 0.01, "up");
  EXPECT_THROW(query(lib, q), std::runtime_error);
  // The only group for A answers a query without when.
  q = at(0.2, 0.01);
  q.when = "";
  EXPECT_NEAR(query(lib, q).delay.value, 3.0, 1e-12);
}

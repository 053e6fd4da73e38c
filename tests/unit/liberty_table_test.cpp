// NLDM table lookup: bilinear inside, flagged linear extrapolation outside,
// and the table checks.
#include <gtest/gtest.h>

#include <limits>
#include <string>

#include "liberty/parser.h"
#include "liberty/table.h"

using namespace obra::liberty;

namespace {

// 3x3, every entry different, the surface not a plane, so a wrong cell or a
// swapped axis gives a different number.
Table three_by_three() {
  Table t;
  t.index_1 = {0.1, 0.5, 1.5};    // ns
  t.index_2 = {0.01, 0.05, 0.2};  // pF
  t.values = {{1, 2, 4},          //
              {3, 5, 8},          //
              {6, 9, 13}};
  return t;
}

std::string failure_of(const Table& t) {
  try {
    t.validate();
  } catch (const std::runtime_error& e) {
    return e.what();
  }
  return "";
}

}  // namespace

TEST(LibertyTable, BilinearInsideCells) {
  const Table t = three_by_three();
  // Interior cell (first interval of both axes): t1 = t2 = 0.25.
  //   0.75*0.75*1 + 0.75*0.25*2 + 0.25*0.75*3 + 0.25*0.25*5 = 1.8125
  auto a = t.lookup(0.2, 0.02);
  EXPECT_NEAR(a.value, 1.8125, 1e-12);
  EXPECT_FALSE(a.extrapolated);
  EXPECT_EQ(a.axis, "");
  // Last interval of both axes: t1 = t2 = 0.5 -> (5 + 8 + 9 + 13) / 4.
  EXPECT_NEAR(t.lookup(1.0, 0.125).value, 8.75, 1e-12);
  // Last interval of index_1 only: t1 = 0.75, t2 = 0.25.
  //   0.25*0.75*3 + 0.25*0.25*5 + 0.75*0.75*6 + 0.75*0.25*9 = 5.9375
  EXPECT_NEAR(t.lookup(1.25, 0.02).value, 5.9375, 1e-12);
  // Last interval of index_2 only: t1 = 0.25, t2 = 0.75.
  //   0.75*0.25*2 + 0.75*0.75*4 + 0.25*0.25*5 + 0.25*0.75*8 = 4.4375
  EXPECT_NEAR(t.lookup(0.2, 0.1625).value, 4.4375, 1e-12);
}

TEST(LibertyTable, ExactlyOnGridPoints) {
  const Table t = three_by_three();
  for (size_t i = 0; i < 3; ++i)
    for (size_t j = 0; j < 3; ++j) {
      auto r = t.lookup(t.index_1[i], t.index_2[j]);
      EXPECT_EQ(r.value, t.values[i][j]) << i << "," << j;
      EXPECT_FALSE(r.extrapolated) << i << "," << j;
    }
}

TEST(LibertyTable, ExtrapolationIsFlaggedPerAxis) {
  const Table t = three_by_three();
  const double x2 = 0.03, x1 = 0.3;
  struct Case {
    double x1, x2;
    const char* axis;
  };
  const Case past[] = {
      {1.5 * (1 + 1e-9), x2, "index_1"},  {0.1 * (1 - 1e-9), x2, "index_1"},
      {x1, 0.2 * (1 + 1e-9), "index_2"},  {x1, 0.01 * (1 - 1e-9), "index_2"},
      {1.5 * (1 + 1e-9), 0.01 * (1 - 1e-9), "index_1,index_2"},
  };
  for (const Case& c : past) {
    auto r = t.lookup(c.x1, c.x2);
    EXPECT_TRUE(r.extrapolated) << c.x1 << "," << c.x2;
    EXPECT_EQ(r.axis, c.axis) << c.x1 << "," << c.x2;
    EXPECT_GT(r.distance, 0.0);
  }
  const Case inside[] = {
      {1.5 * (1 - 1e-9), x2, ""}, {0.1 * (1 + 1e-9), x2, ""},
      {x1, 0.2 * (1 - 1e-9), ""}, {x1, 0.01 * (1 + 1e-9), ""},
  };
  for (const Case& c : inside) {
    auto r = t.lookup(c.x1, c.x2);
    EXPECT_FALSE(r.extrapolated) << c.x1 << "," << c.x2;
    EXPECT_EQ(r.axis, "");
    EXPECT_EQ(r.distance, 0.0);
  }
}

TEST(LibertyTable, ExtrapolatesLinearlyFromTheEndCell) {
  const Table t = three_by_three();
  // index_1 = 2.5 on index_2 = 0.05: the last interval, t1 = 2, from 5 to 9.
  auto a = t.lookup(2.5, 0.05);
  EXPECT_NEAR(a.value, 13.0, 1e-12);
  EXPECT_TRUE(a.extrapolated);
  EXPECT_EQ(a.axis, "index_1");
  EXPECT_NEAR(a.distance, 1.0, 1e-12);
  EXPECT_NEAR(a.distance_1, 1.0, 1e-12);
  EXPECT_EQ(a.distance_2, 0.0);
  // Below index_1 and above index_2: cell (0, 1), t1 = -0.25, t2 = 5/3.
  //   1.25*(-2/3)*2 + 1.25*(5/3)*4 + (-0.25)*(-2/3)*5 + (-0.25)*(5/3)*8 = 25/6
  auto b = t.lookup(0.0, 0.3);
  EXPECT_NEAR(b.value, 25.0 / 6.0, 1e-12);
  EXPECT_EQ(b.axis, "index_1,index_2");
  EXPECT_NEAR(b.distance_1, 0.1, 1e-12);
  EXPECT_NEAR(b.distance_2, 0.1, 1e-12);
  EXPECT_NEAR(b.distance, 0.1, 1e-12);
  // Below index_2 only.
  auto c = t.lookup(0.5, 0.0);
  EXPECT_EQ(c.axis, "index_2");
  EXPECT_NEAR(c.distance, 0.01, 1e-12);
  EXPECT_NEAR(c.value, 3 - 0.25 * 2, 1e-12);  // t2 = -0.25 between 3 and 5
}

TEST(LibertyTable, ValidateRefusesBadTables) {
  EXPECT_EQ(failure_of(three_by_three()), "");

  Table equal = three_by_three();
  equal.index_1 = {0.1, 0.5, 0.5};
  EXPECT_NE(failure_of(equal).find("index_1 is not strictly increasing"), std::string::npos);
  Table falling = three_by_three();
  falling.index_2 = {0.01, 0.2, 0.05};
  EXPECT_NE(failure_of(falling).find("index_2 is not strictly increasing"), std::string::npos);
  Table ragged = three_by_three();
  ragged.values[1].pop_back();
  EXPECT_NE(failure_of(ragged).find("values row 2 has 2 entries"), std::string::npos);
  Table short_rows = three_by_three();
  short_rows.values.pop_back();
  EXPECT_NE(failure_of(short_rows).find("values has 2 rows"), std::string::npos);
  Table one_point;
  one_point.index_1 = {0.1};
  one_point.index_2 = {0.01, 0.05};
  one_point.values = {{1, 2}};
  EXPECT_NE(failure_of(one_point).find("index_1 has 1 point"), std::string::npos);
  Table not_finite = three_by_three();
  not_finite.values[2][0] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_NE(failure_of(not_finite).find("not finite"), std::string::npos);
  Table inf_axis = three_by_three();
  inf_axis.index_2[2] = std::numeric_limits<double>::infinity();
  EXPECT_NE(failure_of(inf_axis).find("index_2[2] is not finite"), std::string::npos);

  // lookup refuses a bad table and a non-finite point.
  EXPECT_THROW(ragged.lookup(0.2, 0.02), std::runtime_error);
  EXPECT_THROW(three_by_three().lookup(std::numeric_limits<double>::quiet_NaN(), 0.02),
               std::runtime_error);
}

TEST(LibertyTable, FromGroup) {
  Group g = parse_text(
      "cell_rise (\"del_1_3_3\") {\n"
      "  index_1(\"0.1, 0.5, 1.5\");\n"
      "  index_2(\"0.01, 0.05, 0.2\");\n"
      "  values(\"1, 2, 4\", \\\n"
      "         \"3, 5, 8\", \\\n"
      "         \"6, 9, 13\");\n"
      "}\n",
      "table.lib");
  Table t = table_from_group(g);
  EXPECT_EQ(t.values, three_by_three().values);
  EXPECT_NEAR(t.lookup(0.2, 0.02).value, 1.8125, 1e-12);

  auto message = [](const std::string& text) -> std::string {
    try {
      table_from_group(parse_text(text, "table.lib"));
    } catch (const std::runtime_error& e) {
      return e.what();
    }
    return "";
  };
  // A ragged row: the group's line.
  std::string ragged = message(
      "\ncell_fall (\"t\") {\n  index_1(\"0.1, 0.5\");\n  index_2(\"0.01, 0.05\");\n"
      "  values(\"1, 2\", \"3\");\n}\n");
  EXPECT_NE(ragged.find("table.lib:2:"), std::string::npos) << ragged;
  EXPECT_NE(ragged.find("values row 2"), std::string::npos) << ragged;
  // A non-number: the attribute's line.
  std::string garbled = message(
      "cell_fall (\"t\") {\n  index_1(\"0.1, 0.5\");\n  index_2(\"0.01, zero\");\n"
      "  values(\"1, 2\", \"3, 4\");\n}\n");
  EXPECT_NE(garbled.find("table.lib:3:"), std::string::npos) << garbled;
  EXPECT_NE(garbled.find("'zero' is not a number"), std::string::npos) << garbled;
  // A missing index_2 (a 1-D table is not an NLDM delay table).
  std::string missing = message("cell_fall (\"t\") {\n  index_1(\"0.1, 0.5\");\n"
                                "  values(\"1, 2\");\n}\n");
  EXPECT_NE(missing.find("table.lib:1:"), std::string::npos) << missing;
  EXPECT_NE(missing.find("no index_2"), std::string::npos) << missing;
}

TEST(LibertyTable, OneDimensionalConstraintTable) {
  Group g = parse_text(
      "rise_constraint (\"constraint_3\") {\n"
      "  index_1(\"0.01, 0.5, 1.5\");\n"
      "  values(\"0.2, 0.3, 0.5\");\n"
      "}\n",
      "pulse.lib");
  Table t = table_from_group(g);
  EXPECT_TRUE(t.one_dimensional());
  EXPECT_EQ(t.values, (std::vector<std::vector<double>>{{0.2, 0.3, 0.5}}));
  // Linear in index_1; index_2's argument is ignored, even when not finite.
  EXPECT_NEAR(t.lookup(1.0, 0.0).value, 0.4, 1e-12);
  EXPECT_NEAR(t.lookup(1.0, std::numeric_limits<double>::quiet_NaN()).value, 0.4, 1e-12);
  EXPECT_DOUBLE_EQ(t.lookup(0.5, 7).value, 0.3);
  auto inside = t.lookup(1.5, 0);
  EXPECT_FALSE(inside.extrapolated);
  auto past = t.lookup(1.6, 0);
  EXPECT_TRUE(past.extrapolated);
  EXPECT_EQ(past.axis, "index_1");
  EXPECT_NEAR(past.distance, 0.1, 1e-12);
  EXPECT_NEAR(past.value, 0.52, 1e-12);
  EXPECT_THROW(t.lookup(std::numeric_limits<double>::quiet_NaN(), 0), std::runtime_error);

  // Two rows, a short row, a single point: each refused.
  Table two_rows = t;
  two_rows.values.push_back({1, 2, 3});
  EXPECT_NE(failure_of(two_rows).find("a 1-D table (no index_2) needs one values row, not 2"), std::string::npos) << failure_of(two_rows);
  Table short_row = t;
  short_row.values[0].pop_back();
  EXPECT_NE(failure_of(short_row).find("values has 2 entries but index_1 has 3"), std::string::npos) << failure_of(short_row);
  Table one_point = t;
  one_point.index_1 = {0.01};
  one_point.values = {{0.2}};
  EXPECT_NE(failure_of(one_point).find("index_1 has 1 point"), std::string::npos) << failure_of(one_point);
  Table not_finite = t;
  not_finite.values[0][1] = std::numeric_limits<double>::infinity();
  EXPECT_NE(failure_of(not_finite).find("values entry 2 is not finite"), std::string::npos) << failure_of(not_finite);

  // Only a constraint table may lack index_2; a fall_constraint may.
  EXPECT_NO_THROW(table_from_group(parse_text("fall_constraint (c) {\n index_1(\"0.1, 1\");\n values(\"1, 2\");\n}\n", "f.lib")));
  try {
    table_from_group(parse_text("rise_transition (c) {\n index_1(\"0.1, 1\");\n values(\"1, 2\");\n}\n", "r.lib"));
    ADD_FAILURE() << "a delay table without index_2 was read";
  } catch (const std::runtime_error& e) {
    EXPECT_NE(std::string(e.what()).find("no index_2"), std::string::npos) << e.what();
  }
}

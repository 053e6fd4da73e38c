// obra query: one made-up table written in ns and pF and again in ps and fF
// gives the same answers, bilinear off the grid; just past each end of each
// axis is no answer; a bad slew, load or library unit is refused.
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "liberty/parser.h"
#include "liberty/query.h"
#include "support.h"

using namespace obra::liberty;

namespace {

const char* const kNsPf = "tests/unit/data/liberty/query_ns_pf.lib";
const char* const kPsFf = "tests/unit/data/liberty/query_ps_ff.lib";

Query at(double slew, double load, const std::string& edge = "rise") {
  return {"sky130_fd_sc_hd__q1", "A", "Y", "!B", edge, slew, load};
}

// The fixture's text with `from` replaced by `to` once; a missing `from` fails the test.
Group edited(const char* path, const std::string& from, const std::string& to) {
  std::string text = obra::test::slurp(path);
  const auto pos = text.find(from);
  EXPECT_NE(pos, std::string::npos) << from;
  if (pos != std::string::npos) text.replace(pos, from.size(), to);
  return parse_text(text, path);
}

std::string error_of(const Group& lib, const Query& q) {
  try {
    query(lib, q);
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

}  // namespace

TEST(Query, PicosecondFemtofaradLibraryAnswersAsTheNanosecondPicofaradOne) {
  for (const char* path : {kNsPf, kPsFf}) {
    SCOPED_TRACE(path);
    const Group lib = parse_file(path);
    // The cell [0.2, 0.4] ns x [0.0323, 0.0539] pF, a quarter along index_1 and 0.3 along index_2:
    // cell_rise corners 0.040, 0.071, 0.058, 0.095 -> 0.75 (0.7*0.040 + 0.3*0.071) + 0.25 (0.7*0.058 + 0.3*0.095) = 0.05425.
    const Answer rise = query(lib, at(0.25, 0.03878));
    EXPECT_FALSE(rise.extrapolated);
    EXPECT_NEAR(rise.delay, 0.05425, 1e-12);
    // rise_transition corners 0.030, 0.066, 0.041, 0.078 -> 0.75*0.0408 + 0.25*0.0521
    EXPECT_NEAR(rise.transition, 0.043625, 1e-12);
    // cell_fall corners 0.034, 0.061, 0.050, 0.083 -> 0.75*0.0421 + 0.25*0.0599
    const Answer fall = query(lib, at(0.25, 0.03878, "fall"));
    EXPECT_NEAR(fall.delay, 0.04655, 1e-12);
    EXPECT_NEAR(fall.transition, 0.03705, 1e-12);

    // Each corner of the grid is inside and answers its own value, although
    // 0.043 ns reaches the ps library as 42.99999999999999 and 0.0539 pF the
    // fF library as 53.900000000000006.
    EXPECT_NEAR(query(lib, at(0.043, 0.01)).delay, 0.020, 1e-12);
    EXPECT_NEAR(query(lib, at(0.043, 0.0539)).delay, 0.060, 1e-12);
    EXPECT_NEAR(query(lib, at(0.4, 0.01)).delay, 0.041, 1e-12);
    EXPECT_NEAR(query(lib, at(0.4, 0.0539)).transition, 0.078, 1e-12);
  }
}

TEST(Query, JustPastEachEndOfEachAxisIsNoAnswer) {
  struct Case {
    double slew, load;
    const char* axis;
    double slew_past, load_past;
  };
  const Case cases[] = {
      {0.043 * (1 - 1e-6), 0.03, "index_1", 4.3e-8, 0},
      {0.4 * (1 + 1e-6), 0.03, "index_1", 4e-7, 0},
      {0.3, 0.01 * (1 - 1e-6), "index_2", 0, 1e-8},
      {0.3, 0.0539 * (1 + 1e-6), "index_2", 0, 5.39e-8},
      {0.5, 0.06, "index_1,index_2", 0.1, 0.0061},
  };
  for (const char* path : {kNsPf, kPsFf}) {
    const Group lib = parse_file(path);
    for (const auto& c : cases) {
      SCOPED_TRACE(std::string(path) + " at " + std::to_string(c.slew) + " ns, " + std::to_string(c.load) + " pF");
      const Answer a = query(lib, at(c.slew, c.load));
      EXPECT_TRUE(a.extrapolated);
      EXPECT_EQ(a.axis, c.axis);
      EXPECT_TRUE(std::isnan(a.delay));
      EXPECT_TRUE(std::isnan(a.transition));
      EXPECT_NEAR(a.slew_past, c.slew_past, 1e-6 * c.slew_past + 1e-15);
      EXPECT_NEAR(a.load_past, c.load_past, 1e-6 * c.load_past + 1e-15);
    }
    // Just inside each end is an answer.
    EXPECT_FALSE(query(lib, at(0.043 * (1 + 1e-9), 0.01 * (1 + 1e-9))).extrapolated);
    EXPECT_FALSE(query(lib, at(0.4 * (1 - 1e-9), 0.0539 * (1 - 1e-9))).extrapolated);
  }
  const Answer both = query(parse_file(kNsPf), at(0.5, 0.06));
  EXPECT_EQ(extrapolation_text(both), "index_1,index_2 (slew 0.1 ns and load 0.0061 pF past the grid)");
}

// A delay and a transition table on different grids: the point lies outside
// if it is outside either, and the greater distance is reported, whichever
// table holds it.
TEST(Query, TheTableFurtherOutDecidesInBothOrders) {
  const Group narrow_transition = edited(kNsPf, "rise_transition (t) {\n          index_1 (\"0.043, 0.2, 0.4\")",
                                         "rise_transition (t) {\n          index_1 (\"0.043, 0.2, 0.3\")");
  const Group narrow_delay =
      edited(kNsPf, "cell_rise (t) {\n          index_1 (\"0.043, 0.2, 0.4\")", "cell_rise (t) {\n          index_1 (\"0.043, 0.2, 0.3\")");
  for (const Group* lib : {&narrow_transition, &narrow_delay}) {
    const Answer in_one = query(*lib, at(0.35, 0.03));
    EXPECT_TRUE(in_one.extrapolated);
    EXPECT_EQ(in_one.axis, "index_1");
    EXPECT_NEAR(in_one.slew_past, 0.05, 1e-12);
    EXPECT_NEAR(query(*lib, at(0.5, 0.03)).slew_past, 0.2, 1e-12);
  }
}

TEST(Query, NegativeOrZeroSlewOrLoadIsRefusedWithoutALibrary) {
  auto refusal = [](const Query& q) {
    try {
      check_query(q);
    } catch (const std::exception& e) {
      return std::string(e.what());
    }
    return std::string();
  };
  EXPECT_NE(refusal(at(0.2, -0.01)).find("--load -0.01"), std::string::npos) << refusal(at(0.2, -0.01));
  EXPECT_NE(refusal(at(0, 0.02)).find("--slew 0 "), std::string::npos) << refusal(at(0, 0.02));
  EXPECT_NE(refusal(at(-0.2, 0.02)).find("--slew -0.2"), std::string::npos);
  EXPECT_NE(refusal(at(0.2, 0)).find("--load 0 "), std::string::npos);
  EXPECT_NE(refusal(at(NAN, 0.02)).find("--slew nan"), std::string::npos);
  EXPECT_EQ(refusal(at(0.2, 0.02)), "");
  // query refuses them as well, before any lookup.
  EXPECT_NE(error_of(parse_file(kNsPf), at(0.2, -0.01)).find("--load"), std::string::npos);
}

TEST(Query, MissingOrUnknownLibraryUnitIsRefusedNamingIt) {
  const std::string no_time = error_of(edited(kPsFf, "time_unit : \"1ps\" ;", ""), at(0.2, 0.02));
  EXPECT_NE(no_time.find("no time_unit"), std::string::npos) << no_time;
  const std::string no_cap = error_of(edited(kPsFf, "capacitive_load_unit (1, ff) ;", ""), at(0.2, 0.02));
  EXPECT_NE(no_cap.find("no capacitive_load_unit"), std::string::npos) << no_cap;
  const std::string odd_time = error_of(edited(kPsFf, "\"1ps\"", "\"2ps\""), at(0.2, 0.02));
  EXPECT_NE(odd_time.find("time_unit \"2ps\""), std::string::npos) << odd_time;
  const std::string odd_cap = error_of(edited(kPsFf, "(1, ff)", "(1, nf)"), at(0.2, 0.02));
  EXPECT_NE(odd_cap.find("capacitive_load_unit unit \"nf\""), std::string::npos) << odd_cap;
  const std::string garbled_scale = error_of(edited(kPsFf, "(1, ff)", "(1x, ff)"), at(0.2, 0.02));
  EXPECT_NE(garbled_scale.find("capacitive_load_unit scale '1x'"), std::string::npos) << garbled_scale;
  const std::string one_value = error_of(edited(kPsFf, "(1, ff)", "(ff)"), at(0.2, 0.02));
  EXPECT_NE(one_value.find("(scale, unit)"), std::string::npos) << one_value;
}

TEST(Query, MissingCellPinGroupOrBadEdgeFails) {
  const Group lib = parse_file(kNsPf);
  Query q = at(0.2, 0.02);
  q.cell = "sky130_fd_sc_hd__q2";
  EXPECT_NE(error_of(lib, q).find("no cell sky130_fd_sc_hd__q2"), std::string::npos);
  q = at(0.2, 0.02);
  q.output = "Z";
  EXPECT_NE(error_of(lib, q).find("no pin Z"), std::string::npos);
  q = at(0.2, 0.02);
  q.when = "B";
  EXPECT_NE(error_of(lib, q).find("no timing group A->Y when B"), std::string::npos);
  q = at(0.2, 0.02, "up");
  EXPECT_NE(error_of(lib, q).find("'up'"), std::string::npos);
  // The only group for A answers a query without when.
  q = at(0.2, 0.02);
  q.when = "";
  q.load = 0.0323;
  EXPECT_NEAR(query(lib, q).delay, 0.040, 1e-12);
}

// The same tables written load first, as a template may order them: each
// index and value row transposed, so STA reads the same numbers.
TEST(Query, ATemplateThatNamesTheLoadFirstIsReadByItsVariables) {
  std::string text = obra::test::slurp(kNsPf);
  auto replace = [&](const std::string& from, const std::string& to) {
    size_t at = 0, count = 0;
    while ((at = text.find(from, at)) != std::string::npos) {
      text.replace(at, from.size(), to);
      at += to.size();
      ++count;
    }
    return count;
  };
  ASSERT_EQ(replace("variable_1 : input_net_transition ;\n    variable_2 : total_output_net_capacitance ;",
                    "variable_1 : total_output_net_capacitance ;\n    variable_2 : input_net_transition ;"),
            1u);
  ASSERT_EQ(replace("index_1 (\"0.043, 0.2, 0.4\") ;\n          index_2 (\"0.01, 0.0323, 0.0539\") ;",
                    "index_1 (\"0.01, 0.0323, 0.0539\") ;\n          index_2 (\"0.043, 0.2, 0.4\") ;"),
            4u);
  ASSERT_EQ(replace("\"0.020, 0.031, 0.060\", \"0.027, 0.040, 0.071\", \"0.041, 0.058, 0.095\"",
                    "\"0.020, 0.027, 0.041\", \"0.031, 0.040, 0.058\", \"0.060, 0.071, 0.095\""),
            1u);
  ASSERT_EQ(replace("\"0.012, 0.025, 0.061\", \"0.018, 0.030, 0.066\", \"0.030, 0.041, 0.078\"",
                    "\"0.012, 0.018, 0.030\", \"0.025, 0.030, 0.041\", \"0.061, 0.066, 0.078\""),
            1u);
  const Group transposed = parse_text(text, kNsPf);
  const Answer rise = query(transposed, at(0.25, 0.03878));
  EXPECT_NEAR(rise.delay, 0.05425, 1e-12);
  EXPECT_NEAR(rise.transition, 0.043625, 1e-12);
  // Just past the slew axis is reported on the slew, though it is index_2 here.
  const Answer past = query(transposed, at(0.41, 0.03));
  EXPECT_TRUE(past.extrapolated);
  EXPECT_NEAR(past.slew_past, 0.01, 1e-12);
  EXPECT_EQ(past.load_past, 0.0);
}

TEST(Query, ATableWithoutItsTemplateOrOverOtherVariablesIsRefused) {
  const Group other = edited(kNsPf, "variable_2 : total_output_net_capacitance", "variable_2 : related_out_total_output_net_capacitance");
  EXPECT_NE(error_of(other, at(0.2, 0.02)).find("not input_net_transition and total_output_net_capacitance"), std::string::npos)
      << error_of(other, at(0.2, 0.02));
  const Group none = edited(kNsPf, "lu_table_template (t)", "lu_table_template (u)");
  EXPECT_NE(error_of(none, at(0.2, 0.02)).find("no lu_table_template t"), std::string::npos) << error_of(none, at(0.2, 0.02));
}

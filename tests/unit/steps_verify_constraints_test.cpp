// verify's constraint part and write's constraint tables: the trials'
// margin at its crossover, the verdict on the trials, the pulse width as the
// larger of its two runs, and a written cell without its constraint group.
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "liberty/parser.h"
#include "steps/verify_constraints.h"
#include "steps/write_step.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace obra::plan;
using namespace obra::steps;

namespace {

Constraint setup() {
  Constraint c;
  c.cell = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
  c.pin = "D";
  c.related_pin = "SLEEP_B";
  c.timing_type = "setup_falling";
  c.data_pin = "D";
  c.output = "Q";
  c.kit_index_1 = {0.01, 0.5, 1.5};
  c.kit_index_2 = {0.01, 0.5, 1.5};
  return c;
}

Constraint pulse() {
  Constraint c = setup();
  c.pin = "SLEEP_B";
  c.timing_type = "min_pulse_width";
  c.kit_index_2.clear();
  return c;
}

ConstraintCheck check(bool data_rises, const std::string& inside, const std::string& outside) {
  ConstraintCheck k;
  k.cell = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
  k.table = data_rises ? "rise_constraint" : "fall_constraint";
  k.data_rises = data_rises;
  k.index_1 = 0.5;
  k.index_2 = 0.5;
  k.written = 0.1;
  k.inside = inside;
  k.outside = outside;
  return k;
}

ConstraintValues run(const Constraint& c, bool rises, std::vector<std::vector<double>> values) {
  ConstraintValues v;
  v.constraint = c.id();
  v.data_rises = rises;
  v.values = values;
  v.unconstrained = values;
  return v;
}

}  // namespace

TEST(ConstraintMargin, FivePercentOrTwoPicosecondsWhicheverIsLarger) {
  EXPECT_DOUBLE_EQ(constraint_margin_s(39.9e-12), 2e-12);
  EXPECT_NEAR(constraint_margin_s(40.1e-12), 2.005e-12, 1e-18);
  EXPECT_NEAR(constraint_margin_s(-0.2e-9), 10e-12, 1e-18);  // a negative setup: 5% of its size
  EXPECT_DOUBLE_EQ(constraint_margin_s(0.0), 2e-12);
}

TEST(ConstraintVerdict, SetupAndHoldNeedEveryRunInsideToPassAndOutsideToFail) {
  const Constraint c = setup();
  EXPECT_EQ(constraint_verdict(c, {check(true, "pass", "fail"), check(false, "pass", "fail")}), "");
  // One run that does not hold, in either place of the list.
  for (bool first : {true, false}) {
    std::vector<ConstraintCheck> ks = {check(true, "pass", "fail"), check(false, "pass", "pass")};
    if (!first) std::swap(ks[0], ks[1]);
    const std::string why = constraint_verdict(c, ks);
    EXPECT_NE(why.find("fall_constraint"), std::string::npos) << why;
    EXPECT_NE(why.find("outside pass"), std::string::npos) << why;
  }
  EXPECT_NE(constraint_verdict(c, {check(true, "fail", "fail")}).find("inside fail"), std::string::npos);
  // A trial that gave no answer never holds.
  EXPECT_NE(constraint_verdict(c, {check(true, "pass", "measure pass missing")}), "");
  EXPECT_NE(constraint_verdict(c, {}), "");
}

TEST(ConstraintVerdict, APulseWidthNeedsBothInsideAndOneOutsideFailing) {
  const Constraint c = pulse();
  // The binding data level fails outside; the other passes there, in either order.
  EXPECT_EQ(constraint_verdict(c, {check(true, "pass", "pass"), check(false, "pass", "fail")}), "");
  EXPECT_EQ(constraint_verdict(c, {check(false, "pass", "fail"), check(true, "pass", "pass")}), "");
  EXPECT_NE(constraint_verdict(c, {check(true, "pass", "pass"), check(false, "pass", "pass")}).find("no data level fails outside"),
            std::string::npos);
  EXPECT_NE(constraint_verdict(c, {check(true, "fail", "fail"), check(false, "pass", "fail")}).find("inside fail"), std::string::npos);
  // Per grid point: a level failing outside at one index_1 does not cover another.
  ConstraintCheck a = check(true, "pass", "pass"), b = check(false, "pass", "fail"), e = check(true, "pass", "pass"), f = check(false, "pass", "pass");
  e.i = f.i = 1;
  e.index_1 = f.index_1 = 1.5;
  const std::string why = constraint_verdict(c, {a, b, e, f});
  EXPECT_NE(why.find("at 1.5 ns"), std::string::npos) << why;
  EXPECT_NE(why.find("no data level fails outside"), std::string::npos) << why;
  // The report counts a level passing outside as holding only where the other level binds.
  ConstraintCheck g = check(true, "pass", "pass");
  EXPECT_FALSE(g.counts());
  g.other_level_binds = true;
  EXPECT_TRUE(g.counts());
  g.inside = "fail";
  EXPECT_FALSE(g.counts());
}

TEST(ConstraintTiming, TablesComeFromTheirRunsAndAPulseTakesTheLargerWidth) {
  const Constraint s = setup(), p = pulse();
  Results r;
  r.constraints.push_back(run(s, true, {{0.01, 0.12, 0.22}, {-0.17, -0.06, 0.03}, {-0.34, -0.25, -0.17}}));
  r.constraints.push_back(run(s, false, {{0.17, 0.33, 0.57}, {0.08, 0.23, 0.46}, {0.04, 0.14, 0.34}}));
  // The larger width alternates between the runs.
  r.constraints.push_back(run(p, true, {{0.06}, {0.12}, {0.07}}));
  r.constraints.push_back(run(p, false, {{0.17}, {0.11}, {0.18}}));
  std::vector<std::string> missing;
  auto t = constraint_timing(s, r, missing);
  ASSERT_TRUE(t.has_value());
  EXPECT_TRUE(missing.empty());
  ASSERT_EQ(t->tables.size(), 2u);
  EXPECT_EQ(t->tables[0].first, "rise_constraint");
  EXPECT_DOUBLE_EQ(t->tables[0].second.values[1][0], -0.17);  // the rising run
  EXPECT_EQ(t->tables[1].first, "fall_constraint");
  EXPECT_DOUBLE_EQ(t->tables[1].second.values[1][0], 0.08);   // the falling run
  EXPECT_EQ(t->timing_sense, "");
  auto w = constraint_timing(p, r, missing);
  ASSERT_TRUE(w.has_value());
  ASSERT_EQ(w->tables.size(), 1u);
  EXPECT_EQ(w->tables[0].first, "rise_constraint");
  EXPECT_TRUE(w->tables[0].second.index_2.empty());
  EXPECT_EQ(w->tables[0].second.values, (std::vector<std::vector<double>>{{0.17, 0.12, 0.18}}));
  EXPECT_EQ(w->related_output_pin, "Q");
  // A failed run and a missing one give no table and say why.
  r.constraints[1].failure = "v_1_1 failed";
  EXPECT_FALSE(constraint_timing(s, r, missing).has_value());
  ASSERT_EQ(missing.size(), 1u);
  EXPECT_NE(missing[0].find("v_1_1 failed"), std::string::npos);
  r.constraints.pop_back();
  EXPECT_FALSE(constraint_timing(p, r, missing).has_value());
  EXPECT_NE(missing.back().find("not run"), std::string::npos);
}

TEST(VerifyConstraints, AWrittenCellWithoutItsConstraintGroupFails) {
  fs::path d = obra::test::scratch("verify_constraints_test", "missing_group");
  fs::create_directories(d / "cells");
  std::ofstream(d / "cells" / "sky130_fd_sc_hd__lpflow_inputisolatch_1.lib")
      << "cell (sky130_fd_sc_hd__lpflow_inputisolatch_1) {\n  pin (D) {\n    direction : input ;\n  }\n}\n";
  Plan plan;
  plan.constraints = {setup()};
  plan.corner.time_unit = "1ns";
  plan.corner.cap_scale = 1;
  plan.corner.cap_unit = "pf";
  plan.corner.voltage_unit = "1V";
  obra::liberty::Group kit;
  kit.type = "library";
  obra::jobs::RunOptions o;
  ConstraintVerify v = verify_constraints(plan, {"sky130_fd_sc_hd__lpflow_inputisolatch_1"}, d.string(), kit, o, "templates");
  ASSERT_EQ(v.failed.count("sky130_fd_sc_hd__lpflow_inputisolatch_1"), 1u);
  EXPECT_NE(v.failed.begin()->second.find("no setup_falling group of D"), std::string::npos) << v.failed.begin()->second;
  EXPECT_TRUE(v.checks.empty());
  // A cell that is not written is not checked.
  EXPECT_TRUE(verify_constraints(plan, {}, d.string(), kit, o, "templates").failed.empty());
}

TEST(ConstraintKitCompare, MedianAndWorstAbsoluteDifferenceByHand) {
  obra::liberty::Table ours, kit;
  ours.index_1 = kit.index_1 = {0.01, 0.5, 1.5};
  ours.index_2 = kit.index_2 = {0.01, 0.5, 1.5};
  ours.values = {{0.10, 0.20, 0.30}, {0.00, -0.10, -0.20}, {0.40, 0.50, 0.60}};
  // Differences 0.01 .. 0.09, each once, in no order: median 0.05, worst 0.09.
  kit.values = {{0.13, 0.21, 0.38}, {-0.05, -0.19, -0.16}, {0.42, 0.56, 0.67}};
  const ConstraintKit k = compare_with_kit("c", "c:D:setup_falling", "rise_constraint", ours, kit);
  EXPECT_EQ(k.entries, 9u);
  EXPECT_NEAR(k.median_abs, 0.05, 1e-12);
  EXPECT_NEAR(k.worst_abs, 0.09, 1e-12);
  // 1-D: one row; the kit's middle point lies between ours and is interpolated.
  obra::liberty::Table o1, k1;
  o1.index_1 = {0.01, 1.5};
  o1.values = {{0.1, 0.4}};
  k1.index_1 = {0.01, 0.755, 1.5};
  k1.values = {{0.1, 0.3, 0.2}};
  const ConstraintKit w = compare_with_kit("c", "c:SLEEP_B:min_pulse_width", "rise_constraint", o1, k1);
  EXPECT_EQ(w.entries, 3u);
  EXPECT_NEAR(w.median_abs, 0.05, 1e-12);  // |0.1-0.1|, |0.25-0.3|, |0.4-0.2|
  EXPECT_NEAR(w.worst_abs, 0.2, 1e-12);
  // A kit grid wholly outside ours gives nothing to compare: an error.
  k1.index_1 = {2.0, 3.0, 4.0};
  EXPECT_THROW(compare_with_kit("c", "x", "rise_constraint", o1, k1), std::runtime_error);
}

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>

#include "liberty/parser.h"
#include "liberty/table.h"
#include "plan/plan.h"
#include "steps/results.h"
#include "steps/write_step.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace obra;

namespace {

// The real plan of clkinvkapwr_2 with a made-up stage and made-up point
// values: an ideal inverter's DC current (a 10 kOhm pull to the opposite
// rail) and distinct table values at the fit points. These tests judge the
// Liberty's structure, not its numbers.
struct Fixture {
  plan::Plan plan;
  steps::Results results;
  std::vector<steps::ArcFit> fits;
  explicit Fixture(const fs::path& work) {
    plan::PlanRequest r;
    r.cells = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2"};
    r.work = work.string();
    plan = plan::make_plan(r);
    results = test::linear_results(plan);
    for (const auto& a : plan.arcs) fits.push_back({a.id(), {std::log(2e-15), std::log(1e-15)}, ""});
  }
};

}  // namespace

TEST(Write, KapwrCellHasBackupPowerAndRelatedPowerPinKapwr) {
  fs::path d = test::scratch("write_test", "kapwr");
  Fixture f(d / "work");
  auto s = steps::write_library(f.plan, f.results, f.fits, (d / "lib").string());
  ASSERT_EQ(s.written.size(), 1u);
  ASSERT_TRUE(s.left_out.empty());
  liberty::Group g = liberty::parse_file(s.dir + "/cells/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib");
  // The cell file is one cell group (read alone it is a group at top level).
  const liberty::Group* cell = g.type == "cell" ? &g : g.child("cell", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
  ASSERT_NE(cell, nullptr);
  const liberty::Group* kapwr = cell->child("pg_pin", "KAPWR");
  ASSERT_NE(kapwr, nullptr);
  EXPECT_EQ(kapwr->simple("pg_type").value_or(""), "backup_power");
  ASSERT_NE(cell->child("pg_pin", "VPWR"), nullptr);
  EXPECT_EQ(cell->child("pg_pin", "VPWR")->simple("pg_type").value_or(""), "primary_power");
  const liberty::Group* y = cell->child("pin", "Y");
  const liberty::Group* a = cell->child("pin", "A");
  ASSERT_NE(y, nullptr);
  ASSERT_NE(a, nullptr);
  EXPECT_EQ(y->simple("related_power_pin").value_or(""), "KAPWR");
  EXPECT_EQ(a->simple("related_power_pin").value_or(""), "KAPWR");
  EXPECT_EQ(y->simple("related_ground_pin").value_or(""), "VGND");
  EXPECT_FALSE(y->simple("capacitance").has_value()) << "no output capacitance: the tables hold it";
  // The kit's power intent, carried from plan
  EXPECT_EQ(cell->simple("always_on").value_or(""), "true");
  EXPECT_FALSE(cell->simple("is_isolation_cell").has_value());
  EXPECT_EQ(y->simple("power_down_function").value_or(""), "(!KAPWR+VGND)");
  EXPECT_EQ(y->simple("max_capacitance").value_or(""), "0.395518");
  EXPECT_EQ(a->simple("rise_capacitance").value_or(""), "0.0045");
  EXPECT_EQ(a->simple("fall_capacitance").value_or(""), "0.0042");
  auto timings = y->children("timing");
  ASSERT_EQ(timings.size(), 1u);
  EXPECT_EQ(timings[0]->simple("timing_sense").value_or(""), "negative_unate");
  EXPECT_EQ(timings[0]->simple("related_pin").value_or(""), "A");
  ASSERT_EQ(timings[0]->children("cell_rise").size(), 1u);
  // Every table on the same grid, which keeps the kit's index values.
  auto cell_fall = liberty::table_from_group(*timings[0]->children("cell_fall")[0]);
  EXPECT_EQ(cell_fall.index_1.front(), 0.01);
  EXPECT_EQ(cell_fall.index_1.back(), 1.5);
  EXPECT_EQ(cell_fall.index_2.back(), 0.395518);
  EXPECT_GE(cell_fall.index_1.size(), 7u);
  EXPECT_LE(cell_fall.index_1.size(), 13u);
  for (const char* name : {"cell_rise", "rise_transition", "fall_transition"}) {
    auto t = liberty::table_from_group(*timings[0]->children(name)[0]);
    EXPECT_EQ(t.index_1, cell_fall.index_1) << name;
    EXPECT_EQ(t.index_2, cell_fall.index_2) << name;
  }
  // The header and the merged form read as Liberty.
  EXPECT_NO_THROW(liberty::parse_file(s.dir + "/header.lib"));
  std::ifstream list(s.dir + "/cells.list");
  std::string line;
  std::getline(list, line);
  EXPECT_EQ(line, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
}

TEST(Write, ACellWithAFailedPointIsLeftOutAndNamed) {
  fs::path d = test::scratch("write_test", "leftout");
  Fixture f(d / "work");
  f.results.points[4].failure = "output did not settle";
  f.results.points[4].values.clear();
  auto s = steps::write_library(f.plan, f.results, f.fits, (d / "lib").string());
  EXPECT_TRUE(s.written.empty());
  ASSERT_EQ(s.left_out.size(), 1u);
  EXPECT_EQ(s.left_out[0].cell, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
  EXPECT_NE(s.left_out[0].reason.find("output did not settle"), std::string::npos);
  EXPECT_FALSE(fs::exists(s.dir + "/cells/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib"));
  std::ifstream list(s.dir + "/cells.list");
  std::string all((std::istreambuf_iterator<char>(list)), std::istreambuf_iterator<char>());
  EXPECT_EQ(all, "");
}

TEST(Write, AFailedFitLeavesTheCellOut) {
  fs::path d = test::scratch("write_test", "fitfail");
  Fixture f(d / "work");
  f.fits[0].theta.clear();
  f.fits[0].failure = "no crossing within the step count";
  auto s = steps::write_library(f.plan, f.results, f.fits, (d / "lib").string());
  EXPECT_TRUE(s.written.empty());
  ASSERT_EQ(s.left_out.size(), 1u);
  EXPECT_NE(s.left_out[0].reason.find("no crossing"), std::string::npos);
}

TEST(Write, AnUnresolvedStagePathIsAFailedFitAndLeavesTheCellOut) {
  fs::path d = test::scratch("write_test", "unresolved");
  Fixture f(d / "work");
  f.plan.arcs[0].unresolved = "feedback: n1 -> n2 -> n1";
  auto fits = steps::fit_arcs(f.plan, f.results);
  ASSERT_EQ(fits.size(), 1u);
  EXPECT_NE(fits[0].failure.find("stage path not resolved: feedback"), std::string::npos) << fits[0].failure;
  auto s = steps::write_library(f.plan, f.results, fits, (d / "lib").string());
  EXPECT_TRUE(s.written.empty());
  ASSERT_EQ(s.left_out.size(), 1u);
  EXPECT_NE(s.left_out[0].reason.find("feedback"), std::string::npos);
}

TEST(Write, AFailedCapacitanceLeavesTheCellOut) {
  fs::path d = test::scratch("write_test", "cap");
  Fixture f(d / "work");
  f.results.pincaps[0].failure = "non-positive input capacitance";
  auto s = steps::write_library(f.plan, f.results, f.fits, (d / "lib").string());
  EXPECT_TRUE(s.written.empty());
  ASSERT_EQ(s.left_out.size(), 1u);
}

TEST(Write, AStaleCellFileNeverReachesTheMerge) {
  fs::path d = test::scratch("write_test", "stale");
  Fixture f(d / "work");
  std::string dir = (d / "lib" / "plain" / "tt_025C_1v80" / "cells").string();
  fs::create_directories(dir);
  std::ofstream(dir + "/sky130_fd_sc_hd__stale_1.lib") << "cell (stale) { }\n";
  steps::write_library(f.plan, f.results, f.fits, (d / "lib").string());
  EXPECT_FALSE(fs::exists(dir + "/sky130_fd_sc_hd__stale_1.lib"));
}

// Arcs tabulated on three threads write the files of one thread, byte for
// byte: two cells, one of them left out by a failed fit.
TEST(Write, ThreadsWriteTheFilesOfOneThread) {
  fs::path d = test::scratch("write_test", "threads");
  plan::PlanRequest r;
  r.cells = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"};
  r.work = (d / "work").string();
  plan::Plan plan = plan::make_plan(r);
  const steps::Results results = test::linear_results(plan);
  std::vector<steps::ArcFit> fits = steps::fit_arcs(plan, results, 2);
  ASSERT_EQ(fits.size(), 2u);
  for (const auto& f : fits) ASSERT_EQ(f.failure, "") << f.arc;

  for (bool failed : {false, true}) {
    SCOPED_TRACE(failed ? "clkbufkapwr_8's fit failed" : "both fitted");
    if (failed) fits[1] = {fits[1].arc, {}, "no crossing within the step count"};
    const auto one = steps::write_library(plan, results, fits, (d / "one").string(), 1);
    const auto three = steps::write_library(plan, results, fits, (d / "three").string(), 3);
    EXPECT_EQ(one.written, three.written);
    EXPECT_EQ(one.written.size(), failed ? 1u : 2u);
    ASSERT_EQ(one.files.size(), three.files.size());
    for (size_t k = 0; k < one.files.size(); ++k) EXPECT_EQ(test::slurp(one.files[k]), test::slurp(three.files[k])) << one.files[k];
    if (failed) {
      ASSERT_EQ(three.left_out.size(), 1u);
      EXPECT_NE(three.left_out[0].reason.find("fit failed: no crossing"), std::string::npos) << three.left_out[0].reason;
    }
  }
  EXPECT_THROW(steps::write_library(plan, results, fits, (d / "none").string(), 0), std::invalid_argument);
}

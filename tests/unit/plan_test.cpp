// plan: kit, corner and cell errors name the known ones and write nothing;
// the model section, .temp and supply follow the corner; the transient limit;
// arcs and the written grid of clkinvkapwr_2.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "plan/arcs.h"
#include "plan/grid.h"
#include "plan/kit.h"
#include "plan/plan.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace obra::plan;

namespace {

// Runs bin/obra (built by make check before the tests) and returns its exit
// status; its stdout and stderr go to `out`.
int run_obra(const std::string& args, const fs::path& out) {
  std::string cmd = "./bin/obra " + args + " > " + out.string() + " 2>&1";
  int rc = std::system(cmd.c_str());
  return WIFEXITED(rc) ? WEXITSTATUS(rc) : -1;
}

PlanRequest inverter(const fs::path& work) {
  PlanRequest r;
  r.cells = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2"};
  r.work = work.string();
  return r;
}

}  // namespace

TEST(Plan, NokitIsAnErrorNamingTheKnownKitsAndWritesNothing) {
  fs::path d = obra::test::scratch("plan_test", "nokit");
  std::ofstream(d / "cells.txt") << "lpflow_clkinvkapwr_2\n";
  int rc = run_obra("plan --kit nokit --corner tt --cells " + (d / "cells.txt").string() + " --work " + (d / "work").string(), d / "out");
  std::string out = obra::test::slurp(d / "out");
  EXPECT_NE(rc, 0);
  EXPECT_NE(out.find("unknown kit 'nokit'"), std::string::npos) << out;
  EXPECT_NE(out.find("sky130A"), std::string::npos) << out;
  EXPECT_FALSE(fs::exists(d / "work"));
}

TEST(Plan, UnknownCornerNamesTheKnownCornersAndWritesNothing) {
  fs::path d = obra::test::scratch("plan_test", "corner");
  std::ofstream(d / "cells.txt") << "lpflow_clkinvkapwr_2\n";
  int rc = run_obra("plan --kit sky130A --corner xx_025C_1v80 --cells " + (d / "cells.txt").string() + " --work " + (d / "work").string(), d / "out");
  std::string out = obra::test::slurp(d / "out");
  EXPECT_NE(rc, 0);
  EXPECT_NE(out.find("unknown corner 'xx_025C_1v80'"), std::string::npos) << out;
  EXPECT_NE(out.find("tt_025C_1v80"), std::string::npos) << out;
  EXPECT_NE(out.find("ss_100C_1v40"), std::string::npos) << out;
  EXPECT_FALSE(fs::exists(d / "work"));
}

TEST(Plan, UnknownCellNamesTheLpflowCellsAndWritesNothing) {
  fs::path d = obra::test::scratch("plan_test", "cell");
  std::ofstream(d / "cells.txt") << "lpflow_clkinvkapwr_2 lpflow_nosuchcell_1\n";
  int rc = run_obra("plan --kit sky130A --corner tt --cells " + (d / "cells.txt").string() + " --work " + (d / "work").string(), d / "out");
  std::string out = obra::test::slurp(d / "out");
  EXPECT_NE(rc, 0);
  EXPECT_NE(out.find("unknown cell 'sky130_fd_sc_hd__lpflow_nosuchcell_1'"), std::string::npos) << out;
  EXPECT_NE(out.find("lpflow_inputisolatch_1"), std::string::npos) << out;
  EXPECT_FALSE(fs::exists(d / "work"));
}

TEST(Plan, CornerSetsSectionTemperatureAndSupply) {
  fs::path d = obra::test::scratch("plan_test", "ss");
  PlanRequest r = inverter(d);
  r.corner = "ss";
  Plan p = make_plan(r);
  EXPECT_EQ(p.corner.name, "ss_100C_1v40");
  EXPECT_EQ(p.corner.section, "ss");
  EXPECT_DOUBLE_EQ(p.corner.temp, 100.0);
  EXPECT_DOUBLE_EQ(p.corner.vdd, 1.4);
  EXPECT_DOUBLE_EQ(p.corner.voltage_map.at("KAPWR"), 1.4);
  r.corner = "tt";
  Plan t = make_plan(r);
  EXPECT_EQ(t.corner.section, "tt");
  EXPECT_DOUBLE_EQ(t.corner.temp, 25.0);
  EXPECT_DOUBLE_EQ(t.corner.vdd, 1.8);
}

TEST(Plan, SectionComesFromTheCornerNameNotOperatingConditions) {
  Corner c = locate(pdk_root(), "sky130A", "ff");
  EXPECT_EQ(c.section, "ff");
  EXPECT_THROW(model_section("zz_025C_1v80", c.models_path), std::runtime_error);
}

TEST(Plan, TransientLimitIsACount) {
  EXPECT_NO_THROW(check_transients(kMaxTransients));
  EXPECT_THROW(check_transients(kMaxTransients + 1), std::runtime_error);
}

TEST(Plan, DcSweepLimitIsACount) {
  EXPECT_NO_THROW(check_dc_sweeps(kMaxDcSweeps));
  EXPECT_THROW(check_dc_sweeps(kMaxDcSweeps + 1), std::runtime_error);
}

TEST(Plan, BudgetOutsideTheDesignIsAnError) {
  fs::path d = obra::test::scratch("plan_test", "budget");
  PlanRequest r = inverter(d);
  r.budget = 2;  // one stage: two capacitances, so at least 3 points
  EXPECT_THROW(make_plan(r), std::runtime_error);
  r.budget = 3;
  EXPECT_EQ(make_plan(r).points.size(), 3u);
  r.budget = 11;
  EXPECT_THROW(make_plan(r), std::runtime_error);
}

TEST(Plan, BufferHasTwoStagesAndItsSweepVariant) {
  fs::path d = obra::test::scratch("plan_test", "buffer");
  PlanRequest r = inverter(d);
  r.cells = {"sky130_fd_sc_hd__lpflow_clkbufkapwr_8"};
  Plan p = make_plan(r);
  ASSERT_EQ(p.arcs.size(), 1u);
  EXPECT_EQ(p.arcs[0].timing_sense, "positive_unate");
  ASSERT_EQ(p.stages.size(), 2u);
  EXPECT_EQ(p.stages[0].input, "A");
  EXPECT_EQ(p.stages[0].output, "a_110_47#");
  EXPECT_EQ(p.stages[1].input, "a_110_47#");
  EXPECT_EQ(p.stages[1].output, "X");
  // The inner node carries the output stage's eight pfet and eight nfet gates.
  EXPECT_GT(p.stages[0].cn0, 10e-15);
  const CellInfo& c = p.cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_8");
  EXPECT_EQ(c.sweep_subckt, "sky130_fd_sc_hd__lpflow_clkbufkapwr_8__obra_stages");
  EXPECT_EQ(c.sweep_ports.back(), "a_110_47#");
  // Four capacitances: a budget of 4 is one short.
  r.budget = 4;
  EXPECT_THROW(make_plan(r), std::runtime_error);
}

TEST(Plan, LatchIsRefusedUntilItsGroupIsBuilt) {
  fs::path d = obra::test::scratch("plan_test", "latchpath");
  // The latch's feedback is no stage chain; plan refuses the latch as a
  // whole (its arcs come from the latch group, not built yet).
  PlanRequest r = inverter(d);
  r.cells = {"sky130_fd_sc_hd__lpflow_inputisolatch_1"};
  try {
    make_plan(r);
    FAIL() << "the latch was planned";
  } catch (const std::runtime_error& e) {
    EXPECT_NE(std::string(e.what()).find("latch"), std::string::npos) << e.what();
  }
}

TEST(Plan, TooManyCellsAreRefusedBeforeAnythingIsWritten) {
  fs::path d = obra::test::scratch("plan_test", "limit");
  // 17 inverter arcs of 10 fit points and at most 313 verify points each: 11,356 transients.
  std::ofstream(d / "cells.txt") << "lpflow_clkinvkapwr_1 lpflow_clkinvkapwr_2 lpflow_clkinvkapwr_4 lpflow_clkinvkapwr_8 lpflow_clkinvkapwr_16\n"
                                    "inv_1 inv_2 inv_4 inv_6 inv_8 inv_12 inv_16 clkinv_1 clkinv_2 clkinv_4 clkinv_8 clkinv_16\n";
  int rc = run_obra("plan --cells " + (d / "cells.txt").string() + " --work " + (d / "work").string(), d / "out");
  std::string out = obra::test::slurp(d / "out");
  EXPECT_NE(rc, 0);
  EXPECT_NE(out.find("above the fixed limit of 8000"), std::string::npos) << out;
  EXPECT_FALSE(fs::exists(d / "work"));
}

TEST(Plan, InverterHasOneNegativeUnateArcOnTheWrittenGrid) {
  fs::path d = obra::test::scratch("plan_test", "inv");
  Plan p = make_plan(inverter(d));
  ASSERT_EQ(p.arcs.size(), 1u);
  const Arc& a = p.arcs[0];
  EXPECT_EQ(a.related_pin, "A");
  EXPECT_EQ(a.output, "Y");
  EXPECT_EQ(a.timing_sense, "negative_unate");
  EXPECT_EQ(a.when, "");
  EXPECT_EQ(p.points.size(), 10u);
  for (const auto& pt : p.points) EXPECT_EQ(pt.role, "fit");
  EXPECT_EQ(p.transients(), 2u * 10u + 2u);
  EXPECT_EQ(p.verify_transients(), 2u * (169u + 144u));
  ASSERT_EQ(p.stages.size(), 1u);
  EXPECT_EQ(p.stages[0].count, 105);  // -0.4 V to 2.2 V in 25 mV steps
  EXPECT_DOUBLE_EQ(p.stages[0].vlow, -0.4);
  // The design's first point is the kit grid's first corner, its second the last.
  EXPECT_DOUBLE_EQ(p.points[0].index_1, 0.01);
  EXPECT_DOUBLE_EQ(p.points[0].index_2, 0.0005);
  EXPECT_DOUBLE_EQ(p.points[1].index_1, 1.5);
  EXPECT_DOUBLE_EQ(p.points[1].index_2, 0.395518);
  // Kit values kept unmoved; geometric midpoints between them.
  auto w1 = written_axis(a.kit_index_1);
  ASSERT_EQ(w1.size(), 13u);
  EXPECT_DOUBLE_EQ(w1[0], 0.01);
  EXPECT_DOUBLE_EQ(w1[12], 1.5);
  EXPECT_NEAR(w1[1], std::sqrt(0.01 * 0.0230506), 1e-12);
  const CellInfo& c = p.cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
  EXPECT_NEAR(c.area, 1.84 * 2.72, 1e-9);
  for (const auto& pin : c.pins) {
    EXPECT_EQ(pin.related_power_pin, "KAPWR") << pin.name;
    EXPECT_EQ(pin.related_ground_pin, "VGND") << pin.name;
  }
  // The plan reads back equal.
  p.write((d / "plan").string());
  Plan q = Plan::read((d / "plan").string());
  EXPECT_EQ(q.points.size(), p.points.size());
  EXPECT_EQ(q.arcs[0].id(), a.id());
  EXPECT_DOUBLE_EQ(q.points[7].index_2, p.points[7].index_2);
  EXPECT_EQ(q.stages.size(), 1u);
  EXPECT_EQ(q.budget, 10);
  EXPECT_EQ(q.corner.section, "tt");
}

TEST(Plan, GarbledPlanTableFailsWithItsLine) {
  fs::path d = obra::test::scratch("plan_test", "garbled");
  Plan p = make_plan(inverter(d));
  p.write((d / "plan").string());
  {
    std::ofstream out(d / "plan" / "points.tsv", std::ios::app);
    out << "sky130_fd_sc_hd__lpflow_clkinvkapwr_2:A->Y\tp99_0\t0\t0\tnot-a-number\t0.1\tfit\n";
  }
  try {
    Plan::read((d / "plan").string());
    FAIL() << "a garbled row was read";
  } catch (const std::runtime_error& e) {
    EXPECT_NE(std::string(e.what()).find("points.tsv:12"), std::string::npos) << e.what();
  }
  fs::remove(d / "plan" / "arcs.tsv");
  EXPECT_THROW(Plan::read((d / "plan").string()), std::runtime_error);
}

TEST(Plan, WrittenAxisRefusesANonIncreasingKitAxis) {
  EXPECT_THROW(written_axis({0.1, 0.1}), std::runtime_error);
  EXPECT_THROW(written_axis({0.0, 0.1}), std::runtime_error);
  EXPECT_THROW(written_axis({0.1}), std::runtime_error);
  EXPECT_EQ(written_axis({0.01, 0.04}).size(), 3u);
}

// obra query on a written library: an answer inside the grid exits 0, one
// just past its last index_1 is reported as extrapolation and exits 1.
TEST(Query, CommandLineRefusesExtrapolation) {
  fs::path d = obra::test::scratch("plan_test", "query");
  std::ofstream(d / "q.lib") << "library (q) { cell (sky130_fd_sc_hd__q1) { pin (A) { direction : input ; }\n"
                                "pin (Y) { direction : output ; function : \"(!A)\" ; timing () { related_pin : \"A\" ;\n"
                                "cell_fall (t) { index_1 (\"0.1, 0.2\") ; index_2 (\"0.01, 0.02\") ; values (\"1.0, 2.0\", \"3.0, 5.0\") ; }\n"
                                "fall_transition (t) { index_1 (\"0.1, 0.2\") ; index_2 (\"0.01, 0.02\") ; values (\"0.5, 0.7\", \"0.6, 0.9\") ; }\n"
                                "} } } }\n";
  std::string base = "query --lib " + (d / "q.lib").string() + " --cell q1 --arc 'A->Y' --edge fall --load 0.015 --slew ";
  EXPECT_EQ(run_obra(base + "0.15", d / "inside"), 0) << obra::test::slurp(d / "inside");
  // (1 - 0.5)(0.5*1 + 0.5*2) + 0.5(0.5*3 + 0.5*5) = 0.75 + 2 = 2.75
  EXPECT_NE(obra::test::slurp(d / "inside").find("cell_fall 2.75 ns"), std::string::npos) << obra::test::slurp(d / "inside");
  EXPECT_EQ(run_obra(base + "0.2000001", d / "past"), 1);
  EXPECT_NE(obra::test::slurp(d / "past").find("extrapolated"), std::string::npos) << obra::test::slurp(d / "past");
  EXPECT_EQ(run_obra(base + "0.2", d / "edge"), 0);
}

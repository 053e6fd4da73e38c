#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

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

// The plan's manifest holds every kit file the reduced models were read
// from, so a changed model file of the kit makes the plan stale.
TEST(Plan, ManifestListsEveryKitFileOfTheReducedModels) {
  fs::path d = obra::test::scratch("plan_test", "model_inputs");
  std::ofstream(d / "cells.txt") << "lpflow_clkinvkapwr_2\n";
  ASSERT_EQ(run_obra("plan --cells " + (d / "cells.txt").string() + " --budget 4 --work " + (d / "work").string(), d / "out"), 0)
      << obra::test::slurp(d / "out");
  const std::string out = obra::test::slurp(d / "out");
  EXPECT_NE(out.find("(models section tt,"), std::string::npos) << out;
  EXPECT_NE(out.find("/plan/models_tt_025C_1v80.spice, reduced from "), std::string::npos) << out;
  const std::string manifest = obra::test::slurp(d / "work" / "plan" / "plan.manifest");
  const std::string models = obra::test::slurp(d / "work" / "plan" / "models_tt_025C_1v80.spice");
  size_t files = 0;
  std::istringstream header(models);
  for (std::string line; std::getline(header, line) && line.rfind("* ", 0) == 0;) {
    if (line.size() < 68 || line[66] != ' ' || line[67] != ' ') continue;
    ++files;
    const std::string sha = line.substr(2, 64), path = pdk_root() + "/" + line.substr(68);
    EXPECT_NE(manifest.find("input\t" + sha + "\t" + path + "\n"), std::string::npos) << path;
  }
  EXPECT_GT(files, 100u);
  EXPECT_NE(manifest.find("/sky130A/libs.tech/combined/continuous/models_fet.spice\n"), std::string::npos);
  EXPECT_NE(manifest.find("output\t"), std::string::npos);
  EXPECT_NE(manifest.find("\tplan/models_tt_025C_1v80.spice\n"), std::string::npos);
}

// A plan written before the reduced models has no model_file row: reading it
// says to plan again.
TEST(Plan, APlanWithoutItsModelFileRowSaysToPlanAgain) {
  fs::path d = obra::test::scratch("plan_test", "old_plan");
  Plan p = make_plan(inverter(d));
  p.write((d / "plan").string());
  const fs::path corner = d / "plan" / "corner.tsv";
  std::string text = obra::test::slurp(corner);
  const size_t row = text.find("\nmodel_file\t");
  ASSERT_NE(row, std::string::npos) << text;
  text.erase(row + 1, text.find('\n', row + 1) - row);
  std::ofstream(corner) << text;
  try {
    Plan::read((d / "plan").string());
    FAIL() << "a plan without its model file was read";
  } catch (const std::runtime_error& e) {
    EXPECT_NE(std::string(e.what()).find("no row 'model_file' (a plan of another version of obra): run obra plan"), std::string::npos) << e.what();
  }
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

TEST(Plan, BudgetBelowTheFormLeavesTheArcOutAndAboveTheDesignIsAnError) {
  fs::path d = obra::test::scratch("plan_test", "budget");
  PlanRequest r = inverter(d);
  r.budget = 2;  // one stage: two capacitances, so at least 3 points
  Plan p = make_plan(r);
  ASSERT_EQ(p.arcs.size(), 1u);
  EXPECT_EQ(p.arcs[0].unresolved, "budget 2 is below the form's 2 fitted parameter(s) plus one; the arc is left out");
  EXPECT_TRUE(p.points.empty());
  EXPECT_TRUE(p.stages.empty());
  r.budget = 3;
  p = make_plan(r);
  EXPECT_EQ(p.points.size(), 3u);
  EXPECT_EQ(p.arcs[0].unresolved, "");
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
  // Four capacitances: a budget of 4 is one short, and the arc is left out.
  r.budget = 4;
  p = make_plan(r);
  EXPECT_NE(p.arcs[0].unresolved.find("budget 4 is below the form's 4 fitted parameter(s)"), std::string::npos);
  EXPECT_TRUE(p.stages.empty());
}

TEST(Plan, LatchArcsAreNodeGraphsWithCapacitanceGroupsAndThreeConstraints) {
  fs::path d = obra::test::scratch("plan_test", "latch");
  PlanRequest r = inverter(d);
  r.cells = {"sky130_fd_sc_hd__lpflow_inputisolatch_1"};
  Plan p = make_plan(r);
  ASSERT_EQ(p.arcs.size(), 2u);
  const Arc& data = p.arcs[0];
  const Arc& enable = p.arcs[1];
  EXPECT_EQ(data.id(), "sky130_fd_sc_hd__lpflow_inputisolatch_1:D->Q:SLEEP_B");
  EXPECT_EQ(data.unresolved, "");
  EXPECT_EQ(enable.id(), "sky130_fd_sc_hd__lpflow_inputisolatch_1:SLEEP_B->Q");
  EXPECT_EQ(enable.timing_type, "rising_edge");
  EXPECT_EQ(enable.unresolved, "");
  // Both arcs are node graphs, no stage chains. D->Q after pruning: D's
  // clocked inverter onto a_476_47# with its two inner nets as stack nodes,
  // the output inverter, and the feedback inverter's a_629_21# as a load off
  // the path.
  for (const auto& st : p.stages) EXPECT_NE(st.arc, data.id());
  std::vector<std::string> data_nodes;
  for (const auto& n : p.graph_nodes)
    if (n.arc == data.id()) data_nodes.push_back(n.net + (n.stack ? " (stack)" : n.on_path ? "" : " (off)"));
  EXPECT_EQ(data_nodes, (std::vector<std::string>{"a_476_47#", "Q", "a_629_21# (off)", "a_381_47# (stack)", "a_381_369# (stack)"}));
  // SLEEP_B->Q: four nodes on the path, the feedback node off it. Each arc
  // fits one factor of its device capacitances, so 10 points are plenty.
  size_t on_path = 0, off_path = 0, points = 0, three_axes = 0, data_groups = 0, enable_groups = 0, three_axis_groups = 0;
  for (const auto& n : p.graph_nodes) (n.on_path ? on_path : off_path) += n.arc == enable.id();
  for (const auto& pt : p.points) points += pt.arc == enable.id();
  for (const auto& b : p.branches) three_axes += b.dims() == 3;
  for (const auto& c : p.capacitances) {
    (c.arc == data.id() ? data_groups : enable_groups) += 1;
    three_axis_groups += c.dims() == 3;
  }
  EXPECT_EQ(on_path, 4u);
  EXPECT_EQ(off_path, 1u);
  EXPECT_EQ(points, 10u);
  EXPECT_EQ(three_axes, 2u);         // the feedback inverter's two stacks
  EXPECT_EQ(data_groups, 8u);        // six tables' devices and the two pruned feedback stacks
  EXPECT_EQ(enable_groups, 10u);     // eight tables' devices, D's pruned stack at each edge
  EXPECT_EQ(three_axis_groups, 2u);
  EXPECT_LE(p.capacitance_runs(), kMaxCapacitanceRuns);
  ASSERT_EQ(p.constraints.size(), 3u);
  EXPECT_EQ(p.constraints[0].timing_type, "setup_falling");
  EXPECT_EQ(p.constraints[1].timing_type, "hold_falling");
  EXPECT_EQ(p.constraints[2].timing_type, "min_pulse_width");
  EXPECT_LE(p.dc_points(), kMaxDcPoints);
  // The enable's capacitance deck holds the data pin at 1.
  bool enable_cap = false;
  for (const auto& pc : p.pincaps)
    if (pc.pin == "SLEEP_B") enable_cap = pc.side == std::map<std::string, bool>{{"D", true}};
  EXPECT_TRUE(enable_cap);

  // What plan writes, Plan::read gives back.
  p.write((d / "plan").string());
  Plan q = Plan::read((d / "plan").string());
  EXPECT_EQ(q.arcs[1].data_pin, "D");
  EXPECT_EQ(q.cells[0].latch.enable, "SLEEP_B");
  ASSERT_EQ(q.branches.size(), p.branches.size());
  for (size_t k = 0; k < p.branches.size(); ++k) {
    EXPECT_EQ(q.branches[k].gates, p.branches[k].gates);
    EXPECT_EQ(q.branches[k].held, p.branches[k].held);
    EXPECT_EQ(q.branches[k].edges, p.branches[k].edges);
    EXPECT_EQ(q.branches[k].source, p.branches[k].source);
    EXPECT_TRUE(fs::exists(q.branches[k].netlist)) << q.branches[k].netlist;
  }
  ASSERT_EQ(q.capacitances.size(), p.capacitances.size());
  for (size_t k = 0; k < p.capacitances.size(); ++k) {
    EXPECT_EQ(q.capacitances[k].gates, p.capacitances[k].gates);
    EXPECT_EQ(q.capacitances[k].held, p.capacitances[k].held);
    EXPECT_EQ(q.capacitances[k].edges, p.capacitances[k].edges);
    EXPECT_EQ(q.capacitances[k].count, p.capacitances[k].count);
    EXPECT_TRUE(fs::exists(q.capacitances[k].netlist)) << q.capacitances[k].netlist;
  }
  ASSERT_EQ(q.graph_nodes.size(), p.graph_nodes.size());
  EXPECT_EQ(q.graph_nodes[0].net, "a_476_47#");  // D->Q: high before D rises
  EXPECT_TRUE(q.graph_nodes[0].preset_rise);
  EXPECT_FALSE(q.graph_nodes[0].preset_fall);
  EXPECT_EQ(q.graph_nodes[3].net, "a_381_47#");
  EXPECT_TRUE(q.graph_nodes[3].stack);
  EXPECT_EQ(q.graph_nodes[7].net, "a_476_47#");  // SLEEP_B->Q: D at 0 before Q rises
  EXPECT_TRUE(q.graph_nodes[7].preset_rise);
  EXPECT_FALSE(q.graph_nodes[7].preset_fall);
  EXPECT_FALSE(q.graph_nodes[7].stack);
  ASSERT_EQ(q.constraints.size(), 3u);
  EXPECT_TRUE(q.constraints[2].kit_index_2.empty());
  EXPECT_EQ(q.constraints[0].kit_index_2, p.constraints[0].kit_index_2);
}

TEST(Plan, GarbledGraphAndConstraintTablesFail) {
  fs::path d = obra::test::scratch("plan_test", "latch_garbled");
  PlanRequest r = inverter(d);
  r.cells = {"sky130_fd_sc_hd__lpflow_inputisolatch_1"};
  make_plan(r).write((d / "plan").string());
  auto garble = [&](const std::string& file, const std::string& from, const std::string& to) {
    std::string text = obra::test::slurp(d / "plan" / file);
    auto at = text.find(from);
    ASSERT_NE(at, std::string::npos) << from;
    std::ofstream(d / "plan" / file) << text.replace(at, from.size(), to);
  };
  garble("graph_nodes.tsv", "\t1\tSLEEP_B\t", "\tyes\tSLEEP_B\t");  // on_path neither 0 nor 1
  EXPECT_THROW(Plan::read((d / "plan").string()), std::runtime_error);
  make_plan(r).write((d / "plan").string());
  garble("constraints.tsv", ":setup_falling\t", ":setup_rising\t");  // its name no longer matches its fields
  EXPECT_THROW(Plan::read((d / "plan").string()), std::runtime_error);
  make_plan(r).write((d / "plan").string());
  garble("capacitances.tsv", "\tc1\trise fall\t", "\tc1\tup\t");  // edges none of rise, fall, rise fall
  EXPECT_THROW(Plan::read((d / "plan").string()), std::runtime_error);
  make_plan(r).write((d / "plan").string());
  garble("capacitances.tsv", "\tc3\trise fall\tQ\ta_476_47#\t", "\tc3\trise fall\tQ\ta_476_47# D SLEEP_B\t");  // four nets
  EXPECT_THROW(Plan::read((d / "plan").string()), std::runtime_error);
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
  EXPECT_EQ(p.stages[0].count, 121);  // -0.6 V to 2.4 V in 25 mV steps
  EXPECT_DOUBLE_EQ(p.stages[0].vlow, -0.6);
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
  EXPECT_EQ(q.corner.model_file, p.corner.model_file);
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

// obra query from the command line on the ps and fF fixture: an answer
// inside the grid goes to stdout in ns and exits 0; just past the grid exits
// 3 with the refusal alone; a negative load exits 1 before the library is read.
TEST(Query, CommandLineAnswersInNsAndRefusesExtrapolation) {
  fs::path d = obra::test::scratch("plan_test", "query");
  auto query = [&](const std::string& lib, const std::string& point, const std::string& name) {
    std::string cmd = "./bin/obra query --lib " + lib + " --cell q1 --arc 'A->Y' --when '!B' --edge rise " + point + " > " +
                      (d / (name + ".out")).string() + " 2> " + (d / (name + ".err")).string();
    int rc = std::system(cmd.c_str());
    return WIFEXITED(rc) ? WEXITSTATUS(rc) : -1;
  };
  const std::string lib = "tests/unit/data/liberty/query_ps_ff.lib";

  EXPECT_EQ(query(lib, "--slew 0.25 --load 0.03878", "inside"), 0) << obra::test::slurp(d / "inside.err");
  EXPECT_NE(obra::test::slurp(d / "inside.out").find("cell_rise 0.05425 ns, rise_transition 0.043625 ns"), std::string::npos)
      << obra::test::slurp(d / "inside.out");

  EXPECT_EQ(query(lib, "--slew 0.4000004 --load 0.03878", "past"), 3);
  EXPECT_EQ(obra::test::slurp(d / "past.out"), "");
  EXPECT_NE(obra::test::slurp(d / "past.err").find("at 0.4000004 ns, 0.03878 pF is outside the written grid on index_1"),
            std::string::npos)
      << obra::test::slurp(d / "past.err");

  EXPECT_EQ(query("nowhere.lib", "--slew 0.25 --load -0.01", "negative"), 1);
  EXPECT_EQ(obra::test::slurp(d / "negative.out"), "");
  EXPECT_NE(obra::test::slurp(d / "negative.err").find("--load -0.01 is refused"), std::string::npos)
      << obra::test::slurp(d / "negative.err");
}

// fit: each fitted parameter printed by name, with its bound where it sits on it.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>

#include "plan/plan.h"
#include "steps/fit_step.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace obra::plan;
using namespace obra::steps;

namespace {

PlanRequest inverter(const fs::path& work) {
  PlanRequest r;
  r.cells = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2"};
  r.work = work.string();
  return r;
}

}  // namespace

TEST(Plan, FitParametersArePrintedByNameWithTheirLimits) {
  fs::path d = obra::test::scratch("steps_fit_test", "theta_text");
  Plan inv = make_plan(inverter(d));
  // Each chain capacitance beside its size-based start (3.84 fF, 1.15 fF),
  // and at its bound a factor of 10 below it however far theta runs.
  const std::string chain = theta_text(inv, inv.arcs[0], {std::log(3.84e-15), -50});
  EXPECT_EQ(chain, "s1 (Y) node 3.84 fF (start 3.84 fF), Miller 0.115 fF (start 1.15 fF) (at its bound)");
  // A merged node has no capacitance of its own and takes no parameter.
  EXPECT_EQ(theta_text(inv, inv.arcs[0], {std::log(1.2e-15)}, {"s1"}), "s1 (Y) node merged into Miller, Miller 1.2 fF (start 1.15 fF)");
  EXPECT_THROW(theta_text(inv, inv.arcs[0], {std::log(1.2e-15)}), std::runtime_error);  // one value, two parameters
  EXPECT_THROW(theta_text(inv, inv.arcs[0], {0.0}), std::runtime_error);  // fewer values than the form
  PlanRequest r = inverter(d);
  r.cells = {"sky130_fd_sc_hd__lpflow_inputisolatch_1"};
  Plan latch = make_plan(r);
  // A graph arc fits one factor of its devices' capacitance tables.
  const std::string graph = theta_text(latch, latch.arcs[1], {-50});  // far past its bound
  EXPECT_EQ(graph, "device capacitances x 0.25 (at its bound)");
  EXPECT_EQ(theta_text(latch, latch.arcs[1], {0.0}), "device capacitances x 1");
  EXPECT_THROW(theta_text(latch, latch.arcs[1], {0.0, 0.0}), std::runtime_error);  // more values than the form
}

TEST(FitTable, MergedStagesReadBackAndAGarbledListFails) {
  fs::path d = obra::test::scratch("steps_fit_test", "fit_table");
  std::vector<ArcFit> fits = {{"cell:A->Y", {-34.4}, "", {"s1"}}, {"cell:A->X", {-33.0, -34.0, -33.5, -34.5}, "", {}},
                              {"cell:B->X", {}, "the DC sweep failed", {}}};
  write_fits((d / "fit.tsv").string(), fits);
  const std::vector<ArcFit> back = read_fits((d / "fit.tsv").string());
  ASSERT_EQ(back.size(), 3u);
  EXPECT_EQ(back[0].merged, std::vector<std::string>{"s1"});
  EXPECT_EQ(back[0].theta, fits[0].theta);
  EXPECT_TRUE(back[1].merged.empty());
  EXPECT_EQ(back[2].failure, "the DC sweep failed");
  std::string text = obra::test::slurp(d / "fit.tsv");
  text.replace(text.find("\ts1\t"), 4, "\ts1,,s2\t");
  std::ofstream(d / "fit.tsv") << text;
  EXPECT_THROW(read_fits((d / "fit.tsv").string()), std::runtime_error);
}

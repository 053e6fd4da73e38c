// fit: each fitted parameter printed by name, with its bound where it sits on it.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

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
  // Each chain capacitance beside its size-based start (0.768 fF, 1.15 fF),
  // and at its bound a factor of 10 below it however far theta runs.
  const std::string chain = theta_text(inv, inv.arcs[0], {std::log(0.768e-15), -50});
  EXPECT_EQ(chain, "s1 (Y) node 0.768 fF (start 0.768 fF), Miller 0.115 fF (start 1.15 fF) (at its bound)");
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

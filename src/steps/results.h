// obra run: every point of the plan simulated (or taken from the cache), as
// a table of Liberty quantities in library units: results/<view>/<corner>.tsv
// for the arcs and <corner>.pincap.tsv for the input pins. A failed point has
// no value, only its reason.
#pragma once
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "jobs/point_runner.h"
#include "plan/plan.h"
#include "units/units.h"

namespace obra::steps {

struct PointValues {
  std::string arc, point;
  double index_1 = 0, index_2 = 0;
  std::map<std::string, double> values;  // cell_rise, cell_fall, rise_transition, fall_transition (ns)
  std::string key;                       // cache key
  std::string failure;                   // "" when good
};
struct PinCapValues {
  std::string cell, pin;
  double rise_capacitance = 0, fall_capacitance = 0;  // pF
  std::string key, failure;
};
struct IvValues {
  std::string arc, stage;
  double vlow = 0, vstep = 0;
  int count = 0;
  std::vector<double> current;   // amperes into the stage's output, [input step * count + output step]
  std::string key, failure;
};
// One DC table of a node graph (BranchTable): dims axes of count points
// from vlow in steps of vstep; current[(i1 * count + i2) * count + j] at
// first gate i1, second gate i2, node j ([i1 * count + j] for two axes).
struct BranchValues {
  std::string arc, branch;
  int dims = 2;
  double vlow = 0, vstep = 0;
  int count = 0;
  std::vector<double> current;   // amperes into the node
  std::string key, failure;
};
// One capacitance sweep of a graph's device group (Plan::capacitances):
// dims nets (its gates, then its node), count points per axis from vlow in
// steps of vstep, row-major as BranchValues;
// capacitance[point * dims^2 + i * dims + j] = dQ(net i) / dV(net j), farads.
struct CapValues {
  std::string arc, group;
  int dims = 2;
  double vlow = 0, vstep = 0;
  int count = 0;
  std::vector<double> capacitance;
  std::string key, failure;
};
// One bisection run of a constraint (plan/latch_decks.h, ConstraintRun).
struct ConstraintValues {
  std::string constraint;    // Constraint::id()
  bool data_rises = true;
  std::vector<std::vector<double>> values;         // [i][j] on kit_index_1 x kit_index_2 (one column for min_pulse_width), ns
  std::vector<std::vector<double>> unconstrained;  // the delay each grid point was judged against, ns
  std::string key, failure;
};
struct Results {
  std::vector<PointValues> points;
  std::vector<PinCapValues> pincaps;
  std::vector<IvValues> ivs;
  std::vector<BranchValues> branches;
  std::vector<CapValues> capacitances;
  std::vector<ConstraintValues> constraints;
  const IvValues& iv(const std::string& arc, const std::string& stage) const;
  const BranchValues& branch(const std::string& arc, const std::string& id) const;
  const CapValues& capacitance(const std::string& arc, const std::string& id) const;
  const ConstraintValues& constraint(const std::string& id, bool data_rises) const;
  size_t failed() const;
  void write(const std::string& results_dir, const std::string& corner) const;
  static Results read(const std::string& results_dir, const std::string& corner);
};

struct RunSettings {
  int workers = 2;
  std::string work = "build/obra";
  std::string templates_dir = "templates";
  std::ostream* progress = nullptr;
};
Results run_plan(const plan::Plan& plan, const RunSettings& settings);
// One DC table's currents from its point's rows, or the point's failure.
BranchValues branch_values(const plan::BranchTable& b, const jobs::PointResult& r);
// One capacitance sweep's grid from its point's runs, or the point's
// failure; a self capacitance C(i, i) that is not positive fails it.
CapValues capacitance_values(const plan::BranchTable& c, const jobs::PointResult& r);
// One bisection run's grid, in library time units, or its failure.
ConstraintValues constraint_values(const plan::Constraint& c, bool data_rises, const jobs::PointResult& r, const units::LibraryUnits& u);

extern const std::vector<std::string> kTables;  // cell_rise, cell_fall, rise_transition, fall_transition

}  // namespace obra::steps

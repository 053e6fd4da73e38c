#pragma once
#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include "liberty/writer.h"
#include "plan/plan.h"
#include "steps/fit_step.h"
#include "steps/results.h"

namespace obra::steps {

struct LeftOut {
  std::string cell, reason;
};
struct WriteSummary {
  std::string dir;                  // lib/<view>/<corner>
  std::vector<std::string> written; // cells in cells.list
  std::vector<LeftOut> left_out;
  std::vector<std::string> files;   // every file written but cells.list, which verify narrows
};

// The first line of every file OBRA writes into lib/: what made it, and for a
// cell with constraints, that those tables are bisection results.
std::string generator_line(const plan::Plan& plan, bool constraints = false);

// A constraint's timing group from its two bisection runs: setup and hold by
// the data edge (rise_constraint from the rising run, fall_constraint from
// the falling one); a pulse width the larger of the two runs' widths at each
// index_1, as one 1-D table on the enable's open edge. A failed or missing run
// adds to `missing` and gives nothing.
std::optional<liberty::TimingOut> constraint_timing(const plan::Constraint& c, const Results& results, std::vector<std::string>& missing);

// The cell as plan states it: name, area, power intent, latch, pg_pins and
// each pin's own attributes, without capacitances or timing groups.
liberty::CellOut cell_attributes(const plan::CellInfo& cell);
// One file per cell under lib/<view>/<corner>/cells/ (emptied first, so a
// stale cell never reaches the merge), header.lib, grid.tsv (the written
// index values per table) and cells.list (the cells written whole; verify
// then keeps those whose every arc passed). A cell with a failed fit, point
// or capacitance is left out and named with what it lacks.
// Tables from each arc's fitted surrogate on its refined grid (steps/refine.h),
// `workers` arcs at once; what is written does not depend on the count.
WriteSummary write_library(const plan::Plan& plan, const Results& results, const std::vector<ArcFit>& fits, const std::string& lib_root,
                           int workers = 1);

}  // namespace obra::steps

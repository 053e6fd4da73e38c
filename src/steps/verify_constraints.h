// verify's part for a latch's constraints. The written setup, hold and pulse
// width tables are bisection results and are not bisected again; every
// written value is checked by one fresh trial on each side of it (inside
// must pass, outside must fail), and each table is compared with the kit's
// of the same corner.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "jobs/point_runner.h"
#include "liberty/ast.h"
#include "liberty/table.h"
#include "plan/plan.h"

namespace obra::steps {

// The trials' margin: max(5% of the written value, 2 ps), as the arcs' bound.
double constraint_margin_s(double written_s);

struct ConstraintCheck {
  std::string cell, constraint, table;   // table: rise_constraint or fall_constraint
  bool data_rises = true;                // the run it checks
  int i = 0, j = 0;                      // the grid point
  double index_1 = 0, index_2 = 0;       // ns; index_2 0 for min_pulse_width
  double written = 0, margin = 0;        // ns
  std::string inside, outside;           // "pass", "fail", or why the trial gave no answer
  bool held() const;                     // inside passed and outside failed
  // For a pulse width, written as the larger of its two data levels'
  // widths, the level that did not set it may pass outside: set where the
  // other level fails outside at the same grid point.
  bool other_level_binds = false;
  bool counts() const { return held() || (inside == "pass" && other_level_binds); }
};
struct ConstraintKit {
  std::string cell, constraint, table;
  size_t entries = 0;
  double median_abs = 0, worst_abs = 0;  // |ours - kit|, ns
};
struct ConstraintVerify {
  std::vector<ConstraintCheck> checks;
  std::vector<ConstraintKit> kit;
  std::map<std::string, std::string> failed;  // cell -> why its constraints did not hold
  std::string report;                          // the report's section, markdown
};

// Why a constraint's trials do not hold, or "". Setup and hold: every run
// inside passes and outside fails. A pulse width, written as the larger of
// its two data levels' widths: inside passes for both and outside fails for
// at least one. A trial that gave no answer never holds.
std::string constraint_verdict(const plan::Constraint& c, const std::vector<ConstraintCheck>& checks);

// Our written table against the kit's at the kit's grid points (a 1-D
// table's values are its one row). A kit point outside our grid is not
// compared, since reading it would extrapolate; our constraint tables lie on
// the kit's grid, so on this kit every point is. No comparable point throws.
ConstraintKit compare_with_kit(const std::string& cell, const std::string& constraint, const std::string& table,
                               const liberty::Table& ours, const liberty::Table& kit);

// For every constraint of a written cell. A written table that is missing or
// of the wrong shape, or a trial that cannot run, fails its cell.
ConstraintVerify verify_constraints(const plan::Plan& plan, const std::vector<std::string>& written_cells, const std::string& lib_dir,
                                    const liberty::Group& kit_lib, const jobs::RunOptions& options, const std::string& templates_dir);

}  // namespace obra::steps

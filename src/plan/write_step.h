// obra write: Liberty from the run's results. One file per cell under
// lib/<view>/<corner>/cells/ (emptied first, so a stale cell never reaches
// the merge), header.lib, grid.tsv (the written index values per table) and
// cells.list (the cells written whole). A cell with any failed point is left
// out and named with the points it lacks.
#pragma once
#include <ostream>
#include <string>
#include <vector>

#include "plan/plan.h"
#include "plan/results.h"

namespace obra::plan {

struct LeftOut {
  std::string cell, reason;
};
struct WriteSummary {
  std::string dir;                  // lib/<view>/<corner>
  std::vector<std::string> written; // cells in cells.list
  std::vector<LeftOut> left_out;
};

// The first line of every file OBRA writes into lib/: what made it.
std::string generator_line(const Plan& plan);

WriteSummary write_library(const Plan& plan, const Results& results, const std::string& lib_root);

}  // namespace obra::plan

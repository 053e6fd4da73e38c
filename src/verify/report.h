// reports/verify_<view>_<corner>.md: short, committed, markdown text tables.
// It names the run that made it (date UTC, commit, command).
#pragma once

#include <cstddef>
#include <ctime>
#include <string>
#include <vector>

#include "verify/checks.h"
#include "verify/kit_compare.h"
#include "verify/pending.h"

namespace obra::verify {

// Per arc. The method's cost: fit points and DC sweeps against the kit-grid
// brute force (49 transients); saved counts only that, so inserted points
// never look like savings (design review B4). The check's cost is apart:
// verify's own direct runs are not the method's.
struct SimCount {
  std::string arc;
  size_t fit_points = 0, dc_sweeps = 0, kit_grid = 49;
  long saved() const;  // kit_grid - fit_points; negative when the fit used more
  size_t written_points = 0, centres = 0, verify_runs = 0;
  double verify_seconds = 0;  // wall time of verify's direct runs: the whole run's, as all arcs share one pool
};

struct RunInfo {
  std::string date, commit, command, view, corner;  // date in UTC, e.g. utc_date(std::time(nullptr))
};

std::string utc_date(std::time_t t);                                   // "2025-01-31 14:05 UTC"
std::string report_path(const std::string& view, const std::string& corner);  // reports/verify_<view>_<corner>.md

// The report's text. A run without date, commit, command, view or corner
// throws: a report that can't name its run is not written.
std::string report(const RunInfo& run, const std::vector<TableSummary>& tables, const KitMedians& kit,
                   const std::vector<SimCount>& counts, const Decision& decision, const std::vector<CellVerdict>& cells,
                   const Bound& bound = Bound());

}  // namespace obra::verify

// verify's accuracy gate on numbers handed in: each written point and each
// written cell's centre against its direct ngspice run, the worst and median
// per table, and whether a cell passes. No simulation here (architecture 7).
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "liberty/table.h"

namespace obra::verify {

// Library units (ns): an unseen point passes within max(5% of |sim|, 2 ps).
// The 2 ps floor keeps the gate meaningful where a delay is a few ps and 5%
// of it is below what a transient resolves.
struct Bound {
  double pct = 5.0;
  double abs = 0.002;
};
double allowed(double sim, const Bound& b);  // max(pct/100 * |sim|, abs)

struct Check {
  std::string cell, arc, table;  // table: cell_rise, cell_fall, rise_transition, fall_transition
  std::string kind;              // "point" (a written point) or "centre" (the middle of a written cell)
  double index_1 = 0, index_2 = 0;  // ns, pF
  double model = 0;  // what STA reads: the written value at a point, the bilinear value of the written table at a centre
  double sim = 0;    // the direct ngspice run
  bool seen = false;  // one of the fit's own points (a written point only)

  double error() const;              // model - sim
  double relative() const;           // |error| / |sim|; infinite when sim is 0 and error is not
  double ratio(const Bound&) const;  // |error| / allowed(sim): > 1 is a miss
  // True past the bound, and for a non-finite model or sim: a number that
  // can't be compared never passes.
  bool miss(const Bound&) const;
  std::string where() const;  // "cell_fall 1.5 ns, 0.3955 pF (centre)"
};

// One (cell, arc, table) over its unseen checks. The worst is the check with
// the largest ratio() (ties keep the first in input order); worst_rel and
// worst_abs (ns) are that check's figures, so they describe the point that
// comes closest to failing, not two different points.
struct TableSummary {
  std::string cell, arc, table;
  size_t unseen = 0, misses = 0;
  double worst_ratio = 0, worst_rel = 0, worst_abs = 0, median_rel = 0;
  Check worst;
};

// One summary per (cell, arc, table), in first-appearance order; a table
// whose checks are all seen has unseen = 0 and no worst. A non-finite model
// or sim throws naming the check: pass such a run to missing_runs instead.
std::vector<TableSummary> summarise(const std::vector<Check>& checks, const Bound& b);

// Even count: the mean of the two middle values. Empty or NaN throws.
double median(std::vector<double> v);

// The middle of every written cell of t (the arithmetic middle of
// neighbouring index_1 and of neighbouring index_2 values) and the bilinear
// value STA reads there from the written table, row by row.
struct Centre {
  double index_1 = 0, index_2 = 0, model = 0;
};
std::vector<Centre> centres(const liberty::Table& t);

// A planned check whose direct run the caller could not produce (ngspice
// failed, a measure did not trigger). It is never a pass: any one fails its
// cell.
struct Missing {
  std::string cell, arc, table, kind;
  double index_1 = 0, index_2 = 0;
  std::string why;
  std::string text() const;  // "A->Y cell_fall 1.5 ns, 0.3955 pF (point): <why>"
};

// A written cell and its arcs, as verify planned them.
struct WrittenCell {
  std::string cell;
  std::vector<std::string> arcs;
};

// worst: e.g. "worst unseen error 7.10% (7.30 ps) at A->Y cell_fall 1.5 ns, 0.3955 pF (centre)".
struct CellVerdict {
  std::string cell;
  bool passed = false;
  std::string worst;
};

// A cell passes when every arc has at least one unseen check, no unseen
// check misses and no run is missing. An arc with nothing checked fails: a
// check that could not run is not a pass. One verdict per written cell, in
// their order; a check or missing run of a cell or arc not written throws,
// and so does a non-finite model or sim, as in summarise.
std::vector<CellVerdict> cell_verdicts(const std::vector<WrittenCell>& cells, const std::vector<Check>& checks,
                                       const std::vector<Missing>& missing, const Bound& b);

// The arc as printed next to its cell: Arc::id() carries "cell:" in front,
// which the cell column already says.
std::string short_arc(const std::string& cell, const std::string& arc);

// A number as verify's messages and report print it (printf format).
std::string format_figure(const char* format, double x);

}  // namespace obra::verify

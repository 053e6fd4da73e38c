// The fit study (architecture section 7): a model of an arc's four tables
// judged on a committed fixture exactly as verify judges the written library.
//
// A fixture is verify --dense's direct runs of one cell (make fixtures):
// <cell>.<corner>.<view>.tsv, one row per written point or written cell's
// centre with its ngspice values (ns), and <cell>.<corner>.<view>.meta beside
// it, whose "dc sweep: <arc> <stage> key <sha256>" lines hold the cache keys
// of the stage sweeps the surrogate was fitted on, and whose
// "dc table: <arc> <table> key <sha256>" lines hold those of an
// edge-triggered arc's branch tables. The fixtures are the arcs whose unseen
// points verify reports: nothing in them is held out.
//
// The evaluation writes the model's tables as Liberty would (each value
// rounded by liberty_number and read back) on the fixture's written grid,
// and compares with each row as verify does: at a point the written value,
// at a centre the bilinear value STA reads (liberty::Table::lookup); the
// fit's own points are seen; verify::summarise judges.
#pragma once

#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "fit/surrogate.h"
#include "verify/checks.h"

namespace obra::fit {

struct FixtureRow {
  int line = 0;                     // in the fixture file, 1 for the header
  std::string cell, arc, kind;      // kind: "point" (a written point) or "centre" (a written cell's middle)
  double index_1 = 0, index_2 = 0;  // ns, pF, as verify read them from the written Liberty
  bool seen = false;                // a fit point of the run that made the fixture
  Quantities sim;                   // ngspice, ns
  std::string key;                  // the direct run's cache key
};

// The key of one DC run in the .meta: a stage's sweep (stage s1, s2, ...) or
// a branch table of a node graph (b1, b2, ...).
struct SweepKey {
  int line = 0;  // in the .meta
  std::string arc, stage, key;
};

struct Fixture {
  std::string path, meta_path;
  std::string cell;          // full name, from the rows (the file name holds the short one)
  std::string corner, view;  // from the file name
  std::vector<FixtureRow> rows;
  std::vector<SweepKey> sweeps;  // "dc sweep:" lines
  std::vector<SweepKey> tables;  // "dc table:" lines
  std::vector<SweepKey> capacitances;  // "cap table:" lines: a node graph's capacitance sweeps

  std::vector<std::string> arcs() const;  // in order of first appearance
};

// The columns of a fixture, in order.
extern const std::vector<std::string> kFixtureColumns;

// Reads <path> and the .meta beside it. A missing file or .meta, a name not
// <cell>.<corner>.<view>.tsv, a wrong header, a row with the wrong field
// count, a field that is not a finite number, a seen flag other than 0 or 1,
// an unknown kind, another cell's row, or a garbled or repeated "dc sweep:"
// "dc table:" or "cap table:" line throws naming the file and line.
Fixture read_fixture(const std::string& path);

// Throws unless the .meta records `key` for the DC sweep `stage` of `arc`, or
// for its branch table `table`: another key means the fixture was made with
// other decks, models or ngspice, and the surrogate refitted here would not
// be verify's.
void check_sweep_key(const Fixture& f, const std::string& arc, const std::string& stage, const std::string& key);
void check_capacitance_key(const Fixture& f, const std::string& arc, const std::string& group, const std::string& key);
void check_table_key(const Fixture& f, const std::string& arc, const std::string& table, const std::string& key);

// (index_1, index_2) of a budget point, ns and pF, as the plan holds it.
using FitPoint = std::pair<double, double>;

// The training data of `arc`: each fit point's row (kind point, at the
// point's written index values) with its ngspice values; the slew and load
// stay the plan's. A fit point without its row throws naming the fixture.
std::vector<TrainingPoint> fixture_training_points(const Fixture& f, const std::string& arc,
                                                   const std::vector<FitPoint>& fit_points);

// A number as the written Liberty holds it: liberty_number, read back.
double as_written(double v);

// The unrounded value of each written index: the candidate (the kit's
// values and their geometric midpoints, which write predicts at) whose
// written form is that index. An index that no candidate writes throws.
std::vector<double> unrounded_axis(const std::vector<double>& written, const std::vector<double>& candidates,
                                   const std::string& what);

// The written grid of `arc` in the fixture: the sorted index values of its
// point rows, one row per (index_1, index_2) pair, else a throw naming the fixture.
struct WrittenGrid {
  std::vector<double> index_1, index_2;
};
WrittenGrid written_grid(const Fixture& f, const std::string& arc);

using Model = std::function<Quantities(double slew_ns, double load_pf)>;

struct ArcEvaluation {
  std::vector<verify::Check> checks;          // four per row, in the fixture's order
  std::vector<verify::TableSummary> tables;   // verify::summarise of them
};

// Evaluates `model` on `arc`'s rows. at_1 and at_2 are where the model is
// asked for each written index (unrounded_axis of the written grid, so the
// values are the ones write would have printed); fit_points mark the seen
// rows, and each must be a point row. A prediction that throws or is not
// finite throws naming the point; so does a centre outside the written grid.
ArcEvaluation evaluate_arc(const Fixture& f, const std::string& arc, const Model& model, const std::vector<double>& at_1,
                           const std::vector<double>& at_2, const std::vector<FitPoint>& fit_points,
                           const verify::Bound& bound);

// One model on one arc over its four tables' unseen checks: the worst is
// the table worst with the largest ratio (a tie keeps the first table), the
// median over every unseen check of the arc.
struct ArcFigures {
  size_t unseen = 0, misses = 0;
  double worst_ratio = 0, worst_rel = 0, worst_abs = 0, median_rel = 0;
  verify::Check worst;
};
ArcFigures arc_figures(const ArcEvaluation& e);

// The study's report: the run, then per fixture, arc and model the arc's
// figures and each table's, as short text tables.
struct StudyResult {
  std::string fixture;  // the fixture's file name
  std::string arc, model;
  size_t fit_points = 0;
  ArcEvaluation evaluation;
};
struct StudyRun {
  std::string date, commit, command;
  int budget = 0;
  std::string design = "first";       // the plan's point design
  double length_scale = 0.3;          // the surrogate's residual
  std::string residual = "relative";  // relative or absolute
};
std::string study_report(const StudyRun& run, const std::vector<StudyResult>& results, const verify::Bound& bound);

}  // namespace obra::fit

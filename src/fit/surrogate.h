// The surrogate of one timing arc: its four NLDM tables (cell_rise, cell_fall,
// rise_transition, fall_transition) as functions of the input transition s and
// the output load C, from a handful of ngspice points.
//
//   y(s, C) = y0(s, C) + r(s, C)
//
// y0 is the physical form (the stage chain, ChainForm) with its capacitances
// fitted by Levenberg-Marquardt to all four quantities of all points at once;
// r is the Gaussian-process residual of each quantity at the points. form() is
// the one place where y0 comes from: LM's residuals, the residual's targets
// and predict() all call it.
//
// The fit judges no accuracy (verify does). It fails, with a FitError naming
// the point, only on non-physical output: a non-finite value, a transition
// <= 0, or no crossing within the step count; or on an input it cannot use.
#pragma once

#include <array>
#include <memory>
#include <utility>
#include <vector>

#include "fit/node_graph.h"
#include "fit/residual.h"
#include "fit/stage_chain.h"

namespace obra::fit {

enum Quantity { kCellRise, kCellFall, kRiseTransition, kFallTransition };
constexpr int kQuantities = 4;
const char* quantity_name(Quantity q);  // the Liberty group: "cell_rise", ...

struct Quantities {
  double q[kQuantities];  // library time units (ns), indexed by Quantity
};

struct TrainingPoint {
  double slew_ns, load_pf;  // index_1, index_2 in library units
  Quantities sim;           // what ngspice measured there
};

struct ArcSetup {
  ChainForm form;
  // A node graph in place of the chain, where the path has feedback or a
  // switching load (a latch's arcs); form is then unused.
  std::shared_ptr<const GraphForm> graph;
  bool positive_unate = false;           // output follows the input (else it inverts)
  // An edge-triggered arc (rising_edge, falling_edge): both output edges
  // follow one input edge, rising when trigger_rises.
  bool edge_triggered = false, trigger_rises = true;
  double slew_to_tramp = 0;              // tramp_s = slew_ns * slew_to_tramp (e.g. 1e-9 * derate / 0.6); unset fails
  double time_s = 1e-9, cap_f = 1e-12;   // one library unit of time / capacitance
  std::pair<double, double> s_range, c_range;  // the written grid's index_1 and index_2 extremes
  double floor_ns = 0.002;               // the 2 ps floor of the fit's relative error
  int lm_iterations = 40;
  // LM's start, two per stage (log Cn_k, log Cm_k in F); empty: log(1 fF) each.
  std::vector<double> theta0;
  // The Gaussian-process residual's length scale in the scaled (log s, log C)
  // plane. The fit study chose 0.4 with the "spread" design (0.3 in the first
  // plan): every unseen check of the seven arcs that pass holds at budgets 10
  // and 8 (reports/fit_study_designs.md, fit_study_length_*.md).
  double length_scale = 0.4;
  // The residual interpolates (y - y0) / max(|y0|, floor) (relative, on the
  // fit's own measure: prediction y0 + r max(|y0|, floor)) or y - y0
  // (absolute). The fit study chose relative: on clkbufkapwr_8 the absolute
  // residual left fall_transition misses where the form's error grows with
  // the value; the floor keeps it sound where a delay crosses zero
  // (isobufsrc_4's SLEEP->X cell_fall at slow inputs). reports/fit_study.md.
  bool relative_residual = true;
  size_t parameter_count() const { return graph ? graph->parameter_count() : form.parameter_count(); }
  EdgeResult simulate(const std::vector<double>& theta, const Edge& e, double tramp_s, double load_f) const {
    return graph ? graph->simulate(theta, e, tramp_s, load_f) : form.simulate(theta, e, tramp_s, load_f);
  }
};

// A chain capacitance below this fraction of its start (form.start_f, else
// exp(theta0)) is one the points cannot set: the fit fails naming it.
constexpr double kVanishedFraction = 1e-3;
// A node capacitance within 1% of its lower bound (start / kStartFactor) is
// at it: fit merges it into its stage's Miller capacitance and fits again.
constexpr double kAtBound = 1.01;
void check_capacitance_starts(const ArcSetup& setup, const std::vector<double>& theta);

class Surrogate {
 public:
  // Fits theta by LM over all four quantities of all points at once, on
  // relative error with the floor, r = (y0 - y_sim) / max(|y_sim|, floor),
  // from theta0 (the starts, else log(1 fF) for every capacitance where
  // empty), inside the chain's bounds; a chain node that ends at its lower
  // bound is merged into its Miller capacitance and the rest fitted again,
  // and the merge is kept where it fits the points no worse
  // (setup().form.merged says which); then the residual per quantity.
  static Surrogate fit(const ArcSetup& setup, const std::vector<TrainingPoint>& points);
  // A fitted surrogate from its theta and training points: the same
  // predictions as fit() gave, bit for bit.
  static Surrogate rebuild(const ArcSetup& setup, const std::vector<double>& theta,
                           const std::vector<TrainingPoint>& points);

  Quantities form(double slew_ns, double load_pf) const;     // the physical form alone, y0
  Quantities predict(double slew_ns, double load_pf) const;  // y0 + residual

  const std::vector<double>& theta() const { return theta_; }
  const std::vector<TrainingPoint>& points() const { return points_; }
  const ArcSetup& setup() const { return *setup_; }

 private:
  Surrogate(std::shared_ptr<const ArcSetup> setup, std::vector<double> theta);
  // Checks the points, sets them and the residuals of form() at them.
  void attach(const std::vector<TrainingPoint>& points);

  std::shared_ptr<const ArcSetup> setup_;
  std::vector<double> theta_;
  std::vector<TrainingPoint> points_;
  std::array<Residual, kQuantities> residual_;
};

}  // namespace obra::fit

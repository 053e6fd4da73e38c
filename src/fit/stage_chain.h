// The physical form of a timing arc: a chain of current-source stages.
//
// Stage k is a channel-connected component driven by node V_(k-1) (V_0 is the
// input ramp) and driving node V_k; I_k(V_(k-1), V_k) is its DC output current
// into V_k (IvTable). Node k carries a node capacitance Cn_k and a Miller
// capacitance Cm_k to its driving node; the last node also carries the table's
// load C. Charge balance at node k:
//
//   (Cn_k + Cm_k + Cm_(k+1)) dV_k/dt - Cm_k dV_(k-1)/dt - Cm_(k+1) dV_(k+1)/dt = I_k(V_(k-1), V_k)
//
// (Cm_(N+1) = 0), i.e. M dV/dt = I(V) + b dVin/dt with M constant, symmetric,
// tridiagonal and positive definite because every capacitance is exp(theta).
// M is factorised once per edge (LDLT) and solved at every RK4 stage.
//
// The edge is measured as the ngspice deck measures it: first crossings in the
// edge's direction, linear interpolation between steps; delay from the input's
// threshold to the output's, transition between the slew thresholds divided by
// slew_derate.
#pragma once

#include "spice/edge_window.h"

#include <utility>
#include <vector>

#include "fit/fit_error.h"
#include "fit/iv_table.h"

namespace obra::fit {

// Fractions of vdd (0.5, 0.2, 0.8): the library's percentages / 100.
struct Thresholds {
  double vdd = 1.8;
  double in_rise = 0.5, in_fall = 0.5, out_rise = 0.5, out_fall = 0.5;
  double slew_lower_rise = 0.2, slew_upper_rise = 0.8, slew_lower_fall = 0.2, slew_upper_fall = 0.8;
  double slew_derate = 1.0;
};

// From the arc's timing_sense of its side state.
struct Edge {
  bool input_rises;
  bool output_rises;
};

struct EdgeResult {
  double delay_s = 0, transition_s = 0;
};

struct ChainForm {
  std::vector<IvTable> stages;  // stage 1 is driven by the input
  Thresholds th;
  // The deck's edge start (spice::kEdgeStartSeconds): only the window's length
  // depends on it, since every node starts at its steady value.
  double t_edge_s = spice::kEdgeStartSeconds;

  // At least this many steps over the window, however slow the nodes.
  static constexpr int kMinSteps = 2000;
  // Step-count limit. The fastest real node (tau about 1 ps: clkbufkapwr_8's
  // output at its lightest load) takes a 0.5 ps step; the longest window is
  // ss at the largest slew and load (16.7 ns ramp, 2 ns, 40 ns/pF x 5.6 pF:
  // 243 ns), about 490,000 steps. 4,000,000 leaves a factor of 8 for the stiffer
  // nodes LM may try; past it the table or theta is not physical, and one edge
  // would cost seconds inside LM's loop (0.3 to 0.5 us per step and stage).
  static constexpr long kMaxSteps = 4000000;
  long max_steps = kMaxSteps;  // tests lower it

  // The starts of Cn_1, Cm_1, Cn_2, ... (farads), from the device sizes. Where
  // given, each capacitance is held within kStartFactor of its start
  // (C = exp(theta) clamped to [C0 / kStartFactor, C0 * kStartFactor]), so a
  // parameter the points cannot tell from another stops at the bound instead
  // of vanishing. Inside the bounds the fit is the unbounded one. Without
  // starts, C = exp(theta).
  std::vector<double> start_f;
  static constexpr double kStartFactor = 10;
  // Stages whose node capacitance is merged into their Miller capacitance
  // (empty: none). Such a node has no capacitance of its own, its Miller
  // capacitance carries the node's charge, and the stage takes one parameter.
  std::vector<bool> merged;

  bool is_merged(size_t stage) const { return stage < merged.size() && merged[stage]; }
  size_t parameter_count() const;
  // Cn_1, Cm_1, Cn_2, ... in farads (Cn_k = 0 for a merged stage) from theta,
  // which holds the parameters in that order without the merged nodes. A
  // wrong theta size or a capacitance that is not positive and finite throws
  // FitError naming the stage.
  std::vector<double> capacitances(const std::vector<double>& theta) const;
  // One capacitance from its theta and start, as above (start 0: exp(theta)).
  static double capacitance(double theta, double start_f);
  // The box of theta that the clamp leaves free, one pair per parameter;
  // empty without starts.
  std::vector<std::pair<double, double>> theta_bounds() const;
  // Of one value per capacitance (Cn_1, Cm_1, ...), those that are parameters.
  std::vector<double> parameters_of(const std::vector<double>& per_capacitance) const;

  // One edge of the input ramp (full 0-100% ramp tramp_s, seconds) into
  // load_f (farads). theta: (log Cn_k, log Cm_k) per stage, farads, as
  // capacitances() reads it.
  // Throws FitError naming the point on: no crossing of an output threshold
  // within the window, a step count past max_steps, a lookup outside a sweep,
  // a stage with no steady start, a bad argument.
  EdgeResult simulate(const std::vector<double>& theta, const Edge& e, double tramp_s, double load_f) const;

  // The window's end: the deck's tstop rule (spice/edge_window.h), from t_edge.
  double window_s(double tramp_s, double load_f) const;
  // The fixed RK4 step: min(window / kMinSteps, 0.5 / rate), rate the largest
  // row sum of G^1/2 M^-1 G^1/2 with G = diag(max|dI_k/dV_k|); without Miller
  // coupling, 0.5 * min_k(M_kk / max|dI_k/dV_k|): half the fastest node's time constant.
  double step_s(const std::vector<double>& theta, double tramp_s, double load_f) const;
};

}  // namespace obra::fit

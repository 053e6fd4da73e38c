// One integrated edge of a form, measured as the deck's `.measure` lines
// measure it: the output's threshold crossings, and the RK4 integration of
// the input's ramp and flat tail that both forms share.
#pragma once

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <string>

#include "fit/fit_error.h"
#include "fit/stage_chain.h"

namespace obra::fit {

// First crossings of the output's three thresholds in the edge's direction,
// linearly interpolated between steps, as `.measure ... RISE=1` / `FALL=1`.
struct OutputCrossings {
  bool rises;
  double level[3];  // delay threshold, first slew threshold, second slew threshold (volts)
  double at[3] = {NAN, NAN, NAN};
  double stop_beyond;  // the last threshold plus 5% of vdd in the edge's direction

  OutputCrossings(const Thresholds& th, bool output_rises) : rises(output_rises) {
    if (rises) {
      level[0] = th.vdd * th.out_rise, level[1] = th.vdd * th.slew_lower_rise, level[2] = th.vdd * th.slew_upper_rise;
      stop_beyond = std::max({level[0], level[1], level[2]}) + 0.05 * th.vdd;
    } else {
      level[0] = th.vdd * th.out_fall, level[1] = th.vdd * th.slew_upper_fall, level[2] = th.vdd * th.slew_lower_fall;
      stop_beyond = std::min({level[0], level[1], level[2]}) - 0.05 * th.vdd;
    }
  }
  void step(double t0, double v0, double t1, double v1) {
    for (int q = 0; q < 3; ++q) {
      if (!std::isnan(at[q])) continue;
      bool crossed = rises ? (v0 < level[q] && v1 >= level[q]) : (v0 > level[q] && v1 <= level[q]);
      if (crossed) at[q] = t0 + (level[q] - v0) / (v1 - v0) * (t1 - t0);
    }
  }
  bool all() const { return !std::isnan(at[0]) && !std::isnan(at[1]) && !std::isnan(at[2]); }
  bool done(double v) const { return all() && (rises ? v >= stop_beyond : v <= stop_beyond); }
};

// The edge from the steady state v (the nodes do not move before it): RK4
// with step h from t_edge_s to t_end in two pieces that meet at the ramp's
// end as ngspice's breakpoints do, so a step never straddles the input's
// corner; it stops once the output is past its last threshold. derivative
// (vin, dVin/dt, state, out) gives dV/dt. A non-finite voltage or an output
// that never crosses a threshold throws FitError.
template <class Derivative>
EdgeResult integrate_edge(const Thresholds& th, const Edge& e, double t_edge_s, double tramp_s, double t_end, double h, int output,
                          Eigen::VectorXd& v, const Derivative& derivative) {
  const Eigen::Index n = v.size();
  const double v_start = e.input_rises ? 0.0 : th.vdd, v_end = e.input_rises ? th.vdd : 0.0;
  Eigen::VectorXd k1(n), k2(n), k3(n), k4(n), tmp(n);
  OutputCrossings out(th, e.output_rises);
  struct Piece { double t0, t1, vin0, slope; };
  const Piece pieces[2] = {{t_edge_s, t_edge_s + tramp_s, v_start, (v_end - v_start) / tramp_s},
                           {t_edge_s + tramp_s, t_end, v_end, 0.0}};
  bool stopped = false;
  for (const Piece& p : pieces) {
    if (stopped) break;
    const long count = std::max(1L, static_cast<long>(std::ceil((p.t1 - p.t0) / h)));
    const double hp = (p.t1 - p.t0) / count;
    auto vin_at = [&](double t) {
      const double s = std::clamp((t - p.t0) / (p.t1 - p.t0), 0.0, 1.0);
      return p.vin0 + p.slope * (p.t1 - p.t0) * s;
    };
    for (long i = 0; i < count; ++i) {
      const double t = p.t0 + i * hp, t_next = p.t0 + (i + 1) * hp;
      derivative(vin_at(t), p.slope, v, k1);
      tmp = v + 0.5 * hp * k1;
      derivative(vin_at(t + 0.5 * hp), p.slope, tmp, k2);
      tmp = v + 0.5 * hp * k2;
      derivative(vin_at(t + 0.5 * hp), p.slope, tmp, k3);
      tmp = v + hp * k3;
      derivative(vin_at(t_next), p.slope, tmp, k4);
      const double v_out_before = v[output];
      v += (hp / 6.0) * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
      if (!v.allFinite()) throw FitError("a node voltage is not finite at t = " + num(t_next * 1e9) + " ns");
      out.step(t, v_out_before, t_next, v[output]);
      if (out.done(v[output])) {
        stopped = true;
        break;
      }
    }
  }
  for (int q = 0; q < 3; ++q)
    if (std::isnan(out.at[q]))
      throw FitError("the output never crossed " + num(out.level[q]) + " V " + (e.output_rises ? "rising" : "falling") + " by " +
                     num(t_end * 1e9) + " ns (it ended at " + num(v[output]) + " V)");

  const double in_fraction = e.input_rises ? th.in_rise : 1.0 - th.in_fall;
  // The input is a straight ramp with its corners on step boundaries, so its
  // interpolated crossing is exact.
  const double t_in = t_edge_s + tramp_s * in_fraction;
  EdgeResult r;
  r.delay_s = out.at[0] - t_in;
  r.transition_s = (out.at[2] - out.at[1]) / th.slew_derate;
  return r;
}

}  // namespace obra::fit

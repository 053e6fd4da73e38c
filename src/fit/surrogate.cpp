#include "fit/surrogate.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

#include "fit/levenberg_marquardt.h"

namespace obra::fit {

namespace {

void check_setup(const ArcSetup& s) {
  auto positive = [](double v) { return std::isfinite(v) && v > 0; };
  if (s.graph) s.graph->validate();
  else if (s.form.stages.empty()) throw FitError("arc setup: the form has no stage");
  if (!positive(s.slew_to_tramp)) throw FitError("arc setup: slew_to_tramp " + num(s.slew_to_tramp) + " is not positive");
  if (!positive(s.time_s) || !positive(s.cap_f)) throw FitError("arc setup: library units must be positive");
  if (!positive(s.floor_ns)) throw FitError("arc setup: the error floor " + num(s.floor_ns) + " ns is not positive");
  if (s.lm_iterations < 0) throw FitError("arc setup: negative LM iteration count");
}

void check_point(double slew_ns, double load_pf) {
  if (!(std::isfinite(slew_ns) && slew_ns > 0 && std::isfinite(load_pf) && load_pf > 0))
    throw FitError(point_name(slew_ns, load_pf) + ": slew and load must be positive and finite");
}

}  // namespace

const char* quantity_name(Quantity q) {
  switch (q) {
    case kCellRise: return "cell_rise";
    case kCellFall: return "cell_fall";
    case kRiseTransition: return "rise_transition";
    case kFallTransition: return "fall_transition";
  }
  return "?";
}

Surrogate::Surrogate(std::shared_ptr<const ArcSetup> setup, std::vector<double> theta)
    : setup_(std::move(setup)), theta_(std::move(theta)) {}

Quantities Surrogate::form(double slew_ns, double load_pf) const {
  check_point(slew_ns, load_pf);
  const ArcSetup& s = *setup_;
  const double tramp_s = slew_ns * s.slew_to_tramp, load_f = load_pf * s.cap_f;
  Quantities y;
  try {
    // The input's rising edge makes the output's rising edge on a positive-unate
    // arc and its falling edge on a negative-unate one; an edge-triggered arc
    // makes both output edges from its one trigger edge.
    for (bool output_rises : {true, false}) {
      const bool input_rises = s.edge_triggered ? s.trigger_rises : output_rises == s.positive_unate;
      const EdgeResult e = s.simulate(theta_, Edge{input_rises, output_rises}, tramp_s, load_f);
      y.q[output_rises ? kCellRise : kCellFall] = e.delay_s / s.time_s;
      y.q[output_rises ? kRiseTransition : kFallTransition] = e.transition_s / s.time_s;
    }
  } catch (const FitError& err) {
    throw FitError(point_name(slew_ns, load_pf) + ": " + err.what());
  }
  for (int q = 0; q < kQuantities; ++q) {
    const bool transition = q == kRiseTransition || q == kFallTransition;
    if (!std::isfinite(y.q[q]) || (transition && y.q[q] <= 0))
      throw FitError(point_name(slew_ns, load_pf) + ": the form's " + quantity_name(static_cast<Quantity>(q)) + " is " +
                     num(y.q[q]) + ", not physical");
  }
  return y;
}

Quantities Surrogate::predict(double slew_ns, double load_pf) const {
  Quantities y = form(slew_ns, load_pf);
  for (int q = 0; q < kQuantities; ++q) {
    const double r = residual_[q](slew_ns, load_pf);
    y.q[q] = setup_->relative_residual ? y.q[q] + r * std::max(std::fabs(y.q[q]), setup_->floor_ns) : y.q[q] + r;
  }
  return y;
}

void Surrogate::attach(const std::vector<TrainingPoint>& points) {
  if (points.empty()) throw FitError("surrogate: no training point");
  std::vector<std::pair<double, double>> at;
  std::array<std::vector<double>, kQuantities> r;
  for (const auto& p : points) {
    const Quantities y0 = form(p.slew_ns, p.load_pf);
    at.emplace_back(p.slew_ns, p.load_pf);
    for (int q = 0; q < kQuantities; ++q) {
      const double scale = setup_->relative_residual ? std::max(std::fabs(y0.q[q]), setup_->floor_ns) : 1.0;
      r[q].push_back((p.sim.q[q] - y0.q[q]) / scale);
    }
  }
  for (int q = 0; q < kQuantities; ++q) residual_[q] = Residual(at, r[q], setup_->s_range, setup_->c_range, setup_->length_scale);
  points_ = points;
}

namespace {

// Training data that ngspice could not have measured is a garbled input.
void check_training(const std::vector<TrainingPoint>& points) {
  if (points.empty()) throw FitError("surrogate: no training point");
  for (const auto& p : points) {
    check_point(p.slew_ns, p.load_pf);
    for (int q = 0; q < kQuantities; ++q) {
      const bool transition = q == kRiseTransition || q == kFallTransition;
      if (!std::isfinite(p.sim.q[q]) || (transition && p.sim.q[q] <= 0))
        throw FitError("training " + point_name(p.slew_ns, p.load_pf) + ": " + quantity_name(static_cast<Quantity>(q)) +
                       " " + num(p.sim.q[q]) + " is not a measured value");
    }
  }
}

}  // namespace

void check_capacitance_starts(const ArcSetup& setup, const std::vector<double>& theta) {
  if (setup.graph) return;
  const ChainForm& form = setup.form;
  if (theta.size() != form.parameter_count()) return;  // the form's own check names it
  // The starts: the form's own, else LM's.
  std::vector<double> start;
  if (!form.start_f.empty()) start = form.parameters_of(form.start_f);
  else if (setup.theta0.size() == form.parameter_count())
    for (double t : setup.theta0) start.push_back(std::exp(t));
  else
    return;
  // theta as given, before any clamp: one the fit ran down or a table garbled
  size_t t = 0;
  for (size_t i = 0; i < 2 * form.stages.size(); ++i) {
    if (i % 2 == 0 && form.is_merged(i / 2)) continue;
    const double c = std::exp(theta[t]);
    if (c < kVanishedFraction * start[t])
      throw FitError("stage " + std::to_string(i / 2 + 1) + " " + (i % 2 ? "Miller" : "node") + " capacitance " + num(c * 1e15) +
                     " fF is below " + num(kVanishedFraction) + " of its start " + num(start[t] * 1e15) +
                     " fF: the points cannot set it apart from the other capacitances");
    ++t;
  }
}

Surrogate Surrogate::fit(const ArcSetup& setup, const std::vector<TrainingPoint>& points) {
  check_setup(setup);
  check_training(points);
  std::shared_ptr<const ArcSetup> shared = std::make_shared<const ArcSetup>(setup);
  const double floor = setup.floor_ns;
  auto relative_errors = [&](const std::vector<double>& theta) {
    const Surrogate trial(shared, theta);
    std::vector<double> r;
    r.reserve(points.size() * kQuantities);
    for (const auto& p : points) {
      const Quantities y0 = trial.form(p.slew_ns, p.load_pf);
      for (int q = 0; q < kQuantities; ++q) r.push_back((y0.q[q] - p.sim.q[q]) / std::max(std::fabs(p.sim.q[q]), floor));
    }
    return r;
  };
  const std::vector<double> theta0 =
      setup.theta0.empty() ? std::vector<double>(setup.parameter_count(), std::log(1e-15)) : setup.theta0;
  if (setup.theta0.empty() && !setup.graph && !setup.form.start_f.empty()) {
    ArcSetup started = setup;
    for (double c : setup.form.parameters_of(setup.form.start_f)) started.theta0.push_back(std::log(c));
    return fit(started, points);
  }
  if (theta0.size() != setup.parameter_count())
    throw FitError("surrogate: theta0 has " + std::to_string(theta0.size()) + " values, the form needs " +
                   std::to_string(setup.parameter_count()));
  LmResult lm = levenberg_marquardt(relative_errors, theta0, setup.lm_iterations, setup.form.theta_bounds());

  // A node capacitance at its lower bound may be one the points cannot tell
  // from the stage's Miller capacitance: merge the two and fit again, and keep
  // the merge where it fits the points no worse.
  while (!setup.graph && !setup.form.start_f.empty()) {
    const ArcSetup& now = *shared;
    const std::vector<double> c = now.form.capacitances(lm.theta);
    ArcSetup merged = now;
    merged.form.merged.resize(now.form.stages.size(), false);
    bool any = false;
    for (size_t k = 0; k < now.form.stages.size(); ++k)
      if (!now.form.is_merged(k) && c[2 * k] < kAtBound * now.form.start_f[2 * k] / ChainForm::kStartFactor) {
        merged.form.merged[k] = true;
        any = true;
      }
    if (!any) break;
    std::vector<double> full_theta, full_theta0;
    size_t t = 0;
    for (size_t i = 0; i < 2 * now.form.stages.size(); ++i) {
      const bool parameter = !(i % 2 == 0 && now.form.is_merged(i / 2));
      full_theta.push_back(parameter ? lm.theta[t] : 0.0);
      full_theta0.push_back(parameter ? now.theta0[t] : 0.0);
      if (parameter) ++t;
    }
    merged.theta0 = merged.form.parameters_of(full_theta0);
    auto trial_setup = std::make_shared<const ArcSetup>(merged);
    std::swap(shared, trial_setup);
    const LmResult refit = levenberg_marquardt(relative_errors, merged.form.parameters_of(full_theta), setup.lm_iterations,
                                               merged.form.theta_bounds());
    if (refit.cost > lm.cost) {
      std::swap(shared, trial_setup);
      break;
    }
    lm = refit;
  }
  check_capacitance_starts(*shared, lm.theta);
  Surrogate s(shared, lm.theta);
  s.attach(points);
  return s;
}

Surrogate Surrogate::rebuild(const ArcSetup& setup, const std::vector<double>& theta,
                             const std::vector<TrainingPoint>& points) {
  check_setup(setup);
  check_training(points);
  if (theta.size() != setup.parameter_count())
    throw FitError("surrogate: theta has " + std::to_string(theta.size()) + " values, the form needs " +
                   std::to_string(setup.parameter_count()));
  for (double t : theta)
    if (!std::isfinite(t)) throw FitError("surrogate: theta is not finite");
  check_capacitance_starts(setup, theta);
  Surrogate s(std::make_shared<const ArcSetup>(setup), theta);
  s.attach(points);
  return s;
}

}  // namespace obra::fit

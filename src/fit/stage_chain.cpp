#include "fit/stage_chain.h"

#include "fit/output_crossings.h"

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace obra::fit {

namespace {

struct Capacitances {
  std::vector<double> node, miller;  // Cn_k, Cm_k, farads
};

Capacitances split_capacitances(const ChainForm& f, const std::vector<double>& theta) {
  const std::vector<double> all = f.capacitances(theta);
  Capacitances c;
  for (size_t k = 0; k < f.stages.size(); ++k) {
    c.node.push_back(all[2 * k]);
    c.miller.push_back(all[2 * k + 1]);
  }
  return c;
}

// M of M dV/dt = I(V) + b dVin/dt; node N carries the load.
Eigen::MatrixXd capacitance_matrix(const Capacitances& c, double load_f) {
  const int n = static_cast<int>(c.node.size());
  Eigen::MatrixXd m = Eigen::MatrixXd::Zero(n, n);
  for (int k = 0; k < n; ++k) {
    m(k, k) = c.node[k] + c.miller[k] + (k + 1 < n ? c.miller[k + 1] : 0.0);
    if (k > 0) m(k, k - 1) = m(k - 1, k) = -c.miller[k];
  }
  m(n - 1, n - 1) += load_f;
  return m;
}

}  // namespace

double ChainForm::window_s(double tramp_s, double load_f) const {
  return spice::edge_window_seconds(tramp_s, load_f) - spice::kEdgeStartSeconds + t_edge_s;
}

double ChainForm::step_s(const std::vector<double>& theta, double tramp_s, double load_f) const {
  const Eigen::MatrixXd m = capacitance_matrix(split_capacitances(*this, theta), load_f);
  const Eigen::Index n = m.rows();
  // The fastest rate of the linearised chain is the largest eigenvalue of
  // M^-1 G, G = diag(g_k), g_k = max|dI_k/dV_k| of stage k's table; it equals
  // that of the symmetric S = G^1/2 M^-1 G^1/2, bounded above by S's largest
  // row sum. Without Miller coupling the bound is exact: max_k g_k / M_kk, each
  // node's own rate, so a light node on a weak stage is not paired with the
  // strong output stage. With coupling it also sees the fast common mode of
  // light nodes tied by a large Cm, which min_k M_kk would miss.
  Eigen::VectorXd root_g(n);
  for (Eigen::Index k = 0; k < n; ++k) root_g[k] = std::sqrt(stages[k].max_abs_slope());
  const Eigen::MatrixXd m_inverse = m.ldlt().solve(Eigen::MatrixXd::Identity(n, n));
  const Eigen::MatrixXd s = root_g.asDiagonal() * m_inverse * root_g.asDiagonal();
  const double rate = s.cwiseAbs().rowwise().sum().maxCoeff();
  double h = window_s(tramp_s, load_f) / kMinSteps;
  if (rate > 0) h = std::min(h, 0.5 / rate);
  return h;
}

size_t ChainForm::parameter_count() const {
  size_t n = 2 * stages.size();
  for (size_t k = 0; k < stages.size(); ++k)
    if (is_merged(k)) --n;
  return n;
}

std::vector<double> ChainForm::capacitances(const std::vector<double>& theta) const {
  if (stages.empty()) throw FitError("the chain has no stage");
  if (merged.size() > stages.size())
    throw FitError("the chain merges " + std::to_string(merged.size()) + " stage(s) of " + std::to_string(stages.size()));
  if (theta.size() != parameter_count())
    throw FitError("theta has " + std::to_string(theta.size()) + " values for " + std::to_string(stages.size()) +
                   " stage(s), needs " + std::to_string(parameter_count()));
  if (!start_f.empty() && start_f.size() != 2 * stages.size())
    throw FitError("the chain has " + std::to_string(start_f.size()) + " capacitance starts, needs " + std::to_string(2 * stages.size()));
  std::vector<double> c;
  size_t t = 0;
  for (size_t i = 0; i < 2 * stages.size(); ++i) {
    if (i % 2 == 0 && is_merged(i / 2)) {
      c.push_back(0.0);
      continue;
    }
    const double start = start_f.empty() ? 0.0 : start_f[i];
    if (!start_f.empty() && !(std::isfinite(start) && start > 0))
      throw FitError("stage " + std::to_string(i / 2 + 1) + ": the start " + num(start) + " F is not a positive capacitance");
    // exp keeps it positive, but not from overflowing or vanishing.
    const double v = capacitance(theta[t], start);
    if (!(std::isfinite(v) && v > 0))
      throw FitError("stage " + std::to_string(i / 2 + 1) + ": " + (i % 2 ? "Miller" : "node") + " capacitance " + num(v) +
                     " F from theta " + num(theta[t]) + " is not a positive finite farad value");
    c.push_back(v);
    ++t;
  }
  return c;
}

std::vector<std::pair<double, double>> ChainForm::theta_bounds() const {
  std::vector<std::pair<double, double>> box;
  if (start_f.empty()) return box;
  const double bound = std::log(kStartFactor);
  for (double start : parameters_of(start_f)) box.push_back({std::log(start) - bound, std::log(start) + bound});
  return box;
}

std::vector<double> ChainForm::parameters_of(const std::vector<double>& per_capacitance) const {
  if (per_capacitance.size() != 2 * stages.size())
    throw FitError(std::to_string(per_capacitance.size()) + " values for the " + std::to_string(2 * stages.size()) + " capacitances of the chain");
  std::vector<double> out;
  for (size_t i = 0; i < per_capacitance.size(); ++i)
    if (!(i % 2 == 0 && is_merged(i / 2))) out.push_back(per_capacitance[i]);
  return out;
}

double ChainForm::capacitance(double theta, double start_f) {
  if (start_f <= 0) return std::exp(theta);
  const double bound = std::log(kStartFactor), log_start = std::log(start_f);
  return std::exp(std::clamp(theta, log_start - bound, log_start + bound));
}

EdgeResult ChainForm::simulate(const std::vector<double>& theta, const Edge& e, double tramp_s, double load_f) const {
  const std::string point = std::string("chain form, input ") + (e.input_rises ? "rise" : "fall") + " / output " +
                            (e.output_rises ? "rise" : "fall") + ", tramp " + num(tramp_s * 1e9) + " ns, load " +
                            num(load_f * 1e12) + " pF";
  try {
    if (!(std::isfinite(tramp_s) && tramp_s > 0)) throw FitError("tramp must be positive and finite");
    if (!(std::isfinite(load_f) && load_f >= 0)) throw FitError("load must be non-negative and finite");
    if (!(std::isfinite(th.vdd) && th.vdd > 0 && std::isfinite(th.slew_derate) && th.slew_derate > 0))
      throw FitError("thresholds need a positive vdd and slew_derate");
    for (double f : {th.in_rise, th.in_fall, th.out_rise, th.out_fall, th.slew_lower_rise, th.slew_upper_rise,
                     th.slew_lower_fall, th.slew_upper_fall})
      if (!(f > 0 && f < 1)) throw FitError("a threshold of " + num(f) + " is not a fraction of vdd between 0 and 1");
    if (!(th.slew_lower_rise < th.slew_upper_rise && th.slew_lower_fall < th.slew_upper_fall))
      throw FitError("a slew_lower threshold is not below its slew_upper");
    for (const auto& s : stages) s.validate();
    const Capacitances caps = split_capacitances(*this, theta);
    const int n = static_cast<int>(stages.size());

    const double t_end = window_s(tramp_s, load_f);
    const double h = step_s(theta, tramp_s, load_f);
    // A rounding error in t_end / h must not add a step.
    const double steps = std::ceil(t_end / h * (1 - 1e-12));
    if (!(steps <= static_cast<double>(max_steps)))
      throw FitError("the window of " + num(t_end * 1e9) + " ns at a step of " + num(h * 1e12) + " ps needs " +
                     num(steps) + " steps, more than the limit of " + std::to_string(max_steps));

    const double v_start = e.input_rises ? 0.0 : th.vdd;
    // Every node starts at its steady value for the input's starting level;
    // a wrong start relaxes into the measurement at fast inputs.
    Eigen::VectorXd v(n);
    double drive = v_start;
    for (int k = 0; k < n; ++k) drive = v[k] = stages[k].steady_vout(drive);

    const Eigen::LDLT<Eigen::MatrixXd> ldlt(capacitance_matrix(caps, load_f));
    if (ldlt.info() != Eigen::Success) throw FitError("the capacitance matrix could not be factorised");

    Eigen::VectorXd rhs(n);
    // dV/dt at time t in a piece of the input where vin = vin_at(t), dVin/dt = slope.
    auto derivative = [&](double vin, double slope, const Eigen::VectorXd& x, Eigen::VectorXd& out) {
      double drive_v = vin;
      for (int k = 0; k < n; ++k) {
        rhs[k] = stages[k].at(drive_v, x[k]);
        drive_v = x[k];
      }
      rhs[0] += caps.miller[0] * slope;
      out = ldlt.solve(rhs);
    };

    return integrate_edge(th, e, t_edge_s, tramp_s, t_end, h, n - 1, v, derivative);
  } catch (const FitError& err) {
    throw FitError(point + ": " + err.what());
  }
}

}  // namespace obra::fit

#include "fit/levenberg_marquardt.h"

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <string>

#include "fit/fit_error.h"

namespace obra::fit {

namespace {

constexpr double kJacobianStep = 1e-4;  // in theta, i.e. a relative step of 1e-4 in a capacitance

using ResidualFn = std::function<std::vector<double>(const std::vector<double>&)>;

Eigen::VectorXd as_vector(const std::vector<double>& r) { return Eigen::Map<const Eigen::VectorXd>(r.data(), r.size()); }

// r(theta), or false when it throws FitError or is not finite.
bool try_residuals(const ResidualFn& f, const std::vector<double>& theta, Eigen::Index size, Eigen::VectorXd& out) {
  std::vector<double> r;
  try {
    r = f(theta);
  } catch (const FitError&) {
    return false;
  }
  if (static_cast<Eigen::Index>(r.size()) != size)
    throw FitError("levenberg_marquardt: the residual count changed from " + std::to_string(size) + " to " +
                   std::to_string(r.size()));
  out = as_vector(r);
  return out.allFinite();
}

}  // namespace

LmResult levenberg_marquardt(const ResidualFn& residuals, std::vector<double> theta0, int iterations,
                             const std::vector<std::pair<double, double>>& bounds) {
  if (theta0.empty()) throw FitError("levenberg_marquardt: no parameter");
  if (iterations < 0) throw FitError("levenberg_marquardt: negative iteration count");
  for (double t : theta0)
    if (!std::isfinite(t)) throw FitError("levenberg_marquardt: the start is not finite");
  if (!bounds.empty() && bounds.size() != theta0.size())
    throw FitError("levenberg_marquardt: " + std::to_string(bounds.size()) + " bounds for " + std::to_string(theta0.size()) + " parameters");
  for (size_t j = 0; j < bounds.size(); ++j)
    if (!(bounds[j].first <= theta0[j] && theta0[j] <= bounds[j].second))
      throw FitError("levenberg_marquardt: parameter " + std::to_string(j) + " starts outside its bounds");
  const std::vector<double> r0 = residuals(theta0);
  if (r0.empty()) throw FitError("levenberg_marquardt: no residual");
  Eigen::VectorXd r = as_vector(r0);
  if (!r.allFinite()) throw FitError("levenberg_marquardt: the residuals at the start are not finite");
  const Eigen::Index m = r.size(), n = static_cast<Eigen::Index>(theta0.size());

  std::vector<double> theta = std::move(theta0);
  double cost = r.squaredNorm();
  double lambda = 1e-3;
  Eigen::MatrixXd jac(m, n), a(n, n);
  Eigen::VectorXd g(n), trial_r(m);
  bool jacobian_stale = true;
  int it = 0;
  for (; it < iterations && cost > 0; ++it) {
    if (jacobian_stale) {
      for (Eigen::Index j = 0; j < n; ++j) {
        std::vector<double> tp = theta;
        tp[j] += kJacobianStep;
        const bool past_upper = !bounds.empty() && tp[j] > bounds[j].second;
        if (!past_upper && try_residuals(residuals, tp, m, trial_r)) {
          jac.col(j) = (trial_r - r) / kJacobianStep;
          continue;
        }
        tp[j] = theta[j] - kJacobianStep;
        if (!try_residuals(residuals, tp, m, trial_r))
          throw FitError("levenberg_marquardt: parameter " + std::to_string(j) +
                         " has no finite difference either way at iteration " + std::to_string(it));
        jac.col(j) = (r - trial_r) / kJacobianStep;
      }
      a = jac.transpose() * jac;
      g = jac.transpose() * r;
      jacobian_stale = false;
    }
    // Marquardt's scaling by diag(J^T J), floored so a parameter the residuals
    // ignore still gets a damped, finite step.
    Eigen::VectorXd d = a.diagonal();
    const double d_floor = std::max(d.maxCoeff() * 1e-12, 1e-300);
    d = d.cwiseMax(d_floor);
    Eigen::MatrixXd damped = a;
    damped.diagonal() += lambda * d;
    const Eigen::VectorXd delta = damped.ldlt().solve(-g);

    std::vector<double> trial = theta;
    bool finite_step = delta.allFinite();
    for (Eigen::Index j = 0; j < n && finite_step; ++j) {
      trial[j] += delta[j];
      if (!bounds.empty()) trial[j] = std::clamp(trial[j], bounds[j].first, bounds[j].second);
    }
    if (finite_step && try_residuals(residuals, trial, m, trial_r) && trial_r.squaredNorm() < cost) {
      theta = std::move(trial);
      r = trial_r;
      cost = r.squaredNorm();
      lambda = std::max(lambda / 10, 1e-12);
      jacobian_stale = true;
    } else {
      lambda = std::min(lambda * 10, 1e16);
    }
  }
  return {theta, cost, it};
}

}  // namespace obra::fit

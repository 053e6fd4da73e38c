#include "fit/residual.h"

#include <cmath>
#include <cstdio>
#include <string>

#include "fit/fit_error.h"

namespace obra::fit {

namespace {

void check_range(const char* what, std::pair<double, double> r) {
  if (!(std::isfinite(r.first) && std::isfinite(r.second) && r.first > 0 && r.second > r.first))
    throw FitError(std::string("residual: the ") + what + " range " + num(r.first) + ".." + num(r.second) +
                   " must be positive and span more than one value");
}

}  // namespace

Residual::Residual(std::vector<std::pair<double, double>> points, std::vector<double> r,
                   std::pair<double, double> s_range, std::pair<double, double> c_range, double length_scale) {
  if (points.size() != r.size())
    throw FitError("residual: " + std::to_string(points.size()) + " points but " + std::to_string(r.size()) + " values");
  check_range("slew", s_range);
  check_range("load", c_range);
  if (!(std::isfinite(length_scale) && length_scale > 0)) throw FitError("residual: length scale must be positive");
  log_s0_ = std::log(s_range.first), log_s_span_ = std::log(s_range.second) - log_s0_;
  log_c0_ = std::log(c_range.first), log_c_span_ = std::log(c_range.second) - log_c0_;
  length_scale_ = length_scale;

  const Eigen::Index n = static_cast<Eigen::Index>(points.size());
  for (Eigen::Index i = 0; i < n; ++i) {
    auto [s, c] = points[i];
    if (!(std::isfinite(s) && s > 0 && std::isfinite(c) && c > 0 && std::isfinite(r[i])))
      throw FitError("residual: point " + std::to_string(i) + " (" + num(s) + ", " + num(c) + ") -> " + num(r[i]) +
                     " is not a positive finite point with a finite value");
    x_.push_back(scaled(s, c));
  }
  if (n == 0) return;
  Eigen::MatrixXd k(n, n);
  for (Eigen::Index i = 0; i < n; ++i)
    for (Eigen::Index j = 0; j < n; ++j)
      k(i, j) = std::exp(-(x_[i] - x_[j]).squaredNorm() / (2 * length_scale_ * length_scale_));
  k.diagonal().array() += kNugget;
  Eigen::LLT<Eigen::MatrixXd> llt(k);
  if (llt.info() != Eigen::Success) throw FitError("residual: the kernel matrix is not positive definite");
  alpha_ = llt.solve(Eigen::Map<const Eigen::VectorXd>(r.data(), n));
}

Eigen::Vector2d Residual::scaled(double s, double c) const {
  return {(std::log(s) - log_s0_) / log_s_span_, (std::log(c) - log_c0_) / log_c_span_};
}

double Residual::operator()(double s, double c) const {
  if (x_.empty()) return 0;
  if (!(std::isfinite(s) && s > 0 && std::isfinite(c) && c > 0))
    throw FitError("residual: asked at (" + num(s) + ", " + num(c) + "), which is not a positive finite point");
  const Eigen::Vector2d q = scaled(s, c);
  double y = 0;
  for (size_t i = 0; i < x_.size(); ++i)
    y += alpha_[static_cast<Eigen::Index>(i)] * std::exp(-(q - x_[i]).squaredNorm() / (2 * length_scale_ * length_scale_));
  return y;
}

}  // namespace obra::fit

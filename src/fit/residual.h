// The residual of the physical form, r = y - y0 at the simulated points, as a
// Gaussian-process interpolation in (log s, log C) scaled to [0, 1] over the
// written grid's index_1 and index_2 extremes: squared-exponential kernel,
// zero prior mean (so far from every point it adds nothing to the form), and
// a nugget of 1e-10 on the kernel's unit diagonal for conditioning, small
// enough that it is exact at its points to about 1e-9 relative.
#pragma once

#include <utility>
#include <vector>

#include <Eigen/Dense>

namespace obra::fit {

class Residual {
 public:
  static constexpr double kNugget = 1e-10;

  Residual() = default;  // no points: zero everywhere
  // points: (s, C) in library units, both > 0; r: one value per point;
  // s_range, c_range: (least, greatest), least > 0 and greatest > least.
  // Throws FitError on sizes that differ or values that are not finite or positive.
  Residual(std::vector<std::pair<double, double>> points, std::vector<double> r, std::pair<double, double> s_range,
           std::pair<double, double> c_range, double length_scale = 0.3);

  double operator()(double s, double c) const;

 private:
  Eigen::Vector2d scaled(double s, double c) const;

  std::vector<Eigen::Vector2d> x_;  // the points, scaled
  Eigen::VectorXd alpha_;           // (K + nugget I)^-1 r
  double log_s0_ = 0, log_s_span_ = 1, log_c0_ = 0, log_c_span_ = 1;
  double length_scale_ = 0.3;
};

}  // namespace obra::fit

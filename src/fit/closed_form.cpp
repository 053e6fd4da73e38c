#include "fit/closed_form.h"

#include <cmath>
#include <cstdio>
#include <string>

#include "fit/fit_error.h"
#include "fit/levenberg_marquardt.h"

namespace obra::fit {

namespace {

void check_point(double slew_ns, double load_pf) {
  if (!(std::isfinite(slew_ns) && slew_ns > 0 && std::isfinite(load_pf) && load_pf > 0))
    throw FitError("closed form: " + point_name(slew_ns, load_pf) + ": slew and load must be positive and finite");
}

// Fixed starts: no linear part (LM solves the linear coefficients in its
// first steps), and the denominator's pair on a small grid around a small
// cell's output resistance (ns/pF) and the kit's middle transitions (ns).
// One start is not enough: the pair's cost has more than one valley. From
// a4 = 1, a5 = 0.1 alone clkinvkapwr_2's cell_fall ends at a5 = 0 with 90
// times the cost of the valley the other starts find (a4 = 69, a5 = 0.086);
// fitting log a4 and log a5 sank there too.
constexpr double kStartsA4[] = {1.0, 10.0, 100.0};
constexpr double kStartsA5[] = {0.01, 0.1, 1.0};

ClosedForm::Coefficients from_theta(const std::vector<double>& t) { return {t[0], t[1], t[2], t[3], t[4], t[5]}; }

}  // namespace

double ClosedForm::value(const Coefficients& a, double slew_ns, double load_pf) {
  const double t = slew_ns, c = load_pf;
  return a[0] + a[1] * c + a[2] * t + a[3] * t * t / (t + a[4] * c + a[5]);
}

ClosedForm ClosedForm::fit(const std::vector<TrainingPoint>& points, double floor_ns) {
  if (points.empty()) throw FitError("closed form: no training point");
  if (!(std::isfinite(floor_ns) && floor_ns > 0)) throw FitError("closed form: the error floor " + num(floor_ns) + " ns is not positive");
  for (const auto& p : points) {
    check_point(p.slew_ns, p.load_pf);
    for (int q = 0; q < kQuantities; ++q)
      if (!std::isfinite(p.sim.q[q]))
        throw FitError("closed form: training " + point_name(p.slew_ns, p.load_pf) + ": " +
                       quantity_name(static_cast<Quantity>(q)) + " is not a number");
  }
  ClosedForm f;
  for (int q = 0; q < kQuantities; ++q) {
    auto relative_errors = [&](const std::vector<double>& theta) {
      const Coefficients a = from_theta(theta);
      // A negative a4 or a5 would put a pole in the positive quadrant: LM
      // takes such a trial as a rejected step.
      if (a[4] < 0 || a[5] < 0) throw FitError("closed form: a4 or a5 below zero");
      std::vector<double> r;
      r.reserve(points.size());
      for (const auto& p : points) {
        const double y = p.sim.q[q];
        r.push_back((value(a, p.slew_ns, p.load_pf) - y) / std::max(std::fabs(y), floor_ns));
      }
      return r;
    };
    // The start whose fit ends with the least cost; a tie keeps the first.
    bool first = true;
    double best = 0;
    for (double a4 : kStartsA4)
      for (double a5 : kStartsA5) {
        const LmResult lm = levenberg_marquardt(relative_errors, {0, 0, 0, 0, a4, a5}, kIterations);
        if (first || lm.cost < best) {
          best = lm.cost;
          f.a_[q] = from_theta(lm.theta);
          first = false;
        }
      }
  }
  return f;
}

ClosedForm ClosedForm::from_coefficients(const std::array<Coefficients, kQuantities>& a) {
  for (int q = 0; q < kQuantities; ++q) {
    for (double v : a[q])
      if (!std::isfinite(v)) throw FitError(std::string("closed form: a coefficient of ") + quantity_name(static_cast<Quantity>(q)) + " is not finite");
    if (!(a[q][4] >= 0 && a[q][5] >= 0))
      throw FitError(std::string("closed form: ") + quantity_name(static_cast<Quantity>(q)) + ": a4 " + num(a[q][4]) + " and a5 " +
                     num(a[q][5]) + " must not be negative");
  }
  ClosedForm f;
  f.a_ = a;
  return f;
}

Quantities ClosedForm::predict(double slew_ns, double load_pf) const {
  check_point(slew_ns, load_pf);
  Quantities y;
  for (int q = 0; q < kQuantities; ++q) {
    y.q[q] = value(a_[q], slew_ns, load_pf);
    if (!std::isfinite(y.q[q]))
      throw FitError("closed form: " + point_name(slew_ns, load_pf) + ": " + quantity_name(static_cast<Quantity>(q)) + " is not finite");
  }
  return y;
}

}  // namespace obra::fit

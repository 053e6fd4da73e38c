#include "fit/iv_table.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "fit/fit_error.h"

namespace obra::fit {

namespace {

// Grid coordinate of v, checked against the grid; a rounding error of a
// billionth of a step at either end is still inside.
double grid_coordinate(double v, double v0, double dv, int n) {
  double u = (v - v0) / dv;
  if (!(u >= -1e-9 && u <= (n - 1) + 1e-9)) return std::nan("");
  return std::clamp(u, 0.0, static_cast<double>(n - 1));
}

}  // namespace

void IvTable::validate() const {
  auto fail = [&](const std::string& why) { throw FitError("iv table '" + name + "': " + why); };
  if (nin < 2 || nout < 2) fail("needs at least 2 x 2 points, has " + std::to_string(nin) + " x " + std::to_string(nout));
  if (!(dvin > 0) || !std::isfinite(dvin) || !(dvout > 0) || !std::isfinite(dvout))
    fail("steps must be positive and finite (dvin " + num(dvin) + ", dvout " + num(dvout) + ")");
  if (!std::isfinite(vin0) || !std::isfinite(vout0)) fail("grid origin is not finite");
  if (current.size() != static_cast<size_t>(nin) * static_cast<size_t>(nout))
    fail("holds " + std::to_string(current.size()) + " currents for a " + std::to_string(nin) + " x " +
         std::to_string(nout) + " grid");
  for (size_t k = 0; k < current.size(); ++k)
    if (!std::isfinite(current[k]))
      fail("current at vin " + num(vin0 + static_cast<double>(k / nout) * dvin) + " V, vout " +
           num(vout0 + static_cast<double>(k % nout) * dvout) + " V is not finite");
}

double IvTable::at(double vin, double vout) const {
  double u = grid_coordinate(vin, vin0, dvin, nin);
  double w = grid_coordinate(vout, vout0, dvout, nout);
  if (std::isnan(u) || std::isnan(w)) {
    // Six digits can print a voltage just past an end as the end itself.
    auto past = [](double v, double lo, double hi) {
      if (std::isnan(v)) return std::string(" is not a number");
      return v < lo ? " is " + num(lo - v) + " V below it" : " is " + num(v - hi) + " V above it";
    };
    const std::string which = std::isnan(u) ? "vin" + past(vin, vin0, vin_max()) : "vout" + past(vout, vout0, vout_max());
    throw FitError("iv table '" + name + "': lookup at vin " + num(vin) + " V, vout " + num(vout) +
                   " V is outside the sweep (vin " + num(vin0) + ".." + num(vin_max()) + " V, vout " + num(vout0) +
                   ".." + num(vout_max()) + " V): " + which);
  }
  // The last grid point belongs to the last interval.
  int i = std::min(static_cast<int>(u), nin - 2), j = std::min(static_cast<int>(w), nout - 2);
  double fu = u - i, fw = w - j;
  const double* row0 = &current[static_cast<size_t>(i) * nout + j];
  const double* row1 = row0 + nout;
  return (1 - fu) * ((1 - fw) * row0[0] + fw * row0[1]) + fu * ((1 - fw) * row1[0] + fw * row1[1]);
}

double IvTable::max_abs_slope() const {
  double m = 0;
  for (int i = 0; i < nin; ++i)
    for (int j = 0; j + 1 < nout; ++j) {
      size_t k = static_cast<size_t>(i) * nout + j;
      m = std::max(m, std::fabs(current[k + 1] - current[k]) / dvout);
    }
  return m;
}

double IvTable::steady_vout(double vin) const {
  for (int j = 0; j + 1 < nout; ++j) {
    double lo = vout0 + j * dvout, hi = vout0 + (j + 1) * dvout;
    double ilo = at(vin, lo), ihi = at(vin, hi);
    if (ilo == 0) return lo;
    if (ihi == 0) return hi;
    if ((ilo > 0) == (ihi > 0)) continue;
    // Bisection to the last bit: deterministic and needs no slope.
    for (int k = 0; k < 200 && hi - lo > 0; ++k) {
      double mid = 0.5 * (lo + hi);
      if (mid <= lo || mid >= hi) break;
      double im = at(vin, mid);
      if (im == 0) return mid;
      if ((im > 0) == (ilo > 0)) lo = mid, ilo = im;
      else hi = mid;
    }
    return 0.5 * (lo + hi);
  }
  throw FitError("iv table '" + name + "': no steady output at vin " + num(vin) + " V: the current does not change sign over vout " +
                 num(vout0) + ".." + num(vout_max()) + " V");
}

IvTable IvTable::sample(std::string name, double lo, double hi, double step,
                        const std::function<double(double, double)>& current) {
  if (!(step > 0) || !(hi > lo)) throw FitError("iv table '" + name + "': sample needs lo < hi and step > 0");
  IvTable t;
  t.name = std::move(name);
  int n = static_cast<int>(std::lround((hi - lo) / step)) + 1;
  t.vin0 = t.vout0 = lo;
  t.dvin = t.dvout = step;
  t.nin = t.nout = n;
  t.current.resize(static_cast<size_t>(n) * n);
  for (int i = 0; i < n; ++i)
    for (int j = 0; j < n; ++j) t.current[static_cast<size_t>(i) * n + j] = current(lo + i * step, lo + j * step);
  t.validate();
  return t;
}

}  // namespace obra::fit

#include "fit/grid_table.h"

#include <algorithm>
#include <cmath>

#include "fit/fit_error.h"

namespace obra::fit {

namespace {

size_t power(int n, int dims) {
  size_t p = 1;
  for (int d = 0; d < dims; ++d) p *= static_cast<size_t>(n);
  return p;
}

}  // namespace

void GridTable::validate() const {
  auto fail = [&](const std::string& why) { throw FitError("branch table '" + name + "': " + why); };
  if (dims != 2 && dims != 3) fail("has " + std::to_string(dims) + " axes; a table has 2 or 3");
  if (n < 2) fail("needs at least 2 points per axis, has " + std::to_string(n));
  if (!(dv > 0) || !std::isfinite(dv) || !std::isfinite(v0)) fail("grid origin and step must be finite, the step positive");
  if (current.size() != power(n, dims))
    fail("holds " + std::to_string(current.size()) + " currents for " + std::to_string(n) + "^" + std::to_string(dims) + " points");
  for (size_t k = 0; k < current.size(); ++k)
    if (!std::isfinite(current[k])) fail("current number " + std::to_string(k) + " is not finite");
}

double GridTable::at(const double* v) const { return at(stencil(v)); }

GridTable::Stencil GridTable::stencil(const double* v) const {
  int cell[3];
  double frac[3];
  for (int d = 0; d < dims; ++d) {
    const double u = (v[d] - v0) / dv;
    if (!(u >= -1e-9 && u <= (n - 1) + 1e-9)) {
      std::string at_text;
      for (int e = 0; e < dims; ++e) at_text += (e ? ", " : "") + num(v[e]);
      // Six digits can print a voltage just past an end as the end itself,
      // so the axis and its excess are named as well.
      const std::string axis = d == dims - 1 ? "the node" : "gate " + std::to_string(d + 1);
      const std::string past = std::isnan(v[d]) ? " is not a number"
                               : u < 0          ? " is " + num(v0 - v[d]) + " V below it"
                                                : " is " + num(v[d] - v_max()) + " V above it";
      throw FitError("branch table '" + name + "': lookup at (" + at_text + ") V is outside the sweep " + num(v0) + ".." + num(v_max()) +
                     " V: " + axis + past);
    }
    const double c = std::clamp(u, 0.0, static_cast<double>(n - 1));
    cell[d] = std::min(static_cast<int>(c), n - 2);
    frac[d] = c - cell[d];
  }
  Stencil s;
  const size_t nn = static_cast<size_t>(n);
  for (int corner = 0; corner < (1 << dims); ++corner) {
    size_t offset = 0;
    double weight = 1;
    for (int d = 0; d < dims; ++d) {
      const int up = (corner >> (dims - 1 - d)) & 1;
      offset = offset * nn + static_cast<size_t>(cell[d] + up);
      weight *= up ? frac[d] : 1 - frac[d];
    }
    s.offset[s.count] = offset;
    s.weight[s.count] = weight;
    ++s.count;
  }
  return s;
}

double GridTable::at(const Stencil& s) const {
  double sum = 0;
  for (int k = 0; k < s.count; ++k) sum += s.weight[k] * current[s.offset[k]];
  return sum;
}

double GridTable::least() const {
  if (!least_known_) {
    least_ = current.empty() ? 0.0 : *std::min_element(current.begin(), current.end());
    least_known_ = true;
  }
  return least_;
}

double GridTable::max_abs_slope(int axis) const {
  if (axis < 0 || axis >= dims || axis > 2)
    throw FitError("branch table '" + name + "': no axis " + std::to_string(axis) + " of " + std::to_string(dims));
  double& slope = slope_[axis];
  if (slope >= 0) return slope;
  const size_t stride = power(n, dims - 1 - axis), span = stride * static_cast<size_t>(n);
  double m = 0;
  for (size_t k = 0; k + stride < current.size(); ++k)
    if (k % span < span - stride) m = std::max(m, std::fabs(current[k + stride] - current[k]) / dv);
  return slope = m;
}

GridTable GridTable::sample(std::string name, int dims, double lo, double hi, double step,
                            const std::function<double(const double*)>& current) {
  if (!(step > 0) || !(hi > lo)) throw FitError("branch table '" + name + "': sample needs lo < hi and step > 0");
  GridTable t;
  t.name = std::move(name);
  t.dims = dims;
  t.v0 = lo;
  t.dv = step;
  t.n = static_cast<int>(std::lround((hi - lo) / step)) + 1;
  t.current.resize(power(t.n, dims));
  for (size_t k = 0; k < t.current.size(); ++k) {
    double v[3];
    size_t rest = k;
    for (int d = dims - 1; d >= 0; --d) {
      v[d] = lo + static_cast<double>(rest % t.n) * step;
      rest /= t.n;
    }
    t.current[k] = current(v);
  }
  t.validate();
  return t;
}

}  // namespace obra::fit

#include "steps/refine.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace obra::steps {

namespace {

double allowed(double y, const RefineRule& rule) { return std::max(rule.rel * std::fabs(y), rule.abs); }

// Which axes the cell [a1, b1] x [a2, b2] must be split in. At the cell's
// centre, each axis's own error is linear interpolation along that axis alone
// (exact in the other); an axis is split where its own error breaks the rule.
// Where the bilinear value breaks it but neither axis alone does, the axis
// with the larger error is split, so no failing cell is left as it is.
std::pair<bool, bool> cell_splits(double a1, double b1, double a2, double b2, const Predict& f, const RefineRule& rule) {
  double c1 = 0.5 * (a1 + b1), c2 = 0.5 * (a2 + b2);
  auto f00 = f(a1, a2), f01 = f(a1, b2), f10 = f(b1, a2), f11 = f(b1, b2);
  auto fa = f(a1, c2), fb = f(b1, c2), fl = f(c1, a2), fh = f(c1, b2), fc = f(c1, c2);
  bool split1 = false, split2 = false;
  for (size_t q = 0; q < 4; ++q) {
    for (double v : {f00[q], f01[q], f10[q], f11[q], fa[q], fb[q], fl[q], fh[q], fc[q]})
      if (!std::isfinite(v)) throw std::runtime_error("refine_grid: a prediction that is not finite");
    double lim = allowed(fc[q], rule);
    double e1 = std::fabs(0.5 * (fa[q] + fb[q]) - fc[q]);   // along index_1 alone
    double e2 = std::fabs(0.5 * (fl[q] + fh[q]) - fc[q]);   // along index_2 alone
    double eb = std::fabs(0.25 * (f00[q] + f01[q] + f10[q] + f11[q]) - fc[q]);
    if (e1 > lim) split1 = true;
    if (e2 > lim) split2 = true;
    if (eb > lim && e1 <= lim && e2 <= lim) (e1 >= e2 ? split1 : split2) = true;
  }
  return {split1, split2};
}

void check_axis(const std::vector<double>& v) {
  if (v.size() < 2) throw std::runtime_error("refine_grid: an axis needs two values");
  for (size_t i = 0; i < v.size(); ++i)
    if (!(v[i] > 0) || (i && !(v[i] > v[i - 1]))) throw std::runtime_error("refine_grid: an axis value is not positive and increasing");
}

}  // namespace

RefinedGrid refine_grid(const std::vector<double>& k1, const std::vector<double>& k2, const Predict& f, const RefineRule& rule) {
  check_axis(k1);
  check_axis(k2);
  RefinedGrid g;
  std::vector<bool> split1(k1.size() - 1, false), split2(k2.size() - 1, false);
  for (size_t i = 0; i + 1 < k1.size(); ++i)
    for (size_t j = 0; j + 1 < k2.size(); ++j) {
      auto [s1, s2] = cell_splits(k1[i], k1[i + 1], k2[j], k2[j + 1], f, rule);
      if (s1) split1[i] = true;
      if (s2) split2[j] = true;
    }
  for (size_t i = 0; i < k1.size(); ++i) {
    g.index_1.push_back(k1[i]);
    if (i + 1 < k1.size() && split1[i]) g.index_1.push_back(std::sqrt(k1[i] * k1[i + 1]));
  }
  for (size_t j = 0; j < k2.size(); ++j) {
    g.index_2.push_back(k2[j]);
    if (j + 1 < k2.size() && split2[j]) g.index_2.push_back(std::sqrt(k2[j] * k2[j + 1]));
  }
  return g;
}

}  // namespace obra::steps

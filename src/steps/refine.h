// Grid refinement for write: every kit index value kept, unmoved; the
// geometric midpoint of a neighbouring pair inserted where bilinear
// interpolation of the surrogate between the kit values differs from the
// surrogate itself by more than max(1% of |y|, 0.5 ps) at the centre of any
// cell that the midpoint splits, in any of the arc's four tables. The
// candidates are a fixed set, so an axis holds at most 2n - 1 values, even for
// a table that crosses zero.
#pragma once
#include <array>
#include <functional>
#include <vector>

namespace obra::steps {

using Predict = std::function<std::array<double, 4>(double index_1, double index_2)>;

struct RefineRule {
  double rel = 0.01;    // 1% of |y|
  double abs = 0.0005;  // 0.5 ps, in ns
};

struct RefinedGrid {
  std::vector<double> index_1, index_2;
};

RefinedGrid refine_grid(const std::vector<double>& kit_1, const std::vector<double>& kit_2, const Predict& predict,
                        const RefineRule& rule = {});

}  // namespace obra::steps

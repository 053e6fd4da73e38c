#include "plan/design.h"

#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>

namespace obra::plan {

const std::vector<DesignPoint>& design() {
  static const std::vector<DesignPoint> table = {
      {0, 0, "corner: fastest input, lightest load"},
      {6, 6, "corner: slowest input, heaviest load"},
      {0, 6, "corner: fastest input, heaviest load"},
      {6, 0, "corner: slowest input, lightest load"},
      {3, 3, "centre"},
      {5, 1, "slow-input / light-load quadrant"},
      {4, 2, "slow-input / light-load quadrant"},
      {6, 2, "slow-input / light-load quadrant"},
      {4, 0, "slow-input / light-load quadrant"},
      {5, 3, "slow-input / light-load quadrant"},
  };
  return table;
}

std::vector<DesignPoint> design_points(int budget, int minimum, int n1, int n2) {
  const auto& t = design();
  if (budget > int(t.size()))
    throw std::runtime_error("budget " + std::to_string(budget) + " is above the point design's " + std::to_string(t.size()) +
                             " points (obra plan --explain)");
  if (budget < minimum)
    throw std::runtime_error("budget " + std::to_string(budget) + " is below the form's parameter count plus one (" +
                             std::to_string(minimum) + ")");
  if (n1 < 2 || n2 < 2) throw std::runtime_error("a kit grid needs at least 2 x 2 points");
  std::vector<DesignPoint> out;
  std::set<std::pair<int, int>> seen;
  for (int k = 0; k < budget; ++k) {
    DesignPoint p = t[k];
    // Scale a position of the 7 x 7 table onto this grid's size.
    p.i = int(std::lround(p.i * (n1 - 1) / 6.0));
    p.j = int(std::lround(p.j * (n2 - 1) / 6.0));
    if (!seen.insert({p.i, p.j}).second)
      throw std::runtime_error("the point design puts two points on one place of a " + std::to_string(n1) + " x " +
                               std::to_string(n2) + " grid");
    out.push_back(p);
  }
  return out;
}

std::string explain_design() {
  std::ostringstream s;
  s << "point design (a budget takes the first entries), positions on the kit's 7 x 7 grid:\n";
  s << "  #   index_1  index_2  why\n";
  int k = 1;
  for (const auto& p : design()) {
    s << "  " << (k < 10 ? " " : "") << k << "  " << p.i << "        " << p.j << "        " << p.why << "\n";
    ++k;
  }
  return s.str();
}

}  // namespace obra::plan

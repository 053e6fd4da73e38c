#include "plan/design.h"

#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>

namespace obra::plan {

// Chosen by the fit study (reports/fit_study.md): with the residual's length
// scale 0.4 "spread" holds every unseen check of the seven arcs that pass at
// budgets 10 and 8, where "first" leaves misses on six of them.
const char* const kDefaultDesign = "spread";

const std::vector<Design>& designs() {
  static const std::vector<Design> table = {
      {"first", "corners, centre, then the slow-input / light-load quadrant",
       {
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
       }},
      {"spread", "corners, centre, then one point in each remaining region",
       {
           {0, 0, "corner: fastest input, lightest load"},
           {6, 6, "corner: slowest input, heaviest load"},
           {0, 6, "corner: fastest input, heaviest load"},
           {6, 0, "corner: slowest input, lightest load"},
           {3, 3, "centre"},
           {5, 1, "slow input, light load"},
           {1, 4, "fast input, heavy load"},
           {2, 1, "fast input, light load"},
           {4, 5, "slow input, heavy load"},
           {6, 3, "slowest input, middle load"},
       }},
  };
  return table;
}

const Design& design(const std::string& name) {
  std::string known;
  for (const auto& d : designs()) {
    if (name == d.name) return d;
    known += (known.empty() ? "" : ", ") + std::string(d.name);
  }
  throw std::runtime_error("unknown point design '" + name + "'; known designs: " + known);
}

std::vector<DesignPoint> design_points(const std::string& name, int budget, int minimum, int n1, int n2) {
  const auto& t = design(name).points;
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
  s << "point designs (a budget takes the first entries), positions on the kit's 7 x 7 grid; default: " << kDefaultDesign << "\n";
  for (const auto& d : designs()) {
    s << "\n" << d.name << ": " << d.about << "\n";
    s << "   #  index_1  index_2  why\n";
    int k = 1;
    for (const auto& p : d.points) {
      s << "  " << (k < 10 ? " " : "") << k << "  " << p.i << "        " << p.j << "        " << p.why << "\n";
      ++k;
    }
  }
  return s.str();
}

}  // namespace obra::plan

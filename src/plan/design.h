// The point design: which (index_1, index_2) points of the kit's grid an arc's
// budget of transient points goes to. Fixed tables in the source, printed by
// `obra plan --explain`; a budget takes a design's first entries. The fit
// study (architecture section 7, reports/fit_study_designs.md) compares them on the
// dense fixtures and chose kDefaultDesign.
#pragma once
#include <string>
#include <vector>

namespace obra::plan {

struct DesignPoint {
  int i = 0, j = 0;    // positions on the kit's 7 x 7 grid: index_1 (input transition), index_2 (load)
  const char* why = "";
};

struct Design {
  const char* name;
  const char* about;
  std::vector<DesignPoint> points;
};

// "first": the four corners, the centre, and the rest in the slow-input /
// light-load quadrant (index_1 in its upper half, index_2 in its lower half),
// where a probe of clkinvkapwr_2 showed the form's largest error.
// "spread": the four corners, the centre, then one point in each remaining
// region of the grid, alternating sides, so small budgets cover it evenly.
const std::vector<Design>& designs();
const Design& design(const std::string& name);   // an unknown name is an error naming the known ones
extern const char* const kDefaultDesign;

// A design's points for a budget on a kit grid of n1 x n2 values (positions
// scaled from the 7 x 7 table when the grid differs). A budget above the
// design's size, or below `minimum` (the form's parameter count plus one), is
// an error.
std::vector<DesignPoint> design_points(const std::string& name, int budget, int minimum, int n1, int n2);

// The tables as `obra plan --explain` prints them.
std::string explain_design();

}  // namespace obra::plan

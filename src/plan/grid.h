// The written grid of a table: every kit index value kept, unmoved, plus the
// geometric midpoint of each neighbouring pair (at most 13 values from the
// kit's 7: a limit by construction).
#pragma once
#include <vector>

namespace obra::plan {

std::vector<double> written_axis(const std::vector<double>& kit_axis);  // kit values must be > 0 and increasing

}  // namespace obra::plan

#include "plan/grid.h"

#include <cmath>
#include <stdexcept>
#include <string>

namespace obra::plan {

std::vector<double> written_axis(const std::vector<double>& kit) {
  if (kit.size() < 2) throw std::runtime_error("a kit axis needs at least two values");
  std::vector<double> out;
  for (size_t i = 0; i < kit.size(); ++i) {
    if (!(kit[i] > 0) || (i && !(kit[i] > kit[i - 1])))
      throw std::runtime_error("kit axis value " + std::to_string(kit[i]) + " is not positive and increasing");
    if (i) out.push_back(std::sqrt(kit[i - 1] * kit[i]));
    out.push_back(kit[i]);
  }
  return out;
}

}  // namespace obra::plan

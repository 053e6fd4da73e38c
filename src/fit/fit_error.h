// The one error of the surrogate: a fit or a prediction that cannot give a
// physical number (no threshold crossing, a step count past its limit, a
// lookup outside a DC sweep, a non-finite value) or an input it cannot use.
// The message names the point or the table at fault.
#pragma once

#include <cstdio>
#include <stdexcept>
#include <string>

namespace obra::fit {

struct FitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Numbers and points as the fit's messages name them.
inline std::string num(double v) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.6g", v);
  return buf;
}
inline std::string point_name(double slew_ns, double load_pf) {
  return "point (slew " + num(slew_ns) + ", load " + num(load_pf) + ")";
}

}  // namespace obra::fit

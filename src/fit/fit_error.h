// The one error of the surrogate: a fit or a prediction that cannot give a
// physical number (no threshold crossing, a step count past its limit, a
// lookup outside a DC sweep, a non-finite value) or an input it cannot use.
// The message names the point or the table at fault.
#pragma once

#include <stdexcept>

namespace obra::fit {

struct FitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

}  // namespace obra::fit

// Levenberg-Marquardt on a sum of squared residuals, written out so that the
// same start and iteration count give the same bits on every machine: a
// forward-difference Jacobian with a fixed step, Marquardt's diagonal scaling,
// lambda divided or multiplied by 10 on an accepted or rejected step.
#pragma once

#include <functional>
#include <utility>
#include <vector>

namespace obra::fit {

struct LmResult {
  std::vector<double> theta;
  double cost;     // |r(theta)|^2 at the returned theta
  int iterations;  // steps tried (accepted or not)
};

// Minimises |r(theta)|^2 from theta0 with `iterations` trial steps (fewer
// only when the cost reaches exactly 0).
// The Jacobian is recomputed after each accepted step (step 1e-4 in theta,
// backward where the forward point fails). A trial whose residuals throw
// FitError or are not finite is a rejected step; at theta0 the same is an
// error and propagates, as does anything at the Jacobian's points both ways.
// The residual count must not change with theta.
//
// With bounds (one [lower, upper] per parameter, or none), every trial step is
// projected into the box and a parameter on its upper bound takes the backward
// difference, so a parameter never leaves the box and never loses its
// gradient. Inside the box the steps are those of the unbounded method.
LmResult levenberg_marquardt(const std::function<std::vector<double>(const std::vector<double>&)>& residuals,
                             std::vector<double> theta0, int iterations,
                             const std::vector<std::pair<double, double>>& bounds = {});

}  // namespace obra::fit

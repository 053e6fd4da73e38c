#pragma once
#include <string>
#include <vector>

#include "fit/surrogate.h"
#include "plan/plan.h"
#include "steps/results.h"

namespace obra::steps {

struct ArcFit {
  std::string arc;
  std::vector<double> theta;
  std::string failure;   // "" when fitted
  std::vector<std::string> merged;  // stages whose node capacitance the fit merged into their Miller capacitance
};

fit::ArcSetup arc_setup(const plan::Plan& plan, const plan::Arc& arc, const Results& results);
// The arc's budget points with their four simulated values (ns); a failed
// point is an error naming it (the arc cannot be fitted without it).
std::vector<fit::TrainingPoint> training_points(const plan::Plan& plan, const plan::Arc& arc, const Results& results);

// A fit judges no accuracy: it fails only on non-physical output, and a
// failed fit leaves its arc out. fit/<view>/<corner>.tsv holds each arc's
// theta (log capacitances, F) or why its fit failed; the training points
// stay in the run's results, so write and verify rebuild the same surrogate.
// One fit per arc of the plan, in its order. The arcs are independent, so
// `workers` threads take them one at a time; the fits do not depend on the
// count.
std::vector<ArcFit> fit_arcs(const plan::Plan& plan, const Results& results, int workers = 1);
void write_fits(const std::string& path, const std::vector<ArcFit>& fits);
std::vector<ArcFit> read_fits(const std::string& path);
// The fitted parameters as `obra fit` prints them, each named: "s1 node
// 2.10 fF, Miller 0.31 fF; ..." for a chain; for a node graph each node on
// the path with its Miller capacitance to its driver, then the factor of the
// device estimates off the path.
std::string theta_text(const plan::Plan& plan, const plan::Arc& arc, const std::vector<double>& theta,
                       const std::vector<std::string>& merged = {});

// The fitted surrogate of `arc`, rebuilt from its theta and training points.
fit::Surrogate rebuild(const plan::Plan& plan, const plan::Arc& arc, const Results& results, const ArcFit& f);

}  // namespace obra::steps

// The closed-form baseline of the fit study (architecture sections 5 and 7):
// each of an arc's four tables as
//
//   y(T, C) = a0 + a1*C + a2*T + a3*T^2 / (T + a4*C + a5)
//
// with T the input transition (ns) and C the load (pF). It is the form the
// current-source surrogate replaced (design review P1) and stays as the
// yardstick the study prints beside it, with the surrogate's interface.
//
// Six parameters per quantity, fitted per quantity by the project's
// levenberg_marquardt to the budget points, on relative error with the same
// floor as the surrogate, from fixed starts with a fixed iteration count, so
// the same points give the same bits. a4 and a5 are held at or above zero:
// the denominator is a time scale, and so kept it never vanishes for
// positive T and C, so every prediction is finite.
#pragma once

#include <array>
#include <vector>

#include "fit/surrogate.h"

namespace obra::fit {

class ClosedForm {
 public:
  static constexpr int kParameters = 6;
  using Coefficients = std::array<double, kParameters>;  // a0 (ns), a1 (ns/pF), a2, a3, a4 (ns/pF) >= 0, a5 (ns) >= 0

  // LM steps per quantity: the form is cheap, so enough for the linear
  // coefficients to settle and the denominator's pair to converge.
  static constexpr int kIterations = 200;

  // Fits each quantity to all points (slew and load > 0 and finite, every
  // value finite; floor_ns > 0). Fewer points than parameters still give one
  // deterministic answer: LM's damping makes each step's system solvable, so
  // the fit lands on one of the many exact solutions, always the same one.
  // Throws FitError on an input it cannot use.
  static ClosedForm fit(const std::vector<TrainingPoint>& points, double floor_ns);
  // A closed form with the given coefficients (a4, a5 >= 0); throws FitError otherwise.
  static ClosedForm from_coefficients(const std::array<Coefficients, kQuantities>& a);

  // The four quantities at (slew, load); both must be positive and finite.
  Quantities predict(double slew_ns, double load_pf) const;

  const std::array<Coefficients, kQuantities>& coefficients() const { return a_; }

  // The form itself for one quantity's coefficients.
  static double value(const Coefficients& a, double slew_ns, double load_pf);

 private:
  std::array<Coefficients, kQuantities> a_{};
};

}  // namespace obra::fit

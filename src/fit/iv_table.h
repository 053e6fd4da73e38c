// One stage's DC output current I(V_in, V_out): the table that a `.dc` sweep
// of the stage's input and output voltages gives (templates/iv.sp), on a
// regular grid that runs plan::kSweepMargin past each rail so that a node
// pushed beyond a rail by Miller coupling is still inside it. A lookup outside
// the grid is an error, never a clamp.
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace obra::fit {

struct IvTable {
  std::string name;                          // for messages: which stage's sweep
  double vin0 = 0, dvin = 0; int nin = 0;    // vin grid: vin0 + i*dvin
  double vout0 = 0, dvout = 0; int nout = 0; // vout grid: vout0 + j*dvout
  std::vector<double> current;               // amperes into the output node, [i * nout + j]

  // At least 2 x 2 points, steps > 0, finite origins, nout * nin currents,
  // all finite. Throws FitError naming the table and the fault.
  void validate() const;
  // Bilinear, the last interval included; outside the grid throws FitError
  // naming the voltages and the range.
  double at(double vin, double vout) const;
  // max |dI/dVout| over the grid (finite differences of neighbouring points), S.
  double max_abs_slope() const;
  // The output's steady value for a fixed input: I(vin, v) = 0, bisected inside
  // the first grid interval (from vout0 up) where the current changes sign. No
  // sign change throws FitError: the stage has no steady state at that input.
  double steady_vout(double vin) const;

  // A table sampled from a known current law on the same grid for both axes,
  // lo..hi in steps of `step`: synthetic stages for tests and hand checks.
  static IvTable sample(std::string name, double lo, double hi, double step,
                        const std::function<double(double vin, double vout)>& current);

  double vin_max() const { return vin0 + (nin - 1) * dvin; }
  double vout_max() const { return vout0 + (nout - 1) * dvout; }
};

}  // namespace obra::fit

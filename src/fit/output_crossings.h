// The output's threshold crossings of one integrated edge, measured as the
// deck's `.measure` lines measure them.
#pragma once

#include <algorithm>
#include <cmath>

#include "fit/stage_chain.h"

namespace obra::fit {

// First crossings of the output's three thresholds in the edge's direction,
// linearly interpolated between steps, as `.measure ... RISE=1` / `FALL=1`.
struct OutputCrossings {
  bool rises;
  double level[3];  // delay threshold, first slew threshold, second slew threshold (volts)
  double at[3] = {NAN, NAN, NAN};
  double stop_beyond;  // the last threshold plus 5% of vdd in the edge's direction

  OutputCrossings(const Thresholds& th, bool output_rises) : rises(output_rises) {
    if (rises) {
      level[0] = th.vdd * th.out_rise, level[1] = th.vdd * th.slew_lower_rise, level[2] = th.vdd * th.slew_upper_rise;
      stop_beyond = std::max({level[0], level[1], level[2]}) + 0.05 * th.vdd;
    } else {
      level[0] = th.vdd * th.out_fall, level[1] = th.vdd * th.slew_upper_fall, level[2] = th.vdd * th.slew_lower_fall;
      stop_beyond = std::min({level[0], level[1], level[2]}) - 0.05 * th.vdd;
    }
  }
  void step(double t0, double v0, double t1, double v1) {
    for (int q = 0; q < 3; ++q) {
      if (!std::isnan(at[q])) continue;
      bool crossed = rises ? (v0 < level[q] && v1 >= level[q]) : (v0 > level[q] && v1 <= level[q]);
      if (crossed) at[q] = t0 + (level[q] - v0) / (v1 - v0) * (t1 - t0);
    }
  }
  bool all() const { return !std::isnan(at[0]) && !std::isnan(at[1]) && !std::isnan(at[2]); }
  bool done(double v) const { return all() && (rises ? v >= stop_beyond : v <= stop_beyond); }
};

}  // namespace obra::fit

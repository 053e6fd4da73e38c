// The time window of one measured edge, shared by the deck (tstop) and the
// current-source form that integrates the same edge: the ramp starts after
// the operating point has held for kEdgeStartSeconds; the run lasts the ramp
// plus a settling allowance of 2 ns for the cell's own stages and 40 ns per
// pF of load, about 25 output time constants of the weakest lpflow output
// stage. A deck whose output has not settled by then fails its point.
#pragma once

namespace obra::spice {

constexpr double kEdgeStartSeconds = 0.1e-9;

inline double edge_window_seconds(double tramp_s, double load_f) {
  return kEdgeStartSeconds + tramp_s + (2e-9 + 40e-9 * (load_f / 1e-12));
}

}  // namespace obra::spice

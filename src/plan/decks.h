// The decks of a plan: one group of points per timing arc (templates/arc.sp)
// and one per input pin's capacitance (templates/pincap.sp), rendered with
// the corner's thresholds, supplies and the side inputs' when levels.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "jobs/point_runner.h"
#include "plan/plan.h"

namespace obra::plan {

// Edge timing of one point, from its input transition and load (library units).
struct EdgeTiming {
  double tramp = 0;  // full 0-100% input ramp, ns: its lower..upper slew-threshold time is index_1 x derate
  double tstop = 0;  // ns: the output settles within 1% of its rail by then, or the point fails
  double tmax = 0;   // ns: the largest time step
};
// `rise`: the input's edge; thresholds of that edge set the ramp.
EdgeTiming edge_timing(const Corner& c, double index_1, double index_2, bool rise);

// The measures each arc point reports.
extern const std::vector<std::string> kArcMeasures;     // cell_rise, cell_fall, rise_transition, fall_transition, rise_end, fall_end
extern const std::vector<std::string> kPinCapMeasures;  // rise_capacitance, fall_capacitance

jobs::DeckGroup arc_group(const Plan& plan, const Arc& arc, const std::vector<Point>& points, const std::string& templates_dir);
jobs::DeckGroup pincap_group(const Plan& plan, const PinCap& pc, const std::string& templates_dir);
// One stage's DC sweep (templates/iv.sp): one point named by the stage, whose
// measures are "points" and the vector i[count^2] of currents (values i.0 ..
// i.<count^2 - 1>), output inner.
jobs::DeckGroup iv_group(const Plan& plan, const Stage& stage, const std::string& templates_dir);
std::vector<std::string> iv_measures(const Stage& stage);
std::string iv_group_name(const Stage& stage);

// A point whose output ended more than 1% of the supply away from its rail is
// unsettled: returns why, or "" when both edges settled.
std::string unsettled(const std::map<std::string, double>& values, double vdd);

}  // namespace obra::plan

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

// The points of one arc in a cell's deck.
struct ArcPoints {
  const Arc* arc = nullptr;
  std::vector<Point> points;
};

// The combinational arcs and input capacitances of one cell share a group
// (templates/arc.sp): every input has a source and every output a load of its
// own in the head, and each point sets them all, so the head depends on the
// cell alone and a point's key is the same in whichever group it runs. Edge-
// triggered arcs have decks of their own (plan/latch_decks.h). An input that a
// point neither ramps nor holds throws.
jobs::DeckGroup cell_group(const Plan& plan, const std::string& cell, const std::vector<ArcPoints>& arcs,
                           const std::vector<PinCap>& pincaps, const std::string& templates_dir);
std::string cell_group_name(const std::string& cell);
// A point's id in its cell's group: the arc's pins and side levels, then the
// point's own id ("A-X-SLEEP0-s0.01_c0.0005"); an input capacitance is
// "<pin>-capacitance".
std::string arc_point_id(const Arc& arc, const std::string& point_id);
std::string pincap_point_id(const PinCap& pc);

// The groups of these points and input capacitances: one per cell for its
// combinational arcs and pins (cell_group), one per edge-triggered arc
// (edge_group), in the order of the cells and arcs given.
std::vector<jobs::DeckGroup> delay_groups(const Plan& plan, const std::vector<ArcPoints>& arcs, const std::vector<PinCap>& pincaps,
                                          const std::string& templates_dir);
// Where a point of an arc runs: its group's name and its id there.
std::pair<std::string, std::string> arc_point_place(const Arc& arc, const std::string& point_id);
std::pair<std::string, std::string> pincap_place(const PinCap& pc);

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

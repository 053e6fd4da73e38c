// The latch's decks: its enable arc's points (templates/edge.sp), its
// setup, hold and pulse-width bisections (templates/constraint.sp), and the
// one-trial check of a written constraint that verify runs.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "jobs/point_runner.h"
#include "plan/plan.h"

namespace obra::plan {

// ---- Enable arc (templates/edge.sp) --------------------------------------
// Per point two transients, one per output edge, each from the operating
// point with the latch open and D at the old level: close, change D while
// closed, then open with the point's slew into its load. cell_rise and
// rise_transition come from D = 1, cell_fall and fall_transition from D = 0.
// Measures: kArcMeasures plus rise_before and fall_before, Q just before each
// opening edge starts (the guards).
extern const std::vector<std::string> kEdgeMeasures;
jobs::DeckGroup edge_group(const Plan& plan, const Arc& arc, const std::vector<Point>& points, const std::string& templates_dir);
// Why a point's preset failed, or "": Q must sit within 10% of the supply of
// the opposite rail before each measured edge (rise_before near 0 V,
// fall_before near vdd). A missing guard measure fails too.
std::string guard_failure(const std::map<std::string, double>& values, double vdd);

// ---- Constraints (templates/constraint.sp) -------------------------------
// One run per (constraint, data edge): a single stanza that bisects every
// grid point of the constraint's table in turn, each started from its
// neighbour's result, so the run is one cached point. data_rises: setup and
// hold, the data input's edge (rise_constraint when true); min_pulse_width,
// the data level during the pulse (1: the output rises when the latch
// opens). The stanza echoes, per grid point i (index_1), j (index_2; 0 for
// min_pulse_width), "v_<i>_<j>" (the constraint, seconds) and "d0_<i>_<j>"
// (the unconstrained delay it was judged against, seconds); an unbracketed
// grid point echoes its value as the word failed, which fails the run.
struct ConstraintRun {
  const Constraint* constraint = nullptr;
  bool data_rises = true;
  std::string id() const;   // "rise" or "fall": the point's id in the group
};
std::vector<ConstraintRun> constraint_runs(const Constraint& c);  // data rising, then falling
std::vector<std::string> constraint_measures(const Constraint& c);
jobs::DeckGroup constraint_group(const Plan& plan, const Constraint& c, const std::string& templates_dir);
// The bisection's step cap: the widest bracket halved to 1 ps (13 on the tt grid).
int bisection_steps(const Plan& plan, const Constraint& c);
// The most trials (transients) both runs of a constraint can take.
size_t constraint_transients(const Plan& plan, const Constraint& c);
std::string constraint_group_name(const Constraint& c);

// ---- One-trial check of a written value ------------------------------------
// Two single trials at one grid point (i, j) of a written table, each a
// fresh transient through the same deck and criterion as the bisection: at
// the written value moved by `margin` (seconds) to the passing side, which
// must pass, and to the failing side, which must fail. Point ids
// "<rise|fall>_inside" and "<rise|fall>_outside"; measure "pass" (1 or 0).
// The same for several grid points of one run in one group, named
// <constraint>:check:<rise|fall>, point ids "<rise|fall>_<side>_<i>_<j>".
struct CheckPoint {
  int i = 0, j = 0;
  double written_s = 0, margin_s = 0;
};
jobs::DeckGroup constraint_checks_group(const Plan& plan, const Constraint& c, bool data_rises, const std::vector<CheckPoint>& at,
                                        const std::string& templates_dir);
jobs::DeckGroup constraint_check_group(const Plan& plan, const Constraint& c, bool data_rises, int i, int j,
                                       double written_s, double margin_s, const std::string& templates_dir);

}  // namespace obra::plan

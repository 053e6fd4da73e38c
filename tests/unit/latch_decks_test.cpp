#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "jobs/point_runner.h"
#include "liberty/parser.h"
#include "netlist/graph.h"
#include "netlist/subckt.h"
#include "plan/branch_decks.h"
#include "plan/decks.h"
#include "plan/latch_decks.h"
#include "plan/plan.h"
#include "spice/measures.h"
#include "steps/results.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace obra;

namespace {

const char* const kLatch = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

const plan::Corner& tt_corner() {
  static const plan::Corner corner = [] {
    plan::Corner c = plan::locate(plan::pdk_root(), "sky130A", "tt");
    plan::read_header(liberty::parse_file(c.lib_path), c);
    return c;
  }();
  return corner;
}

// The latch by hand: the kit's subcircuit in `work`, its pins, one enable arc
// and its three constraints on the kit's grids.
plan::Plan latch_plan(const fs::path& work) {
  plan::Plan p;
  p.corner = tt_corner();
  netlist::Subckt sub = netlist::read_subckt(p.corner.spice_path, kLatch);
  plan::CellInfo cell;
  cell.name = kLatch;
  cell.netlist = (work / "latch.spice").string();
  std::ofstream(cell.netlist) << sub.text;
  cell.ports = sub.ports;
  cell.pins = {{"D", "input", "", "VPWR", "VGND"}, {"SLEEP_B", "input", "", "VPWR", "VGND"}, {"Q", "output", "IQ", "VPWR", "VGND"}};
  cell.pg_pins = {{"VGND", "primary_ground", "VGND"}, {"VNB", "pwell", "VNB"}, {"VPB", "nwell", "VPB"}, {"VPWR", "primary_power", "VPWR"}};
  p.cells.push_back(cell);

  plan::Arc a;
  a.cell = kLatch;
  a.output = "Q";
  a.related_pin = "SLEEP_B";
  a.timing_sense = a.arc_sense = "non_unate";
  a.timing_type = "rising_edge";
  a.data_pin = "D";
  a.kit_index_1 = {0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5};
  a.kit_index_2 = {0.0005, 0.00118, 0.0028, 0.00661, 0.0156, 0.0369, 0.162};
  p.arcs.push_back(a);

  std::vector<double> grid = {0.01, 0.5, 1.5};
  for (const char* type : {"setup_falling", "hold_falling"})
    p.constraints.push_back({kLatch, "D", "SLEEP_B", type, "D", "Q", true, grid, grid});
  p.constraints.push_back({kLatch, "SLEEP_B", "SLEEP_B", "min_pulse_width", "D", "Q", true, grid, {}});
  test::reduce_models_for(p, work);
  return p;
}

std::string templates() { return fs::absolute("templates").string(); }

const plan::Constraint& constraint(const plan::Plan& p, const std::string& type) {
  for (const auto& c : p.constraints)
    if (c.timing_type == type) return c;
  throw std::runtime_error("no constraint " + type);
}

std::string replace_all(std::string text, const std::string& from, const std::string& to) {
  for (size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
    text.replace(at, from.size(), to);
  return text;
}

// A stanza under another point id, so copies can share one deck.
std::string renamed(const std::string& stanza, const std::string& from, const std::string& to) {
  std::string s = replace_all(stanza, "@obra begin " + from + "\"", "@obra begin " + to + "\"");
  s = replace_all(s, "@obra end " + from + "\"", "@obra end " + to + "\"");
  return replace_all(s, "@obra " + from + " ", "@obra " + to + " ");
}

// The head without the models and the cell: the search logic alone runs.
std::string bare_head(const std::string& head, const std::string& model_file) {
  std::istringstream in(head);
  std::string line, out;
  while (std::getline(in, line))
    if (line != ".include \"" + model_file + "\"" && line.rfind("Xdut ", 0) != 0) out += line + "\n";
  return out;
}

// Every grid point's trial replaced by `trial`.
std::string with_trial(const std::string& stanza, const std::string& trial) {
  const std::string begin = "    * ---- trial ----\n", end = "    * ---- end trial ----\n";
  std::string out;
  size_t at = 0;
  for (size_t b = stanza.find(begin); b != std::string::npos; b = stanza.find(begin, at)) {
    size_t e = stanza.find(end, b);
    if (e == std::string::npos) throw std::runtime_error("trial block without its end");
    out += stanza.substr(at, b - at) + trial;
    at = e + end.size();
  }
  if (at == 0) throw std::runtime_error("no trial block in the stanza");
  return out + stanza.substr(at);
}

// A synthetic trial of a run whose data rises (old level 0 V, new 1.8 V):
// the unconstrained run reaches 1.8 V after d0; a constrained trial passes
// exactly when x >= threshold. Setup and pulse: Q reaches the new level or
// stays; hold: Q keeps the old level or follows the data.
std::string threshold_trial(bool hold, double threshold, double d0 = 1e-10) {
  char buf[1024];
  std::snprintf(buf, sizeof buf,
                "    echo \"trial x = $x\"\n"
                "    set crossed = 1\n"
                "    set delay = %.6g\n"
                "    set q_high = 1.8\n"
                "    set q_low = 0\n"
                "    set q_end = 1.8\n"
                "    if $closing > 0\n"
                "      if $x %s %.10g\n"
                "        set q_end = 0\n"
                "        set %s = 0\n"
                "      end\n"
                "    end\n",
                d0, hold ? ">=" : "<", threshold, hold ? "q_high" : "crossed");
  return buf;
}

// A trial whose measures are given; the unconstrained run ends at `free_end`
// after d0. Like the real trial, it sets all five measures in every run.
std::string measured_trial(double d0, double q_end, double q_high, double q_low, double delay, bool crossed = true,
                           double free_end = 1.8) {
  char buf[1024];
  std::snprintf(buf, sizeof buf,
                "    set crossed = 1\n"
                "    set delay = %.10g\n"
                "    set q_end = %.10g\n"
                "    set q_high = 1.8\n"
                "    set q_low = 0\n"
                "    if $closing > 0\n"
                "      set q_end = %.10g\n"
                "      set q_high = %.10g\n"
                "      set q_low = %.10g\n"
                "      set delay = %.10g\n"
                "      set crossed = %d\n"
                "    end\n",
                d0, free_end, q_end, q_high, q_low, delay, crossed ? 1 : 0);
  return buf;
}

// The trial lines a point printed between its begin and end.
int trials_of(const std::string& log, const std::string& id) {
  size_t b = log.find("@obra begin " + id + "\n"), e = log.find("@obra end " + id + "\n");
  if (b == std::string::npos || e == std::string::npos) return -1;
  int n = 0;
  for (size_t at = log.find("trial x = ", b); at != std::string::npos && at < e; at = log.find("trial x = ", at + 1)) ++n;
  return n;
}

// One table's values from an outcome: v_<i>_<j> in seconds.
double value_at(const spice::PointOutcome& o, int i, int j) {
  return o.values.at("v_" + std::to_string(i) + "_" + std::to_string(j));
}

}  // namespace


// ---- Rendering ------------------------------------------------------------

// Times in ns and loads in pF, each with its suffix: a factor-1000 slip fails.
TEST(LatchDecks, TimesAndLoadsCarryTheirSuffixes) {
  fs::path d = test::scratch("latch_decks", "units");
  plan::Plan p = latch_plan(d);
  plan::Point pt{p.arcs[0].id(), "p", 0, 0, 0.01, 0.0005, "fit"};
  std::string st = plan::edge_group(p, p.arcs[0], {pt}, templates()).points[0].stanza;
  std::smatch m;
  ASSERT_TRUE(std::regex_search(st, m, std::regex("alterparam cload=(\\S+)")));
  EXPECT_NEAR(test::spice_value(m[1]), 5e-16, 1e-22) << m[1];
  ASSERT_TRUE(std::regex_search(st, m, std::regex("alterparam tramp=(\\S+)")));
  EXPECT_NEAR(test::spice_value(m[1]), 0.01e-9 / 0.6, 1e-18) << m[1];
  // The window after the opening edge: ramp + 2 ns + 40 ns per pF, from topen = 2.1 ns.
  ASSERT_TRUE(std::regex_search(st, m, std::regex("tran \\S+ (\\S+) 0")));
  EXPECT_NEAR(test::spice_value(m[1]), 2.1e-9 + 0.01e-9 / 0.6 + 2e-9 + 40e-9 * 0.0005, 1e-15) << m[1];
  ASSERT_TRUE(std::regex_search(st, m, std::regex("TD=(\\S+)")));
  EXPECT_NEAR(test::spice_value(m[1]), 2.1e-9, 1e-18) << m[1];

  auto g = plan::constraint_group(p, constraint(p, "setup_falling"), templates());
  std::string cs = g.points[0].stanza;
  EXPECT_NE(g.head.find("Cload Q 0 0.001p"), std::string::npos) << g.head;
  // Grid point (2, 1): the close at 1.5 ns, the data edge at 0.5 ns; ramps are slew / 0.6.
  size_t at = cs.find("* Grid point (2, 1)");
  ASSERT_NE(at, std::string::npos);
  ASSERT_TRUE(std::regex_search(cs.cbegin() + at, cs.cend(), m, std::regex("set tr_shut = (\\S+)")));
  EXPECT_NEAR(test::spice_value(m[1]), 1.5e-9 / 0.6, 1e-18) << m[1];
  ASSERT_TRUE(std::regex_search(cs.cbegin() + at, cs.cend(), m, std::regex("set tr_data = (\\S+)")));
  EXPECT_NEAR(test::spice_value(m[1]), 0.5e-9 / 0.6, 1e-18) << m[1];
  ASSERT_TRUE(std::regex_search(cs.cbegin() + at, cs.cend(), m, std::regex("set span_grid = (\\S+)")));
  EXPECT_NEAR(test::spice_value(m[1]), 3e-9, 1e-18) << m[1];
  ASSERT_TRUE(std::regex_search(cs.cbegin() + at, cs.cend(), m, std::regex("\\(ww <= (\\S+)\\)")));
  EXPECT_NEAR(test::spice_value(m[1]), 1e-12, 1e-21) << m[1];
  ASSERT_TRUE(std::regex_search(cs, m, std::regex("set max_steps = (\\d+)")));
  // The widest bracket, 2 x (3 ns + 1 ns allowed for d0), to 1 ps: 13 halvings.
  EXPECT_EQ(m[1], "13");
}

TEST(LatchDecks, GridPointsInSnakeOrderAndNames) {
  fs::path d = test::scratch("latch_decks", "snake");
  plan::Plan p = latch_plan(d);
  const auto& setup = constraint(p, "setup_falling");
  auto g = plan::constraint_group(p, setup, templates());
  ASSERT_EQ(g.points.size(), 2u);
  EXPECT_EQ(g.points[0].id, "rise");
  EXPECT_EQ(g.points[1].id, "fall");
  EXPECT_EQ(g.name, "sky130_fd_sc_hd__lpflow_inputisolatch_1:D:setup_falling");
  std::vector<std::string> order;
  std::regex grid("\\* Grid point \\((\\d), (\\d)\\)");
  const std::string& st = g.points[0].stanza;
  for (auto it = std::sregex_iterator(st.begin(), st.end(), grid); it != std::sregex_iterator(); ++it)
    order.push_back((*it)[1].str() + (*it)[2].str());
  EXPECT_EQ(order, (std::vector<std::string>{"00", "01", "02", "12", "11", "10", "20", "21", "22"}));
  EXPECT_EQ(plan::constraint_measures(setup).size(), 18u);
  EXPECT_EQ(g.points[0].names, plan::constraint_measures(setup));

  const auto& pulse = constraint(p, "min_pulse_width");
  EXPECT_EQ(plan::constraint_measures(pulse), (std::vector<std::string>{"v_0_0", "d0_0_0", "v_1_0", "d0_1_0", "v_2_0", "d0_2_0"}));
  auto pg = plan::constraint_group(p, pulse, templates());
  // The pulse source is the live one; the single close is commented out.
  EXPECT_NE(pg.head.find("\nVSLEEP_B SLEEP_B 0 PWL(0 'ven_open' 'tpreset'"), std::string::npos) << pg.head;
  EXPECT_NE(pg.head.find("\n* VSLEEP_B SLEEP_B 0 PWL(0 'ven_open' 'tshut0'"), std::string::npos) << pg.head;
  auto check = plan::constraint_check_group(p, setup, false, 1, 2, 0.25e-9, 2e-12, templates());
  EXPECT_EQ(check.name, "sky130_fd_sc_hd__lpflow_inputisolatch_1:D:setup_falling:check:fall:1_2");
  ASSERT_EQ(check.points.size(), 2u);
  EXPECT_EQ(check.points[0].id, "fall_inside");
  EXPECT_EQ(check.points[1].id, "fall_outside");
  EXPECT_NE(check.points[0].stanza.find("set x_single = 0.252n"), std::string::npos);
  EXPECT_NE(check.points[1].stanza.find("set x_single = 0.248n"), std::string::npos);
}

// An active-low enable: open at 0 V, opened by its falling edge, closed by its rising one.
TEST(LatchDecks, ActiveLowEnableTurnsEveryLevelAndEdge) {
  fs::path d = test::scratch("latch_decks", "active_low");
  plan::Plan p = latch_plan(d);
  plan::Arc a = p.arcs[0];
  a.timing_type = "falling_edge";
  plan::Point pt{a.id(), "p", 0, 0, 0.5, 0.0005, "fit"};
  auto g = plan::edge_group(p, a, {pt}, templates());
  EXPECT_NE(g.head.find(".param ven_open=0 ven_shut=1.8 "), std::string::npos) << g.head;
  EXPECT_NE(g.points[0].stanza.find("TRIG v(SLEEP_B) VAL=0.9 FALL=1 TD=2.1n TARG v(Q) VAL=0.9 RISE=1"), std::string::npos);
  plan::Constraint c = constraint(p, "setup_falling");
  c.timing_type = "setup_rising";
  c.enable_high = false;
  auto cg = plan::constraint_group(p, c, templates());
  EXPECT_NE(cg.head.find(".param ven_open=0 ven_shut=1.8 "), std::string::npos) << cg.head;
  plan::Constraint w = constraint(p, "min_pulse_width");
  w.enable_high = false;
  auto wg = plan::constraint_group(p, w, templates());
  EXPECT_NE(wg.points[0].stanza.find("meas tran trig_peak_m MIN v(SLEEP_B) FROM=2.1n"), std::string::npos);
  EXPECT_NE(wg.points[0].stanza.find("TRIG v(SLEEP_B) VAL=0.9 FALL=1 TD=2.1n"), std::string::npos);
}

TEST(LatchDecks, GarbledInputsAreRefusedByName) {
  fs::path d = test::scratch("latch_decks", "garbled");
  plan::Plan p = latch_plan(d);
  auto throws_with = [](const std::function<void()>& f, const std::string& text) {
    try {
      f();
    } catch (const std::exception& e) {
      EXPECT_NE(std::string(e.what()).find(text), std::string::npos) << e.what();
      return;
    }
    ADD_FAILURE() << "no error, expected one naming " << text;
  };
  plan::Point pt{p.arcs[0].id(), "p", 0, 0, 0.01, 0.0005, "fit"};
  plan::Arc a = p.arcs[0];
  a.timing_type = "combinational";
  throws_with([&] { plan::edge_group(p, a, {pt}, templates()); }, "'combinational' is not rising_edge or falling_edge");
  a = p.arcs[0];
  a.data_pin = "";
  throws_with([&] { plan::edge_group(p, a, {pt}, templates()); }, "no data pin");
  a.data_pin = "DX";
  throws_with([&] { plan::edge_group(p, a, {pt}, templates()); }, "data pin DX is not an input pin");

  plan::Constraint c = constraint(p, "setup_falling");
  c.timing_type = "setup_rising";
  throws_with([&] { plan::constraint_group(p, c, templates()); }, "closes on the enable's falling edge");
  c.timing_type = "recovery_falling";
  throws_with([&] { plan::constraint_group(p, c, templates()); }, "'recovery_falling' is not setup_*");
  c = constraint(p, "hold_falling");
  c.kit_index_2 = {};
  throws_with([&] { plan::constraint_group(p, c, templates()); }, "index_2 is empty");
  c.kit_index_2 = {0.5, 0.01};
  throws_with([&] { plan::constraint_group(p, c, templates()); }, "index_2 is not increasing at 0.01");
  c.kit_index_2 = {-0.5};
  throws_with([&] { plan::constraint_group(p, c, templates()); }, "is not a positive transition");
  c = constraint(p, "min_pulse_width");
  c.kit_index_2 = {0.01};
  throws_with([&] { plan::constraint_group(p, c, templates()); }, "min_pulse_width has one axis");
  c = constraint(p, "setup_falling");
  throws_with([&] { plan::constraint_check_group(p, c, true, 3, 0, 0, 1e-12, templates()); }, "grid point (3, 0) is outside its 3 x 3 grid");
  throws_with([&] { plan::constraint_check_group(p, c, true, 0, 0, 0, 0, templates()); }, "margin 0 s is not a positive time");

  // A template whose stanza lost its grid point markers.
  fs::create_directories(d / "broken");
  std::string text = test::slurp("templates/constraint.sp");
  std::ofstream(d / "broken" / "constraint.sp") << replace_all(text, "* ---- end grid point ----", "* end of the grid point");
  throws_with([&] { plan::constraint_group(p, constraint(p, "setup_falling"), (d / "broken").string()); }, "exactly one '* ---- grid point ----'");
}

// ---- The preset guard ------------------------------------------------------

TEST(GuardFailure, QMustSitNearTheOppositeRail) {
  std::map<std::string, double> v = {{"rise_before", 0.0}, {"fall_before", 1.8}};
  EXPECT_EQ(plan::guard_failure(v, 1.8), "");
  // 0.18 V is the limit: just inside passes, just past fails, on either rail.
  v["rise_before"] = 0.179;
  EXPECT_EQ(plan::guard_failure(v, 1.8), "");
  v["rise_before"] = 0.181;
  EXPECT_NE(plan::guard_failure(v, 1.8).find("rise_before 0.181 V"), std::string::npos) << plan::guard_failure(v, 1.8);
  v["rise_before"] = -0.181;
  EXPECT_NE(plan::guard_failure(v, 1.8).find("rise_before"), std::string::npos);
  v = {{"rise_before", 0.0}, {"fall_before", 1.621}};
  EXPECT_EQ(plan::guard_failure(v, 1.8), "");
  v["fall_before"] = 1.619;
  EXPECT_NE(plan::guard_failure(v, 1.8).find("fall_before 1.619 V"), std::string::npos);
  // Mid-rail on both: the first guard is named.
  v = {{"rise_before", 0.9}, {"fall_before", 0.9}};
  EXPECT_NE(plan::guard_failure(v, 1.8).find("rise_before 0.9 V"), std::string::npos);
  v = {{"rise_before", 0.0}, {"fall_before", std::nan("")}};
  EXPECT_NE(plan::guard_failure(v, 1.8).find("fall_before"), std::string::npos);
  EXPECT_EQ(plan::guard_failure({{"fall_before", 1.8}}, 1.8), "no rise_before measure");
  EXPECT_EQ(plan::guard_failure({{"rise_before", 0.0}}, 1.8), "no fall_before measure");
}

// ---- The search logic on synthetic trials ----------------------------------

// The bisection without ngspice's models: every trial is replaced by a
// threshold, so pass exactly when x >= T. All cases run in one deck.
TEST(ConstraintSearch, FindsNegativeConstraintsAndRefusesAMissingBracket) {
  fs::path d = test::scratch("latch_decks", "search");
  plan::Plan p = latch_plan(d);
  const auto& setup = constraint(p, "setup_falling");
  const auto& hold = constraint(p, "hold_falling");
  const auto& pulse = constraint(p, "min_pulse_width");
  // One grid point at the fastest slews: B = 0.01 + 0.01 + d0 = 0.12 ns with d0 = 0.1 ns.
  plan::Constraint small = setup;
  small.kit_index_1 = {0.01};
  small.kit_index_2 = {0.01};
  // One grid point at the slowest: B = 3.1 ns, a bracket of 6.2 ns.
  plan::Constraint wide = setup;
  wide.kit_index_1 = {1.5};
  wide.kit_index_2 = {1.5};
  auto rise_of = [&](const plan::Constraint& c) { return plan::constraint_group(p, c, templates()).points[0].stanza; };
  const double B = 0.12e-9, res = 1e-12;
  struct Case {
    std::string id;
    const plan::Constraint* c;
    bool hold;
    double threshold;
  };
  std::vector<Case> cases = {
      {"setup_neg", &setup, false, -0.17e-9},  {"hold_neg", &hold, true, -0.58e-9},
      {"everywhere", &small, false, -1e-6},    {"nowhere", &small, false, 1e-6},
      {"inside_hi", &small, false, B - 0.5e-12}, {"past_hi", &small, false, B + 0.5e-12},
      {"inside_lo", &small, false, -B + 0.5e-12}, {"past_lo", &small, false, -B - 0.5e-12},
      {"pair_a", &wide, false, 0.2e-9},         {"pair_b", &wide, false, 0.2e-9 + 1.5e-12},
      {"count_short", &wide, false, 0.2e-9},
      // Pulse width: the bracket is [0, 1.5 ns + d0].
      {"pulse_pos", &pulse, false, 0.05e-9},     {"pulse_zero", &pulse, false, -1e-6},
      {"pulse_never", &pulse, false, 10e-9}};
  std::string deck = bare_head(plan::constraint_group(p, setup, templates()).head, p.corner.model_file);
  std::vector<std::string> ids;
  for (const auto& k : cases) {
    std::string st = renamed(with_trial(rise_of(*k.c), threshold_trial(k.hold, k.threshold)), "rise", k.id);
    // One halving short of what the widest bracket needs: the last step is just past 1 ps.
    if (k.id == "count_short") st = replace_all(st, "set max_steps = 13", "set max_steps = 12");
    deck += st;
    ids.push_back(k.id);
  }
  deck += plan::constraint_group(p, setup, templates()).tail;
  std::string log = test::run_ngspice(d, deck);
  auto full = spice::parse_points(log, 0, ids, plan::constraint_measures(setup));
  auto one = spice::parse_points(log, 0, ids, plan::constraint_measures(small));
  auto widths = spice::parse_points(log, 0, ids, plan::constraint_measures(pulse));
  auto at = [&](const std::string& id, bool grid) {
    size_t k = std::find(ids.begin(), ids.end(), id) - ids.begin();
    return grid ? full.at(k) : one.at(k);
  };

  // Negative setup and hold: every grid point within one step above the threshold.
  for (const char* id : {"setup_neg", "hold_neg"}) {
    auto o = at(id, true);
    ASSERT_EQ(o.failure, "") << id;
    double t = id == std::string("setup_neg") ? -0.17e-9 : -0.58e-9;
    for (int i = 0; i < 3; ++i)
      for (int j = 0; j < 3; ++j) {
        EXPECT_GE(value_at(o, i, j), t) << id << " " << i << j;
        EXPECT_LE(value_at(o, i, j), t + res) << id << " " << i << j;
        EXPECT_DOUBLE_EQ(o.values.at("d0_" + std::to_string(i) + "_" + std::to_string(j)), 1e-10);
      }
  }
  // A neighbour's result narrows the search: fewer trials than nine lone searches.
  EXPECT_LT(trials_of(log, "setup_neg"), 9 * (3 + 13)) << trials_of(log, "setup_neg");

  // No bracket: a failed point, never 0 or the bracket's end.
  EXPECT_NE(at("everywhere", false).failure.find("no bracket, the trial at the failing end"), std::string::npos) << at("everywhere", false).failure;
  EXPECT_NE(at("nowhere", false).failure.find("no bracket, the trial at the passing end"), std::string::npos) << at("nowhere", false).failure;
  EXPECT_NE(log.find("@obra everywhere v_0_0 failed"), std::string::npos);
  EXPECT_NE(at("past_hi", false).failure.find("passing end"), std::string::npos) << at("past_hi", false).failure;
  EXPECT_NE(at("past_lo", false).failure.find("failing end"), std::string::npos) << at("past_lo", false).failure;
  ASSERT_EQ(at("inside_hi", false).failure, "");
  EXPECT_NEAR(value_at(at("inside_hi", false), 0, 0), B, 1e-16);
  ASSERT_EQ(at("inside_lo", false).failure, "");
  EXPECT_GE(value_at(at("inside_lo", false), 0, 0), -B + 0.5e-12);
  EXPECT_LE(value_at(at("inside_lo", false), 0, 0), -B + 0.5e-12 + res);

  // The full count resolves the widest bracket below 1 ps, so thresholds 1.5 ps
  // apart are told apart; one step fewer ends by count just past 1 ps.
  auto a = at("pair_a", false), b = at("pair_b", false), c = at("count_short", false);
  ASSERT_EQ(a.failure, "");
  ASSERT_EQ(b.failure, "");
  EXPECT_GE(value_at(a, 0, 0), 0.2e-9);
  EXPECT_LE(value_at(a, 0, 0), 0.2e-9 + res);
  EXPECT_GE(value_at(b, 0, 0), 0.2e-9 + 1.5e-12);
  EXPECT_LE(value_at(b, 0, 0), 0.2e-9 + 1.5e-12 + res);
  EXPECT_EQ(trials_of(log, "pair_a"), 3 + 13);
  EXPECT_EQ(trials_of(log, "count_short"), 3 + 12);
  // Ended by count with the bracket still 1.51 ps wide: a failed point, not a coarser value.
  EXPECT_NE(c.failure.find("the bracket is still 1.51"), std::string::npos) << c.failure;

  // A pulse must reach its rail: never narrower than its full ramp (the
  // slew / 0.6 at the kit's 20-80% thresholds), so 0.05 ns holds at the
  // fastest slew only.
  auto width = widths[std::find(ids.begin(), ids.end(), "pulse_pos") - ids.begin()];
  auto zero = widths[std::find(ids.begin(), ids.end(), "pulse_zero") - ids.begin()];
  ASSERT_EQ(width.failure, "");
  ASSERT_EQ(zero.failure, "");
  for (int i = 0; i < 3; ++i) {
    const double ramp = pulse.kit_index_1[size_t(i)] * 1e-9 / 0.6;
    EXPECT_GE(value_at(width, i, 0), std::max(0.05e-9, ramp)) << i;
    EXPECT_LE(value_at(width, i, 0), std::max(0.05e-9, ramp) + res) << i;
    // A latch that takes any pulse: the width is the full ramp itself.
    EXPECT_GE(value_at(zero, i, 0), ramp) << i;
    EXPECT_LE(value_at(zero, i, 0), ramp + res) << i;
  }
  // A latch that takes no pulse up to the bracket's end: no bracket, a failed run.
  auto never = widths[std::find(ids.begin(), ids.end(), "pulse_never") - ids.begin()];
  EXPECT_NE(never.failure.find("no bracket, the trial at the passing end"), std::string::npos) << never.failure;
}

// The pass criterion on given measures, through the check's single trial.
TEST(ConstraintSearch, PassCriterionAtItsLimits) {
  fs::path d = test::scratch("latch_decks", "criterion");
  plan::Plan p = latch_plan(d);
  const auto& setup = constraint(p, "setup_falling");
  const auto& hold = constraint(p, "hold_falling");
  const auto& pulse = constraint(p, "min_pulse_width");
  auto single = [&](const plan::Constraint& c, bool rises) {
    return plan::constraint_check_group(p, c, rises, 0, 0, 0.05e-9, 1e-12, templates()).points[0];
  };
  const double d0 = 1e-10, vdd = 1.8;
  struct Case {
    std::string id;
    const plan::Constraint* c;
    bool rises;
    std::string trial;
    int pass;
  };
  std::vector<Case> cases = {
      // Setup, data rising: Q at 1.8 V within 1.1 x d0.
      {"setup_9pct", &setup, true, measured_trial(d0, vdd, vdd, 0, 1.09 * d0), 1},
      {"setup_11pct", &setup, true, measured_trial(d0, vdd, vdd, 0, 1.11 * d0), 0},
      {"setup_wrong_level", &setup, true, measured_trial(d0, 0, vdd, 0, d0), 0},
      {"setup_level_in", &setup, true, measured_trial(d0, vdd - 0.17, vdd, 0, d0), 1},
      {"setup_level_out", &setup, true, measured_trial(d0, vdd - 0.19, vdd, 0, d0), 0},
      {"setup_no_edge", &setup, true, measured_trial(d0, vdd, vdd, 0, d0, false), 0},
      // Setup, data falling: Q at 0 V.
      {"setup_fall_ok", &setup, false, measured_trial(d0, 0, vdd, 0, 1.09 * d0, true, 0), 1},
      {"setup_fall_wrong", &setup, false, measured_trial(d0, vdd, vdd, 0, d0, true, 0), 0},
      // Hold, data rising: Q keeps 0 V, no glitch past 0.18 V either way.
      {"hold_quiet", &hold, true, measured_trial(d0, 0, 0.17, -0.17, 0), 1},
      {"hold_high_glitch", &hold, true, measured_trial(d0, 0, 0.19, -0.17, 0), 0},
      {"hold_low_glitch", &hold, true, measured_trial(d0, 0, 0.17, -0.19, 0), 0},
      {"hold_followed", &hold, true, measured_trial(d0, vdd, vdd, 0, d0), 0},
      // Hold, data falling: Q keeps 1.8 V.
      {"hold_fall_quiet", &hold, false, measured_trial(d0, vdd, vdd + 0.17, vdd - 0.17, 0, true, 0), 1},
      {"hold_fall_dip", &hold, false, measured_trial(d0, vdd, vdd, vdd - 0.19, 0, true, 0), 0},
      // Pulse width, D = 1 during the pulse.
      {"pulse_9pct", &pulse, true, measured_trial(d0, vdd, vdd, 0, 1.09 * d0), 1},
      {"pulse_11pct", &pulse, true, measured_trial(d0, vdd, vdd, 0, 1.11 * d0), 0},
      {"pulse_wrong_level", &pulse, true, measured_trial(d0, 0, vdd, 0, d0), 0},
      // A negative d0 (Q before the enable's 50% point): 10% of its size, not 1.1 x d0.
      {"pulse_negative_in", &pulse, true, measured_trial(-d0, vdd, vdd, 0, -0.91 * d0), 1},
      {"pulse_negative_out", &pulse, true, measured_trial(-d0, vdd, vdd, 0, -0.89 * d0), 0},
  };
  std::string deck = bare_head(plan::constraint_group(p, setup, templates()).head, p.corner.model_file);
  std::vector<std::string> ids;
  for (const auto& k : cases) {
    auto job = single(*k.c, k.rises);
    deck += renamed(with_trial(job.stanza, k.trial), job.id, k.id);
    ids.push_back(k.id);
  }
  // A check whose unconstrained run never crossed cannot judge: a failed point, not a 0.
  auto job = single(setup, true);
  std::string never = "    set crossed = 0\n    set delay = 0\n    set q_end = 0\n    set q_high = 0\n    set q_low = 0\n";
  deck += renamed(with_trial(job.stanza, never), job.id, "no_d0");
  ids.push_back("no_d0");
  deck += plan::constraint_group(p, setup, templates()).tail;
  std::string log = test::run_ngspice(d, deck);
  auto out = spice::parse_points(log, 0, ids, {"pass"});
  for (size_t k = 0; k < cases.size(); ++k) {
    ASSERT_EQ(out[k].failure, "") << cases[k].id;
    EXPECT_EQ(out[k].values.at("pass"), cases[k].pass) << cases[k].id;
  }
  EXPECT_NE(out.back().failure.find("did not cross 0.9 V and settle at 1.8 V in the unconstrained run"), std::string::npos) << out.back().failure;
}

// ---- Against ngspice on the kit latch ----------------------------------------

// The enable arc's point at 0.01 ns / 0.5 fF, and a copy whose preset leaves Q
// mid-rail: the latch never closes and D rises just before the opening edge.
TEST(EdgeDeck, BothEdgesMeasuredAndAMidRailPresetFailsTheGuard) {
  fs::path d = test::scratch("latch_decks", "edge");
  plan::Plan p = latch_plan(d);
  plan::Point pt{p.arcs[0].id(), "good", 0, 0, 0.01, 0.0005, "fit"};
  auto g = plan::edge_group(p, p.arcs[0], {pt}, templates());
  std::string bad = renamed(g.points[0].stanza, "good", "midrail");
  bad = replace_all(bad, "alterparam vd_new=1.8\n", "alterparam vd_new=1.8\nalterparam ven_shut=1.8\nalterparam tdata=2.0n\n");
  std::string log = test::run_ngspice(d, g.head + g.points[0].stanza + bad + g.tail);
  auto out = spice::parse_points(log, 0, {"good", "midrail"}, plan::kEdgeMeasures);
  ASSERT_EQ(out[0].failure, "") << log;
  const auto& v = out[0].values;
  // The hand measurement on the same netlist: 134.6 ps and 203.6 ps.
  EXPECT_NEAR(v.at("cell_rise"), 134.6e-12, 1e-12);
  EXPECT_NEAR(v.at("cell_fall"), 203.6e-12, 1e-12);
  EXPECT_GT(v.at("rise_transition"), 5e-12);
  EXPECT_LT(v.at("rise_transition"), 100e-12);
  EXPECT_GT(v.at("fall_transition"), 5e-12);
  EXPECT_LT(v.at("fall_transition"), 100e-12);
  EXPECT_EQ(plan::guard_failure(v, 1.8), "");
  EXPECT_EQ(plan::unsettled(v, 1.8), "");
  EXPECT_NE(out[1].failure.find("preset guard failed: rise_before = "), std::string::npos) << out[1].failure;
  // The same mid-rail value through the guard function.
  std::smatch m;
  ASSERT_TRUE(std::regex_search(log, m, std::regex("rise_before = (\\S+) V, Q must be")));
  double mid = std::stod(m[1]);
  EXPECT_GT(mid, 0.18);
  EXPECT_LT(mid, 1.62);
  EXPECT_NE(plan::guard_failure({{"rise_before", mid}, {"fall_before", 1.8}}, 1.8).find("rise_before"), std::string::npos);
}

// One real search at the fastest grid point (setup, D rising) against a hand
// scan of single trials around it, all in one deck.
TEST(ConstraintDeck, SetupSearchAgreesWithAScanOfSingleTrials) {
  fs::path d = test::scratch("latch_decks", "setup");
  plan::Plan p = latch_plan(d);
  plan::Constraint c = constraint(p, "setup_falling");
  c.kit_index_1 = {0.01};
  c.kit_index_2 = {0.01};
  auto g = plan::constraint_group(p, c, templates());
  std::string deck = g.head + g.points[0].stanza;
  std::vector<std::string> scan_ids;
  std::vector<double> scan_x;
  for (double margin : {1e-12, 5e-12, 10e-12}) {
    auto check = plan::constraint_check_group(p, c, true, 0, 0, 10e-12, margin, templates());
    for (const auto& job : check.points) {
      std::string id = job.id + "_" + std::to_string(int(std::lround(margin * 1e12)));
      deck += renamed(job.stanza, job.id, id);
      scan_ids.push_back(id);
      scan_x.push_back(job.id == "rise_inside" ? 10e-12 + margin : 10e-12 - margin);
    }
  }
  deck += g.tail;
  std::string log = test::run_ngspice(d, deck);
  std::vector<std::string> ids = {"rise"};
  ids.insert(ids.end(), scan_ids.begin(), scan_ids.end());
  auto search = spice::parse_points(log, 0, ids, plan::constraint_measures(c));
  auto scan = spice::parse_points(log, 0, ids, {"pass"});
  ASSERT_EQ(search[0].failure, "") << log;
  double v = value_at(search[0], 0, 0), d0 = search[0].values.at("d0_0_0");
  // d0 by hand: 95.5 ps with the latch open.
  EXPECT_NEAR(d0, 95.5e-12, 1e-12);
  // Fails at 0, passes by +10 ps (hand runs); the search lands in between.
  EXPECT_GT(v, 0);
  EXPECT_LT(v, 11e-12);
  for (size_t k = 0; k < scan_ids.size(); ++k) {
    ASSERT_EQ(scan[k + 1].failure, "") << scan_ids[k];
    EXPECT_EQ(scan[k + 1].values.at("pass"), scan_x[k] >= v ? 1 : 0) << scan_ids[k] << " at " << scan_x[k] << " s, search " << v;
  }
}

// verify's checks of every written value: one group per run, two trials per grid point.
TEST(LatchDecks, ChecksOfSeveralGridPointsShareOneGroup) {
  fs::path d = test::scratch("latch_decks", "checks");
  plan::Plan p = latch_plan(d);
  const auto& hold = constraint(p, "hold_falling");
  auto g = plan::constraint_checks_group(p, hold, true, {{0, 1, 0.1e-9, 5e-12}, {2, 2, -0.2e-9, 10e-12}}, templates());
  EXPECT_EQ(g.name, "sky130_fd_sc_hd__lpflow_inputisolatch_1:D:hold_falling:check:rise");
  ASSERT_EQ(g.points.size(), 4u);
  EXPECT_EQ(g.points[0].id, "rise_inside_0_1");
  EXPECT_EQ(g.points[1].id, "rise_outside_0_1");
  EXPECT_EQ(g.points[3].id, "rise_outside_2_2");
  EXPECT_NE(g.points[0].stanza.find("set x_single = 0.105n"), std::string::npos);
  EXPECT_NE(g.points[3].stanza.find("set x_single = -0.21n"), std::string::npos);
  EXPECT_THROW(plan::constraint_checks_group(p, hold, true, {}, templates()), std::runtime_error);
  EXPECT_THROW(plan::constraint_checks_group(p, hold, true, {{3, 0, 0.0, 1e-12}}, templates()), std::runtime_error);
}

// ---- Capacitance sweeps -------------------------------------------------------

namespace {

// A capacitance group of the kit latch's devices, its subcircuit in `work`.
plan::BranchTable latch_group(const plan::Plan& p, const fs::path& work, const std::string& id, const netlist::GraphBranch& b,
                              int count, double vstep) {
  netlist::Subckt sub = netlist::read_subckt(p.corner.spice_path, kLatch);
  const std::set<std::string> rails = {"VGND", "VNB", "VPB", "VPWR"};
  netlist::Variant v = netlist::branch_subckt(sub, b, rails, std::string(kLatch) + "_" + id, "the capacitance sweep of their group");
  plan::BranchTable t;
  t.arc = p.arcs[0].id();
  t.id = id;
  t.edges = "rise fall";
  t.node = b.node;
  t.gates = b.gates;
  t.held = b.held;
  t.devices = b.devices;
  t.subckt = v.name;
  t.ports = v.ports;
  t.netlist = (work / (id + ".spice")).string();
  std::ofstream(t.netlist) << v.text;
  t.vlow = -0.4;
  t.vstep = vstep;
  t.vhigh = t.vlow + (count - 1) * vstep;
  t.count = count;
  return t;
}

}  // namespace

// The output inverter on a 3 x 3 grid and the feedback pull-up stack, three
// nets on a 2 x 2 x 2 grid. At (-0.4 V, -0.4 V) a hand run of four ac
// analyses on X1 X6 alone gave C(a_476_47#) 1.7702 fF, C(Q) 0.5553 fF,
// dQ(Q)/dV(a_476_47#) -0.5831 fF and dQ(a_476_47#)/dV(Q) -0.2432 fF.
TEST(CapacitanceDeck, OutputInverterAndAThreeNetStack) {
  fs::path d = test::scratch("latch_decks", "capacitance");
  plan::Plan p = latch_plan(d);
  const plan::BranchTable two = latch_group(p, d, "c1", {"Q", {"a_476_47#"}, {}, {"X1", "X6"}}, 3, 1.3);
  const plan::BranchTable three = latch_group(p, d, "c2", {"a_476_47#", {"a_629_21#", "a_193_47#"}, {}, {"X0", "X3"}}, 2, 2.6);
  for (const auto* t : {&two, &three}) {
    auto g = plan::capacitance_group(p, *t, templates());
    ASSERT_EQ(g.points.size(), 1u);
    const auto names = plan::capacitance_measures(*t);
    EXPECT_EQ(names.size(), t == &two ? 18u : 24u);
    std::string log = test::run_ngspice(d, g.head + g.points[0].stanza + g.tail);
    auto out = spice::parse_points(log, 0, {t->id}, names);
    ASSERT_EQ(out[0].failure, "") << log;
    jobs::PointResult r;
    r.values = out[0].values;
    const steps::CapValues v = steps::capacitance_values(*t, r);
    ASSERT_EQ(v.failure, "");
    const size_t n = size_t(t->dims());
    ASSERT_EQ(v.capacitance.size(), (t == &two ? 9u : 8u) * n * n);
    if (t == &two) {
      EXPECT_NEAR(v.capacitance[0], 1.7702e-15, 0.002e-15);
      EXPECT_NEAR(v.capacitance[1], -0.2432e-15, 0.002e-15);
      EXPECT_NEAR(v.capacitance[2], -0.5831e-15, 0.002e-15);
      EXPECT_NEAR(v.capacitance[3], 0.5553e-15, 0.002e-15);
    }
    // Every self capacitance is positive (the couplings need not be: the
    // charge model is not reciprocal).
    for (size_t point = 0; point < v.capacitance.size() / (n * n); ++point)
      for (size_t i = 0; i < n; ++i) EXPECT_GT(v.capacitance[(point * n + i) * n + i], 0) << point << " " << i;
  }
}

TEST(CapacitanceDeck, GarbledOrMissingValuesFailThePoint) {
  fs::path d = test::scratch("latch_decks", "capacitance_garbled");
  plan::Plan p = latch_plan(d);
  plan::BranchTable t = latch_group(p, d, "c1", {"Q", {"a_476_47#"}, {}, {"X1", "X6"}}, 2, 2.6);
  jobs::PointResult r;
  for (const auto& name : plan::capacitance_measures(t)) {
    const std::string base = name.substr(0, name.find('['));
    for (int i = 0; i < 2; ++i) r.values[base + "." + std::to_string(i)] = (base[1] - '1' == i) ? 1e-15 : -0.2e-15;
  }
  EXPECT_EQ(steps::capacitance_values(t, r).failure, "");
  jobs::PointResult missing = r;
  missing.values.erase("e2p3.0");
  EXPECT_EQ(steps::capacitance_values(t, missing).failure, "no value e2p3.0");
  jobs::PointResult negative = r;
  negative.values["e1p2.0"] = -1e-18;
  EXPECT_EQ(steps::capacitance_values(t, negative).failure, "the self capacitance of net 1 at point 2 is -1e-18 F, not positive");
  jobs::PointResult failed = r;
  failed.failure = "the deck exited 1";
  EXPECT_EQ(steps::capacitance_values(t, failed).failure, "the deck exited 1");
  EXPECT_TRUE(steps::capacitance_values(t, failed).capacitance.empty());
  plan::BranchTable lone = t;
  lone.gates.clear();
  EXPECT_THROW(plan::capacitance_group(p, lone, templates()), std::runtime_error);
}

// A grid point on a rail is sampled 1 mV inside it, where the devices between
// the net and that rail are off Vds = 0 (the model's drain-source swap).
TEST(CapacitanceDeck, SamplesOnARailAreTakenInsideIt) {
  fs::path d = test::scratch("latch_decks", "capacitance_rails");
  plan::Plan p = latch_plan(d);
  const plan::BranchTable t = latch_group(p, d, "c1", {"Q", {"a_476_47#"}, {}, {"X1", "X6"}}, 27, 0.1);
  const std::string stanza = plan::capacitance_group(p, t, templates()).points[0].stanza;
  for (const char* line : {"if abs(v1 - 0) < 1e-6", "  let v1 = 0.001", "if abs(v1 - 1.8) < 1e-6", "  let v1 = 1.799",
                           "if abs(v2 - 1.8) < 1e-6", "  let v2 = 1.799", "alter Vaxis2 dc = v2"})
    EXPECT_NE(stanza.find(line), std::string::npos) << line << "\n" << stanza;
}

#include "plan/latch_decks.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <stdexcept>

#include "plan/deck_parts.h"
#include "plan/decks.h"
#include "plan/tsv.h"
#include "spice/deck_template.h"
#include "spice/edge_window.h"

namespace obra::plan {

using namespace deck_parts;

const std::vector<std::string> kEdgeMeasures = {"cell_rise",  "cell_fall", "rise_transition", "fall_transition",
                                                "rise_end",   "fall_end",  "rise_before",     "fall_before"};

namespace {

// PRESET (seconds)
// The close starts once the operating point has held, as every measured edge does.
constexpr double kShutSeconds = spice::kEdgeStartSeconds;
// Close and data change: 16.7 ps, the grid's fastest slew at 20/80 thresholds.
constexpr double kFastRampSeconds = 0.01e-9 / 0.6;
// 1 ns after the close: the kit's largest hold time is 0.36 ns, and that at a 1.5 ns close.
constexpr double kDataSeconds = kShutSeconds + 1e-9;
// 1 ns after the data change, when the closed latch's inner nodes have settled.
constexpr double kOpenSeconds = kDataSeconds + 1e-9;
constexpr double kGuardFraction = 0.1;  // of the supply, from the opposite rail

// CONSTRAINT SEARCH
constexpr double kConstraintLoadFarads = 1e-15;  // light, so that Q's own delay stays small
constexpr double kSettleSeconds = 1e-9;           // from the last input ramp's end to the reading of Q
constexpr double kResolutionSeconds = 1e-12;      // bisection ends at this bracket width
// The step count assumes d0 below 1 ns; a slower latch ends by count at a coarser width.
constexpr double kDelayAllowanceSeconds = 1e-9;
// Neighbouring tt grid points differ by up to about 0.2 ns.
constexpr double kNeighbourDeltaSeconds = 100e-12;
constexpr double kLevelFraction = 0.1;  // of the supply: a level reached, or a glitch
constexpr double kDelayDegrade = 0.10;  // the kit's violation_delay_degrade_pct

const char* const kGridBegin = "* ---- grid point ----";
const char* const kGridEnd = "* ---- end grid point ----";

const PinInfo* find_pin(const CellInfo& cell, const std::string& name) {
  for (const auto& p : cell.pins)
    if (p.name == name) return &p;
  return nullptr;
}

void require_input(const CellInfo& cell, const std::string& pin, const std::string& role, const std::string& what) {
  const PinInfo* p = find_pin(cell, pin);
  if (pin.empty()) throw std::runtime_error(what + ": no " + role);
  if (!p || p->direction != "input")
    throw std::runtime_error(what + ": " + role + " " + pin + " is not an input pin of " + cell.name);
}

void require_output(const CellInfo& cell, const std::string& pin, const std::string& what) {
  const PinInfo* p = find_pin(cell, pin);
  if (!p || p->direction != "output") throw std::runtime_error(what + ": output " + pin + " is not an output pin of " + cell.name);
}

// Every input other than the enable and the data pin needs a level from the side state.
void require_levels(const CellInfo& cell, const std::map<std::string, bool>& side, const std::string& enable,
                    const std::string& data, const std::string& what) {
  for (const auto& p : cell.pins)
    if (p.direction == "input" && p.name != enable && p.name != data && !side.count(p.name))
      throw std::runtime_error(what + ": input " + p.name + " has no level (neither the enable, the data pin nor a side input)");
}

std::string edge_word(bool rise) { return rise ? "RISE" : "FALL"; }

// Full 0-100% ramp (library time) whose slew_lower..slew_upper time is slew x derate.
double full_ramp(const Corner& c, double slew, bool rise) { return edge_timing(c, slew, 0, rise).tramp; }

// Largest step of a trial, library time: a twentieth of its fastest ramp,
// between 2 ps and 5 ps. The floor is above the arc decks' 0.5 ps to halve the
// trials' cost; at the fastest setup grid point it moved the result by less
// than 0.1 ps.
double trial_step(const units::LibraryUnits& u, double fastest_ramp) {
  return u.time_from_seconds(std::clamp(fastest_ramp * u.time_s / 20.0, 2e-12, 5e-12));
}

void check_grid(const std::vector<double>& axis, const std::string& name, const std::string& what) {
  if (axis.empty()) throw std::runtime_error(what + ": " + name + " is empty");
  for (size_t k = 0; k < axis.size(); ++k) {
    if (!std::isfinite(axis[k]) || axis[k] <= 0)
      throw std::runtime_error(what + ": " + name + " value " + format_number(axis[k]) + " is not a positive transition");
    if (k > 0 && axis[k] <= axis[k - 1])
      throw std::runtime_error(what + ": " + name + " is not increasing at " + format_number(axis[k]));
  }
}

// The stanza of constraint.sp in three parts: before the grid point block,
// the block (rendered once per grid point), and after it.
struct ConstraintStanza {
  std::string path;
  std::string head, tail;
  std::string before, grid, after;
  int before_line = 0, grid_line = 0, after_line = 0;
};

ConstraintStanza read_constraint_template(const std::string& templates_dir) {
  spice::DeckTemplate t = spice::DeckTemplate::read(templates_dir + "/constraint.sp");
  ConstraintStanza s;
  s.path = t.path;
  s.head = t.head;
  s.tail = t.tail;
  size_t b = t.stanza.find(std::string(kGridBegin) + "\n");
  size_t e = t.stanza.find(std::string(kGridEnd) + "\n");
  if (b == std::string::npos || e == std::string::npos || e < b || t.stanza.find(kGridBegin, b + 1) != std::string::npos ||
      t.stanza.find(kGridEnd, e + 1) != std::string::npos)
    throw spice::TemplateError(t.path + ": the stanza needs exactly one '" + kGridBegin + "' line before one '" + kGridEnd + "' line");
  auto lines = [&](size_t from, size_t to) { return int(std::count(t.stanza.begin() + from, t.stanza.begin() + to, '\n')); };
  size_t grid_start = b + std::string(kGridBegin).size() + 1;
  size_t after_start = e + std::string(kGridEnd).size() + 1;
  s.before = t.stanza.substr(0, b);
  s.grid = t.stanza.substr(grid_start, e - grid_start);
  s.after = t.stanza.substr(after_start);
  s.before_line = t.stanza_line;
  s.grid_line = t.stanza_line + lines(0, grid_start);
  s.after_line = t.stanza_line + lines(0, after_start);
  return s;
}

enum class Kind { setup, hold, pulse };

struct ConstraintShape {
  Kind kind = Kind::setup;
  bool shut_rises = false;  // the closing edge of the enable
  bool open_rises = true;
};

ConstraintShape shape_of(const Plan& plan, const Constraint& c) {
  const std::string what = "constraint " + c.cell + ":" + c.pin + ":" + c.timing_type;
  ConstraintShape s;
  s.open_rises = c.enable_high;
  s.shut_rises = !c.enable_high;
  const std::string closing = c.enable_high ? "falling" : "rising";
  if (c.timing_type == "setup_falling" || c.timing_type == "setup_rising") {
    s.kind = Kind::setup;
  } else if (c.timing_type == "hold_falling" || c.timing_type == "hold_rising") {
    s.kind = Kind::hold;
  } else if (c.timing_type == "min_pulse_width") {
    s.kind = Kind::pulse;
  } else {
    throw std::runtime_error(what + ": timing_type '" + c.timing_type + "' is not setup_*, hold_* or min_pulse_width");
  }
  if (s.kind != Kind::pulse && c.timing_type.substr(c.timing_type.find('_') + 1) != closing)
    throw std::runtime_error(what + ": the latch closes on the enable's " + closing + " edge (enable_high " +
                             (c.enable_high ? "true" : "false") + "), so " + c.timing_type + " does not apply");
  const CellInfo& cell = plan.cell(c.cell);
  require_input(cell, c.related_pin, "enable", what);
  require_input(cell, c.data_pin, "data pin", what);
  require_output(cell, c.output, what);
  require_levels(cell, {}, c.related_pin, c.data_pin, what);
  if (s.kind == Kind::pulse && c.pin != c.related_pin)
    throw std::runtime_error(what + ": a pulse width constrains the enable " + c.related_pin + ", not " + c.pin);
  if (s.kind != Kind::pulse && c.pin != c.data_pin)
    throw std::runtime_error(what + ": setup and hold constrain the data pin " + c.data_pin + ", not " + c.pin);
  check_grid(c.kit_index_1, "index_1", what);
  if (s.kind == Kind::pulse) {
    if (!c.kit_index_2.empty()) throw std::runtime_error(what + ": min_pulse_width has one axis, but index_2 is given");
  } else {
    check_grid(c.kit_index_2, "index_2", what);
  }
  return s;
}

size_t columns(const Constraint& c) { return c.kit_index_2.empty() ? 1 : c.kit_index_2.size(); }

// Values of constraint.sp's head, the same for a search and a check.
std::map<std::string, std::string> constraint_head(const Plan& plan, const Constraint& c, const ConstraintShape& s) {
  const Corner& co = plan.corner;
  const CellInfo& cell = plan.cell(c.cell);
  auto u = lib_units(co);
  auto t = [&](double seconds) { return u.deck_time(u.time_from_seconds(seconds)); };
  bool pulse = s.kind == Kind::pulse;
  return {{"cell", c.cell},
          {"timing_type", c.timing_type},
          {"pin", c.pin},
          {"related_pin", c.related_pin},
          {"data_pin", c.data_pin},
          {"output", c.output},
          {"corner", co.name},
          {"view", plan.view},
          {"models", model_file(co)},
          {"netlist", cell.netlist},
          {"temp", volts(co.temp)},
          {"supplies", supply_lines(plan, cell)},
          {"side_inputs", side_lines({}, co.vdd)},
          {"ven_open", volts(c.enable_high ? co.vdd : 0.0)},
          {"ven_shut", volts(c.enable_high ? 0.0 : co.vdd)},
          {"tpreset", t(kShutSeconds)},
          {"tfast", t(kFastRampSeconds)},
          {"topen", t(kOpenSeconds)},
          {"once", pulse ? "* " : ""},
          {"pulse", pulse ? "" : "* "},
          {"cload", u.deck_cap(u.cap_from_farads(kConstraintLoadFarads))},
          {"ports", join(cell.ports)}};
}

}  // namespace

namespace {

// The bracket's reach beyond d0, library time: the last index_1 and index_2
// for setup and hold; for a pulse width the full ramp of the last index_1,
// since a pulse must be at least that wide to reach its rail.
double bracket_span(const Plan& plan, const Constraint& c) {
  if (c.timing_type == "min_pulse_width") return full_ramp(plan.corner, c.kit_index_1.back(), c.enable_high);
  return c.kit_index_1.back() + c.kit_index_2.back();
}

}  // namespace

int bisection_steps(const Plan& plan, const Constraint& c) {
  const bool pulse = c.timing_type == "min_pulse_width";
  const double span = bracket_span(plan, c);
  const double width_s = (pulse ? 1.0 : 2.0) * (span * lib_units(plan.corner).time_s + kDelayAllowanceSeconds);
  return int(std::ceil(std::log2(width_s / kResolutionSeconds)));
}

size_t constraint_transients(const Plan& plan, const Constraint& c) {
  const size_t grid = c.kit_index_1.size() * std::max<size_t>(1, c.kit_index_2.size());
  // Per grid point: d0, the two bracket ends, two neighbour trials, the steps.
  return constraint_runs(c).size() * grid * (5 + size_t(bisection_steps(plan, c)));
}

namespace {

// One run's stanza: the part before the grid, one block per grid point of
// `cells` (in that order), and the part after.
std::string constraint_stanza(const Plan& plan, const Constraint& c, const ConstraintShape& s, const ConstraintStanza& t,
                              const std::string& id, bool data_rises, const std::vector<std::pair<int, int>>& cells,
                              bool single, double x_single) {
  const Corner& co = plan.corner;
  const auto& th = co.th;
  auto u = lib_units(co);
  auto t_lib = [&](double seconds) { return u.deck_time(u.time_from_seconds(seconds)); };
  const double vdd = co.vdd;
  const bool pulse = s.kind == Kind::pulse;
  const double v_old = data_rises ? 0.0 : vdd, v_new = data_rises ? vdd : 0.0;
  const double vout = vdd * (data_rises ? th.output_rise : th.output_fall) / 100.0;

  // The bracket is [-B, B] ([0, B] for a pulse), B = span + |d0|. The step
  // count halves its widest case, d0 at the allowance, to 1 ps: on the tt grid
  // 13 steps take 2 x (3 ns + 1 ns) to 0.98 ps. The search ends earlier once
  // the bracket is 1 ps wide.
  const double span = bracket_span(plan, c);
  const int max_steps = bisection_steps(plan, c);

  std::string data_note = pulse ? std::string("at ") + (data_rises ? "1" : "0") + " during the pulse"
                                : std::string(data_rises ? "rises" : "falls");
  std::map<std::string, std::string> before = {
      {"id", id}, {"timing_type", c.timing_type}, {"data_pin", c.data_pin}, {"data_note", data_note},
      {"vd_old", volts(v_old)}, {"vd_new", volts(v_new)},
      {"kind", std::to_string(s.kind == Kind::setup ? 0 : s.kind == Kind::hold ? 1 : 2)},
      {"single", single ? "1" : "0"}, {"x_single", single ? u.deck_time(x_single) : "0"},
      {"max_steps", std::to_string(max_steps)}};
  std::string text = spice::render(t.before, before, t.path + " (point " + id + ")", t.before_line);

  // Trigger of the measured delay: the data edge (setup, hold) or the opening edge (pulse).
  bool trig_rises = pulse ? s.open_rises : data_rises;
  double vin = vdd * (trig_rises ? th.input_rise : th.input_fall) / 100.0;
  std::string trig_peak = trig_rises ? "MAX" : "MIN";
  std::string trig_crossing = std::string("trig_peak_m ") + (trig_rises ? "> " : "< ") + volts(vin);
  std::string q_crossing = std::string(data_rises ? "q_high_m > " : "q_low_m < ") + volts(vout);

  for (auto [i, j] : cells) {
    double slew_1 = c.kit_index_1.at(i);
    double tramp_open = full_ramp(co, slew_1, s.open_rises);
    double tramp_shut = full_ramp(co, slew_1, s.shut_rises);
    double tramp_data = pulse ? u.time_from_seconds(kFastRampSeconds) : full_ramp(co, c.kit_index_2.at(j), data_rises);
    double fastest = pulse ? std::min(tramp_open, tramp_shut) : std::min(tramp_shut, tramp_data);
    std::string slew_2_note = pulse ? "" : ", " + c.data_pin + " transition " + format_number(c.kit_index_2.at(j)) + " ns";
    std::map<std::string, std::string> g = {
        {"id", id}, {"i", std::to_string(i)}, {"j", std::to_string(j)},
        {"related_pin", c.related_pin}, {"slew_1", format_number(slew_1)}, {"slew_2_note", slew_2_note},
        {"tramp_open", u.deck_time(tramp_open)}, {"tramp_shut", u.deck_time(tramp_shut)},
        {"tramp_data", u.deck_time(tramp_data)}, {"tmax", u.deck_time(trial_step(u, fastest))},
        {"span", u.deck_time(span)}, {"delta", t_lib(kNeighbourDeltaSeconds)},
        {"tstart", t_lib(spice::kEdgeStartSeconds)}, {"data_sign", s.kind == Kind::hold ? "1" : "-1"},
        {"tsettle", t_lib(kSettleSeconds)}, {"topen", t_lib(kOpenSeconds)},
        {"tdata50", t_lib(kDataSeconds + kFastRampSeconds / 2)},
        {"output", c.output}, {"trig_peak", trig_peak},
        {"trig_pin", pulse ? c.related_pin : c.data_pin},
        {"trig_from", pulse ? t_lib(kOpenSeconds) : "0"},
        {"q_crossing", q_crossing}, {"trig_crossing", trig_crossing},
        {"vin", volts(vin)}, {"trig_edge", edge_word(trig_rises)}, {"vout", volts(vout)},
        {"q_edge", edge_word(data_rises)}, {"v_old", volts(v_old)}, {"v_new", volts(v_new)},
        {"vtol", volts(kLevelFraction * vdd)}, {"degrade", format_number(kDelayDegrade)},
        {"resolution", t_lib(kResolutionSeconds)}};
    text += spice::render(t.grid, g, t.path + " (point " + id + ", grid point " + std::to_string(i) + " " +
                                         std::to_string(j) + ")", t.grid_line);
  }
  text += spice::render(t.after, {{"id", id}}, t.path + " (point " + id + ")", t.after_line);
  return text;
}

}  // namespace

// ---- Enable arc ----------------------------------------------------------

std::string guard_failure(const std::map<std::string, double>& values, double vdd) {
  for (const auto& [name, rail] : {std::pair<std::string, double>{"rise_before", 0.0}, {"fall_before", vdd}}) {
    auto it = values.find(name);
    if (it == values.end()) return "no " + name + " measure";
    if (!(std::fabs(it->second - rail) <= kGuardFraction * vdd))
      return "preset guard: " + name + " " + format_number(it->second) + " V, more than " +
             format_number(kGuardFraction * vdd) + " V from the rail " + format_number(rail) + " V";
  }
  return "";
}

jobs::DeckGroup edge_group(const Plan& plan, const Arc& arc, const std::vector<Point>& points, const std::string& templates_dir) {
  const Corner& c = plan.corner;
  const CellInfo& cell = plan.cell(arc.cell);
  const std::string what = "arc " + arc.id();
  if (!arc.edge_triggered())
    throw std::runtime_error(what + ": timing_type '" + arc.timing_type + "' is not rising_edge or falling_edge");
  require_input(cell, arc.related_pin, "enable", what);
  require_input(cell, arc.data_pin, "data pin", what);
  require_output(cell, arc.output, what);
  require_levels(cell, arc.side, arc.related_pin, arc.data_pin, what);
  auto u = lib_units(c);
  auto t_lib = [&](double seconds) { return u.time_from_seconds(seconds); };
  // A rising_edge arc's enable opens the latch on its rising edge.
  const bool open_rises = arc.timing_type == "rising_edge";

  spice::DeckTemplate t = spice::DeckTemplate::read(templates_dir + "/edge.sp");
  std::map<std::string, std::string> head = {
      {"cell", arc.cell}, {"related_pin", arc.related_pin}, {"output", arc.output},
      {"timing_type", arc.timing_type}, {"data_pin", arc.data_pin}, {"corner", c.name}, {"view", plan.view},
      {"models", model_file(c)}, {"netlist", cell.netlist}, {"temp", volts(c.temp)},
      {"supplies", supply_lines(plan, cell)}, {"side_inputs", side_lines(arc.side, c.vdd)},
      {"ven_open", volts(open_rises ? c.vdd : 0.0)}, {"ven_shut", volts(open_rises ? 0.0 : c.vdd)},
      {"tshut", u.deck_time(t_lib(kShutSeconds))}, {"tdata", u.deck_time(t_lib(kDataSeconds))},
      {"topen", u.deck_time(t_lib(kOpenSeconds))}, {"tfast", u.deck_time(t_lib(kFastRampSeconds))},
      {"ports", join(cell.ports)}};
  jobs::DeckGroup g;
  g.name = arc.id();
  g.head = spice::render(t.head, head, t.path + " (head)");
  g.tail = spice::render(t.tail, {}, t.path + " (tail)");
  g.deck_dir = templates_dir;

  const double vdd = c.vdd;
  for (const auto& p : points) {
    // The window after the opening edge is the one the surrogate integrates.
    EdgeTiming e = edge_timing(c, p.index_1, p.index_2, open_rises);
    double topen = t_lib(kOpenSeconds);
    double tstop = topen + e.tstop - t_lib(spice::kEdgeStartSeconds);
    std::map<std::string, std::string> v = {
        {"id", p.id}, {"related_pin", arc.related_pin}, {"output", arc.output}, {"data_pin", arc.data_pin},
        {"slew", format_number(p.index_1)}, {"load", format_number(p.index_2)},
        {"cload", u.deck_cap(p.index_2)}, {"tramp", u.deck_time(e.tramp)}, {"vdd", volts(vdd)},
        {"tstep", u.deck_time(e.tmax)}, {"tstop", u.deck_time(tstop)}, {"tmax", u.deck_time(e.tmax)},
        {"tsettle", u.deck_time(tstop - e.tmax)}, {"topen", u.deck_time(topen)},
        {"vguard", volts(kGuardFraction * vdd)},
        {"vin_open", volts(vdd * (open_rises ? c.th.input_rise : c.th.input_fall) / 100.0)},
        {"open_edge", edge_word(open_rises)},
        {"vout_rise", volts(vdd * c.th.output_rise / 100.0)}, {"vout_fall", volts(vdd * c.th.output_fall / 100.0)},
        {"vslew_low_rise", volts(vdd * c.th.slew_lower_rise / 100.0)},
        {"vslew_high_rise", volts(vdd * c.th.slew_upper_rise / 100.0)},
        {"vslew_low_fall", volts(vdd * c.th.slew_lower_fall / 100.0)},
        {"vslew_high_fall", volts(vdd * c.th.slew_upper_fall / 100.0)},
        {"slew_derate", format_number(c.th.slew_derate)}};
    g.points.push_back({p.id, spice::render(t.stanza, v, t.path + " (point " + p.id + ")", t.stanza_line), kEdgeMeasures});
  }
  return g;
}

// ---- Constraints ---------------------------------------------------------

std::string ConstraintRun::id() const { return data_rises ? "rise" : "fall"; }

std::vector<ConstraintRun> constraint_runs(const Constraint& c) { return {{&c, true}, {&c, false}}; }

std::vector<std::string> constraint_measures(const Constraint& c) {
  std::vector<std::string> names;
  for (size_t i = 0; i < c.kit_index_1.size(); ++i)
    for (size_t j = 0; j < columns(c); ++j) {
      std::string at = std::to_string(i) + "_" + std::to_string(j);
      names.push_back("v_" + at);
      names.push_back("d0_" + at);
    }
  return names;
}

std::string constraint_group_name(const Constraint& c) {
  std::string name = c.cell + ":" + c.pin + ":" + c.timing_type;
  for (char& ch : name)
    if (!(std::isalnum(static_cast<unsigned char>(ch)) || ch == '_' || ch == ':' || ch == '-' || ch == '.')) ch = '_';
  return name;
}

jobs::DeckGroup constraint_group(const Plan& plan, const Constraint& c, const std::string& templates_dir) {
  ConstraintShape s = shape_of(plan, c);
  ConstraintStanza t = read_constraint_template(templates_dir);
  // Snake order: each grid point follows a neighbour.
  std::vector<std::pair<int, int>> order;
  for (int i = 0; i < int(c.kit_index_1.size()); ++i)
    for (int k = 0; k < int(columns(c)); ++k) order.push_back({i, i % 2 == 0 ? k : int(columns(c)) - 1 - k});
  jobs::DeckGroup g;
  g.name = constraint_group_name(c);
  g.head = spice::render(t.head, constraint_head(plan, c, s), t.path + " (head)");
  g.tail = spice::render(t.tail, {}, t.path + " (tail)");
  g.deck_dir = templates_dir;
  for (const ConstraintRun& run : constraint_runs(c))
    g.points.push_back({run.id(), constraint_stanza(plan, c, s, t, run.id(), run.data_rises, order, false, 0),
                        constraint_measures(c)});
  return g;
}

namespace {

// The inside and outside trials of one grid point into g, ids
// <edge>_<side><suffix>.
void add_check_points(const Plan& plan, const Constraint& c, const ConstraintShape& s, const ConstraintStanza& t, bool data_rises,
                      int i, int j, double written_s, double margin_s, const std::string& suffix, jobs::DeckGroup& g) {
  const std::string what = "check of " + constraint_group_name(c);
  if (i < 0 || i >= int(c.kit_index_1.size()) || j < 0 || j >= int(columns(c)))
    throw std::runtime_error(what + ": grid point (" + std::to_string(i) + ", " + std::to_string(j) + ") is outside its " +
                             std::to_string(c.kit_index_1.size()) + " x " + std::to_string(columns(c)) + " grid");
  if (!std::isfinite(written_s)) throw std::runtime_error(what + ": the written value is not a finite number");
  if (!(std::isfinite(margin_s) && margin_s > 0))
    throw std::runtime_error(what + ": margin " + format_number(margin_s) + " s is not a positive time");
  auto u = lib_units(plan.corner);
  const std::string edge = data_rises ? "rise" : "fall";
  // A pulse width below zero is no pulse: the failing side stops at zero.
  double outside = written_s - margin_s;
  if (s.kind == Kind::pulse) outside = std::max(outside, 0.0);
  for (auto [side, x] : {std::pair<std::string, double>{"inside", written_s + margin_s}, {"outside", outside}}) {
    std::string id = edge + "_" + side + suffix;
    g.points.push_back({id, constraint_stanza(plan, c, s, t, id, data_rises, {{i, j}}, true, u.time_from_seconds(x)), {"pass"}});
  }
}

jobs::DeckGroup check_group(const Plan& plan, const Constraint& c, const ConstraintShape& s, const ConstraintStanza& t, const std::string& name,
                            const std::string& templates_dir) {
  jobs::DeckGroup g;
  g.name = name;
  g.head = spice::render(t.head, constraint_head(plan, c, s), t.path + " (head)");
  g.tail = spice::render(t.tail, {}, t.path + " (tail)");
  g.deck_dir = templates_dir;
  return g;
}

}  // namespace

jobs::DeckGroup constraint_check_group(const Plan& plan, const Constraint& c, bool data_rises, int i, int j,
                                       double written_s, double margin_s, const std::string& templates_dir) {
  ConstraintShape s = shape_of(plan, c);
  ConstraintStanza t = read_constraint_template(templates_dir);
  const std::string edge = data_rises ? "rise" : "fall";
  jobs::DeckGroup g = check_group(plan, c, s, t, constraint_group_name(c) + ":check:" + edge + ":" + std::to_string(i) + "_" + std::to_string(j),
                                  templates_dir);
  add_check_points(plan, c, s, t, data_rises, i, j, written_s, margin_s, "", g);
  return g;
}

jobs::DeckGroup constraint_checks_group(const Plan& plan, const Constraint& c, bool data_rises, const std::vector<CheckPoint>& at,
                                        const std::string& templates_dir) {
  if (at.empty()) throw std::runtime_error("check of " + constraint_group_name(c) + ": no grid point to check");
  ConstraintShape s = shape_of(plan, c);
  ConstraintStanza t = read_constraint_template(templates_dir);
  const std::string edge = data_rises ? "rise" : "fall";
  jobs::DeckGroup g = check_group(plan, c, s, t, constraint_group_name(c) + ":check:" + edge, templates_dir);
  for (const auto& p : at)
    add_check_points(plan, c, s, t, data_rises, p.i, p.j, p.written_s, p.margin_s, "_" + std::to_string(p.i) + "_" + std::to_string(p.j), g);
  return g;
}

}  // namespace obra::plan

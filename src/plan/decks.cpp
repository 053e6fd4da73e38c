#include "plan/decks.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <stdexcept>

#include "plan/deck_parts.h"
#include "plan/tsv.h"
#include "spice/deck_template.h"
#include "spice/edge_window.h"
#include "units/units.h"

namespace obra::plan {

const std::vector<std::string> kArcMeasures = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_end", "fall_end"};
const std::vector<std::string> kPinCapMeasures = {"rise_capacitance", "fall_capacitance"};

using namespace deck_parts;

EdgeTiming edge_timing(const Corner& c, double index_1, double index_2, bool rise) {
  const auto& th = c.th;
  auto u = lib_units(c);
  double span = (rise ? th.slew_upper_rise - th.slew_lower_rise : th.slew_upper_fall - th.slew_lower_fall) / 100.0;
  EdgeTiming e;
  e.tramp = index_1 * th.slew_derate / span;
  e.tstop = u.time_from_seconds(spice::edge_window_seconds(e.tramp * u.time_s, index_2 * u.cap_f));
  // Step: a twentieth of the ramp, between 0.5 ps and 5 ps.
  e.tmax = u.time_from_seconds(std::clamp(e.tramp * u.time_s / 20.0, 0.5e-12, 5e-12));
  return e;
}

std::string unsettled(const std::map<std::string, double>& values, double vdd) {
  for (const auto& [name, rail] : {std::pair<std::string, double>{"rise_end", vdd}, {"fall_end", 0.0}}) {
    auto it = values.find(name);
    if (it == values.end()) return "no " + name + " measure";
    if (std::fabs(it->second - rail) > 0.01 * vdd)
      return "output did not settle: " + name + " " + format_number(it->second) + " V, rail " + format_number(rail) + " V";
  }
  return "";
}

jobs::DeckGroup arc_group(const Plan& plan, const Arc& arc, const std::vector<Point>& points, const std::string& templates_dir) {
  const Corner& c = plan.corner;
  const CellInfo& cell = plan.cell(arc.cell);
  auto u = lib_units(c);
  spice::DeckTemplate t = spice::DeckTemplate::read(templates_dir + "/arc.sp");
  std::map<std::string, std::string> head = {
      {"cell", arc.cell},          {"related_pin", arc.related_pin}, {"output", arc.output},
      {"timing_sense", arc.timing_sense}, {"when_note", arc.when.empty() ? "" : ", when " + arc.when},
      {"corner", c.name},          {"view", plan.view},             {"models", c.models_path},
      {"section", c.section},      {"netlist", cell.netlist},       {"temp", volts(c.temp)},
      {"supplies", supply_lines(plan, cell)}, {"side_inputs", side_lines(arc.side, c.vdd)},
      {"tedge", u.deck_time(u.time_from_seconds(spice::kEdgeStartSeconds))},     {"ports", join(cell.ports)}};
  jobs::DeckGroup g;
  g.name = arc.id();
  g.head = spice::render(t.head, head, t.path + " (head)");
  g.tail = spice::render(t.tail, {}, t.path + " (tail)");
  g.deck_dir = templates_dir;

  // Positive unate: the output follows the input; negative: it inverts.
  bool follows = arc.timing_sense == "positive_unate";
  std::string out_a = follows ? "rise" : "fall", out_b = follows ? "fall" : "rise";
  auto out_th = [&](const std::string& edge) { return c.vdd * (edge == "rise" ? c.th.output_rise : c.th.output_fall) / 100.0; };
  auto slew_trig = [&](const std::string& edge) {
    return c.vdd * (edge == "rise" ? c.th.slew_lower_rise : c.th.slew_upper_fall) / 100.0;
  };
  auto slew_targ = [&](const std::string& edge) {
    return c.vdd * (edge == "rise" ? c.th.slew_upper_rise : c.th.slew_lower_fall) / 100.0;
  };
  for (const auto& p : points) {
    EdgeTiming a = edge_timing(c, p.index_1, p.index_2, true), b = edge_timing(c, p.index_1, p.index_2, false);
    std::map<std::string, std::string> v = {
        {"id", p.id}, {"related_pin", arc.related_pin}, {"output", arc.output},
        {"slew", format_number(p.index_1)}, {"load", format_number(p.index_2)},
        {"cload", u.deck_cap(p.index_2)}, {"vdd", volts(c.vdd)},
        {"tramp_a", u.deck_time(a.tramp)}, {"tramp_b", u.deck_time(b.tramp)},
        {"out_a", out_a}, {"out_b", out_b},
        {"edge_a", out_a == "rise" ? "RISE" : "FALL"}, {"edge_b", out_b == "rise" ? "RISE" : "FALL"},
        {"tstep_a", u.deck_time(a.tmax)}, {"tstop_a", u.deck_time(a.tstop)}, {"tmax_a", u.deck_time(a.tmax)},
        // The settle check reads the output one largest step before tstop, so the
        // reading lies inside the simulated interval whatever its last step.
        {"tsettle_a", u.deck_time(a.tstop - a.tmax)}, {"tsettle_b", u.deck_time(b.tstop - b.tmax)},
        {"tstep_b", u.deck_time(b.tmax)}, {"tstop_b", u.deck_time(b.tstop)}, {"tmax_b", u.deck_time(b.tmax)},
        {"vin_rise", volts(c.vdd * c.th.input_rise / 100.0)}, {"vin_fall", volts(c.vdd * c.th.input_fall / 100.0)},
        {"vout_a", volts(out_th(out_a))}, {"vout_b", volts(out_th(out_b))},
        {"vslew_trig_a", volts(slew_trig(out_a))}, {"vslew_targ_a", volts(slew_targ(out_a))},
        {"vslew_trig_b", volts(slew_trig(out_b))}, {"vslew_targ_b", volts(slew_targ(out_b))},
        {"slew_derate", format_number(c.th.slew_derate)}};
    g.points.push_back({p.id, spice::render(t.stanza, v, t.path + " (point " + p.id + ")"), kArcMeasures});
  }
  return g;
}

jobs::DeckGroup pincap_group(const Plan& plan, const PinCap& pc, const std::string& templates_dir) {
  const Corner& c = plan.corner;
  const CellInfo& cell = plan.cell(pc.cell);
  auto u = lib_units(c);
  spice::DeckTemplate t = spice::DeckTemplate::read(templates_dir + "/pincap.sp");
  std::string loads;
  for (const auto& p : cell.pins)
    if (p.direction == "output") loads += "Cload" + p.name + " " + p.name + " 0 'cload'\n";
  if (loads.empty()) throw std::runtime_error(cell.name + ": no output to load");
  loads.pop_back();
  std::map<std::string, std::string> head = {
      {"cell", pc.cell}, {"pin", pc.pin}, {"corner", c.name}, {"view", plan.view}, {"models", c.models_path},
      {"section", c.section}, {"netlist", cell.netlist}, {"temp", volts(c.temp)},
      {"supplies", supply_lines(plan, cell)}, {"side_inputs", side_lines(pc.side, c.vdd)},
      {"tedge", u.deck_time(u.time_from_seconds(spice::kEdgeStartSeconds))}, {"loads", loads}, {"ports", join(cell.ports)}};
  jobs::DeckGroup g;
  g.name = pc.cell + ":" + pc.pin + ":capacitance";
  g.head = spice::render(t.head, head, t.path + " (head)");
  g.tail = spice::render(t.tail, {}, t.path + " (tail)");
  g.deck_dir = templates_dir;
  EdgeTiming a = edge_timing(c, pc.slew, pc.load, true), b = edge_timing(c, pc.slew, pc.load, false);
  double tstop = std::max(a.tstop, b.tstop), tmax = std::min(a.tmax, b.tmax);
  std::string id = "c_" + pc.pin;
  std::map<std::string, std::string> v = {
      {"id", id}, {"pin", pc.pin}, {"slew", format_number(pc.slew)}, {"load", format_number(pc.load)},
      {"cload", u.deck_cap(pc.load)}, {"vdd", volts(c.vdd)},
      {"tramp_a", u.deck_time(a.tramp)}, {"tramp_b", u.deck_time(b.tramp)},
      {"tstep", u.deck_time(tmax)}, {"tstop", u.deck_time(tstop)}, {"tmax", u.deck_time(tmax)},
      {"tedge", u.deck_time(u.time_from_seconds(spice::kEdgeStartSeconds))},
      {"ramp_end_a", u.deck_time(u.time_from_seconds(spice::kEdgeStartSeconds) + a.tramp)}, {"ramp_end_b", u.deck_time(u.time_from_seconds(spice::kEdgeStartSeconds) + b.tramp)}};
  g.points.push_back({id, spice::render(t.stanza, v, t.path + " (point " + id + ")"), kPinCapMeasures});
  return g;
}

std::vector<std::string> iv_measures(const Stage& stage) {
  return {"points", "i[" + std::to_string(size_t(stage.count) * size_t(stage.count)) + "]"};
}

std::string iv_group_name(const Stage& stage) { return stage.arc + ":" + stage.id + ":dc"; }

jobs::DeckGroup iv_group(const Plan& plan, const Stage& stage, const std::string& templates_dir) {
  const Corner& c = plan.corner;
  const Arc& arc = plan.arc(stage.arc);
  const CellInfo& cell = plan.cell(arc.cell);
  spice::DeckTemplate t = spice::DeckTemplate::read(templates_dir + "/iv.sp");
  std::string held;
  for (const auto& p : cell.pins)
    if (p.direction == "input" && p.name != stage.input && p.name != stage.output && !arc.side.count(p.name))
      held += "V" + p.name + " " + p.name + " 0 0\n";
  if (held.empty()) held = "* (none)";
  else held.pop_back();
  std::map<std::string, std::string> head = {
      {"cell", arc.cell}, {"stage", stage.id}, {"stage_input", stage.input}, {"stage_output", stage.output},
      {"corner", c.name}, {"view", plan.view}, {"models", c.models_path}, {"section", c.section},
      {"netlist", cell.sweep_netlist}, {"temp", volts(c.temp)}, {"supplies", supply_lines(plan, cell)},
      {"side_inputs", side_lines(arc.side, c.vdd)}, {"held_inputs", held}, {"ports", join(cell.sweep_ports)},
      {"subckt", cell.sweep_subckt}};
  jobs::DeckGroup g;
  g.name = iv_group_name(stage);
  g.head = spice::render(t.head, head, t.path + " (head)");
  g.tail = spice::render(t.tail, {}, t.path + " (tail)");
  g.deck_dir = templates_dir;
  std::map<std::string, std::string> v = {
      {"id", stage.id}, {"stage_input", stage.input}, {"stage_output", stage.output},
      {"vlow", volts(stage.vlow)}, {"vhigh", volts(stage.vhigh)}, {"vstep", volts(stage.vstep)},
      {"count", std::to_string(stage.count)}};
  g.points.push_back({stage.id, spice::render(t.stanza, v, t.path + " (sweep " + stage.id + ")"), iv_measures(stage)});
  return g;
}

}  // namespace obra::plan

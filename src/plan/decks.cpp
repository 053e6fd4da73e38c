#include "plan/decks.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <stdexcept>

#include "plan/deck_parts.h"
#include "plan/latch_decks.h"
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

std::string cell_group_name(const std::string& cell) { return cell + ":arcs"; }

std::string arc_point_id(const Arc& arc, const std::string& point_id) {
  std::string id = arc.related_pin + "-" + arc.output;
  for (const auto& [pin, level] : arc.side) id += "-" + pin + (level ? "1" : "0");
  return id + "-" + point_id;
}

std::string pincap_point_id(const PinCap& pc) { return pc.pin + "-capacitance"; }

namespace {

// Every input's levels and every output's load for one point: the stanza
// sets them all, so a point never inherits another's.
std::string level_lines(const CellInfo& cell, const std::string& ramped, const std::map<std::string, bool>& held,
                        const std::map<std::string, std::string>& loads, double vdd, const std::string& what) {
  std::string s;
  for (const auto& p : cell.pins) {
    if (p.direction == "input") {
      if (p.name == ramped) continue;
      auto it = held.find(p.name);
      if (it == held.end()) throw std::runtime_error(cell.name + " " + what + ": input " + p.name + " is neither ramped nor held");
      const std::string level = it->second ? volts(vdd) : "0";
      s += "alterparam v0_" + p.name + "=" + level + "\nalterparam v1_" + p.name + "=" + level + "\n";
    } else if (p.direction == "output") {
      auto it = loads.find(p.name);
      s += "alterparam cload_" + p.name + "=" + (it == loads.end() ? std::string("0") : it->second) + "\n";
    }
  }
  s.pop_back();
  return s;
}

}  // namespace

jobs::DeckGroup cell_group(const Plan& plan, const std::string& cell_name, const std::vector<ArcPoints>& arcs,
                           const std::vector<PinCap>& pincaps, const std::string& templates_dir) {
  const Corner& c = plan.corner;
  const CellInfo& cell = plan.cell(cell_name);
  auto u = lib_units(c);
  spice::DeckTemplate t = spice::DeckTemplate::read(templates_dir + "/arc.sp");
  const std::string tedge = u.deck_time(u.time_from_seconds(spice::kEdgeStartSeconds));

  // One source per input and one load per output.
  std::string inputs, loads;
  for (const auto& p : cell.pins) {
    if (p.direction == "input") {
      inputs += ".param v0_" + p.name + "=0 v1_" + p.name + "=0\n";
      inputs += "V" + p.name + " " + p.name + " 0 PWL(0 'v0_" + p.name + "' 'tedge' 'v0_" + p.name + "' 'tedge+tramp' 'v1_" + p.name + "')\n";
    } else if (p.direction == "output") {
      loads += ".param cload_" + p.name + "=0\nCload_" + p.name + " " + p.name + " 0 'cload_" + p.name + "'\n";
    }
  }
  if (inputs.empty() || loads.empty()) throw std::runtime_error(cell.name + ": an arc deck needs an input and an output");
  inputs.pop_back();
  loads.pop_back();
  std::map<std::string, std::string> head = {
      {"cell", cell.name}, {"corner", c.name}, {"view", plan.view}, {"models", model_file(c)},
      {"netlist", cell.netlist}, {"temp", volts(c.temp)}, {"supplies", supply_lines(plan, cell)}, {"tedge", tedge},
      {"inputs", inputs}, {"loads", loads}, {"ports", join(cell.ports)}};
  jobs::DeckGroup g;
  g.name = cell_group_name(cell.name);
  g.head = spice::render(t.head, head, t.path + " (head)");
  g.tail = spice::render(t.tail, {}, t.path + " (tail)", t.tail_line);
  g.deck_dir = templates_dir;

  auto out_th = [&](const std::string& edge) { return c.vdd * (edge == "rise" ? c.th.output_rise : c.th.output_fall) / 100.0; };
  auto slew_trig = [&](const std::string& edge) {
    return c.vdd * (edge == "rise" ? c.th.slew_lower_rise : c.th.slew_upper_fall) / 100.0;
  };
  auto slew_targ = [&](const std::string& edge) {
    return c.vdd * (edge == "rise" ? c.th.slew_upper_rise : c.th.slew_lower_fall) / 100.0;
  };
  for (const auto& [arc, points] : arcs) {
    if (arc->cell != cell.name) throw std::logic_error("cell_group: arc " + arc->id() + " is not of " + cell.name);
    if (arc->edge_triggered()) throw std::logic_error("cell_group: " + arc->id() + " is edge-triggered and has decks of its own");
    // Positive unate: the output follows the input; negative: it inverts.
    bool follows = arc->timing_sense == "positive_unate";
    std::string out_a = follows ? "rise" : "fall", out_b = follows ? "fall" : "rise";
    for (const auto& p : points) {
      EdgeTiming a = edge_timing(c, p.index_1, p.index_2, true), b = edge_timing(c, p.index_1, p.index_2, false);
      const std::string id = arc_point_id(*arc, p.id);
      std::map<std::string, std::string> v = {
          {"id", id}, {"related_pin", arc->related_pin}, {"output", arc->output},
          {"when_note", arc->when.empty() ? "" : " when " + arc->when},
          {"slew", format_number(p.index_1)}, {"load", format_number(p.index_2)},
          {"levels", level_lines(cell, arc->related_pin, arc->side, {{arc->output, u.deck_cap(p.index_2)}}, c.vdd, arc->id())},
          {"vdd", volts(c.vdd)},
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
      g.points.push_back({id, spice::render(t.stanza_of("arc"), v, t.path + " (point " + id + ")", t.line_of("arc")), kArcMeasures});
    }
  }

  for (const auto& pc : pincaps) {
    if (pc.cell != cell.name) throw std::logic_error("cell_group: the capacitance of " + pc.cell + " " + pc.pin + " is not of " + cell.name);
    EdgeTiming a = edge_timing(c, pc.slew, pc.load, true), b = edge_timing(c, pc.slew, pc.load, false);
    double tstop = std::max(a.tstop, b.tstop), tmax = std::min(a.tmax, b.tmax);
    std::map<std::string, std::string> every_output;
    for (const auto& p : cell.pins)
      if (p.direction == "output") every_output[p.name] = u.deck_cap(pc.load);
    const std::string id = pincap_point_id(pc);
    std::map<std::string, std::string> v = {
        {"id", id}, {"pin", pc.pin}, {"slew", format_number(pc.slew)}, {"load", format_number(pc.load)},
        {"levels", level_lines(cell, pc.pin, pc.side, every_output, c.vdd, "capacitance of " + pc.pin)},
        {"vdd", volts(c.vdd)}, {"tramp_a", u.deck_time(a.tramp)}, {"tramp_b", u.deck_time(b.tramp)},
        {"tstep", u.deck_time(tmax)}, {"tstop", u.deck_time(tstop)}, {"tmax", u.deck_time(tmax)}, {"tedge", tedge},
        {"ramp_end_a", u.deck_time(u.time_from_seconds(spice::kEdgeStartSeconds) + a.tramp)},
        {"ramp_end_b", u.deck_time(u.time_from_seconds(spice::kEdgeStartSeconds) + b.tramp)}};
    g.points.push_back({id, spice::render(t.stanza_of("pincap"), v, t.path + " (point " + id + ")", t.line_of("pincap")), kPinCapMeasures});
  }
  return g;
}

std::vector<jobs::DeckGroup> delay_groups(const Plan& plan, const std::vector<ArcPoints>& arcs, const std::vector<PinCap>& pincaps,
                                          const std::string& templates_dir) {
  std::vector<std::string> cells;
  auto note = [&](const std::string& cell) {
    if (std::find(cells.begin(), cells.end(), cell) == cells.end()) cells.push_back(cell);
  };
  for (const auto& a : arcs) note(a.arc->cell);
  for (const auto& pc : pincaps) note(pc.cell);

  std::vector<jobs::DeckGroup> groups;
  for (const auto& cell : cells) {
    std::vector<ArcPoints> combinational;
    std::vector<PinCap> pins;
    for (const auto& a : arcs)
      if (a.arc->cell == cell && !a.arc->edge_triggered() && !a.points.empty()) combinational.push_back(a);
    for (const auto& pc : pincaps)
      if (pc.cell == cell) pins.push_back(pc);
    if (!combinational.empty() || !pins.empty()) groups.push_back(cell_group(plan, cell, combinational, pins, templates_dir));
    for (const auto& a : arcs)
      if (a.arc->cell == cell && a.arc->edge_triggered() && !a.points.empty())
        groups.push_back(edge_group(plan, *a.arc, a.points, templates_dir));
  }
  return groups;
}

std::pair<std::string, std::string> arc_point_place(const Arc& arc, const std::string& point_id) {
  if (arc.edge_triggered()) return {arc.id(), point_id};
  return {cell_group_name(arc.cell), arc_point_id(arc, point_id)};
}

std::pair<std::string, std::string> pincap_place(const PinCap& pc) { return {cell_group_name(pc.cell), pincap_point_id(pc)}; }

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
      {"corner", c.name}, {"view", plan.view}, {"models", model_file(c)},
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

#include "plan/branch_decks.h"

#include <algorithm>
#include <stdexcept>

#include "plan/deck_parts.h"
#include "plan/tsv.h"
#include "spice/deck_template.h"

namespace obra::plan {

using deck_parts::join;
using deck_parts::volts;

std::string branch_group_name(const BranchTable& b) { return b.arc + ":" + b.id + ":dc"; }

std::vector<std::string> branch_measures(const BranchTable& b) {
  const size_t lines = b.dims() == 3 ? size_t(b.count) * size_t(b.count) : size_t(b.count);
  std::vector<std::string> names;
  for (size_t r = 0; r < lines; ++r) names.push_back("r" + std::to_string(r) + "[" + std::to_string(b.count) + "]");
  return names;
}

jobs::DeckGroup branch_group(const Plan& plan, const BranchTable& b, const std::string& templates_dir) {
  const Corner& c = plan.corner;
  const Arc& arc = plan.arc(b.arc);
  const CellInfo& cell = plan.cell(arc.cell);
  if (b.gates.empty() || b.gates.size() > 2) throw std::runtime_error(b.arc + " table " + b.id + ": a table has one or two gates");
  spice::DeckTemplate t = spice::DeckTemplate::read(templates_dir + "/branch.sp");

  // The supplies of the rails among the subcircuit's ports.
  std::string supplies;
  for (const auto& pg : cell.pg_pins) {
    if (std::find(b.ports.begin(), b.ports.end(), pg.name) == b.ports.end()) continue;
    auto v = c.voltage_map.find(pg.voltage_name);
    if (v == c.voltage_map.end()) throw std::runtime_error(cell.name + ": pg_pin " + pg.name + " voltage " + pg.voltage_name + " is not in voltage_map");
    supplies += "V" + pg.name + " " + pg.name + " 0 " + volts(v->second) + "\n";
  }
  if (supplies.empty()) throw std::runtime_error(b.arc + " table " + b.id + ": its devices reach no rail");
  supplies.pop_back();
  std::string held;
  for (const auto& [net, level] : b.held) held += "Vheld_" + std::to_string(held.size()) + " " + net + " 0 " + (level ? volts(c.vdd) : "0") + "\n";
  if (held.empty()) held = "* (none)";
  else held.pop_back();
  std::string gate_sources = "Vgate1_sweep " + b.gates[0] + " 0 0";
  if (b.gates.size() == 2) gate_sources += "\nVgate2_sweep " + b.gates[1] + " 0 0";

  std::map<std::string, std::string> head = {
      {"cell", arc.cell}, {"arc", b.arc}, {"id", b.id}, {"node", b.node}, {"corner", c.name}, {"view", plan.view},
      {"models", c.models_path}, {"section", c.section}, {"netlist", b.netlist}, {"temp", volts(c.temp)},
      {"supplies", supplies}, {"held", held}, {"gate_sources", gate_sources}, {"ports", join(b.ports)}, {"subckt", b.subckt},
      {"devices", join(b.devices)}};
  jobs::DeckGroup g;
  g.name = branch_group_name(b);
  g.head = spice::render(t.head, head, t.path + " (head)");
  g.tail = spice::render(t.tail, {}, t.path + " (tail)");
  g.deck_dir = templates_dir;
  const bool three = b.gates.size() == 2;
  std::map<std::string, std::string> v = {
      {"id", b.id}, {"rows", std::to_string(three ? b.count : 1)}, {"count", std::to_string(b.count)},
      {"vlow", volts(b.vlow)}, {"vhigh", volts(b.vhigh)}, {"vstep", volts(b.vstep)},
      {"row_alter", three ? "alter Vgate1_sweep dc = outer" : "* one gate: no outer loop"},
      {"dc_gate", three ? "Vgate2_sweep" : "Vgate1_sweep"}};
  g.points.push_back({b.id, spice::render(t.stanza, v, t.path + " (table " + b.id + ")"), branch_measures(b)});
  return g;
}

}  // namespace obra::plan

#include "plan/branch_decks.h"

#include <algorithm>
#include <set>
#include <stdexcept>

#include "plan/deck_parts.h"
#include "plan/tsv.h"
#include "spice/deck_template.h"

namespace obra::plan {

using deck_parts::join;
using deck_parts::model_file;
using deck_parts::volts;

std::string branch_group_name(const BranchTable& b) { return b.arc + ":" + b.id + ":dc"; }

std::vector<std::string> branch_measures(const BranchTable& b) {
  size_t points = size_t(b.count) * size_t(b.count);
  if (b.dims() == 3) points *= size_t(b.count);
  return {"i[" + std::to_string(points) + "]"};
}

namespace {

// The supplies of the rails among the subcircuit's ports.
std::string supplies_of(const Plan& plan, const BranchTable& b, const std::string& what) {
  const Corner& c = plan.corner;
  const CellInfo& cell = plan.cell(plan.arc(b.arc).cell);
  std::string supplies;
  for (const auto& pg : cell.pg_pins) {
    if (std::find(b.ports.begin(), b.ports.end(), pg.name) == b.ports.end()) continue;
    auto v = c.voltage_map.find(pg.voltage_name);
    if (v == c.voltage_map.end()) throw std::runtime_error(cell.name + ": pg_pin " + pg.name + " voltage " + pg.voltage_name + " is not in voltage_map");
    supplies += "V" + pg.name + " " + pg.name + " 0 " + volts(v->second) + "\n";
  }
  if (supplies.empty()) throw std::runtime_error(b.arc + " " + what + " " + b.id + ": its devices reach no rail");
  supplies.pop_back();
  return supplies;
}

std::string held_sources(const Plan& plan, const BranchTable& b) {
  std::string held;
  for (const auto& [net, level] : b.held) held += "Vheld_" + std::to_string(held.size()) + " " + net + " 0 " + (level ? volts(plan.corner.vdd) : "0") + "\n";
  if (held.empty()) return "* (none)";
  held.pop_back();
  return held;
}

}  // namespace

jobs::DeckGroup branch_group(const Plan& plan, const BranchTable& b, const std::string& templates_dir) {
  const Corner& c = plan.corner;
  const Arc& arc = plan.arc(b.arc);
  if (b.gates.empty() || b.gates.size() > 2) throw std::runtime_error(b.arc + " table " + b.id + ": a table has one or two gates");
  spice::DeckTemplate t = spice::DeckTemplate::read(templates_dir + "/branch.sp");
  const std::string supplies = supplies_of(plan, b, "table"), held = held_sources(plan, b);
  std::string gate_sources = "Vgate1_sweep " + b.gates[0] + " 0 0";
  if (b.gates.size() == 2) gate_sources += "\nVgate2_sweep " + b.gates[1] + " 0 0";

  std::map<std::string, std::string> head = {
      {"cell", arc.cell}, {"arc", b.arc}, {"id", b.id}, {"node", b.node}, {"corner", c.name}, {"view", plan.view},
      {"models", model_file(c)}, {"netlist", b.netlist}, {"temp", volts(c.temp)},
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

std::string capacitance_group_name(const BranchTable& c) { return c.arc + ":" + c.id + ":cap"; }

std::vector<std::string> capacitance_measures(const BranchTable& c) {
  const size_t n = size_t(c.dims());
  size_t points = 1;
  for (size_t d = 0; d < n; ++d) points *= size_t(c.count);
  std::vector<std::string> names;
  for (size_t p = 0; p < points; ++p)
    for (size_t j = 1; j <= n; ++j) names.push_back("e" + std::to_string(j) + "p" + std::to_string(p) + "[" + std::to_string(n) + "]");
  return names;
}

jobs::DeckGroup capacitance_group(const Plan& plan, const BranchTable& b, const std::string& templates_dir) {
  const Corner& c = plan.corner;
  const Arc& arc = plan.arc(b.arc);
  if (b.gates.empty() || b.gates.size() > 2)
    throw std::runtime_error(b.arc + " capacitance group " + b.id + ": a group has two or three nets");
  if (b.count < 2) throw std::runtime_error(b.arc + " capacitance group " + b.id + ": needs at least 2 points per axis");
  spice::DeckTemplate t = spice::DeckTemplate::read(templates_dir + "/cap.sp");
  std::vector<std::string> nets = b.gates;
  nets.push_back(b.node);
  const int n = int(nets.size());

  std::string axis_sources;
  for (int a = 1; a <= n; ++a) axis_sources += (a > 1 ? "\n" : "") + std::string("Vaxis") + std::to_string(a) + " " + nets[a - 1] + " 0 0 ac 0";

  // One loop per axis, then one small-signal run per axis at the point. A
  // sample that falls on a rail is taken 1 mV inside it: with a net at a
  // rail, the devices between them sit at Vds = 0, where the model swaps
  // drain and source and its capacitances jump (X1/X6's C(Q,Q) is 1.25 fF
  // just below 1.8 V and 0.74 fF just above), and which side a grid point
  // lands on would follow the rounding of vlow + i * vstep.
  std::set<double> rails;
  for (const auto& [name, level] : c.voltage_map) rails.insert(level);
  const double top = rails.empty() ? 0.0 : *rails.rbegin();
  const std::string count = std::to_string(b.count);
  std::string sweep, indent;
  std::string point = "i1";
  for (int a = 1; a <= n; ++a) {
    const std::string i = "i" + std::to_string(a);
    if (a > 1) point = "(" + point + ") * " + count + " + " + i;
    sweep += indent + "let " + i + " = 0\n";
    sweep += indent + "while " + i + " < " + count + "\n";
    indent += "  ";
    const std::string v = "v" + std::to_string(a);
    sweep += indent + "let " + v + " = " + volts(b.vlow) + " + " + i + " * " + volts(b.vstep) + "\n";
    for (double r : rails) {
      sweep += indent + "if abs(" + v + " - " + volts(r) + ") < 1e-6\n";
      sweep += indent + "  let " + v + " = " + volts(r == top ? r - 1e-3 : r + 1e-3) + "\n";
      sweep += indent + "end\n";
    }
    sweep += indent + "alter Vaxis" + std::to_string(a) + " dc = " + v + "\n";
  }
  sweep += indent + "let point = " + point + "\n";
  sweep += indent + "set name = \"$&point\"\n";
  for (int j = 1; j <= n; ++j) {
    for (int a = 1; a <= n; ++a) sweep += indent + "alter Vaxis" + std::to_string(a) + " acmag = " + (a == j ? "1" : "0") + "\n";
    sweep += indent + "ac lin 1 1e6 1e6\n";
    std::string values;
    for (int a = 1; a <= n; ++a) {
      sweep += indent + "let c" + std::to_string(a) + " = -imag(i(Vaxis" + std::to_string(a) + ")) / (2 * pi * 1e6)\n";
      values += " $&c" + std::to_string(a);
    }
    sweep += indent + "echo @obra " + b.id + " e" + std::to_string(j) + "p$name" + values + "\n";
    sweep += indent + "destroy all\n";
  }
  for (int a = n; a >= 1; --a) {
    const std::string i = "i" + std::to_string(a);
    sweep += indent + "let " + i + " = " + i + " + 1\n";
    indent.resize(indent.size() - 2);
    sweep += indent + "end\n";
  }
  sweep.pop_back();

  std::map<std::string, std::string> head = {
      {"cell", arc.cell}, {"arc", b.arc}, {"id", b.id}, {"nets", join(nets)}, {"corner", c.name}, {"view", plan.view},
      {"models", model_file(c)}, {"netlist", b.netlist}, {"temp", volts(c.temp)},
      {"supplies", supplies_of(plan, b, "capacitance group")}, {"held", held_sources(plan, b)}, {"axis_sources", axis_sources},
      {"ports", join(b.ports)}, {"subckt", b.subckt}, {"devices", join(b.devices)}};
  jobs::DeckGroup g;
  g.name = capacitance_group_name(b);
  g.head = spice::render(t.head, head, t.path + " (head)");
  g.tail = spice::render(t.tail, {}, t.path + " (tail)");
  g.deck_dir = templates_dir;
  std::map<std::string, std::string> v = {{"id", b.id}, {"count", count}, {"vlow", volts(b.vlow)}, {"vhigh", volts(b.vhigh)},
                                          {"vstep", volts(b.vstep)}, {"sweep", sweep}};
  g.points.push_back({b.id, spice::render(t.stanza, v, t.path + " (group " + b.id + ")"), capacitance_measures(b)});
  return g;
}

}  // namespace obra::plan

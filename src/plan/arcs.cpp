#include "plan/arcs.h"

#include <algorithm>
#include <optional>
#include <sstream>
#include <stdexcept>

#include "logic/arc_logic.h"
#include "logic/function.h"

namespace obra::plan {

std::string Arc::id() const {
  std::string s = cell + ":" + related_pin + "->" + output;
  if (!when.empty()) s += ":" + when;
  return s;
}

std::string side_text(const std::map<std::string, bool>& side) {
  if (side.empty()) return "-";
  std::string s;
  for (const auto& [pin, level] : side) s += (s.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
  return s;
}

std::map<std::string, bool> parse_side(const std::string& text) {
  std::map<std::string, bool> side;
  if (text == "-") return side;
  std::istringstream in(text);
  std::string item;
  while (in >> item) {
    auto eq = item.find('=');
    if (eq == std::string::npos || eq == 0 || (item.substr(eq + 1) != "0" && item.substr(eq + 1) != "1"))
      throw std::runtime_error("side state '" + text + "': '" + item + "' is not PIN=0 or PIN=1");
    side[item.substr(0, eq)] = item.substr(eq + 1) == "1";
  }
  if (side.empty()) throw std::runtime_error("side state '" + text + "' is empty (write '-' for none)");
  return side;
}

std::string Constraint::id() const { return cell + ":" + pin + ":" + timing_type; }

namespace {

// LATCH READING

// A latch pin expression that is one input pin or its complement: "SLEEP_B",
// "!G". `level` is the pin level that makes the expression true.
struct PinLevel {
  std::string pin;
  bool level = true;
};

PinLevel pin_level(const KitCell& cell, const std::string& role, const std::string& text) {
  const std::string what = cell.name + " latch " + role + " '" + text + "'";
  std::optional<logic::Function> f;
  try {
    f = logic::Function::parse(text);
  } catch (const logic::LogicError& e) {
    throw std::runtime_error(what + ": " + e.what());
  }
  if (f->inputs().size() != 1)
    throw std::runtime_error(what + ": only a single pin or its complement (X, !X) is built");
  const std::string& pin = f->inputs().front();
  bool high = f->eval({{pin, true}}), low = f->eval({{pin, false}});
  if (high == low) throw std::runtime_error(what + ": constant in " + pin);
  auto it = std::find_if(cell.pins.begin(), cell.pins.end(), [&](const KitPin& p) { return p.name == pin; });
  if (it == cell.pins.end() || it->direction != "input")
    throw std::runtime_error(what + ": " + pin + " is not an input pin of the cell");
  return {pin, high};
}

struct Latch {
  PinLevel data, enable;
  std::string output;
};

// The latch's data and enable pins and the output pin that shows its state.
Latch read_latch(const KitCell& cell) {
  Latch l;
  l.data = pin_level(cell, "data_in", cell.latch.data_in);
  if (!l.data.level)
    throw std::runtime_error(cell.name + " latch data_in '" + cell.latch.data_in + "': an inverted data input is not built");
  l.enable = pin_level(cell, "enable", cell.latch.enable);
  if (l.enable.pin == l.data.pin)
    throw std::runtime_error(cell.name + " latch: data_in and enable are the same pin " + l.data.pin);
  for (const auto& pin : cell.pins) {
    if (pin.direction != "output") continue;
    if (pin.function.empty()) throw std::runtime_error(cell.name + " pin " + pin.name + ": output without function");
    logic::Function f = logic::Function::parse(pin.function);
    bool follows = f.inputs().size() == 1 && f.inputs().front() == cell.latch.iq && f.eval({{cell.latch.iq, true}}) &&
                   !f.eval({{cell.latch.iq, false}});
    if (!follows)
      throw std::runtime_error(cell.name + " pin " + pin.name + ": a latch output with function '" + pin.function +
                               "' is not built (only the state " + cell.latch.iq + " itself)");
    if (!l.output.empty())
      throw std::runtime_error(cell.name + ": outputs " + l.output + " and " + pin.name + " both show " + cell.latch.iq +
                               "; only one is built");
    l.output = pin.name;
  }
  if (l.output.empty()) throw std::runtime_error(cell.name + ": no output pin has the latch state " + cell.latch.iq + " as its function");
  return l;
}

std::string text_of(const std::vector<std::string>& items) {
  std::string s;
  for (const auto& i : items) s += (s.empty() ? "" : ", ") + i;
  return s.empty() ? "none" : s;
}

// GRID AGREEMENT

// The kit groups that judge one arc or constraint: the tables of each, and the
// groups among themselves, must share one grid. It runs after the point-count
// checks of the first grid, so those keep their own messages.
void check_grids(const std::string& cell, const std::vector<const KitTiming*>& groups) {
  for (const auto* t : groups) {
    const std::string problem = grid_disagreement(cell, *t);
    if (!problem.empty()) throw std::runtime_error(problem);
  }
  for (size_t i = 1; i < groups.size(); ++i)
    if (groups[i]->index_1 != groups[0]->index_1 || groups[i]->index_2 != groups[0]->index_2)
      throw std::runtime_error(groups[i]->where + ": " + timing_group_name(cell, *groups[i]) + " has another grid than " +
                               timing_group_name(cell, *groups[0]) + " (" + groups[0]->where + "), and both judge the same arc");
}

// LATCH ARCS

std::vector<Arc> latch_arcs(const KitCell& cell) {
  Latch l = read_latch(cell);
  const std::string enable_when = l.enable.level ? l.enable.pin : "!" + l.enable.pin;

  Arc data;
  data.cell = cell.name;
  data.output = l.output;
  data.related_pin = l.data.pin;
  data.timing_sense = "positive_unate";
  data.arc_sense = "positive_unate";
  data.timing_type = "combinational";
  data.when = enable_when;
  data.side = {{l.enable.pin, l.enable.level}};

  Arc enable;
  enable.cell = cell.name;
  enable.output = l.output;
  enable.related_pin = l.enable.pin;
  enable.timing_sense = "non_unate";
  enable.arc_sense = "non_unate";
  enable.timing_type = l.enable.level ? "rising_edge" : "falling_edge";
  enable.data_pin = l.data.pin;

  std::vector<Arc> arcs = {data, enable};
  for (auto& a : arcs) {
    const std::string name = cell.name + " " + a.related_pin + "->" + a.output;
    std::vector<const KitTiming*> judges;
    for (const auto& t : cell.timings) {
      if (t.output != a.output || t.related_pin != a.related_pin) continue;
      if (!t.when.empty() && t.when != a.when) continue;
      if (t.timing_type != a.timing_type)
        throw std::runtime_error(name + ": derived timing_type " + a.timing_type + " but the kit says " + t.timing_type);
      const std::string& expect = t.when.empty() ? a.arc_sense : a.timing_sense;
      if (!t.timing_sense.empty() && t.timing_sense != expect)
        throw std::runtime_error(name + ": derived timing_sense " + expect + " but the kit says " + t.timing_sense);
      if (a.kit_index_1.empty()) {
        a.kit_index_1 = t.index_1;
        a.kit_index_2 = t.index_2;
      }
      judges.push_back(&t);
    }
    if (a.kit_index_1.size() < 2 || a.kit_index_2.size() < 2)
      throw std::runtime_error(name + ": the kit has no delay table to take index_1 / index_2 from");
    check_grids(cell.name, judges);
  }
  return arcs;
}

}  // namespace

std::vector<Arc> derive_arcs(const KitCell& cell) {
  if (cell.has_latch) return latch_arcs(cell);
  std::vector<Arc> arcs;
  for (const auto& pin : cell.pins) {
    if (pin.direction != "output") continue;
    if (pin.function.empty()) throw std::runtime_error(cell.name + " pin " + pin.name + ": output without function");
    logic::Function f = logic::Function::parse(pin.function);
    for (const auto& input : f.inputs()) {
      logic::ArcLogic al = logic::derive_arc(f, input);
      // The kit's groups for this related pin.
      std::vector<const KitTiming*> kit;
      for (const auto& t : cell.timings)
        if (t.output == pin.name && t.related_pin == input) kit.push_back(&t);
      for (const auto& state : al.states) {
        Arc a;
        a.cell = cell.name;
        a.output = pin.name;
        a.related_pin = input;
        a.timing_sense = logic::liberty_name(state.sense);
        a.arc_sense = logic::liberty_name(al.sense);
        a.timing_type = "combinational";
        a.when = state.when();
        a.side = state.levels;
        std::vector<const KitTiming*> judges;
        for (const auto* t : kit) {
          // A kit group with a when judges that state's sense; one without judges the arc's.
          if (!t->when.empty() && t->when != a.when) continue;
          const std::string& expect = t->when.empty() ? a.arc_sense : a.timing_sense;
          if (!t->timing_sense.empty() && t->timing_sense != expect)
            throw std::runtime_error(cell.name + " " + input + "->" + pin.name + (a.when.empty() ? "" : " when " + a.when) +
                                     ": derived timing_sense " + expect + " but the kit says " + t->timing_sense);
          if (a.kit_index_1.empty()) {
            a.kit_index_1 = t->index_1;
            a.kit_index_2 = t->index_2;
          }
          judges.push_back(t);
        }
        if (a.kit_index_1.size() < 2 || a.kit_index_2.size() < 2)
          throw std::runtime_error(cell.name + " " + input + "->" + pin.name +
                                   ": the kit has no delay table to take index_1 / index_2 from");
        check_grids(cell.name, judges);
        arcs.push_back(a);
      }
    }
  }
  if (arcs.empty()) throw std::runtime_error(cell.name + ": no timing arc derived (no output with a function?)");
  return arcs;
}

std::vector<Constraint> derive_constraints(const KitCell& cell) {
  if (!cell.has_latch) return {};
  Latch l = read_latch(cell);
  // An enable high while transparent closes the latch on its falling edge.
  const std::string closing = l.enable.level ? "falling" : "rising";
  const std::string pulse_table = l.enable.level ? "rise_constraint" : "fall_constraint";

  std::vector<Constraint> out;
  for (const auto& [pin, type] : std::vector<std::pair<std::string, std::string>>{
           {l.data.pin, "setup_" + closing}, {l.data.pin, "hold_" + closing}, {l.enable.pin, "min_pulse_width"}}) {
    Constraint c;
    c.cell = cell.name;
    c.pin = pin;
    c.related_pin = l.enable.pin;
    c.timing_type = type;
    c.data_pin = l.data.pin;
    c.output = l.output;
    c.enable_high = l.enable.level;
    const std::string name = cell.name + " " + pin + " " + type + " related to " + c.related_pin;

    const KitTiming* kit = nullptr;
    std::vector<std::string> kit_types;
    for (const auto& t : cell.timings) {
      if (t.output != pin || t.related_pin != c.related_pin) continue;
      kit_types.push_back(t.timing_type);
      if (t.timing_type == type && !kit) kit = &t;
    }
    if (!kit)
      throw std::runtime_error(name + ": the kit has no such group (its groups of " + pin + " related to " + c.related_pin +
                               ": " + text_of(kit_types) + ")");

    const bool pulse = type == "min_pulse_width";
    if (pulse) {
      if (!kit->related_output_pin.empty() && kit->related_output_pin != l.output)
        throw std::runtime_error(name + ": derived related_output_pin " + l.output + " but the kit says " + kit->related_output_pin);
      // The pulse at the transparent level: rise_constraint for a high one.
      if (std::find(kit->tables.begin(), kit->tables.end(), pulse_table) == kit->tables.end())
        throw std::runtime_error(name + ": the transparent-level pulse needs " + pulse_table + " but the kit's group holds " +
                                 text_of(kit->tables));
    }
    if (kit->index_1.size() < 2)
      throw std::runtime_error(name + ": the kit's table has no index_1 to take the grid from");
    if (pulse ? !kit->index_2.empty() : kit->index_2.size() < 2)
      throw std::runtime_error(name + ": the kit's table has " + std::to_string(kit->index_2.size()) +
                               " index_2 value(s); " + (pulse ? "a pulse width is 1-D" : "setup and hold need at least 2"));
    check_grids(cell.name, {kit});
    c.kit_index_1 = kit->index_1;
    c.kit_index_2 = kit->index_2;
    out.push_back(c);
  }
  return out;
}

}  // namespace obra::plan

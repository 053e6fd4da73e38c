#include "plan/arcs.h"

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

std::vector<Arc> derive_arcs(const KitCell& cell) {
  if (cell.has_latch)
    throw std::runtime_error(cell.name + " is a latch: its latch group, enable arc and constraints are not built yet (obra:latch)");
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
        }
        if (a.kit_index_1.size() < 2 || a.kit_index_2.size() < 2)
          throw std::runtime_error(cell.name + " " + input + "->" + pin.name +
                                   ": the kit has no delay table to take index_1 / index_2 from");
        arcs.push_back(a);
      }
    }
  }
  if (arcs.empty()) throw std::runtime_error(cell.name + ": no timing arc derived (no output with a function?)");
  return arcs;
}

}  // namespace obra::plan

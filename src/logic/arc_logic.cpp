#include "logic/arc_logic.h"

#include <algorithm>

namespace obra::logic {

std::string liberty_name(Sense s) {
  switch (s) {
    case Sense::positive_unate: return "positive_unate";
    case Sense::negative_unate: return "negative_unate";
    case Sense::non_unate: return "non_unate";
  }
  throw LogicError("timing_sense: value out of range");
}

Sense parse_sense(const std::string& s) {
  if (s == "positive_unate") return Sense::positive_unate;
  if (s == "negative_unate") return Sense::negative_unate;
  if (s == "non_unate") return Sense::non_unate;
  throw LogicError("timing_sense: unknown value \"" + s + "\"");
}

std::string SideState::when() const {
  std::vector<std::string> order = side_inputs;
  if (order.empty())
    for (const auto& [pin, level] : levels) order.push_back(pin);
  if (order.size() != levels.size())
    throw LogicError("side state: " + std::to_string(order.size()) + " side inputs named but " +
                     std::to_string(levels.size()) + " levels given");
  std::string w;
  for (const auto& pin : order) {
    auto it = levels.find(pin);
    if (it == levels.end()) throw LogicError("side state: no level for side input " + pin);
    if (!w.empty()) w += '&';
    if (!it->second) w += '!';
    w += pin;
  }
  return w;
}

// Enumeration costs two evaluations per side state, 2^n states; 16 side inputs
// is far beyond any standard cell and keeps a runaway function from hanging
// the plan.
constexpr size_t max_side_inputs = 16;

ArcLogic derive_arc(const Function& f, const std::string& input) {
  const auto& inputs = f.inputs();
  if (std::find(inputs.begin(), inputs.end(), input) == inputs.end())
    throw LogicError("function \"" + f.text() + "\": " + input + " is not one of its inputs");

  std::vector<std::string> side;
  for (const auto& pin : inputs)
    if (pin != input) side.push_back(pin);
  if (side.size() > max_side_inputs)
    throw LogicError("function \"" + f.text() + "\": " + std::to_string(side.size()) +
                     " side inputs, more than the " + std::to_string(max_side_inputs) +
                     " this enumeration allows");

  ArcLogic arc;
  arc.related_pin = input;
  bool seen_positive = false, seen_negative = false;
  const size_t n = side.size();
  for (size_t code = 0; code < (size_t{1} << n); ++code) {
    std::map<std::string, bool> levels;
    for (size_t i = 0; i < n; ++i) levels[side[i]] = (code >> (n - 1 - i)) & 1;

    auto with = levels;
    with[input] = true;
    const bool f1 = f.eval(with);
    with[input] = false;
    const bool f0 = f.eval(with);
    if (f1 == f0) continue;  // Boolean difference is 0: the input does not reach the output

    SideState state;
    state.levels = std::move(levels);
    state.side_inputs = side;
    state.sense = f1 ? Sense::positive_unate : Sense::negative_unate;
    (f1 ? seen_positive : seen_negative) = true;
    arc.states.push_back(std::move(state));
  }
  if (arc.states.empty())
    throw LogicError("function \"" + f.text() + "\": input " + input +
                     " never changes the output (no sensitising side state)");
  arc.sense = seen_positive && seen_negative ? Sense::non_unate
              : seen_positive                ? Sense::positive_unate
                                             : Sense::negative_unate;
  return arc;
}

}  // namespace obra::logic

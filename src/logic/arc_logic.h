// Timing arcs derived from a pin function: the Boolean difference of the
// output in one input gives the side states that sensitise it, each with its
// timing_sense and `when`.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "logic/function.h"

namespace obra::logic {

enum class Sense { positive_unate, negative_unate, non_unate };

std::string liberty_name(Sense s);          // "positive_unate", ...
Sense parse_sense(const std::string& s);    // throws LogicError on anything else

struct SideState {
  std::map<std::string, bool> levels;       // the side inputs only
  Sense sense = Sense::non_unate;           // positive_unate or negative_unate under this state
  // The side inputs in Function::inputs() order, which when() follows; a map
  // alone would sort them by name and the `when` would not read like the kit's.
  // Empty: when() falls back to the order of `levels`.
  std::vector<std::string> side_inputs;

  // Liberty `when`: "B&!C"; "" when there are no side inputs.
  std::string when() const;
};

struct ArcLogic {
  std::string related_pin;
  Sense sense = Sense::non_unate;  // positive/negative when every sensitising state agrees, else non_unate
  // Every side state where f|x=1 xor f|x=0 is 1, in binary counting order of
  // the side inputs (the first side input is the most significant bit, 0 first).
  std::vector<SideState> states;
};

// `input` not among f.inputs(), or never sensitising, throws LogicError.
ArcLogic derive_arc(const Function& f, const std::string& input);

}  // namespace obra::logic

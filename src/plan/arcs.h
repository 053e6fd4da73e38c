// Timing arcs derived from each output's function by Boolean difference, one
// timing group per sensitising side state, and compared with the kit's.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "plan/kit.h"

namespace obra::plan {

struct Arc {
  std::string cell;           // full name
  std::string output;         // pin
  std::string related_pin;
  std::string timing_sense;   // of this group: positive_unate or negative_unate under its side state
  std::string arc_sense;      // of the input over all its side states (what the kit's group without when says)
  std::string timing_type;    // combinational
  std::string when;           // Liberty when of the side state; "" without side inputs
  std::map<std::string, bool> side;   // side input levels
  std::vector<double> kit_index_1, kit_index_2;
  std::string unresolved;     // why its stage path could not be resolved ("" when it was): the arc is left out
  std::string id() const;     // cell:related_pin->output[:when], unique within a plan
};

// Every combinational arc of the cell. A derived sense that differs from the
// kit's for the same related_pin (and when, where the kit gives one) is an
// error; so is an output without function, or a latch (not built yet).
std::vector<Arc> derive_arcs(const KitCell& cell);

// "A=1 SLEEP=0" and back; the side levels as a plan table cell.
std::string side_text(const std::map<std::string, bool>& side);
std::map<std::string, bool> parse_side(const std::string& text);

}  // namespace obra::plan

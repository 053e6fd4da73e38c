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
  std::string timing_type;    // combinational, or rising_edge / falling_edge (a latch's enable arc)
  std::string when;           // Liberty when of the side state; "" without side inputs
  std::map<std::string, bool> side;   // side input levels
  std::vector<double> kit_index_1, kit_index_2;
  std::string unresolved;     // why its stage path could not be resolved ("" when it was): the arc is left out
  std::string data_pin;       // enable arc: the latch's data input, 1 for cell_rise and 0 for cell_fall ("" otherwise)
  std::string id() const;     // cell:related_pin->output[:when], unique within a plan
  bool edge_triggered() const { return timing_type == "rising_edge" || timing_type == "falling_edge"; }
};

// A setup, hold or pulse-width constraint of a latch, on the kit's grid.
struct Constraint {
  std::string cell;
  std::string pin;            // the constrained pin: the data input (setup, hold) or the enable (min_pulse_width)
  std::string related_pin;    // the enable
  std::string timing_type;    // setup_falling, hold_falling (setup_rising, hold_rising), min_pulse_width
  std::string data_pin;       // the latch's data input
  std::string output;         // the latch's output, whose level judges each trial
  bool enable_high = true;    // transparent while the enable is high: it closes on its falling edge
  std::vector<double> kit_index_1;  // related_pin_transition (ns)
  std::vector<double> kit_index_2;  // constrained_pin_transition (ns); empty for min_pulse_width
  std::string id() const;     // cell:pin:timing_type
};

// Every arc of the cell. Combinational cells: one group per sensitising side
// state of each input, by Boolean difference. A latch (its `latch` group):
// data -> output combinational, positive_unate, `when` the enable expression
// (side state: the enable at its transparent level); enable -> output
// rising_edge (falling_edge for an active-low enable), non_unate, with
// data_pin set. A derived sense or timing_type that differs from the kit's
// for the same related_pin (and when, where the kit gives one) is an error;
// so is an output without function.
std::vector<Arc> derive_arcs(const KitCell& cell);

// A latch's constraints from its `latch` group, each checked against the
// kit's group of the same pin, related_pin and timing_type, whose grid it
// takes: setup and hold of the data input at the closing edge, and the
// enable's min_pulse_width at its transparent level. Empty for a cell
// without a latch group; a constraint the kit lacks is an error.
std::vector<Constraint> derive_constraints(const KitCell& cell);

// "A=1 SLEEP=0" and back; the side levels as a plan table cell.
std::string side_text(const std::map<std::string, bool>& side);
std::map<std::string, bool> parse_side(const std::string& text);

}  // namespace obra::plan

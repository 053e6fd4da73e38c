// The stages of a timing arc: a cell's subcircuit split into channel-connected
// components, the chain of them from the related pin to the output, and the
// variant of the subcircuit whose internal stage nets are ports, so that one
// `.dc` can sweep a stage's input and output (architecture section 5).
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "netlist/subckt.h"

namespace obra::netlist {

// A channel-connected component: devices joined through drain/source nets,
// where the rails (supply and ground ports, and the well ports VPB/VNB) join
// nothing.
struct Component {
  std::vector<size_t> devices;         // indices into Subckt::devices, ascending
  std::set<std::string> channel_nets;  // drain/source nets that are not rails
  std::set<std::string> gate_nets;     // nets on the devices' gates
};

// A device as the switch level sees it: a fet (channel a-b, turned on by its
// gate), a conductor (a resistor, always on between a and b), or nothing at
// DC (a capacitor, a diode).
struct Switch {
  enum Kind { fet, conductor, none } kind = none;
  std::string a, b;  // channel terminals (fet: drain, source)
  std::string gate;  // fets only
  bool pfet = false;
};

// One per device of `s`, in order; the errors of
// channel_connected_components below.
std::vector<Switch> switches_of(const Subckt& s);

// Fets join their drain and source; resistors (R lines, X lines of a
// sky130_fd_pr__res_ model) join their two terminals. Capacitors and diodes
// conduct no current at DC and belong to no component. Any other device (a
// subcircuit instance, an unknown model) is a NetlistError naming it: the
// split needs a flat cell. Components are ordered by their first device.
// `rails` must name at least one port of the cell; rails that are not ports
// (a voltage_map's KAPWR for a cell without it) are allowed.
std::vector<Component> channel_connected_components(const Subckt& s,
                                                    const std::set<std::string>& rails);

// An arc's stages from the related pin to the output, each a component.
struct Stage {
  size_t component;           // index into channel_connected_components(prune(s, side, rails), rails)
  std::string input, output;  // input: its one switching gate net; output: the channel net it drives
};
struct StagePath {
  std::vector<Stage> stages;
};

// The devices that the side inputs hold off are pruned first (prune() in
// netlist/graph.h), and the stages are components of what is left.
// Switching nets start as {related_pin}. A component with a switching gate
// net is on the path; its driven nets (channel nets that are gates of
// another component, or the output port) switch too. A component on the
// path whose driven nets reach no further gate toward the output, and are
// not the output, is a load on its input net and not a stage (a_629_21# of
// the latch's D -> Q, a second output's inverter). Side inputs (given
// levels) and nets driven only by components whose gates are all static are
// static. The errors (a NetlistError naming the cell, the arc and the
// reason), checked in this order, never a guess:
//   - feedback: a stage drives one of its own gates, or the path comes back
//     to a stage already on it;
//   - a stage with two switching inputs (reconvergence);
//   - no path to the output: the related pin is on no gate that the side
//     inputs leave, or every path ends at a net that is not the output;
//   - a stage that the side inputs do not sensitise: with its static gates
//     at their levels, its output must be driven to a rail for either level
//     of its input, and to opposite rails for the two.
// A fork of the path cannot remain once loads are taken out: two branches
// that both reach the output meet at a stage with two switching inputs or
// close a loop.
// The levels of static internal nets follow from the side inputs by
// switch-level evaluation (a fet conducts when its gate turns it on); a
// rail's level is the kind of fet whose channel ends on it (pfets: high,
// nfets: low). An input pin that the path needs and `side` does not give,
// a floating or contended static net, and a rail with both kinds of channel
// are errors.
StagePath stage_path(const Subckt& s, const std::string& related_pin, const std::string& output,
                     const std::map<std::string, bool>& side, const std::set<std::string>& rails);

// A netlist text line that is blank or a '*' comment; one that continues the
// statement above with '+'.
bool is_comment_or_blank(const std::string& line);
bool is_continuation(const std::string& line);

// The variant subcircuit for DC sweeps: the kit's devices and sizes
// unchanged, each net of `exposed` appended as a port, named
// <cell>__obra_stages; the text reads like the kit's (the same device lines,
// a comment line saying what it is). A net that is already a port, not in
// the cell, or named twice is an error.
struct Variant {
  std::string name;
  std::vector<std::string> ports;
  std::string text;
};
Variant variant_subckt(const Subckt& s, const std::vector<std::string>& exposed);

}  // namespace obra::netlist

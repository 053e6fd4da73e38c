// One cell's .subckt from a SPICE netlist (the kit's sky130_fd_sc_hd.spice or
// an extracted one), and the supply that a net's pull-up network reaches.
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace obra::netlist {

struct NetlistError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Device {
  std::string name;
  // X and M lines: the tokens between the name and the model, the model being
  // the last token before the first key=value (for sky130 fets: d g s b).
  // R, C, L and D lines: the two terminals, `model` holding the value or model.
  std::vector<std::string> nodes;
  std::string model;
  std::map<std::string, std::string> params;  // keys lower-case ("w", "l")
  int line = 0;                               // line of the device's first physical line
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  std::string text;  // the .subckt ... .ends lines exactly as in the file (continuations kept)
  int line = 0;      // line of .subckt in the file
};

// Case-insensitive .subckt/.ends and cell name, '+' continuation lines, '*'
// comment lines. A missing file or cell throws naming it; a .subckt with no
// .ends throws with its line.
Subckt read_subckt(const std::string& path, const std::string& cell);

// By model name: sky130_fd_pr__pfet_... / sky130_fd_pr__special_pfet_... and the nfet likes.
bool is_pfet(const Device& d);
bool is_nfet(const Device& d);

// The supply port that the pull-up network of `net` reaches: start from the
// pfets whose drain or source is `net` (gate=false, an output) or whose gate is
// `net` (gate=true, an input), walk pfet channels (drain<->source) through
// internal nodes, and collect the ports in `supplies` that are reached.
// Exactly one -> it; none or several -> NetlistError naming the net and what
// was found.
std::string pullup_supply(const Subckt& s, const std::string& net, bool gate,
                          const std::set<std::string>& supplies);
// The same walk through nfet channels: the ground port of the pull-down
// network (related_ground_pin).
std::string pulldown_supply(const Subckt& s, const std::string& net, bool gate,
                            const std::set<std::string>& grounds);

}  // namespace obra::netlist

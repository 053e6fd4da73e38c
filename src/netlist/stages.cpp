#include "netlist/stages.h"

#include "netlist/graph.h"

#include <algorithm>
#include <cctype>
#include <functional>
#include <numeric>
#include <sstream>

namespace obra::netlist {

namespace {

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::string join(const std::vector<std::string>& items, const std::string& sep) {
  std::string out;
  for (const auto& i : items) out += (out.empty() ? "" : sep) + i;
  return out;
}

std::string join(const std::set<std::string>& items, const std::string& sep) {
  return join(std::vector<std::string>(items.begin(), items.end()), sep);
}

std::string device_at(const Subckt& s, const Device& d) {
  return s.name + "'s device " + d.name + " (netlist line " + std::to_string(d.line) + ")";
}

Switch switch_of(const Subckt& s, const Device& d) {
  Switch r;
  if (d.name.empty()) throw NetlistError(s.name + ": a device with no name");
  const char element = static_cast<char>(std::toupper(static_cast<unsigned char>(d.name[0])));
  const std::string model = lower(d.model);
  if (element == 'X' || element == 'M') {
    if (is_pfet(d) || is_nfet(d)) {
      if (d.nodes.size() != 4)
        throw NetlistError(device_at(s, d) + ": a fet needs four nodes (d g s b), has " +
                           std::to_string(d.nodes.size()));
      r.kind = Switch::fet;
      r.a = d.nodes[0];
      r.gate = d.nodes[1];
      r.b = d.nodes[2];
      r.pfet = is_pfet(d);
      return r;
    }
    if (model.find("__res_") != std::string::npos) {
      // sky130_fd_pr__res_*: two terminals, a third (the body) on some models.
      if (d.nodes.size() < 2 || d.nodes.size() > 3)
        throw NetlistError(device_at(s, d) + ": a resistor needs two terminals (and a body)");
      r.kind = Switch::conductor;
      r.a = d.nodes[0];
      r.b = d.nodes[1];
      return r;
    }
    if (model.find("__cap_") != std::string::npos || model.find("__diode_") != std::string::npos)
      return r;
    throw NetlistError(device_at(s, d) + ": model " + d.model +
                       " is neither a fet, a resistor, a capacitor nor a diode; the split needs a "
                       "flat cell");
  }
  if (element == 'R' || element == 'L') {
    r.kind = Switch::conductor;
    r.a = d.nodes.at(0);
    r.b = d.nodes.at(1);
    return r;
  }
  if (element == 'C' || element == 'D') return r;
  throw NetlistError(device_at(s, d) + ": element type '" + std::string(1, element) +
                     "' is not expected in a cell subcircuit");
}

std::string devices_of(const Subckt& s, const Component& c) {
  std::vector<std::string> names;
  for (size_t i : c.devices) names.push_back(s.devices[i].name);
  return join(names, " ");
}

std::vector<Component> split(const Subckt& s, const std::vector<Switch>& switches,
                             const std::set<std::string>& rails) {
  bool rail_is_port = false;
  for (const auto& p : s.ports) rail_is_port = rail_is_port || rails.count(p);
  if (!rail_is_port)
    throw NetlistError(s.name + ": none of the rails {" + join(rails, ", ") +
                       "} is a port of the cell; without rails every device would be one component");

  // Union-find over devices; a non-rail channel net ties every device on it.
  std::vector<size_t> parent(s.devices.size());
  std::iota(parent.begin(), parent.end(), size_t{0});
  std::function<size_t(size_t)> root = [&](size_t i) {
    while (parent[i] != i) i = parent[i] = parent[parent[i]];
    return i;
  };
  std::map<std::string, size_t> first_on_net;
  for (size_t i = 0; i < switches.size(); ++i) {
    if (switches[i].kind == Switch::none) continue;
    for (const std::string* net : {&switches[i].a, &switches[i].b}) {
      if (rails.count(*net)) continue;
      auto [it, fresh] = first_on_net.emplace(*net, i);
      if (!fresh) parent[root(i)] = root(it->second);
    }
  }

  std::vector<Component> comps;
  std::map<size_t, size_t> comp_of_root;
  for (size_t i = 0; i < switches.size(); ++i) {  // ascending, so components come in order of first device
    if (switches[i].kind == Switch::none) continue;
    auto [it, fresh] = comp_of_root.emplace(root(i), comps.size());
    if (fresh) comps.emplace_back();
    Component& c = comps[it->second];
    c.devices.push_back(i);
    for (const std::string* net : {&switches[i].a, &switches[i].b})
      if (!rails.count(*net)) c.channel_nets.insert(*net);
    if (switches[i].kind == Switch::fet) c.gate_nets.insert(switches[i].gate);
  }
  return comps;
}

}  // namespace

std::vector<Switch> switches_of(const Subckt& s) {
  std::vector<Switch> switches;
  switches.reserve(s.devices.size());
  for (const auto& d : s.devices) switches.push_back(switch_of(s, d));
  return switches;
}

std::vector<Component> channel_connected_components(const Subckt& s,
                                                    const std::set<std::string>& rails) {
  return split(s, switches_of(s), rails);
}

namespace {

// A net's level at DC, as the switch-level evaluation sees it.
enum Level { low = 0, high = 1, floating, contended };

std::string level_name(int v) {
  switch (v) {
    case low: return "0";
    case high: return "1";
    case floating: return "floating";
    default: return "driven both high and low";
  }
}

// One arc's view of the cell: the components, which nets they drive and
// gate, and the levels of the static nets.
class Arc {
 public:
  Arc(const Subckt& s, const std::string& related_pin, const std::string& output,
      const std::map<std::string, bool>& side, const std::set<std::string>& rails)
      : s_(s), pin_(related_pin), out_(output), side_(side), rails_(rails),
        switches_(switches_of(s)), comps_(split(s, switches_, rails)) {
    for (size_t c = 0; c < comps_.size(); ++c) {
      for (const auto& n : comps_[c].channel_nets) driver_[n] = c;
      for (const auto& n : comps_[c].gate_nets) gated_[n].push_back(c);
    }
    for (const auto& r : switches_) {
      if (r.kind != Switch::fet) continue;
      for (const std::string* n : {&r.a, &r.b})
        if (rails_.count(*n)) (r.pfet ? pfet_rails_ : nfet_rails_).insert(*n);
    }
  }

  // On the cell as given, before anything is pruned.
  void check_pins() const {
    const std::set<std::string> ports(s_.ports.begin(), s_.ports.end());
    if (!ports.count(pin_)) fail("related pin " + pin_ + " is not a port of the cell");
    if (!ports.count(out_)) fail("output " + out_ + " is not a port of the cell");
    if (pin_ == out_) fail("the related pin is the output");
    if (rails_.count(pin_)) fail("related pin " + pin_ + " is one of the rails");
    if (rails_.count(out_)) fail("output " + out_ + " is one of the rails");
    for (const auto& [net, level] : side_) {
      (void)level;
      if (!ports.count(net)) fail("side input " + net + " is not a port of the cell");
      if (net == pin_ || net == out_ || rails_.count(net))
        fail("side input " + net + " is the related pin, the output or a rail");
    }
    // A stage is driven through its gates; an input into a channel (a pass
    // gate) makes the related pin part of a stage's current, which the
    // stage's DC sweep does not model.
    if (driver_.count(pin_))
      fail("related pin " + pin_ + " is on the drain/source of " + channel_device(pin_) +
           ": a pass-transistor input is not a stage chain");
  }

  // On the pruned cell.
  StagePath path() {
    propagate();
    find_loads();
    check_feedback();
    check_two_inputs();
    StagePath p = walk();
    for (size_t k = 0; k < p.stages.size(); ++k) check_sensitised(p.stages[k], k + 1);
    return p;
  }

 private:
  [[noreturn]] void fail(const std::string& reason) const {
    throw NetlistError(s_.name + ", arc " + pin_ + " -> " + out_ + ": " + reason);
  }

  std::string component_name(size_t c) const {
    return "the component of " + devices_of(s_, comps_[c]);
  }

  // The device whose drain or source is `net`, for a message.
  std::string channel_device(const std::string& net) const {
    for (size_t i = 0; i < switches_.size(); ++i)
      if (switches_[i].kind != Switch::none && (switches_[i].a == net || switches_[i].b == net))
        return device_at(s_, s_.devices[i]);
    return "no device";
  }

  // Switching nets start as {related pin}; every component gated by a
  // switching net is on the path and its driven nets switch too.
  void propagate() {
    on_path_.assign(comps_.size(), false);
    switching_ = {pin_};
    std::vector<std::string> todo{pin_};
    while (!todo.empty()) {
      const std::string net = todo.back();
      todo.pop_back();
      auto g = gated_.find(net);
      if (g == gated_.end()) continue;
      for (size_t c : g->second) {
        if (on_path_[c]) continue;
        on_path_[c] = true;
        for (const auto& m : comps_[c].channel_nets)
          if ((m == out_ || gated_.count(m)) && switching_.insert(m).second) todo.push_back(m);
      }
    }
  }

  // The components that `c`'s channel nets gate (c itself left out), each
  // with the net through which: all on the path, or the stages alone.
  std::vector<std::pair<size_t, std::string>> successors(size_t c, bool stages_only = true) const {
    std::vector<std::pair<size_t, std::string>> next;
    for (const auto& m : comps_[c].channel_nets) {
      auto g = gated_.find(m);
      if (g == gated_.end()) continue;
      for (size_t d : g->second)
        if (d != c && (stages_only ? stage_[d] : on_path_[d])) next.emplace_back(d, m);
    }
    return next;
  }

  // Stages: on-path components from which the output can be reached. The
  // rest of the path is loads, whatever they drive.
  void find_loads() {
    stage_.assign(comps_.size(), false);
    for (bool grew = true; grew;) {
      grew = false;
      for (size_t c = 0; c < comps_.size(); ++c) {
        if (!on_path_[c] || stage_[c]) continue;
        if (comps_[c].channel_nets.count(out_) || !successors(c).empty()) stage_[c] = grew = true;
      }
    }
  }

  void check_feedback() const {
    for (size_t c = 0; c < comps_.size(); ++c) {
      if (!stage_[c]) continue;
      for (const auto& m : comps_[c].channel_nets)
        if (comps_[c].gate_nets.count(m))
          fail("feedback: " + component_name(c) + " drives its own gate net " + m +
               "; a node graph with states, not a stage chain");
    }
    // A loop among the on-path components: depth-first, a grey component
    // met again closes it.
    std::vector<int> colour(comps_.size(), 0);  // 0 white, 1 on the stack, 2 done
    std::vector<std::pair<size_t, std::string>> stack;  // component, net it was entered by
    std::function<void(size_t)> visit = [&](size_t c) {
      colour[c] = 1;
      for (const auto& [d, net] : successors(c)) {
        if (colour[d] == 1) {
          std::vector<std::string> loop;
          size_t from = stack.size();
          while (from > 0 && stack[from - 1].first != d) --from;
          for (size_t i = from; i < stack.size(); ++i) loop.push_back(stack[i].second);
          loop.push_back(net);
          loop.push_back(loop.front());
          fail("feedback: the path comes back through " + join(loop, " -> ") +
               "; a node graph with states, not a stage chain");
        }
        if (colour[d] == 0) {
          stack.emplace_back(d, net);
          visit(d);
          stack.pop_back();
        }
      }
      colour[c] = 2;
    };
    for (size_t c = 0; c < comps_.size(); ++c) {
      if (!stage_[c] || colour[c] != 0) continue;
      // The root's entering net is a placeholder: a loop that closes at the
      // root starts after it, so it never shows in the message.
      stack.assign(1, {c, pin_});
      visit(c);
    }
  }

  void check_two_inputs() const {
    for (size_t c = 0; c < comps_.size(); ++c) {
      if (!stage_[c]) continue;
      std::set<std::string> inputs;
      for (const auto& g : comps_[c].gate_nets)
        if (switching_.count(g)) inputs.insert(g);
      if (inputs.size() > 1)
        fail("a stage with two switching inputs: " + component_name(c) + " has gate nets " +
             join(inputs, " and ") + " both switching");
    }
  }

  StagePath walk() const {
    auto first = gated_.find(pin_);
    if (first == gated_.end())
      fail("no path to the output: related pin " + pin_ +
           " is on no gate of a device that the side inputs leave in the cell");
    auto stage = std::find_if(first->second.begin(), first->second.end(), [&](size_t c) { return stage_[c]; });
    if (stage == first->second.end()) fail("no path to the output: " + dead_end(first->second.front()));

    // After the two-input and feedback checks, every stage but the last has
    // exactly one stage after it.
    StagePath p;
    std::string input = pin_;
    for (size_t c = *stage;;) {
      Stage st{c, input, ""};
      if (comps_[c].channel_nets.count(out_)) {
        st.output = out_;
        p.stages.push_back(st);
        return p;
      }
      const auto next = successors(c).front();
      st.output = next.second;
      p.stages.push_back(st);
      input = st.output;
      c = next.first;
    }
  }

  // Where the path from component `c` ends, for a message: its first
  // successor each time.
  std::string dead_end(size_t c) const {
    std::vector<std::string> nets{pin_};
    for (auto next = successors(c, false); !next.empty(); next = successors(c, false)) {
      nets.push_back(next.front().second);
      c = next.front().first;
      if (nets.size() > comps_.size()) break;  // a loop of loads
    }
    return "the path " + join(nets, " -> ") + " ends at " + component_name(c) +
           ", which drives no further gate and not " + out_;
  }

  // A rail's level from the kind of channel on it.
  int rail_level(const std::string& rail) const {
    const bool up = pfet_rails_.count(rail), down = nfet_rails_.count(rail);
    if (up && !down) return high;
    if (down && !up) return low;
    fail("cannot tell the level of rail " + rail + ": " +
         (up ? "both pfet and nfet channels end on it" : "no fet channel ends on it"));
  }

  // The levels that the on devices of component `c` connect `start` to,
  // with gate levels from `gate_level`.
  int drive(size_t c, const std::string& start,
            const std::function<int(const std::string&)>& gate_level) const {
    bool up = false, down = false;
    std::set<std::string> seen{start};
    std::vector<std::string> todo{start};
    while (!todo.empty()) {
      const std::string net = todo.back();
      todo.pop_back();
      for (size_t i : comps_[c].devices) {
        const Switch& r = switches_[i];
        if (r.a != net && r.b != net) continue;
        if (r.kind == Switch::fet) {
          const int g = gate_level(r.gate);
          if (g != (r.pfet ? low : high)) continue;  // off
        }
        const std::string& other = r.a == net ? r.b : r.a;
        if (!seen.insert(other).second) continue;
        int source = -1;
        if (rails_.count(other)) source = rail_level(other);
        auto sd = side_.find(other);
        if (sd != side_.end()) source = sd->second ? high : low;
        if (source == high) up = true;
        else if (source == low) down = true;
        else todo.push_back(other);
      }
    }
    if (up && down) return contended;
    if (up) return high;
    if (down) return low;
    return floating;
  }

  // The level of a static net: a side input, a rail, or the net driven by a
  // component whose gates are all static.
  int level(const std::string& net) {
    auto known = levels_.find(net);
    if (known != levels_.end()) return known->second;
    auto sd = side_.find(net);
    if (sd != side_.end()) return sd->second ? high : low;
    if (rails_.count(net)) return rail_level(net);
    if (switching_.count(net)) fail("net " + net + " switches but is taken as static");
    auto d = driver_.find(net);
    if (d == driver_.end()) {
      const bool port = std::find(s_.ports.begin(), s_.ports.end(), net) != s_.ports.end();
      if (port) fail("input pin " + net + " has no level: give it as a side input");
      fail("net " + net + " is on gates only, on no drain or source: it floats");
    }
    if (!evaluating_.insert(net).second)
      fail("the level of static net " + net +
           " depends on itself (a loop held by the side inputs stores a state, not a level)");
    const int v = drive(d->second, net, [this](const std::string& g) { return level(g); });
    evaluating_.erase(net);
    if (v != low && v != high)
      fail("static net " + net + " is " + level_name(v) + " with the side inputs given");
    return levels_[net] = v;
  }

  // Its output at opposite rails for the two levels of its input, the other
  // gates at their static levels.
  void check_sensitised(const Stage& st, size_t k) {
    int out[2];
    for (int v : {low, high}) {
      out[v] = drive(st.component, st.output, [&](const std::string& g) {
        return g == st.input ? v : level(g);
      });
      if (out[v] != low && out[v] != high)
        fail("stage " + std::to_string(k) + " (" + st.input + " -> " + st.output + "): " +
             st.output + " is " + level_name(out[v]) + " with " + st.input + " at " +
             level_name(v));
    }
    if (out[low] == out[high])
      fail("the side inputs do not sensitise the arc: stage " + std::to_string(k) + " output " +
           st.output + " stays at " + level_name(out[low]) + " whether " + st.input +
           " is 0 or 1");
  }

  const Subckt& s_;
  const std::string pin_, out_;
  const std::map<std::string, bool>& side_;
  const std::set<std::string>& rails_;
  const std::vector<Switch> switches_;
  const std::vector<Component> comps_;
  std::map<std::string, size_t> driver_;               // channel net -> its component
  std::map<std::string, std::vector<size_t>> gated_;  // gate net -> components it gates
  std::set<std::string> pfet_rails_, nfet_rails_;
  std::vector<bool> on_path_, stage_;
  std::set<std::string> switching_;
  std::map<std::string, int> levels_;
  std::set<std::string> evaluating_;
};

}  // namespace

StagePath stage_path(const Subckt& s, const std::string& related_pin, const std::string& output,
                     const std::map<std::string, bool>& side, const std::set<std::string>& rails) {
  Arc(s, related_pin, output, side, rails).check_pins();
  const Subckt pruned = prune(s, side, rails);
  return Arc(pruned, related_pin, output, side, rails).path();
}

bool is_comment_or_blank(const std::string& line) {
  const size_t start = line.find_first_not_of(" \t\r");
  return start == std::string::npos || line[start] == '*';
}

bool is_continuation(const std::string& line) {
  const size_t start = line.find_first_not_of(" \t");
  return start != std::string::npos && line[start] == '+';
}

Variant variant_subckt(const Subckt& s, const std::vector<std::string>& exposed) {
  const std::string what = "variant of " + s.name;
  std::set<std::string> nets(s.ports.begin(), s.ports.end());
  const std::set<std::string> ports = nets;
  for (const auto& d : s.devices) nets.insert(d.nodes.begin(), d.nodes.end());
  std::set<std::string> named;
  for (const auto& n : exposed) {
    if (ports.count(n)) throw NetlistError(what + ": " + n + " is already a port");
    if (!nets.count(n)) throw NetlistError(what + ": no net " + n + " in the cell");
    if (!named.insert(n).second) throw NetlistError(what + ": " + n + " is named twice");
  }

  std::vector<std::string> lines;
  {
    std::istringstream in(s.text);
    for (std::string l; std::getline(in, l);) lines.push_back(l);
  }
  auto head_of = [](const std::string& l) {
    std::istringstream in(l);
    std::string t;
    in >> t;
    return lower(t);
  };
  if (lines.empty() || head_of(lines.front()) != ".subckt")
    throw NetlistError(what + ": its text does not start with .subckt");
  size_t ends = lines.size();
  while (ends > 0 && is_comment_or_blank(lines[ends - 1])) --ends;
  if (ends <= 1 || head_of(lines[ends - 1]) != ".ends")
    throw NetlistError(what + ": its text does not end with .ends");
  --ends;

  // The .subckt statement: its first line and its '+' lines (comments between
  // them belong to it). Whatever follows the ports there (params:, key=value)
  // is kept after the new ports.
  std::string header = lines.front();
  size_t body = 1;
  for (size_t i = 1; i < ends; ++i) {
    if (is_continuation(lines[i])) {
      header += " " + lines[i].substr(lines[i].find('+') + 1);
      body = i + 1;
    } else if (!is_comment_or_blank(lines[i])) {
      break;
    }
  }
  std::vector<std::string> tokens;
  {
    std::istringstream in(header);
    for (std::string t; in >> t;) tokens.push_back(t);
  }
  if (tokens.size() < 2 + s.ports.size())
    throw NetlistError(what + ": its .subckt line has fewer ports than the cell");

  Variant v;
  v.name = s.name + "__obra_stages";
  v.ports = s.ports;
  v.ports.insert(v.ports.end(), exposed.begin(), exposed.end());
  std::vector<std::string> params(tokens.begin() + 2 + static_cast<long>(s.ports.size()), tokens.end());

  std::string text = "* " + s.name + " with " +
                     (exposed.empty() ? std::string("no net") : join(exposed, " ")) +
                     " added as ports for the DC sweeps of its stages; devices as in the kit\n";
  text += ".subckt " + v.name + " " + join(v.ports, " ");
  if (!params.empty()) text += " " + join(params, " ");
  text += "\n";
  for (size_t i = body; i < ends; ++i) text += lines[i] + "\n";
  text += ".ends\n";
  v.text = std::move(text);
  return v;
}

}  // namespace obra::netlist

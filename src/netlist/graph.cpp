#include "netlist/graph.h"

#include <algorithm>
#include <cstdint>
#include <functional>
#include <numeric>
#include <sstream>
#include <tuple>

namespace obra::netlist {

namespace {

std::string join(const std::vector<std::string>& items, const std::string& sep) {
  std::string out;
  for (const auto& i : items) out += (out.empty() ? "" : sep) + i;
  return out;
}

bool contains(const std::vector<std::string>& items, const std::string& item) {
  return std::find(items.begin(), items.end(), item) != items.end();
}

// ---- SWITCH-LEVEL EVALUATION ----------------------------------------------

enum Level { low = 0, high = 1, unknown = 2 };

// A net's drive at one moment: what its conducting channels reach.
enum Drive { driven_low, driven_high, floating, contended, undecided };

// Levels of a cell's nets from fixed port levels, with unknown gates taken
// as possibly on. The rails are sources at the level of the fets whose
// channels end on them; a rail with both kinds is an unknown source.
class SwitchLevel {
 public:
  SwitchLevel(const Subckt& s, const std::set<std::string>& rails)
      : rails_(rails), switches_(switches_of(s)) {
    std::set<std::string> up, down;
    for (size_t i = 0; i < switches_.size(); ++i) {
      const Switch& w = switches_[i];
      if (w.kind == Switch::none) continue;
      for (const std::string* n : {&w.a, &w.b}) {
        if (rails_.count(*n)) (w.pfet ? up : down).insert(*n);
        else on_net_[*n].push_back(i);
      }
    }
    for (const auto& r : rails_) {
      if (up.count(r) && !down.count(r)) rail_level_[r] = high;
      else if (down.count(r) && !up.count(r)) rail_level_[r] = low;
      else rail_level_[r] = unknown;
    }
  }

  struct Settled {
    std::map<std::string, int> levels;  // every channel net not fixed
    std::set<std::string> contended;
    bool settled = false;
  };

  // Every net recomputed from the levels of the pass before until nothing
  // changes. `keep`: a net that nothing drives keeps its level (charge on a
  // node); otherwise it is unknown. The pass count is bounded, so an
  // oscillating loop ends unsettled.
  Settled settle(const std::map<std::string, bool>& fixed, std::map<std::string, int> levels,
                 bool keep) const {
    Settled out;
    const size_t passes = 2 * on_net_.size() + 2;
    for (size_t pass = 0; pass < passes; ++pass) {
      std::map<std::string, int> next;
      std::set<std::string> fights;
      for (const auto& [net, devices] : on_net_) {
        if (fixed.count(net)) continue;
        auto old = levels.find(net);
        const int before = old == levels.end() ? unknown : old->second;
        switch (drive(net, fixed, levels)) {
          case driven_low: next[net] = low; break;
          case driven_high: next[net] = high; break;
          case floating: next[net] = keep ? before : unknown; break;
          case contended: fights.insert(net); next[net] = unknown; break;
          case undecided: next[net] = unknown; break;
        }
      }
      if (next == levels) {
        out.levels = std::move(next);
        out.contended = std::move(fights);
        out.settled = true;
        return out;
      }
      levels = std::move(next);
    }
    out.levels = std::move(levels);
    return out;
  }

  int gate_level(const std::string& net, const std::map<std::string, bool>& fixed,
                 const std::map<std::string, int>& levels) const {
    auto f = fixed.find(net);
    if (f != fixed.end()) return f->second ? high : low;
    auto r = rail_level_.find(net);
    if (r != rail_level_.end()) return r->second;
    auto l = levels.find(net);
    return l == levels.end() ? unknown : l->second;
  }

  // On, off or unknown for a fet; a conductor is always on.
  int conducts(const Switch& w, const std::map<std::string, bool>& fixed,
               const std::map<std::string, int>& levels) const {
    if (w.kind == Switch::conductor) return high;
    const int g = gate_level(w.gate, fixed, levels);
    if (g == unknown) return unknown;
    return (g == high) != w.pfet ? high : low;
  }

 private:
  // Two searches from `net`: through the devices surely on, and through
  // those possibly on.
  Drive drive(const std::string& net, const std::map<std::string, bool>& fixed,
              const std::map<std::string, int>& levels) const {
    bool sure[2] = {false, false}, maybe[2] = {false, false};
    for (bool surely : {true, false}) {
      bool* reached = surely ? sure : maybe;
      std::set<std::string> seen{net};
      std::vector<std::string> todo{net};
      while (!todo.empty()) {
        const std::string n = todo.back();
        todo.pop_back();
        auto on = on_net_.find(n);
        if (on == on_net_.end()) continue;
        for (size_t i : on->second) {
          const Switch& w = switches_[i];
          const int c = conducts(w, fixed, levels);
          if (c == low || (surely && c == unknown)) continue;
          const std::string& other = w.a == n ? w.b : w.a;
          if (!seen.insert(other).second) continue;
          int source = -1;
          auto r = rail_level_.find(other);
          if (r != rail_level_.end()) source = r->second;
          auto f = fixed.find(other);
          if (f != fixed.end()) source = f->second ? high : low;
          if (source == -1) todo.push_back(other);
          else if (source == unknown) reached[0] = reached[1] = true;
          else reached[source] = true;
        }
      }
    }
    if (sure[low] && sure[high]) return contended;
    if (sure[high] && !maybe[low]) return driven_high;
    if (sure[low] && !maybe[high]) return driven_low;
    if (!maybe[low] && !maybe[high]) return floating;
    return undecided;
  }

  const std::set<std::string>& rails_;
  const std::vector<Switch> switches_;
  std::map<std::string, std::vector<size_t>> on_net_;  // channel net -> devices with a terminal on it
  std::map<std::string, int> rail_level_;
};

// ---- DEVICE LINES ---------------------------------------------------------

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) lines.push_back(l);
  return lines;
}

// Each device's statement in `lines` (the cell's text): its first line, its
// '+' lines and the comments between them, as [first, last].
std::vector<std::pair<size_t, size_t>> statements(const Subckt& s, const std::vector<std::string>& lines) {
  std::vector<std::pair<size_t, size_t>> spans;
  for (const auto& d : s.devices) {
    const long offset = long(d.line) - long(s.line);
    std::string head;
    if (offset > 0 && size_t(offset) < lines.size()) std::istringstream(lines[size_t(offset)]) >> head;
    if (head != d.name)
      throw NetlistError(s.name + ": device " + d.name + " is not at line " + std::to_string(d.line) +
                         " of the cell's text; the text and the devices disagree");
    size_t last = size_t(offset);
    for (size_t i = last + 1; i < lines.size(); ++i) {
      if (is_continuation(lines[i])) last = i;
      else if (!is_comment_or_blank(lines[i])) break;
    }
    spans.emplace_back(size_t(offset), last);
  }
  return spans;
}

// ---- PRUNING ----------------------------------------------------------------

struct Pruned {
  Subckt cell;
  std::vector<std::string> removed;   // held off first, then those left with no path
  std::map<std::string, int> levels;  // the static levels that pruned them
};

Pruned prune_cell(const Subckt& s, const std::map<std::string, bool>& levels,
                  const std::set<std::string>& rails) {
  for (const auto& [net, level] : levels) {
    (void)level;
    if (!contains(s.ports, net))
      throw NetlistError(s.name + ": a level is given for " + net + ", which is not a port of the cell");
    if (rails.count(net)) throw NetlistError(s.name + ": a level is given for rail " + net);
  }
  const std::vector<Switch> switches = switches_of(s);
  const SwitchLevel eval(s, rails);
  Pruned p;
  p.levels = eval.settle(levels, {}, false).levels;
  for (const auto& [net, level] : levels) p.levels[net] = level ? high : low;

  std::vector<bool> gone(s.devices.size(), false);
  for (size_t i = 0; i < switches.size(); ++i) {
    if (switches[i].kind != Switch::fet || eval.conducts(switches[i], levels, p.levels) != low) continue;
    gone[i] = true;
    p.removed.push_back(s.devices[i].name);
  }

  // Series partners left with no path, until none is left. Parallel
  // fingers into one dead-end net go too: their channels lead back to the
  // same net.
  const std::set<std::string> ports(s.ports.begin(), s.ports.end());
  auto reached_by_other = [&](const std::string& net, const std::string& back, size_t self) {
    for (size_t j = 0; j < switches.size(); ++j) {
      if (j == self || gone[j] || switches[j].kind == Switch::none) continue;
      const Switch& w = switches[j];
      if (w.kind == Switch::fet && w.gate == net) return true;
      if ((w.a == net && w.b != back) || (w.b == net && w.a != back)) return true;
    }
    return false;
  };
  for (bool again = true; again;) {
    again = false;
    for (size_t i = 0; i < switches.size(); ++i) {
      if (gone[i] || switches[i].kind == Switch::none) continue;
      for (const std::string* n : {&switches[i].a, &switches[i].b}) {
        const std::string& back = n == &switches[i].a ? switches[i].b : switches[i].a;
        if (rails.count(*n) || ports.count(*n) || reached_by_other(*n, back, i)) continue;
        gone[i] = again = true;
        p.removed.push_back(s.devices[i].name);
        break;
      }
    }
  }

  const std::vector<std::string> lines = lines_of(s.text);
  const auto spans = statements(s, lines);
  std::vector<bool> drop(lines.size(), false);
  p.cell.name = s.name;
  p.cell.ports = s.ports;
  p.cell.line = s.line;
  for (size_t i = 0; i < s.devices.size(); ++i) {
    if (!gone[i]) {
      p.cell.devices.push_back(s.devices[i]);
      continue;
    }
    for (size_t l = spans[i].first; l <= spans[i].second; ++l) drop[l] = true;
  }
  for (size_t l = 0; l < lines.size(); ++l)
    if (!drop[l]) p.cell.text += lines[l] + "\n";
  return p;
}

// ---- NODE GRAPH -------------------------------------------------------------

// At most this many simple paths from the related pin to the output are
// tried for the longest one.
constexpr size_t kPathLimit = 65536;

class Graph {
 public:
  Graph(const Subckt& s, const std::string& related_pin, const std::string& output,
        const std::map<std::string, bool>& statics, const std::set<std::string>& rails)
      : s_(s), pin_(related_pin), out_(output), statics_(statics), rails_(rails) {}

  // Pruning, the nodes, the path and the stack nodes.
  void analyse() {
    check_pins();
    Pruned pruned = prune_cell(s_, statics_, rails_);
    cell_ = std::move(pruned.cell);
    levels_ = std::move(pruned.levels);
    removed_ = std::move(pruned.removed);
    switches_ = switches_of(cell_);
    comps_ = channel_connected_components(cell_, rails_);
    for (size_t c = 0; c < comps_.size(); ++c) {
      for (const auto& n : comps_[c].channel_nets) driver_[n] = c;
      for (const auto& n : comps_[c].gate_nets) gated_[n].push_back(c);
    }
    for (const auto& w : switches_of(s_))
      if (w.kind == Switch::fet) gates_in_cell_.insert(w.gate);

    find_nodes();
    path_ = longest_path();
    for (const auto& n : netlist_order())
      if (nodes_.count(n)) check_component(n);
    find_stacks();
  }

  NodeGraph build(const std::vector<std::map<std::string, bool>>& preset) {
    analyse();
    NodeGraph g;
    g.pruned = removed_;
    for (size_t k = 1; k < path_.size(); ++k) g.nodes.push_back({path_[k], true, path_[k - 1]});
    for (const auto& n : netlist_order())
      if (nodes_.count(n) && !contains(path_, n)) g.nodes.push_back({n, false, "", stacks_.count(n) > 0});

    std::vector<GraphBranch> tables;
    for (const auto& node : g.nodes) {
      if (node.stack) continue;
      auto cut = branches(node.net);
      tables.insert(tables.end(), cut.begin(), cut.end());
    }
    for (const auto& node : g.nodes)
      for (const auto& t : tables)
        if (t.node == node.net) g.branches.push_back(t);
    g.capacitances = capacitance_groups(g.branches);
    g.preset = run_preset(preset);
    return g;
  }

  // The stack nodes owned by a node on the path, in netlist order.
  std::vector<std::string> path_stacks() {
    analyse();
    std::vector<std::string> out;
    for (const auto& n : netlist_order()) {
      auto st = stacks_.find(n);
      if (st != stacks_.end() && contains(path_, st->second.owner)) out.push_back(n);
    }
    return out;
  }

 private:
  [[noreturn]] void fail(const std::string& reason) const {
    throw NetlistError(s_.name + ", arc " + pin_ + " -> " + out_ + ": " + reason);
  }

  std::string names(const std::vector<size_t>& devices) const {
    std::vector<std::string> n;
    for (size_t i : devices) n.push_back(cell_.devices[i].name);
    return join(n, " ");
  }

  void check_pins() const {
    if (!contains(s_.ports, pin_)) fail("related pin " + pin_ + " is not a port of the cell");
    if (!contains(s_.ports, out_)) fail("output " + out_ + " is not a port of the cell");
    if (pin_ == out_) fail("the related pin is the output");
    if (rails_.count(pin_) || rails_.count(out_)) fail("the related pin or the output is a rail");
    for (const auto& [net, level] : statics_) {
      (void)level;
      if (!contains(s_.ports, net)) fail("static input " + net + " is not a port of the cell");
      if (net == pin_ || net == out_ || rails_.count(net))
        fail("static input " + net + " is the related pin, the output or a rail");
    }
    for (const auto& w : switches_of(s_))
      if (w.kind != Switch::none && (w.a == pin_ || w.b == pin_))
        fail("related pin " + pin_ + " is on a drain/source: a pass-transistor input has no branch tables");
  }

  // Nets in the order they first appear on the cell's devices.
  std::vector<std::string> netlist_order() const {
    std::vector<std::string> order;
    std::set<std::string> seen;
    for (const auto& d : s_.devices)
      for (const auto& n : d.nodes)
        if (seen.insert(n).second) order.push_back(n);
    return order;
  }

  // Switching nets: the related pin, then every net that a component gated
  // by a switching net drives and that gates a device or is the output.
  // Nodes are those from which the output can be reached.
  void find_nodes() {
    std::set<std::string> switching{pin_};
    std::vector<std::string> todo{pin_};
    while (!todo.empty()) {
      const std::string net = todo.back();
      todo.pop_back();
      auto g = gated_.find(net);
      if (g == gated_.end()) continue;
      for (size_t c : g->second)
        for (const auto& m : comps_[c].channel_nets) {
          if (m == net || (m != out_ && !gates_in_cell_.count(m))) continue;
          edges_[net].insert(m);
          if (switching.insert(m).second) todo.push_back(m);
        }
    }
    if (!gated_.count(pin_))
      fail("no path to the output: related pin " + pin_ +
           " is on no gate of a device that the static inputs leave in the cell");
    if (!switching.count(out_))
      fail("no path to the output: " + out_ + " does not switch with " + pin_);
    nodes_ = {out_};
    for (bool grew = true; grew;) {
      grew = false;
      for (const auto& [from, to] : edges_) {
        if (from == pin_ || nodes_.count(from)) continue;
        for (const auto& t : to)
          if (nodes_.count(t)) {
            nodes_.insert(from);
            grew = true;
            break;
          }
      }
    }
    // Loads: switching nets that reach the output no more.
    for (const auto& n : switching)
      if (n != pin_ && !nodes_.count(n)) loads_.insert(n);
    nodes_.insert(loads_.begin(), loads_.end());
  }

  // Depth first over simple paths, successors in netlist order; the first
  // of the longest wins.
  std::vector<std::string> longest_path() const {
    std::map<std::string, size_t> rank;
    for (const auto& n : netlist_order()) rank.emplace(n, rank.size());
    std::vector<std::string> best, path{pin_};
    size_t found = 0;
    std::function<void()> extend = [&]() {
      const std::string& at = path.back();
      if (at == out_) {
        if (++found > kPathLimit)
          fail("more than " + std::to_string(kPathLimit) + " simple paths from " + pin_ + " to " + out_ +
               "; the longest is not searched for");
        if (path.size() > best.size()) best = path;
        return;
      }
      auto e = edges_.find(at);
      if (e == edges_.end()) return;
      std::vector<std::string> next;
      for (const auto& n : e->second)
        if (nodes_.count(n) && !contains(path, n)) next.push_back(n);
      std::sort(next.begin(), next.end(), [&](const std::string& a, const std::string& b) { return rank[a] < rank[b]; });
      for (const auto& n : next) {
        path.push_back(n);
        extend();
        path.pop_back();
      }
    };
    extend();
    return best;
  }

  // A node's component may hold no other node and no port but rails. It
  // runs before the stack nodes are added.
  void check_component(const std::string& node) const {
    const Component& c = comps_[driver_.at(node)];
    for (const auto& n : c.channel_nets) {
      if (n == node) continue;
      if (nodes_.count(n))
        fail("a pass device between nodes: the component of " + names(c.devices) + " drives both " +
             node + " and " + n + "; each node needs its own branch tables");
      if (contains(s_.ports, n))
        fail("port " + n + " is on a drain/source in the component of " + node + " (" + names(c.devices) +
             "); a branch table needs its channels to end on rails");
    }
  }

  // The devices of a component joined through their channel nets, where the
  // rails and the nets of `cut` join nothing; pieces ordered by first device.
  std::vector<std::vector<size_t>> pieces(const Component& c, const std::set<std::string>& cut) const {
    std::vector<size_t> parent(cell_.devices.size());
    std::iota(parent.begin(), parent.end(), size_t{0});
    std::function<size_t(size_t)> root = [&](size_t i) {
      while (parent[i] != i) i = parent[i] = parent[parent[i]];
      return i;
    };
    std::map<std::string, size_t> first_on_net;
    for (size_t i : c.devices)
      for (const std::string* n : {&switches_[i].a, &switches_[i].b}) {
        if (cut.count(*n) || rails_.count(*n)) continue;
        auto [it, fresh] = first_on_net.emplace(*n, i);
        if (!fresh) parent[root(i)] = root(it->second);
      }
    std::map<size_t, std::vector<size_t>> by_root;  // devices ascending
    for (size_t i : c.devices) by_root[root(i)].push_back(i);
    std::vector<std::vector<size_t>> ordered;
    for (auto& [r, devices] : by_root) ordered.push_back(devices);
    std::sort(ordered.begin(), ordered.end());
    return ordered;
  }

  // A channel that no switching net controls: a conductor, or a fet whose
  // gate is a rail or a net at a static level.
  bool held_on(size_t i, const std::set<std::string>& switching) const {
    const Switch& w = switches_[i];
    if (w.kind == Switch::conductor) return true;
    if (w.kind != Switch::fet || w.gate == pin_ || switching.count(w.gate)) return false;
    if (rails_.count(w.gate)) return true;
    auto l = levels_.find(w.gate);
    return l != levels_.end() && l->second != unknown;
  }

  // ---- SERIES STACKS ------------------------------------------------------

  // Every inner net of a node's pieces that the stack rule (graph.h) makes
  // a node, with the count of held devices between it and its owner.
  void find_stacks() {
    const std::set<std::string> switching = nodes_;
    for (const auto& node : netlist_order()) {
      if (!switching.count(node)) continue;
      for (const auto& piece : pieces(comps_[driver_.at(node)], {node})) {
        std::vector<std::string> inner;
        for (size_t i : piece)
          for (const std::string* n : {&switches_[i].a, &switches_[i].b})
            if (*n != node && !rails_.count(*n) && !contains(inner, *n)) inner.push_back(*n);
        for (const auto& net : inner) {
          bool gated = false;
          for (size_t i : piece) {
            const Switch& w = switches_[i];
            if (w.kind == Switch::fet && (w.a == net || w.b == net) && (w.gate == pin_ || switching.count(w.gate)))
              gated = true;
          }
          if (!gated) continue;
          const size_t hops = held_hops(piece, net, node, switching);
          if (hops != SIZE_MAX) stacks_[net] = {node, hops};
        }
      }
    }
    for (const auto& [net, stack] : stacks_) nodes_.insert(net);
  }

  // Breadth first from `net` to `node` through the piece's held devices,
  // never through a rail; SIZE_MAX where it does not get there.
  size_t held_hops(const std::vector<size_t>& piece, const std::string& net, const std::string& node,
                   const std::set<std::string>& switching) const {
    std::set<std::string> seen{net};
    std::vector<std::string> frontier{net};
    for (size_t hops = 1; !frontier.empty(); ++hops) {
      std::vector<std::string> next;
      for (const auto& at : frontier)
        for (size_t i : piece) {
          const Switch& w = switches_[i];
          if ((w.a != at && w.b != at) || !held_on(i, switching)) continue;
          const std::string& other = w.a == at ? w.b : w.a;
          if (other == node) return hops;
          if (rails_.count(other) || !seen.insert(other).second) continue;
          next.push_back(other);
        }
      frontier = std::move(next);
    }
    return SIZE_MAX;
  }

  struct Stack {
    std::string owner;  // the node it follows
    size_t hops = 0;    // held devices between them
  };

  // ---- BRANCHES -------------------------------------------------------------

  // The pieces of the node's component with the node and its stack nodes cut
  // out, grouped by their switching gates and source.
  std::vector<GraphBranch> branches(const std::string& node) const {
    const Component& c = comps_[driver_.at(node)];
    std::set<std::string> cut{node};
    for (const auto& [net, stack] : stacks_)
      if (stack.owner == node) cut.insert(net);

    std::vector<GraphBranch> tables;
    std::vector<std::tuple<std::string, std::set<std::string>, std::string>> keys;
    std::vector<std::vector<size_t>> members;
    for (const auto& piece : pieces(c, cut)) {
      std::vector<std::string> touched;
      bool rail = false;
      for (size_t i : piece)
        for (const std::string* n : {&switches_[i].a, &switches_[i].b}) {
          if (cut.count(*n) && !contains(touched, *n)) touched.push_back(*n);
          rail = rail || rails_.count(*n) > 0;
        }
      if (touched.size() > 2 || (touched.size() == 2 && rail))
        fail("the branch " + names(piece) + " touches nodes " + join(touched, ", ") + (rail ? " and a rail" : "") +
             "; a branch runs from a rail to one node or between two nodes");

      GraphBranch b;
      if (touched.size() == 2) {
        // The node farther from the output is the source.
        auto distance = [&](const std::string& n) { return n == node ? size_t{0} : stacks_.at(n).hops; };
        const bool first_farther = distance(touched[0]) > distance(touched[1]) ||
                                   (distance(touched[0]) == distance(touched[1]) && rank(touched[0]) < rank(touched[1]));
        b.source = first_farther ? touched[0] : touched[1];
        b.node = first_farther ? touched[1] : touched[0];
        b.gates = gates_of(b.node, b.source, piece, b.held);
        if (b.gates.size() > 1)
          fail("the branch " + names(piece) + " between nodes " + b.source + " and " + b.node + " has switching gates " +
               join(b.gates, ", ") + "; a branch between nodes has at most one");
        b.gates.push_back(b.source);
      } else {
        b.node = touched.at(0);
        b.gates = gates_of(b.node, "", piece, b.held);
        if (b.gates.empty())
          fail("the branch " + names(piece) + " of " + b.node + " has no switching gate");
        if (b.gates.size() > 2)
          fail("a table over " + std::to_string(b.gates.size()) + " switching gates: the branch " + names(piece) +
               " of " + b.node + " has gates " + join(b.gates, ", ") + "; at most two");
      }
      const std::tuple<std::string, std::set<std::string>, std::string> key{b.node, {b.gates.begin(), b.gates.end()}, b.source};
      auto same = std::find(keys.begin(), keys.end(), key);
      if (same == keys.end()) {
        keys.push_back(key);
        members.push_back(piece);
        tables.push_back(b);
        continue;
      }
      const size_t t = size_t(same - keys.begin());
      members[t].insert(members[t].end(), piece.begin(), piece.end());
      tables[t].held.insert(b.held.begin(), b.held.end());
    }
    for (size_t t = 0; t < tables.size(); ++t) {
      std::sort(members[t].begin(), members[t].end());
      for (size_t i : members[t]) tables[t].devices.push_back(cell_.devices[i].name);
    }
    return tables;
  }

  // A piece's switching gates from the rail side (or from `source`, for a
  // branch between nodes) to the node side, and its static gates with their
  // levels.
  std::vector<std::string> gates_of(const std::string& node, const std::string& source, const std::vector<size_t>& piece,
                                    std::map<std::string, bool>& held) const {
    std::vector<size_t> depth(cell_.devices.size(), SIZE_MAX);
    std::set<std::string> frontier;
    if (!source.empty()) frontier.insert(source);
    for (size_t i : piece)
      for (const std::string* n : {&switches_[i].a, &switches_[i].b})
        if (source.empty() && rails_.count(*n)) frontier.insert(*n);
    if (frontier.empty()) fail("the branch " + names(piece) + " of " + node + " reaches no rail");
    for (size_t level = 0; !frontier.empty(); ++level) {
      std::set<std::string> next;
      for (size_t i : piece) {
        if (depth[i] != SIZE_MAX) continue;
        const Switch& w = switches_[i];
        const bool a = frontier.count(w.a), b = frontier.count(w.b);
        if (!a && !b) continue;
        depth[i] = level;
        for (const std::string* n : {&w.a, &w.b})
          if (*n != node && !rails_.count(*n) && !frontier.count(*n)) next.insert(*n);
      }
      frontier = std::move(next);
    }
    std::vector<size_t> order = piece;
    std::stable_sort(order.begin(), order.end(), [&](size_t x, size_t y) { return depth[x] < depth[y]; });

    std::vector<std::string> gates;
    for (size_t i : order) {
      const Switch& w = switches_[i];
      if (w.kind != Switch::fet || w.gate == node || rails_.count(w.gate)) continue;
      if (w.gate == pin_ || nodes_.count(w.gate)) {
        if (!contains(gates, w.gate)) gates.push_back(w.gate);
        continue;
      }
      auto l = levels_.find(w.gate);
      if (l == levels_.end() || l->second == unknown)
        fail("gate net " + w.gate + " of " + cell_.devices[i].name + " (a branch of " + node +
             ") neither switches with " + pin_ + " nor has a static level");
      held[w.gate] = l->second == high;
    }
    return gates;
  }

  size_t rank(const std::string& net) const {
    const auto order = netlist_order();
    return size_t(std::find(order.begin(), order.end(), net) - order.begin());
  }

  // ---- CAPACITANCE GROUPS --------------------------------------------------

  std::vector<GraphBranch> capacitance_groups(const std::vector<GraphBranch>& tables) const {
    std::vector<GraphBranch> groups = tables;
    std::set<std::string> tabled;
    for (const auto& t : tables) tabled.insert(t.devices.begin(), t.devices.end());
    auto is_axis = [&](const std::string& n) { return n == pin_ || nodes_.count(n) > 0; };
    auto level_of = [&](const std::string& n) {
      auto l = levels_.find(n);
      return l == levels_.end() ? int(unknown) : l->second;
    };
    auto is_inner = [&](const std::string& n) { return !rails_.count(n) && !is_axis(n) && level_of(n) == unknown; };

    // The devices in no table, joined through their inner nets.
    std::vector<size_t> rest;
    for (size_t i = 0; i < s_.devices.size(); ++i)
      if (!tabled.count(s_.devices[i].name)) rest.push_back(i);
    std::vector<size_t> parent(s_.devices.size());
    std::iota(parent.begin(), parent.end(), size_t{0});
    std::function<size_t(size_t)> root = [&](size_t i) {
      while (parent[i] != i) i = parent[i] = parent[parent[i]];
      return i;
    };
    std::map<std::string, size_t> first_on_net;
    for (size_t i : rest)
      for (const auto& n : s_.devices[i].nodes) {
        if (!is_inner(n)) continue;
        auto [it, fresh] = first_on_net.emplace(n, i);
        if (!fresh) parent[root(i)] = root(it->second);
      }
    std::map<size_t, std::vector<size_t>> pieces;
    for (size_t i : rest) pieces[root(i)].push_back(i);
    std::vector<std::vector<size_t>> ordered;
    for (auto& [r, devices] : pieces) ordered.push_back(devices);
    std::sort(ordered.begin(), ordered.end());

    for (const auto& piece : ordered) {
      std::vector<std::string> axes;
      GraphBranch g;
      std::set<std::string> own;
      for (size_t i : piece) {
        own.insert(s_.devices[i].nodes.begin(), s_.devices[i].nodes.end());
        g.devices.push_back(s_.devices[i].name);
      }
      for (size_t i : piece)
        for (const auto& n : s_.devices[i].nodes) {
          if (is_axis(n)) {
            if (!contains(axes, n)) axes.push_back(n);
          } else if (!rails_.count(n) && level_of(n) != unknown) {
            g.held[n] = level_of(n) == high;
          }
        }
      if (axes.empty()) continue;
      const std::string over = "a capacitance group over " + std::to_string(axes.size()) + " node(s): the devices " +
                               join(g.devices, " ") + " touch " + join(axes, ", ") + "; a group has two or three";
      if (axes.size() > 3) fail(over);
      for (size_t j = 0; j < s_.devices.size(); ++j) {
        if (std::find(piece.begin(), piece.end(), j) != piece.end()) continue;
        for (const auto& n : s_.devices[j].nodes)
          if (own.count(n) && is_inner(n))
            fail("inner net " + n + " of the capacitance group " + join(g.devices, " ") + " is also on " + s_.devices[j].name);
      }
      if (axes.size() == 1) {
        for (const auto& n : own)
          if (is_inner(n)) fail(over + ", and they cannot join another group on " + axes[0] + " while inner net " + n + " floats");
        join_group(groups, axes[0], piece, g.held, over);
        continue;
      }
      g.node = axes.back();
      g.gates.assign(axes.begin(), axes.end() - 1);
      groups.push_back(g);
    }
    return groups;
  }

  // Puts devices whose only switching net is `net` into the first group
  // over `net` that shares a rail with them, or else the first over `net`.
  void join_group(std::vector<GraphBranch>& groups, const std::string& net, const std::vector<size_t>& piece,
                  const std::map<std::string, bool>& held, const std::string& over) const {
    std::set<std::string> their_rails;
    for (size_t i : piece)
      for (const auto& n : s_.devices[i].nodes)
        if (rails_.count(n)) their_rails.insert(n);
    GraphBranch* pick = nullptr;
    for (auto& g : groups) {
      if (g.node != net && !contains(g.gates, net)) continue;
      if (!pick) pick = &g;
      bool shares = false;
      for (const auto& d : g.devices)
        for (const auto& n : device_named(d).nodes) shares = shares || their_rails.count(n) > 0;
      if (shares) {
        pick = &g;
        break;
      }
    }
    if (!pick) fail(over + ", and no other group is over " + net + " for them to join");
    pick->held.insert(held.begin(), held.end());
    std::vector<std::string> devices = pick->devices;
    for (size_t i : piece) devices.push_back(s_.devices[i].name);
    pick->devices.clear();
    for (const auto& d : s_.devices)
      if (contains(devices, d.name)) pick->devices.push_back(d.name);
  }

  const Device& device_named(const std::string& name) const {
    for (const auto& d : s_.devices)
      if (d.name == name) return d;
    fail("no device " + name + " in the cell");
  }

  // ---- PRESET -------------------------------------------------------------

  std::map<std::string, bool> run_preset(const std::vector<std::map<std::string, bool>>& steps) const {
    if (steps.empty()) fail("the preset has no step");
    std::vector<std::string> inputs;  // ports on gates alone
    {
      std::set<std::string> channel;
      for (const auto& w : switches_of(s_))
        if (w.kind != Switch::none) channel.insert({w.a, w.b});
      for (const auto& p : s_.ports)
        if (!rails_.count(p) && !channel.count(p)) inputs.push_back(p);
    }
    for (size_t k = 0; k < steps.size(); ++k) {
      for (const auto& [net, level] : steps[k]) {
        (void)level;
        if (!contains(inputs, net))
          fail("preset step " + std::to_string(k + 1) + " sets " + net + ", which is not an input of the cell (" +
               join(inputs, ", ") + ")");
      }
      for (const auto& in : inputs)
        if (!steps[k].count(in)) fail("preset step " + std::to_string(k + 1) + " gives no level for " + in);
    }
    for (const auto& [net, level] : statics_)
      if (!contains(inputs, net)) fail("static input " + net + " is on a drain/source, not an input of the cell");
    for (const auto& [net, level] : statics_)
      if (steps.back().at(net) != level)
        fail("the preset ends with " + net + "=" + std::to_string(steps.back().at(net)) + " but the arc holds " +
             net + "=" + std::to_string(level));

    // On the whole cell: the data pin changes during the preset.
    const SwitchLevel eval(s_, rails_);
    std::map<std::string, int> levels;
    for (size_t k = 0; k < steps.size(); ++k) {
      const std::string step = "preset step " + std::to_string(k + 1);
      auto settled = eval.settle(steps[k], levels, true);
      if (!settled.settled) fail(step + " does not settle: a loop oscillates");
      if (!settled.contended.empty())
        fail(step + " drives " + *settled.contended.begin() + " both high and low (contention)");
      levels = std::move(settled.levels);
      for (const auto& n : netlist_order()) {
        if (!nodes_.count(n)) continue;
        auto l = levels.find(n);
        if (l == levels.end() || l->second == unknown)
          fail(step + " leaves node " + n + " unknown" +
               (k == 0 ? std::string("; the first step must set every node") : std::string()));
      }
    }
    std::map<std::string, bool> preset;
    for (const auto& n : nodes_) preset[n] = levels.at(n) == high;
    return preset;
  }

  const Subckt& s_;
  const std::string pin_, out_;
  const std::map<std::string, bool>& statics_;
  const std::set<std::string>& rails_;
  Subckt cell_;  // pruned
  std::map<std::string, int> levels_;
  std::vector<Switch> switches_;
  std::vector<Component> comps_;
  std::map<std::string, size_t> driver_;               // channel net -> its component
  std::map<std::string, std::vector<size_t>> gated_;  // gate net -> components it gates
  std::map<std::string, std::set<std::string>> edges_;  // switching net -> nets it switches
  std::set<std::string> gates_in_cell_;                 // gate nets of the whole cell, pruned devices' too
  std::set<std::string> nodes_, loads_;
  std::vector<std::string> path_;        // the related pin, then the path's nodes
  std::map<std::string, Stack> stacks_;  // stack node -> its owner
  std::vector<std::string> removed_;     // by prune, in its order
};

}  // namespace

Subckt prune(const Subckt& s, const std::map<std::string, bool>& levels, const std::set<std::string>& rails) {
  return prune_cell(s, levels, rails).cell;
}

NodeGraph node_graph(const Subckt& s, const std::string& related_pin, const std::string& output,
                     const std::map<std::string, bool>& statics,
                     const std::vector<std::map<std::string, bool>>& preset, const std::set<std::string>& rails) {
  return Graph(s, related_pin, output, statics, rails).build(preset);
}

std::vector<std::string> path_stack_nodes(const Subckt& s, const std::string& related_pin, const std::string& output,
                                          const std::map<std::string, bool>& statics, const std::set<std::string>& rails) {
  return Graph(s, related_pin, output, statics, rails).path_stacks();
}

Variant branch_subckt(const Subckt& s, const GraphBranch& b, const std::set<std::string>& rails,
                      const std::string& name, const std::string& purpose) {
  const std::string what = "branch subcircuit " + name + " of " + s.name;
  if (b.devices.empty()) throw NetlistError(what + ": no devices");
  if (!b.source.empty() && (b.gates.empty() || b.gates.back() != b.source))
    throw NetlistError(what + ": source " + b.source + " is not the last of its gates " + join(b.gates, ", "));
  std::vector<size_t> picked;
  for (const auto& d : b.devices) {
    auto it = std::find_if(s.devices.begin(), s.devices.end(), [&](const Device& x) { return x.name == d; });
    if (it == s.devices.end()) throw NetlistError(what + ": no device " + d + " in the cell");
    picked.push_back(size_t(it - s.devices.begin()));
  }

  std::vector<std::string> ports;
  for (const auto& p : s.ports)
    if (rails.count(p))
      for (size_t i : picked)
        if (contains(s.devices[i].nodes, p)) {
          ports.push_back(p);
          break;
        }
  for (const auto& [net, level] : b.held) ports.push_back(net);
  ports.insert(ports.end(), b.gates.begin(), b.gates.end());
  ports.push_back(b.node);
  std::set<std::string> unique;
  for (const auto& p : ports)
    if (!unique.insert(p).second) throw NetlistError(what + ": net " + p + " is named twice among its ports");

  // Every other net must be a series node of these devices alone.
  const std::vector<Switch> switches = switches_of(s);
  for (size_t i : picked)
    for (const auto& n : s.devices[i].nodes) {
      if (unique.count(n)) continue;
      if (rails.count(n)) throw NetlistError(what + ": rail " + n + " of " + s.devices[i].name + " is not a port of the cell");
      if (contains(s.ports, n))
        throw NetlistError(what + ": port " + n + " of the cell is on " + s.devices[i].name +
                           " but is neither held nor a gate of the table");
      if (switches[i].kind == Switch::fet && switches[i].gate == n)
        throw NetlistError(what + ": gate net " + n + " of " + s.devices[i].name +
                           " is neither held nor a gate of the table");
    }

  const std::vector<std::string> lines = lines_of(s.text);
  const auto spans = statements(s, lines);
  Variant v;
  v.name = name;
  v.ports = ports;
  v.text = "* " + s.name + "'s " + join(b.devices, " ") + " driving " + b.node +
           ", alone for " + purpose + "; devices as in the kit\n";
  v.text += ".subckt " + name + " " + join(ports, " ") + "\n";
  for (size_t i : picked)
    for (size_t l = spans[i].first; l <= spans[i].second; ++l) v.text += lines[l] + "\n";
  v.text += ".ends\n";
  return v;
}

}  // namespace obra::netlist

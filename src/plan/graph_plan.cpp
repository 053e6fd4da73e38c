#include "plan/graph_plan.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>
#include <tuple>

#include "netlist/graph.h"

namespace obra::plan {

namespace {

// Tables shared by both edges are swept once.
struct Key {
  std::string node, source;
  std::vector<std::string> gates, devices;
  std::map<std::string, bool> held;
  bool operator<(const Key& o) const {
    return std::tie(node, source, gates, devices, held) < std::tie(o.node, o.source, o.gates, o.devices, o.held);
  }
};

class Tables {
 public:
  Tables(const netlist::Subckt& sub, const Arc& arc, const std::set<std::string>& rails, const std::string& netlist_dir,
         const std::string& prefix, double step2, double step3, double vlow, double vhigh, const std::string& purpose)
      : sub_(sub), arc_(arc), rails_(rails), dir_(netlist_dir), prefix_(prefix), step2_(step2), step3_(step3), vlow_(vlow),
        vhigh_(vhigh), purpose_(purpose) {}

  void add(const netlist::GraphBranch& br, bool rises) {
    Key key{br.node, br.source, br.gates, br.devices, br.held};
    auto it = index_.find(key);
    if (it != index_.end()) {
      tables[it->second].edges += rises ? " rise" : " fall";
      return;
    }
    BranchTable t;
    t.arc = arc_.id();
    t.id = prefix_ + std::to_string(tables.size() + 1);
    t.edges = rises ? "rise" : "fall";
    t.node = br.node;
    t.gates = br.gates;
    t.source = br.source;
    t.held = br.held;
    t.devices = br.devices;
    t.vstep = br.gates.size() == 2 ? step3_ : step2_;
    t.vlow = vlow_;
    t.vhigh = vhigh_;
    t.count = int(std::lround((t.vhigh - t.vlow) / t.vstep)) + 1;
    t.subckt = sub_.name + "__obra_" + arc_.related_pin + "_" + t.id;
    netlist::Variant v = netlist::branch_subckt(sub_, br, rails_, t.subckt, purpose_);
    t.ports = v.ports;
    t.netlist = dir_ + "/" + t.subckt + ".spice";
    texts[t.subckt] = v.text;
    index_[key] = tables.size();
    tables.push_back(t);
  }

  std::vector<BranchTable> tables;
  std::map<std::string, std::string> texts;

 private:
  const netlist::Subckt& sub_;
  const Arc& arc_;
  const std::set<std::string>& rails_;
  const std::string dir_, prefix_;
  const double step2_, step3_, vlow_, vhigh_;
  const std::string purpose_;
  std::map<Key, size_t> index_;
};

}  // namespace

size_t plan_node_graph(Plan& plan, const netlist::Subckt& sub, const Arc& arc, const std::set<std::string>& rails,
                       double vmin, double vmax, const std::string& netlist_dir) {
  netlist::NodeGraph graph[2];  // [0] the falling output, [1] the rising output
  if (arc.edge_triggered()) {
    if (arc.data_pin.empty()) throw std::runtime_error(arc.id() + ": an edge-triggered arc needs its data pin");
    // The enable's level that opens the latch, and the one that holds it.
    const bool open = arc.timing_type == "rising_edge";
    for (bool rises : {false, true}) {
      const bool data_new = rises, data_old = !rises;
      const std::vector<std::map<std::string, bool>> preset = {
          {{arc.related_pin, open}, {arc.data_pin, data_old}},
          {{arc.related_pin, !open}, {arc.data_pin, data_old}},
          {{arc.related_pin, !open}, {arc.data_pin, data_new}}};
      graph[rises] = netlist::node_graph(sub, arc.related_pin, arc.output, {{arc.data_pin, data_new}}, preset, rails);
    }
  } else {
    if (arc.timing_sense != "positive_unate" && arc.timing_sense != "negative_unate")
      throw std::runtime_error(arc.id() + ": a combinational node graph needs a unate arc, not " + arc.timing_sense);
    for (bool rises : {false, true}) {
      std::map<std::string, bool> before = arc.side;
      before[arc.related_pin] = rises != (arc.timing_sense == "positive_unate");
      graph[rises] = netlist::node_graph(sub, arc.related_pin, arc.output, arc.side, {before}, rails);
    }
  }

  const auto& nodes = graph[1].nodes;
  if (nodes.size() != graph[0].nodes.size())
    throw std::runtime_error(arc.id() + ": the rising and falling outputs' graphs have different nodes");
  for (size_t k = 0; k < nodes.size(); ++k) {
    const auto& a = nodes[k];
    const auto& b = graph[0].nodes[k];
    if (a.net != b.net || a.on_path != b.on_path || a.driver != b.driver || a.stack != b.stack)
      throw std::runtime_error(arc.id() + ": the rising and falling outputs' graphs differ at node " + a.net + " / " + b.net);
  }

  const double vlow = vmin - kSweepMargin, vhigh = vmax + kSweepMargin;
  Tables branches(sub, arc, rails, netlist_dir, "b", kGraphStep2, kGraphStep3, vlow, vhigh, "the DC sweep of their branch table");
  Tables capacitances(sub, arc, rails, netlist_dir, "c", kCapacitanceStep2, kCapacitanceStep3, vlow, vhigh,
                      "the capacitance sweep of their group");
  for (bool rises : {true, false}) {
    for (const auto& br : graph[rises].branches) branches.add(br, rises);
    for (const auto& group : graph[rises].capacitances) capacitances.add(group, rises);
  }

  std::vector<GraphNodeInfo> infos;
  for (const auto& n : nodes) {
    GraphNodeInfo g;
    g.arc = arc.id();
    g.net = n.net;
    g.on_path = n.on_path;
    g.driver = n.driver;
    g.stack = n.stack;
    for (bool rises : {true, false}) {
      auto p = graph[rises].preset.find(n.net);
      if (p == graph[rises].preset.end()) throw std::runtime_error(arc.id() + ": node " + n.net + " has no preset level");
      (rises ? g.preset_rise : g.preset_fall) = p->second;
    }
    infos.push_back(g);
  }
  plan.graph_nodes.insert(plan.graph_nodes.end(), infos.begin(), infos.end());
  plan.branches.insert(plan.branches.end(), branches.tables.begin(), branches.tables.end());
  plan.capacitances.insert(plan.capacitances.end(), capacitances.tables.begin(), capacitances.tables.end());
  plan.netlist_texts.insert(branches.texts.begin(), branches.texts.end());
  plan.netlist_texts.insert(capacitances.texts.begin(), capacitances.texts.end());
  return 1;
}

}  // namespace obra::plan

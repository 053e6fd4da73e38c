#include "plan/graph_plan.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>
#include <tuple>

#include "netlist/graph.h"

namespace obra::plan {

size_t plan_node_graph(Plan& plan, const netlist::Subckt& sub, const Arc& arc, const std::set<std::string>& rails,
                       double vmin, double vmax, const std::string& netlist_dir) {
  if (arc.data_pin.empty()) throw std::runtime_error(arc.id() + ": an edge-triggered arc needs its data pin");
  // The enable's level that opens the latch, and the one that holds it.
  const bool open = arc.timing_type == "rising_edge";
  netlist::NodeGraph graph[2];  // [0] the falling output (data 0), [1] the rising output (data 1)
  for (bool rises : {false, true}) {
    const bool data_new = rises, data_old = !rises;
    const std::vector<std::map<std::string, bool>> preset = {
        {{arc.related_pin, open}, {arc.data_pin, data_old}},
        {{arc.related_pin, !open}, {arc.data_pin, data_old}},
        {{arc.related_pin, !open}, {arc.data_pin, data_new}}};
    graph[rises] = netlist::node_graph(sub, arc.related_pin, arc.output, {{arc.data_pin, data_new}}, preset, rails);
  }

  const auto& nodes = graph[1].nodes;
  if (nodes.size() != graph[0].nodes.size())
    throw std::runtime_error(arc.id() + ": the rising and falling outputs' graphs have different nodes");
  for (size_t k = 0; k < nodes.size(); ++k) {
    const auto& a = nodes[k];
    const auto& b = graph[0].nodes[k];
    if (a.net != b.net || a.on_path != b.on_path || a.driver != b.driver)
      throw std::runtime_error(arc.id() + ": the rising and falling outputs' graphs differ at node " + a.net + " / " + b.net);
  }

  // Tables shared by both edges are swept once.
  struct Key {
    std::string node;
    std::vector<std::string> gates, devices;
    std::map<std::string, bool> held;
    bool operator<(const Key& o) const { return std::tie(node, gates, devices, held) < std::tie(o.node, o.gates, o.devices, o.held); }
  };
  std::map<Key, size_t> index;
  std::vector<BranchTable> tables;
  std::map<std::string, std::string> texts;
  for (bool rises : {true, false}) {
    for (const auto& br : graph[rises].branches) {
      Key key{br.node, br.gates, br.devices, br.held};
      auto it = index.find(key);
      if (it != index.end()) {
        tables[it->second].edges += rises ? " rise" : " fall";
        continue;
      }
      BranchTable t;
      t.arc = arc.id();
      t.id = "b" + std::to_string(tables.size() + 1);
      t.edges = rises ? "rise" : "fall";
      t.node = br.node;
      t.gates = br.gates;
      t.held = br.held;
      t.devices = br.devices;
      t.vstep = br.gates.size() == 2 ? kGraphStep3 : kGraphStep2;
      t.vlow = vmin - kSweepMargin;
      t.vhigh = vmax + kSweepMargin;
      t.count = int(std::lround((t.vhigh - t.vlow) / t.vstep)) + 1;
      t.subckt = sub.name + "__obra_" + arc.related_pin + "_" + t.id;
      netlist::Variant v = netlist::branch_subckt(sub, br, rails, t.subckt);
      t.ports = v.ports;
      t.netlist = netlist_dir + "/" + t.subckt + ".spice";
      texts[t.subckt] = v.text;
      index[key] = tables.size();
      tables.push_back(t);
    }
  }

  size_t on_path = 0, off_path = 0;
  std::vector<GraphNodeInfo> infos;
  for (const auto& n : nodes) {
    GraphNodeInfo g;
    g.arc = arc.id();
    g.net = n.net;
    g.on_path = n.on_path;
    g.driver = n.driver;
    if (n.on_path) {
      std::tie(g.cn0, g.cm0) = capacitance_start(sub, n.driver, n.net);
      ++on_path;
    } else {
      g.cn0 = capacitance_start(sub, "", n.net).first;
      ++off_path;
    }
    for (bool rises : {true, false}) {
      auto p = graph[rises].preset.find(n.net);
      if (p == graph[rises].preset.end()) throw std::runtime_error(arc.id() + ": node " + n.net + " has no preset level");
      (rises ? g.preset_rise : g.preset_fall) = p->second;
    }
    infos.push_back(g);
  }
  plan.graph_nodes.insert(plan.graph_nodes.end(), infos.begin(), infos.end());
  plan.branches.insert(plan.branches.end(), tables.begin(), tables.end());
  plan.netlist_texts.insert(texts.begin(), texts.end());
  return 2 * on_path + (off_path ? 1 : 0);
}

}  // namespace obra::plan

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "netlist/graph.h"
#include "support.h"

using namespace obra::netlist;

namespace {

std::string fixture(const std::string& name) {
  const std::string path = "tests/unit/data/netlist/" + name;
  if (!std::filesystem::exists(path))
    ADD_FAILURE() << "fixture " << path << " missing: run the tests from the repository root";
  return path;
}

Subckt hand_cell(const std::string& file, const std::string& cell) { return read_subckt(fixture(file), cell); }

Subckt case_cell(const std::string& file, const std::string& cell) {
  const std::string path = "tests/cases/" + file;
  if (!std::filesystem::exists(path))
    ADD_FAILURE() << "case " << path << " missing: run the tests from the repository root";
  return read_subckt(path, cell);
}

// PDK_ROOT unset is a failure, not a skip.
Subckt kit_cell(const std::string& cell) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set: the kit netlist cannot be read");
  return read_subckt(std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                     "sky130_fd_sc_hd__" + cell);
}

Subckt kit_latch() { return kit_cell("lpflow_inputisolatch_1"); }

template <class F>
std::string error_of(F&& f) {
  try {
    f();
  } catch (const NetlistError& e) {
    return e.what();
  }
  ADD_FAILURE() << "no NetlistError thrown";
  return "";
}

bool says(const std::string& message, const std::string& part) {
  return message.find(part) != std::string::npos;
}

const std::set<std::string> rails{"KAPWR", "VPWR", "VGND", "VNB", "VPB"};

using Names = std::vector<std::string>;
using Levels = std::map<std::string, bool>;
using Steps = std::vector<Levels>;

Names device_names(const Subckt& s) {
  Names n;
  for (const auto& d : s.devices) n.push_back(d.name);
  return n;
}

// Open, D at `from`; close; D to `to` while closed.
Steps latch_preset(bool from, bool to) {
  return {{{"SLEEP_B", true}, {"D", from}}, {{"SLEEP_B", false}, {"D", from}}, {{"SLEEP_B", false}, {"D", to}}};
}

struct Table {
  std::string node;
  Names devices, gates;
  Levels held;
  std::string source = {};
};

void expect_tables(const NodeGraph& g, const std::vector<Table>& want) {
  ASSERT_EQ(g.branches.size(), want.size());
  for (size_t k = 0; k < want.size(); ++k) {
    SCOPED_TRACE("table " + std::to_string(k));
    EXPECT_EQ(g.branches[k].node, want[k].node);
    EXPECT_EQ(g.branches[k].devices, want[k].devices);
    EXPECT_EQ(g.branches[k].gates, want[k].gates);
    EXPECT_EQ(g.branches[k].held, want[k].held);
    EXPECT_EQ(g.branches[k].source, want[k].source);
  }
}

void expect_groups(const NodeGraph& g, const std::vector<Table>& want) {
  ASSERT_EQ(g.capacitances.size(), want.size());
  for (size_t k = 0; k < want.size(); ++k) {
    SCOPED_TRACE("capacitance group " + std::to_string(k));
    EXPECT_EQ(g.capacitances[k].node, want[k].node);
    EXPECT_EQ(g.capacitances[k].devices, want[k].devices);
    EXPECT_EQ(g.capacitances[k].gates, want[k].gates);
    EXPECT_EQ(g.capacitances[k].held, want[k].held);
  }
}

// Each node as "net <- driver" on the path, "net (stack)" or "net (off)".
Names node_list(const NodeGraph& g) {
  Names out;
  for (const auto& n : g.nodes)
    out.push_back(n.net + (n.stack ? " (stack)" : n.on_path ? " <- " + n.driver : " (off)"));
  return out;
}

void expect_latch_nodes(const NodeGraph& g) {
  ASSERT_EQ(g.nodes.size(), 5u);
  const Names nets{"a_27_47#", "a_193_47#", "a_476_47#", "Q", "a_629_21#"};
  const Names drivers{"SLEEP_B", "a_27_47#", "a_193_47#", "a_476_47#", ""};
  for (size_t k = 0; k < nets.size(); ++k) {
    EXPECT_EQ(g.nodes[k].net, nets[k]);
    EXPECT_EQ(g.nodes[k].on_path, k < 4) << nets[k];
    EXPECT_EQ(g.nodes[k].driver, drivers[k]) << nets[k];
  }
}

}  // namespace

// ---- PRUNE ------------------------------------------------------------------

TEST(Prune, KitLatchOpenLosesItsFeedback) {
  // SLEEP_B high: a_27_47# low and a_193_47# high hold X3, X4 off (and X8,
  // X11 of the enable's inverters); X0 and X2 are left with no path.
  const auto s = kit_latch();
  const auto p = prune(s, {{"SLEEP_B", true}}, rails);
  EXPECT_EQ(device_names(p), (Names{"X1", "X5", "X6", "X7", "X9", "X10", "X12", "X13", "X14", "X15"}));
  EXPECT_EQ(p.name, s.name);
  EXPECT_EQ(p.ports, s.ports);

  // The text is the kit's lines less the pruned ones, and reads back the same.
  EXPECT_EQ(p.text.rfind(".subckt sky130_fd_sc_hd__lpflow_inputisolatch_1 D SLEEP_B", 0), 0u) << p.text;
  EXPECT_TRUE(says(p.text, "X15 a_381_369# a_27_47# a_476_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u\n.ends\n"))
      << p.text;
  const auto dir = obra::test::scratch("netlist_graph", "prune");
  std::ofstream(dir / "pruned.spice") << p.text;
  const auto back = read_subckt((dir / "pruned.spice").string(), s.name);
  EXPECT_EQ(device_names(back), device_names(p));
  std::filesystem::remove_all(dir);
}

TEST(Prune, StoredStatePrunesNothing) {
  // SLEEP_B low, D high: the enable's levels and D hold X5, X7, X9, X12, X15
  // off and X13 loses its path, but a_476_47# and a_629_21# store a state,
  // so the loop's devices and Q's inverter stay.
  const auto p = prune(kit_latch(), {{"SLEEP_B", false}, {"D", true}}, rails);
  EXPECT_EQ(device_names(p), (Names{"X0", "X1", "X2", "X3", "X4", "X6", "X8", "X10", "X11", "X14"}));
}

TEST(Prune, NoLevelsPruneNothing) {
  const auto s = kit_latch();
  const auto p = prune(s, {}, rails);
  EXPECT_EQ(device_names(p), device_names(s));
  EXPECT_EQ(p.text, s.text);
}

TEST(Prune, ContinuationLinesGoWithTheirDevice) {
  const auto s = hand_cell("cells.spice", "continued");
  const auto p = prune(s, {{"A", true}}, rails);
  EXPECT_EQ(device_names(p), Names{"X1"});
  EXPECT_EQ(p.text,
            ".subckt continued A SLEEP KAPWR VGND VNB VPB VPWR\n+ X\n"
            "X1 X A VGND VNB sky130_fd_pr__special_nfet_01v8 w=420000u l=150000u\n.ends continued\n");
}

TEST(Prune, ParallelFingersIntoADeadEndGoTooButNotAPathElsewhere) {
  auto p = prune(case_cell("prune_fingers.spice", "parallel_fingers"), {{"B", false}}, rails);
  EXPECT_EQ(device_names(p), Names{"X0"});
  p = prune(case_cell("prune_fingers.spice", "split_fingers"), {{"B", false}}, rails);
  EXPECT_EQ(device_names(p), (Names{"X0", "X1", "X2"}));
}

TEST(Prune, LevelsOnlyForPortsThatAreNotRails) {
  const auto s = kit_latch();
  auto m = error_of([&] { prune(s, {{"a_27_47#", true}}, rails); });
  EXPECT_TRUE(says(m, "sky130_fd_sc_hd__lpflow_inputisolatch_1: a level is given for a_27_47#, which is not a port"))
      << m;
  m = error_of([&] { prune(s, {{"VPWR", true}}, rails); });
  EXPECT_TRUE(says(m, "a level is given for rail VPWR")) << m;
}

TEST(Prune, TextThatDisagreesWithTheDevicesIsAnError) {
  auto s = kit_latch();
  s.text = ".subckt sky130_fd_sc_hd__lpflow_inputisolatch_1 D SLEEP_B VGND VNB VPB VPWR Q\n.ends\n";
  const auto m = error_of([&] { prune(s, {{"SLEEP_B", true}}, rails); });
  EXPECT_TRUE(says(m, "device X0 is not at line")) << m;
}

// ---- NODE GRAPH: THE KIT LATCH'S ENABLE ARC ----------------------------------

TEST(NodeGraph, KitLatchEnableArcOutputRises) {
  const auto g = node_graph(kit_latch(), "SLEEP_B", "Q", {{"D", true}}, latch_preset(false, true), rails);
  EXPECT_EQ(g.pruned, (Names{"X7", "X15"}));
  expect_latch_nodes(g);
  expect_tables(g, {{"a_27_47#", {"X8", "X12"}, {"SLEEP_B"}, {}},
                    {"a_193_47#", {"X9", "X11"}, {"a_27_47#"}, {}},
                    {"a_476_47#", {"X0", "X3"}, {"a_629_21#", "a_193_47#"}, {}},
                    {"a_476_47#", {"X2", "X4"}, {"a_629_21#", "a_27_47#"}, {}},
                    {"a_476_47#", {"X5", "X13"}, {"a_193_47#"}, {{"D", true}}},
                    {"Q", {"X1", "X6"}, {"a_476_47#"}, {}},
                    {"a_629_21#", {"X10", "X14"}, {"a_476_47#"}, {}}});
  EXPECT_EQ(g.preset, (Levels{{"a_27_47#", true}, {"a_193_47#", false}, {"a_476_47#", true}, {"Q", false},
                              {"a_629_21#", false}}));
  // The tables' devices, then D's pruned pull-up, still a load on a_476_47#.
  std::vector<Table> groups;
  for (const auto& b : g.branches) groups.push_back({b.node, b.devices, b.gates, b.held});
  groups.push_back({"a_476_47#", {"X7", "X15"}, {"a_27_47#"}, {{"D", true}}});
  expect_groups(g, groups);
}

TEST(NodeGraph, KitLatchEnableArcOutputFalls) {
  const auto g = node_graph(kit_latch(), "SLEEP_B", "Q", {{"D", false}}, latch_preset(true, false), rails);
  EXPECT_EQ(g.pruned, (Names{"X13", "X5"}));
  expect_latch_nodes(g);
  expect_tables(g, {{"a_27_47#", {"X8", "X12"}, {"SLEEP_B"}, {}},
                    {"a_193_47#", {"X9", "X11"}, {"a_27_47#"}, {}},
                    {"a_476_47#", {"X0", "X3"}, {"a_629_21#", "a_193_47#"}, {}},
                    {"a_476_47#", {"X2", "X4"}, {"a_629_21#", "a_27_47#"}, {}},
                    {"a_476_47#", {"X7", "X15"}, {"a_27_47#"}, {{"D", false}}},
                    {"Q", {"X1", "X6"}, {"a_476_47#"}, {}},
                    {"a_629_21#", {"X10", "X14"}, {"a_476_47#"}, {}}});
  EXPECT_EQ(g.preset, (Levels{{"a_27_47#", true}, {"a_193_47#", false}, {"a_476_47#", false}, {"Q", true},
                              {"a_629_21#", true}}));
}

// ---- NODE GRAPH: THE KIT LATCH'S DATA ARC --------------------------------------

TEST(NodeGraph, KitLatchDataArcKeepsTheFeedbackInverterAsALoad) {
  // With SLEEP_B high the feedback stacks are pruned, so a_629_21# reaches Q
  // no more; it stays a node off the path, and the pruned stacks stay as
  // capacitance groups between it and a_476_47#. D's clocked inverter is two
  // series stacks whose inner nets follow a_476_47# through the open X5 and
  // X15: two stack nodes.
  const auto g = node_graph(kit_latch(), "D", "Q", {{"SLEEP_B", true}}, {{{"SLEEP_B", true}, {"D", false}}}, rails);
  EXPECT_EQ(g.pruned, (Names{"X3", "X4", "X8", "X11", "X0", "X2"}));
  EXPECT_EQ(node_list(g), (Names{"a_476_47# <- D", "Q <- a_476_47#", "a_629_21# (off)", "a_381_47# (stack)", "a_381_369# (stack)"}));
  const std::vector<Table> tables = {{"a_476_47#", {"X5"}, {"a_381_47#"}, {{"a_193_47#", true}}, "a_381_47#"},
                                     {"a_476_47#", {"X15"}, {"a_381_369#"}, {{"a_27_47#", false}}, "a_381_369#"},
                                     {"Q", {"X1", "X6"}, {"a_476_47#"}, {}},
                                     {"a_629_21#", {"X10", "X14"}, {"a_476_47#"}, {}},
                                     {"a_381_47#", {"X13"}, {"D"}, {}},
                                     {"a_381_369#", {"X7"}, {"D"}, {}}};
  expect_tables(g, tables);
  std::vector<Table> groups = tables;
  groups.push_back({"a_476_47#", {"X0", "X3"}, {"a_629_21#"}, {{"a_193_47#", true}}});
  groups.push_back({"a_476_47#", {"X2", "X4"}, {"a_629_21#"}, {{"a_27_47#", false}}});
  expect_groups(g, groups);
  EXPECT_EQ(g.preset, (Levels{{"a_476_47#", true}, {"Q", false}, {"a_629_21#", false}, {"a_381_47#", true}, {"a_381_369#", true}}));
}

// ---- NODE GRAPH: SERIES STACKS ------------------------------------------------

TEST(NodeGraph, TwoPfetStackHasItsInnerNetAsAStackNode) {
  const auto s = case_cell("two_pfet_stack.spice", "two_pfet_stack");
  const Levels held{{"EN_B", false}};
  for (bool in : {false, true}) {
    SCOPED_TRACE(in ? "IN high before the edge" : "IN low before the edge");
    const auto g = node_graph(s, "IN", "OUT", held, {{{"EN_B", false}, {"IN", in}}}, rails);
    EXPECT_EQ(node_list(g), (Names{"OUT <- IN", "a_1# (stack)"}));
    expect_tables(g, {{"OUT", {"X1"}, {"a_1#"}, held, "a_1#"}, {"OUT", {"X2"}, {"IN"}, {}}, {"a_1#", {"X0"}, {"IN"}, {}}});
    // IN high: the nfet pulls OUT low, and a_1# with it through X1.
    EXPECT_EQ(g.preset, (Levels{{"OUT", !in}, {"a_1#", !in}}));
    EXPECT_TRUE(g.pruned.empty());
  }
  EXPECT_EQ(path_stack_nodes(s, "IN", "OUT", held, rails), Names{"a_1#"});
}

TEST(NodeGraph, HeldPfetAtTheRailLeavesNoStackNode) {
  const auto s = case_cell("two_pfet_stack.spice", "two_pfet_stack_swapped");
  const auto g = node_graph(s, "IN", "OUT", {{"EN_B", false}}, {{{"EN_B", false}, {"IN", false}}}, rails);
  EXPECT_EQ(node_list(g), Names{"OUT <- IN"});
  expect_tables(g, {{"OUT", {"X0", "X1", "X2"}, {"IN"}, {{"EN_B", false}}}});
  EXPECT_TRUE(path_stack_nodes(s, "IN", "OUT", {{"EN_B", false}}, rails).empty());
}

TEST(NodeGraph, KitIsobufsrcSleepArcHasItsPullUpInnerNetAsAStackNode) {
  const auto s = kit_cell("lpflow_isobufsrc_4");
  const Levels a_high{{"A", true}};
  // SLEEP falls for the rising output and rises for the falling one.
  const auto rise = node_graph(s, "SLEEP", "X", a_high, {{{"A", true}, {"SLEEP", true}}}, rails);
  const auto fall = node_graph(s, "SLEEP", "X", a_high, {{{"A", true}, {"SLEEP", false}}}, rails);
  for (const auto* g : {&rise, &fall}) {
    EXPECT_EQ(node_list(*g), (Names{"X <- SLEEP", "a_27_297# (stack)"}));
    EXPECT_EQ(g->pruned, (Names{"X9", "X12", "X13", "X16", "X17"}));
    const std::vector<Table> tables = {{"X", {"X0", "X4", "X10", "X14"}, {"a_27_297#"}, {{"a_419_21#", false}}, "a_27_297#"},
                                       {"X", {"X1", "X5", "X8", "X11"}, {"SLEEP"}, {}},
                                       {"a_27_297#", {"X2", "X3", "X6", "X7"}, {"SLEEP"}, {}}};
    expect_tables(*g, tables);
    // The held-off nfets on X join the pull-down's group, which shares VGND.
    std::vector<Table> groups = tables;
    groups[1].devices = {"X1", "X5", "X8", "X9", "X11", "X12", "X16", "X17"};
    groups[1].held = {{"a_419_21#", false}};
    expect_groups(*g, groups);
  }
  EXPECT_EQ(rise.preset, (Levels{{"X", false}, {"a_27_297#", false}}));
  EXPECT_EQ(fall.preset, (Levels{{"X", true}, {"a_27_297#", true}}));
  EXPECT_EQ(path_stack_nodes(s, "SLEEP", "X", a_high, rails), Names{"a_27_297#"});
}

TEST(NodeGraph, StackRuleOnTheKitCells) {
  // The sleep arcs of the isolation cells have a stack node at their first
  // stage; their data arcs hold the inner net at a rail instead.
  EXPECT_TRUE(path_stack_nodes(kit_cell("lpflow_isobufsrc_4"), "A", "X", {{"SLEEP", false}}, rails).empty());
  EXPECT_EQ(path_stack_nodes(kit_cell("lpflow_inputiso1p_1"), "SLEEP", "X", {{"A", false}}, rails), Names{"a_150_297#"});
  EXPECT_TRUE(path_stack_nodes(kit_cell("lpflow_inputiso1p_1"), "A", "X", {{"SLEEP", false}}, rails).empty());
  EXPECT_EQ(path_stack_nodes(kit_cell("lpflow_inputiso0n_1"), "SLEEP_B", "X", {{"A", true}}, rails), Names{"a_145_75#"});
  EXPECT_TRUE(path_stack_nodes(kit_cell("lpflow_inputiso0n_1"), "A", "X", {{"SLEEP_B", true}}, rails).empty());
  EXPECT_TRUE(path_stack_nodes(kit_cell("lpflow_clkbufkapwr_8"), "A", "X", {}, rails).empty());
  EXPECT_TRUE(path_stack_nodes(kit_cell("lpflow_clkinvkapwr_2"), "A", "Y", {}, rails).empty());
  // The latch's enable arc: every inner net reaches its node through a
  // switching gate.
  EXPECT_TRUE(path_stack_nodes(kit_latch(), "SLEEP_B", "Q", {{"D", true}}, rails).empty());
  EXPECT_TRUE(path_stack_nodes(kit_latch(), "SLEEP_B", "Q", {{"D", false}}, rails).empty());
}

TEST(NodeGraph, BranchBetweenStackNodesDrawsFromTheFartherInBothOrders) {
  // stack_chain's X1 names the nearer node first, the reordered X3 the
  // farther one.
  const Levels held{{"EN_B", false}};
  const Steps before{{{"EN_B", false}, {"IN", false}}};
  const auto g = node_graph(case_cell("stack_shapes.spice", "stack_chain"), "IN", "OUT", held, before, rails);
  EXPECT_EQ(node_list(g), (Names{"OUT <- IN", "a_2# (stack)", "a_1# (stack)"}));
  expect_tables(g, {{"OUT", {"X3"}, {"a_1#"}, held, "a_1#"},
                    {"OUT", {"X4"}, {"IN"}, {}},
                    {"a_2#", {"X0"}, {"IN"}, {}},
                    {"a_1#", {"X1"}, {"a_2#"}, held, "a_2#"},
                    {"a_1#", {"X2"}, {"IN"}, {}}});
  const auto r = node_graph(case_cell("stack_shapes.spice", "stack_chain_reordered"), "IN", "OUT", held, before, rails);
  EXPECT_EQ(node_list(r), (Names{"OUT <- IN", "a_2# (stack)", "a_1# (stack)"}));
  expect_tables(r, {{"OUT", {"X0"}, {"IN"}, {}},
                    {"OUT", {"X1"}, {"a_2#"}, held, "a_2#"},
                    {"a_2#", {"X2"}, {"IN"}, {}},
                    {"a_2#", {"X3"}, {"a_1#"}, held, "a_1#"},
                    {"a_1#", {"X4"}, {"IN"}, {}}});
  EXPECT_EQ(r.preset, (Levels{{"OUT", true}, {"a_1#", true}, {"a_2#", true}}));

  // Equally far: the first in netlist order, whichever terminal names it.
  const auto t = node_graph(case_cell("stack_shapes.spice", "stack_tie"), "IN", "OUT", held, before, rails);
  EXPECT_EQ(node_list(t), (Names{"OUT <- IN", "a_1# (stack)", "a_2# (stack)"}));
  expect_tables(t, {{"OUT", {"X1"}, {"a_1#"}, held, "a_1#"},
                    {"OUT", {"X3"}, {"a_2#"}, held, "a_2#"},
                    {"OUT", {"X5"}, {"IN"}, {}},
                    {"a_1#", {"X0"}, {"IN"}, {}},
                    {"a_2#", {"X2"}, {"IN"}, {}},
                    {"a_2#", {"X4"}, {"a_1#"}, held, "a_1#"}});
}

TEST(NodeGraph, BranchTouchingTwoNodesAndARailOrThreeNodes) {
  const Levels held{{"EN_B", false}};
  const Steps before{{{"EN_B", false}, {"IN", false}}};
  auto m = error_of([&] { node_graph(case_cell("stack_shapes.spice", "stack_rail_tap"), "IN", "OUT", held, before, rails); });
  EXPECT_TRUE(says(m, "stack_rail_tap, arc IN -> OUT: the branch X1 X2 X3 touches nodes a_1#, OUT and a rail; a branch runs "
                      "from a rail to one node or between two nodes"))
      << m;
  m = error_of([&] { node_graph(case_cell("stack_shapes.spice", "stack_three_nodes"), "IN", "OUT", held, before, rails); });
  EXPECT_TRUE(says(m, "stack_three_nodes, arc IN -> OUT: the branch X1 X2 X4 touches nodes a_1#, OUT, a_3#;")) << m;
  m = error_of([&] { node_graph(case_cell("stack_shapes.spice", "stack_two_gates"), "IN", "OUT", held, before, rails); });
  EXPECT_TRUE(says(m, "stack_two_gates, arc IN -> OUT: the branch X4 X5 between nodes a_1# and OUT has switching gates "
                      "IN, n1; a branch between nodes has at most one"))
      << m;
}

TEST(NodeGraph, LoneCapacitanceGroupJoinsTheFirstGroupOnItsNodeWithoutASharedRail) {
  const Levels held{{"EN_B", false}};
  const auto g = node_graph(case_cell("stack_shapes.spice", "stack_coupled"), "IN", "OUT", held,
                            {{{"EN_B", false}, {"IN", true}}}, rails);
  expect_groups(g, {{"OUT", {"X1", "C0"}, {"a_1#"}, held}, {"OUT", {"X2"}, {"IN"}, {}}, {"a_1#", {"X0"}, {"IN"}, {}}});
}

// ---- NODE GRAPH: WHAT IS REFUSED ---------------------------------------------

TEST(NodeGraph, CapacitanceGroupOverOneNodeOrFourOrSharingAnInnerNet) {
  const Steps a_low = {{{"A", false}, {"B", false}}}, a_high = {{{"A", true}, {"B", false}}};
  auto m = error_of([&] { node_graph(hand_cell("graph.spice", "lone_group"), "A", "Y", {{"B", false}}, a_low, rails); });
  EXPECT_TRUE(says(m, "lone_group, arc A -> Y: a capacitance group over 1 node(s): the devices X2 touch Y; a group has two or "
                      "three, and they cannot join another group on Y while inner net a_1# floats"))
      << m;
  m = error_of([&] { node_graph(hand_cell("graph.spice", "wide_group"), "A", "Y", {{"B", false}}, a_low, rails); });
  EXPECT_TRUE(says(m, "a capacitance group over 4 node(s): the devices X8 X9 X10 touch n1, n2, n3, Y")) << m;
  m = error_of([&] { node_graph(hand_cell("graph.spice", "shared_inner"), "A", "Y", {{"B", false}}, a_high, rails); });
  EXPECT_TRUE(says(m, "inner net a_1# of the capacitance group X5 X6 is also on X3")) << m;
}


TEST(NodeGraph, TableOverThreeSwitchingGates) {
  const auto m = error_of([] {
    node_graph(hand_cell("graph.spice", "three_stack"), "A", "Y", {}, {{{"A", false}}}, rails);
  });
  EXPECT_TRUE(says(m, "three_stack, arc A -> Y: a table over 3 switching gates: the branch X7 X8 X9 of Y has "
                      "gates n2, n1, A; at most two"))
      << m;
}

TEST(NodeGraph, TableOverNoSwitchingGate) {
  const auto m = error_of([] {
    node_graph(hand_cell("graph.spice", "held_load"), "A", "Y", {{"B", false}}, {{{"A", false}, {"B", false}}}, rails);
  });
  EXPECT_TRUE(says(m, "held_load, arc A -> Y: the branch X2 of Y has no switching gate")) << m;
}

TEST(NodeGraph, PassDeviceBetweenNodes) {
  const auto m = error_of([] {
    node_graph(hand_cell("graph.spice", "pass_between"), "A", "Y", {{"S", true}}, {{{"A", false}, {"S", true}}},
               rails);
  });
  EXPECT_TRUE(says(m, "pass_between, arc A -> Y: a pass device between nodes: the component of X0 X1 X2 drives "
                      "both"))
      << m;
}

TEST(NodeGraph, PresetFirstStepMustSetEveryNode) {
  const auto s = hand_cell("graph.spice", "small_latch");
  // Opened first, it works.
  const Steps open_first{{{"EN", true}, {"D", false}}, {{"EN", false}, {"D", false}}, {{"EN", false}, {"D", true}}};
  const auto g = node_graph(s, "EN", "Q", {{"D", true}}, open_first, rails);
  EXPECT_EQ(g.preset, (Levels{{"en_b", true}, {"n1", true}, {"n2", false}, {"Q", false}}));

  // Closed first, the loop holds nothing known yet.
  const Steps closed_first{{{"EN", false}, {"D", false}}, {{"EN", false}, {"D", true}}};
  const auto m = error_of([&] { node_graph(s, "EN", "Q", {{"D", true}}, closed_first, rails); });
  EXPECT_TRUE(says(m, "small_latch, arc EN -> Q: preset step 1 leaves node n1 unknown; the first step must set every node"))
      << m;
}

TEST(NodeGraph, ContentionInAPresetStep) {
  const auto s = hand_cell("graph.spice", "fight");
  // A high: n1 low, so the extra pull-down is off.
  const auto g = node_graph(s, "A", "Y", {{"B", true}}, {{{"A", true}, {"B", true}}}, rails);
  EXPECT_EQ(g.preset, (Levels{{"n1", false}, {"Y", false}}));

  const auto m = error_of([&] { node_graph(s, "A", "Y", {{"B", true}}, {{{"A", false}, {"B", true}}}, rails); });
  EXPECT_TRUE(says(m, "fight, arc A -> Y: preset step 1 drives Y both high and low (contention)")) << m;
}

TEST(NodeGraph, OscillatingPresetStepDoesNotSettle) {
  const auto s = hand_cell("graph.spice", "gated_ring");
  const auto m = error_of([&] { node_graph(s, "EN", "Y", {}, {{{"EN", false}}, {{"EN", true}}}, rails); });
  EXPECT_TRUE(says(m, "gated_ring, arc EN -> Y: preset step 2 does not settle")) << m;
}

TEST(NodeGraph, PresetStepsMustGiveEveryInputAndEndAtTheStatics) {
  const auto s = kit_latch();
  auto m = error_of([&] { node_graph(s, "SLEEP_B", "Q", {{"D", true}}, {{{"SLEEP_B", true}}}, rails); });
  EXPECT_TRUE(says(m, "preset step 1 gives no level for D")) << m;
  m = error_of([&] {
    node_graph(s, "SLEEP_B", "Q", {{"D", true}}, {{{"SLEEP_B", true}, {"D", true}, {"Q", true}}}, rails);
  });
  EXPECT_TRUE(says(m, "preset step 1 sets Q, which is not an input of the cell (D, SLEEP_B)")) << m;
  m = error_of([&] { node_graph(s, "SLEEP_B", "Q", {{"D", true}}, latch_preset(true, false), rails); });
  EXPECT_TRUE(says(m, "the preset ends with D=0 but the arc holds D=1")) << m;
  m = error_of([&] { node_graph(s, "SLEEP_B", "Q", {{"D", true}}, {}, rails); });
  EXPECT_TRUE(says(m, "the preset has no step")) << m;
}

TEST(NodeGraph, PinsAndStatics) {
  const auto s = kit_latch();
  const auto preset = latch_preset(false, true);
  EXPECT_TRUE(says(error_of([&] { node_graph(s, "EN", "Q", {{"D", true}}, preset, rails); }),
                   "related pin EN is not a port"));
  EXPECT_TRUE(says(error_of([&] { node_graph(s, "SLEEP_B", "Q", {{"a_27_47#", true}}, preset, rails); }),
                   "static input a_27_47# is not a port"));
  EXPECT_TRUE(says(error_of([&] { node_graph(s, "SLEEP_B", "Q", {{"SLEEP_B", true}}, preset, rails); }),
                   "static input SLEEP_B is the related pin"));
}

TEST(NodeGraph, NoPathToTheOutput) {
  const auto s = hand_cell("stages.spice", "dead_end");
  const Levels all_low{{"A", false}, {"B", false}, {"C", false}};
  auto m = error_of([&] { node_graph(s, "A", "Y", {{"B", false}, {"C", false}}, {all_low}, rails); });
  EXPECT_TRUE(says(m, "dead_end, arc A -> Y: no path to the output: Y does not switch with A")) << m;
  m = error_of([&] { node_graph(s, "C", "Y", {{"A", false}, {"B", false}}, {all_low}, rails); });
  EXPECT_TRUE(says(m, "related pin C is on no gate")) << m;
}

TEST(NodeGraph, PassTransistorInputIsRefused) {
  const auto m = error_of([] {
    node_graph(hand_cell("stages.spice", "pass_gate"), "A", "Y", {{"S", true}, {"S_B", false}},
               {{{"S", true}, {"S_B", false}}}, rails);
  });
  EXPECT_TRUE(says(m, "related pin A is on a drain/source")) << m;
}

TEST(NodeGraph, PathSearchStopsPastItsCount) {
  // Each of n1..nm (and Y) is gated by A and by every net before it, so A
  // reaches Y by 2^m simple paths: 65,536 are searched, 131,072 are not.
  auto cell = [](int m) {
    std::ostringstream text;
    text << ".subckt dense A VGND VNB VPB VPWR Y\n";
    int device = 0;
    for (int j = 1; j <= m + 1; ++j) {
      const std::string net = j <= m ? "n" + std::to_string(j) : "Y";
      for (int i = 0; i < j; ++i) {
        const std::string gate = i == 0 ? "A" : "n" + std::to_string(i);
        text << "X" << device++ << " " << net << " " << gate << " VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u\n";
        text << "X" << device++ << " " << net << " " << gate << " VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n";
      }
    }
    text << ".ends\n";
    const auto dir = obra::test::scratch("netlist_graph", "dense" + std::to_string(m));
    std::ofstream(dir / "dense.spice") << text.str();
    auto s = read_subckt((dir / "dense.spice").string(), "dense");
    std::filesystem::remove_all(dir);
    return s;
  };
  // 16 nets: the search ends, and the preset is what fails (every net's
  // parallel devices fight once A is low).
  auto m = error_of([&] { node_graph(cell(16), "A", "Y", {}, {{{"A", false}}}, rails); });
  EXPECT_TRUE(says(m, "contention")) << m;
  m = error_of([&] { node_graph(cell(17), "A", "Y", {}, {{{"A", false}}}, rails); });
  EXPECT_TRUE(says(m, "dense, arc A -> Y: more than 65536 simple paths from A to Y")) << m;
}

// ---- BRANCH SUBCIRCUIT -------------------------------------------------------

TEST(BranchSubckt, KitLatchFeedbackPullUp) {
  const auto s = kit_latch();
  const GraphBranch b{"a_476_47#", {"a_629_21#", "a_193_47#"}, {}, {"X0", "X3"}};
  const auto v = branch_subckt(s, b, rails, "latch_b3");
  EXPECT_EQ(v.name, "latch_b3");
  EXPECT_EQ(v.ports, (Names{"VPB", "VPWR", "a_629_21#", "a_193_47#", "a_476_47#"}));
  EXPECT_EQ(v.text,
            "* sky130_fd_sc_hd__lpflow_inputisolatch_1's X0 X3 driving a_476_47#, alone for the DC sweep of "
            "their branch table; devices as in the kit\n"
            ".subckt latch_b3 VPB VPWR a_629_21# a_193_47# a_476_47#\n"
            "X0 a_560_413# a_629_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u\n"
            "X3 a_476_47# a_193_47# a_560_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u\n"
            ".ends\n");
}

TEST(BranchSubckt, KitLatchInverterAndHeldGate) {
  const auto s = kit_latch();
  auto v = branch_subckt(s, {"a_27_47#", {"SLEEP_B"}, {}, {"X8", "X12"}}, rails, "latch_b1");
  EXPECT_EQ(v.ports, (Names{"VGND", "VNB", "VPB", "VPWR", "SLEEP_B", "a_27_47#"}));
  EXPECT_TRUE(says(v.text, ".subckt latch_b1 VGND VNB VPB VPWR SLEEP_B a_27_47#\n"
                           "X8 a_27_47# SLEEP_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=550000u l=150000u\n"
                           "X12 a_27_47# SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n"))
      << v.text;

  // D's pull-down: D is held, a port of its own before the switching gate.
  v = branch_subckt(s, {"a_476_47#", {"a_193_47#"}, {{"D", true}}, {"X5", "X13"}}, rails, "latch_b5");
  EXPECT_EQ(v.ports, (Names{"VGND", "VNB", "D", "a_193_47#", "a_476_47#"}));
}

TEST(BranchSubckt, ReadsBackAsTheKitsDevices) {
  const auto s = kit_latch();
  const auto g = node_graph(s, "SLEEP_B", "Q", {{"D", true}}, latch_preset(false, true), rails);
  const auto dir = obra::test::scratch("netlist_graph", "branch");
  for (size_t k = 0; k < g.branches.size(); ++k) {
    const auto v = branch_subckt(s, g.branches[k], rails, "b" + std::to_string(k + 1));
    std::ofstream(dir / "b.spice") << v.text;
    const auto back = read_subckt((dir / "b.spice").string(), v.name);
    EXPECT_EQ(back.ports, v.ports);
    ASSERT_EQ(device_names(back), g.branches[k].devices);
    for (const auto& d : back.devices) {
      const auto kit = std::find_if(s.devices.begin(), s.devices.end(), [&](const Device& x) { return x.name == d.name; });
      EXPECT_EQ(d.nodes, kit->nodes);
      EXPECT_EQ(d.model, kit->model);
      EXPECT_EQ(d.params, kit->params);
    }
  }
  std::filesystem::remove_all(dir);
}

TEST(BranchSubckt, BetweenNodesHasItsSourceBeforeTheNode) {
  const auto s = kit_cell("lpflow_isobufsrc_4");
  GraphBranch b{"X", {"a_27_297#"}, {{"a_419_21#", false}}, {"X0", "X4", "X10", "X14"}, "a_27_297#"};
  const auto v = branch_subckt(s, b, rails, "iso_b1");
  EXPECT_EQ(v.ports, (Names{"VPB", "a_419_21#", "a_27_297#", "X"}));
  EXPECT_TRUE(says(v.text, ".subckt iso_b1 VPB a_419_21# a_27_297# X\n"
                           "X0 a_27_297# a_419_21# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"))
      << v.text;
  b.gates = {"a_27_297#", "SLEEP"};
  const auto m = error_of([&] { branch_subckt(s, b, rails, "iso_b1"); });
  EXPECT_TRUE(says(m, "source a_27_297# is not the last of its gates a_27_297#, SLEEP")) << m;
}

TEST(BranchSubckt, NetsOutsideTheTableAreErrors) {
  const auto s = kit_latch();
  auto m = error_of([&] { branch_subckt(s, {"a_476_47#", {"a_193_47#"}, {}, {"X5", "X13"}}, rails, "b"); });
  EXPECT_TRUE(says(m, "port D of the cell is on X13 but is neither held nor a gate of the table")) << m;
  m = error_of([&] { branch_subckt(s, {"a_476_47#", {"a_193_47#"}, {}, {"X0", "X3"}}, rails, "b"); });
  EXPECT_TRUE(says(m, "gate net a_629_21# of X0 is neither held nor a gate of the table")) << m;
  m = error_of([&] { branch_subckt(s, {"a_476_47#", {"a_193_47#"}, {}, {"X99"}}, rails, "b"); });
  EXPECT_TRUE(says(m, "no device X99 in the cell")) << m;
  m = error_of([&] { branch_subckt(s, {"a_476_47#", {"a_476_47#"}, {}, {"X3"}}, rails, "b"); });
  EXPECT_TRUE(says(m, "net a_476_47# is named twice")) << m;
}

// Channel-connected components, an arc's stage path, and the variant
// subcircuit that exposes stage nets for the DC sweeps.
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "netlist/graph.h"
#include "netlist/stages.h"
#include "support.h"

using namespace obra::netlist;

namespace {

// Fixtures are read relative to the repository root, where make runs the tests.
std::string fixture(const std::string& name) {
  const std::string path = "tests/unit/data/netlist/" + name;
  if (!std::filesystem::exists(path))
    ADD_FAILURE() << "fixture " << path << " missing: run the tests from the repository root";
  return path;
}

Subckt hand_cell(const std::string& cell) { return read_subckt(fixture("stages.spice"), cell); }

// The kit's own cell: PDK_ROOT unset is a failure, not a skip.
Subckt kit_cell(const std::string& cell) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set: the kit netlist cannot be read");
  return read_subckt(std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                     "sky130_fd_sc_hd__" + cell);
}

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

// voltage_map's names: KAPWR is a rail even where a cell has no such port.
const std::set<std::string> rails{"KAPWR", "VPWR", "VGND", "VNB", "VPB"};

using Nets = std::set<std::string>;
using Indices = std::vector<size_t>;

}  // namespace

// ---- channel_connected_components -------------------------------------------

TEST(ChannelConnectedComponents, KitInverterIsOne) {
  const auto s = kit_cell("lpflow_clkinvkapwr_2");
  const auto comps = channel_connected_components(s, rails);
  ASSERT_EQ(comps.size(), 1u);
  EXPECT_EQ(comps[0].devices, (Indices{0, 1, 2, 3, 4}));
  EXPECT_EQ(comps[0].channel_nets, Nets{"Y"});
  EXPECT_EQ(comps[0].gate_nets, Nets{"A"});
}

TEST(ChannelConnectedComponents, KitBufferIsTwo) {
  const auto s = kit_cell("lpflow_clkbufkapwr_8");
  const auto comps = channel_connected_components(s, rails);
  ASSERT_EQ(comps.size(), 2u);
  // Ordered by first device: X0 is in the output stage.
  EXPECT_EQ(comps[0].channel_nets, Nets{"X"});
  EXPECT_EQ(comps[0].gate_nets, Nets{"a_110_47#"});
  EXPECT_EQ(comps[0].devices.size(), 16u);
  EXPECT_EQ(comps[1].devices, (Indices{1, 3, 5, 17}));
  EXPECT_EQ(comps[1].channel_nets, Nets{"a_110_47#"});
  EXPECT_EQ(comps[1].gate_nets, Nets{"A"});
}

TEST(ChannelConnectedComponents, ARailLeftOutJoinsThroughIt) {
  // Without KAPWR among the rails both stages share it and become one.
  const auto s = kit_cell("lpflow_clkbufkapwr_8");
  const auto comps = channel_connected_components(s, {"VPWR", "VGND", "VNB", "VPB"});
  ASSERT_EQ(comps.size(), 1u);
  EXPECT_EQ(comps[0].channel_nets, (Nets{"KAPWR", "X", "a_110_47#"}));
}

TEST(ChannelConnectedComponents, ResistorJoinsCapacitorDoesNot) {
  const auto comps = channel_connected_components(hand_cell("wired_inverter"), rails);
  ASSERT_EQ(comps.size(), 1u);
  EXPECT_EQ(comps[0].devices, (Indices{0, 1, 2}));  // X0 X1 R0, not C0
  EXPECT_EQ(comps[0].channel_nets, (Nets{"Y", "n1"}));
}

TEST(ChannelConnectedComponents, FeedbackLoopIsStillSplit) {
  const auto comps = channel_connected_components(hand_cell("cross_coupled"), rails);
  ASSERT_EQ(comps.size(), 3u);
  EXPECT_EQ(comps[0].gate_nets, (Nets{"A", "n2"}));
  EXPECT_EQ(comps[0].channel_nets, Nets{"n1"});
  EXPECT_EQ(comps[1].channel_nets, Nets{"n2"});
  EXPECT_EQ(comps[2].channel_nets, Nets{"Q"});
}

TEST(ChannelConnectedComponents, NoRailOfTheCellIsAnError) {
  const auto m = error_of([] { channel_connected_components(hand_cell("fork"), {"VDD", "VSS"}); });
  EXPECT_TRUE(says(m, "fork")) << m;
  EXPECT_TRUE(says(m, "none of the rails")) << m;
}

TEST(ChannelConnectedComponents, SubcircuitInstanceIsAnError) {
  const auto m = error_of([] { channel_connected_components(hand_cell("hierarchical"), rails); });
  EXPECT_TRUE(says(m, "hierarchical's device X0 (netlist line")) << m;
  EXPECT_TRUE(says(m, "sky130_fd_sc_hd__inv_2")) << m;
}

// ---- stage_path: the kit's cells ----------------------------------------------

TEST(StagePath, KitInverterIsOneStage) {
  const auto p = stage_path(kit_cell("lpflow_clkinvkapwr_2"), "A", "Y", {}, rails);
  ASSERT_EQ(p.stages.size(), 1u);
  EXPECT_EQ(p.stages[0].component, 0u);
  EXPECT_EQ(p.stages[0].input, "A");
  EXPECT_EQ(p.stages[0].output, "Y");
}

TEST(StagePath, KitBufferIsTwoStagesInOrder) {
  const auto p = stage_path(kit_cell("lpflow_clkbufkapwr_8"), "A", "X", {}, rails);
  ASSERT_EQ(p.stages.size(), 2u);
  EXPECT_EQ(p.stages[0].component, 1u);
  EXPECT_EQ(p.stages[0].input, "A");
  EXPECT_EQ(p.stages[0].output, "a_110_47#");
  EXPECT_EQ(p.stages[1].component, 0u);
  EXPECT_EQ(p.stages[1].input, "a_110_47#");
  EXPECT_EQ(p.stages[1].output, "X");
}

TEST(StagePath, InputIsoNorThenInverter) {
  // X = A | SLEEP: SLEEP=0 lets A through.
  const auto s = kit_cell("lpflow_inputiso1p_1");
  const auto comps = channel_connected_components(s, rails);
  const auto p = stage_path(s, "A", "X", {{"SLEEP", false}}, rails);
  ASSERT_EQ(p.stages.size(), 2u);
  const Component& nor = comps.at(p.stages[0].component);
  EXPECT_EQ(nor.gate_nets, (Nets{"A", "SLEEP"}));  // SLEEP is a static gate of the NOR
  EXPECT_EQ(p.stages[0].input, "A");
  EXPECT_EQ(p.stages[0].output, "a_68_297#");
  EXPECT_EQ(comps.at(p.stages[1].component).gate_nets, Nets{"a_68_297#"});
  EXPECT_EQ(p.stages[1].input, "a_68_297#");
  EXPECT_EQ(p.stages[1].output, "X");
}

TEST(StagePath, InputIsoSleepHighDoesNotSensitise) {
  const auto m = error_of(
      [] { stage_path(kit_cell("lpflow_inputiso1p_1"), "A", "X", {{"SLEEP", true}}, rails); });
  EXPECT_TRUE(says(m, "sky130_fd_sc_hd__lpflow_inputiso1p_1, arc A -> X")) << m;
  EXPECT_TRUE(says(m, "do not sensitise")) << m;
  EXPECT_TRUE(says(m, "a_68_297# stays at 0")) << m;
}

TEST(StagePath, IsoBufSleepArcNeedsAHigh) {
  // X = A & !SLEEP: SLEEP moves X only while A=1.
  const auto s = kit_cell("lpflow_isobufsrc_4");
  const auto p = stage_path(s, "SLEEP", "X", {{"A", true}}, rails);
  ASSERT_EQ(p.stages.size(), 1u);
  EXPECT_EQ(p.stages[0].input, "SLEEP");
  EXPECT_EQ(p.stages[0].output, "X");
  EXPECT_EQ(channel_connected_components(s, rails).at(p.stages[0].component).gate_nets,
            (Nets{"SLEEP", "a_419_21#"}));

  const auto m = error_of([&] { stage_path(s, "SLEEP", "X", {{"A", false}}, rails); });
  EXPECT_TRUE(says(m, "do not sensitise")) << m;
  EXPECT_TRUE(says(m, "X stays at 0 whether SLEEP is 0 or 1")) << m;
}

TEST(StagePath, IsoBufDataArcWithSleepLow) {
  const auto s = kit_cell("lpflow_isobufsrc_4");
  const auto p = stage_path(s, "A", "X", {{"SLEEP", false}}, rails);
  ASSERT_EQ(p.stages.size(), 2u);
  EXPECT_EQ(p.stages[0].input, "A");
  EXPECT_EQ(p.stages[0].output, "a_419_21#");
  EXPECT_EQ(p.stages[1].input, "a_419_21#");
  EXPECT_EQ(p.stages[1].output, "X");

  const auto m = error_of([&] { stage_path(s, "A", "X", {{"SLEEP", true}}, rails); });
  EXPECT_TRUE(says(m, "do not sensitise")) << m;
}

TEST(StagePath, SideInputWithoutLevelIsAnError) {
  const auto m = error_of([] { stage_path(kit_cell("lpflow_isobufsrc_4"), "SLEEP", "X", {}, rails); });
  EXPECT_TRUE(says(m, "input pin A has no level")) << m;
}

TEST(StagePath, KitLatchDataArcIsTwoStages) {
  // SLEEP_B high holds the feedback's X3 and X4 off and leaves X0 and X2
  // with no path; a_629_21#'s inverter is then a load on a_476_47#.
  const auto s = kit_cell("lpflow_inputisolatch_1");
  const auto p = stage_path(s, "D", "Q", {{"SLEEP_B", true}}, rails);
  ASSERT_EQ(p.stages.size(), 2u);
  EXPECT_EQ(p.stages[0].input, "D");
  EXPECT_EQ(p.stages[0].output, "a_476_47#");
  EXPECT_EQ(p.stages[1].input, "a_476_47#");
  EXPECT_EQ(p.stages[1].output, "Q");

  // Components of the pruned cell.
  const auto comps = channel_connected_components(prune(s, {{"SLEEP_B", true}}, rails), rails);
  EXPECT_EQ(comps.at(p.stages[0].component).devices.size(), 4u);  // X5 X7 X13 X15
  EXPECT_EQ(comps.at(p.stages[0].component).gate_nets, (Nets{"D", "a_193_47#", "a_27_47#"}));
  EXPECT_EQ(comps.at(p.stages[1].component).channel_nets, Nets{"Q"});

  // Closed, D reaches nothing.
  const auto m = error_of([&] { stage_path(s, "D", "Q", {{"SLEEP_B", false}}, rails); });
  EXPECT_TRUE(says(m, "arc D -> Q: no path to the output: related pin D is on no gate")) << m;
}

TEST(StagePath, KitLatchIsFeedback) {
  // The enable arc keeps its loop: a node graph (netlist/graph.h), not stages.
  for (bool d : {false, true}) {
    const auto m = error_of([&] {
      stage_path(kit_cell("lpflow_inputisolatch_1"), "SLEEP_B", "Q", {{"D", d}}, rails);
    });
    EXPECT_TRUE(says(m, "sky130_fd_sc_hd__lpflow_inputisolatch_1, arc SLEEP_B -> Q: feedback")) << m;
    EXPECT_TRUE(says(m, "a_476_47# -> a_629_21# -> a_476_47#")) << m;
  }
}

// Every arc of the five combinational cells, with each side state, as the
// stage split gave it before pruning and loads: the same components (of the
// pruned cell) and nets, or the same refusal.
TEST(StagePath, CombinationalCellsKeepTheirStages) {
  struct Case {
    std::string cell, pin, out;
    std::map<std::string, bool> side;
    std::vector<Stage> stages;  // empty: not sensitised
  };
  const std::vector<Case> cases{
      {"lpflow_clkinvkapwr_2", "A", "Y", {}, {{0, "A", "Y"}}},
      {"lpflow_clkbufkapwr_8", "A", "X", {}, {{1, "A", "a_110_47#"}, {0, "a_110_47#", "X"}}},
      {"lpflow_inputiso1p_1", "A", "X", {{"SLEEP", false}}, {{0, "A", "a_68_297#"}, {1, "a_68_297#", "X"}}},
      {"lpflow_inputiso1p_1", "A", "X", {{"SLEEP", true}}, {}},
      {"lpflow_inputiso1p_1", "SLEEP", "X", {{"A", false}}, {{0, "SLEEP", "a_68_297#"}, {1, "a_68_297#", "X"}}},
      {"lpflow_inputiso1p_1", "SLEEP", "X", {{"A", true}}, {}},
      {"lpflow_isobufsrc_4", "A", "X", {{"SLEEP", false}}, {{1, "A", "a_419_21#"}, {0, "a_419_21#", "X"}}},
      {"lpflow_isobufsrc_4", "A", "X", {{"SLEEP", true}}, {}},
      {"lpflow_isobufsrc_4", "SLEEP", "X", {{"A", false}}, {}},
      {"lpflow_isobufsrc_4", "SLEEP", "X", {{"A", true}}, {{0, "SLEEP", "X"}}},
      {"lpflow_inputiso0n_1", "A", "X", {{"SLEEP_B", false}}, {}},
      {"lpflow_inputiso0n_1", "A", "X", {{"SLEEP_B", true}}, {{1, "A", "a_59_75#"}, {0, "a_59_75#", "X"}}},
      {"lpflow_inputiso0n_1", "SLEEP_B", "X", {{"A", false}}, {}},
      {"lpflow_inputiso0n_1", "SLEEP_B", "X", {{"A", true}}, {{1, "SLEEP_B", "a_59_75#"}, {0, "a_59_75#", "X"}}},
  };
  for (const auto& c : cases) {
    const auto s = kit_cell(c.cell);
    SCOPED_TRACE(c.cell + " " + c.pin + " -> " + c.out);
    if (c.stages.empty()) {
      const auto m = error_of([&] { stage_path(s, c.pin, c.out, c.side, rails); });
      EXPECT_TRUE(says(m, "the side inputs do not sensitise the arc")) << m;
      continue;
    }
    const auto p = stage_path(s, c.pin, c.out, c.side, rails);
    ASSERT_EQ(p.stages.size(), c.stages.size());
    for (size_t k = 0; k < c.stages.size(); ++k) {
      EXPECT_EQ(p.stages[k].component, c.stages[k].component);
      EXPECT_EQ(p.stages[k].input, c.stages[k].input);
      EXPECT_EQ(p.stages[k].output, c.stages[k].output);
    }
  }
}

// ---- stage_path: what is refused ----------------------------------------------

TEST(StagePath, CrossCoupledPairIsUnresolved) {
  const auto m = error_of([] { stage_path(hand_cell("cross_coupled"), "A", "Q", {}, rails); });
  EXPECT_TRUE(says(m, "cross_coupled, arc A -> Q: feedback")) << m;
  EXPECT_TRUE(says(m, "n1 -> n2 -> n1")) << m;
}

TEST(StagePath, ComponentOnItsOwnGateIsFeedback) {
  const auto m = error_of([] { stage_path(hand_cell("diode_load"), "A", "Y", {}, rails); });
  EXPECT_TRUE(says(m, "feedback")) << m;
  EXPECT_TRUE(says(m, "drives its own gate net n1")) << m;
}

TEST(StagePath, TwoSwitchingInputsIsAnError) {
  const auto m = error_of([] { stage_path(hand_cell("reconverge"), "A", "Y", {}, rails); });
  EXPECT_TRUE(says(m, "reconverge, arc A -> Y: a stage with two switching inputs")) << m;
  EXPECT_TRUE(says(m, "A and n1")) << m;
}

TEST(StagePath, SecondOutputIsALoad) {
  // n1 drives the inverters of Y and Z; for either arc the other is a load.
  const auto s = hand_cell("fork");
  for (const char* out : {"Y", "Z"}) {
    const auto p = stage_path(s, "A", out, {}, rails);
    ASSERT_EQ(p.stages.size(), 2u) << out;
    EXPECT_EQ(p.stages[0].output, "n1");
    EXPECT_EQ(p.stages[1].input, "n1");
    EXPECT_EQ(p.stages[1].output, out);
  }
}

TEST(StagePath, NoPathToTheOutput) {
  const auto s = hand_cell("dead_end");
  auto m = error_of([&] { stage_path(s, "A", "Y", {}, rails); });
  EXPECT_TRUE(says(m, "no path to the output: the path A -> n1 ends at the component of X2 X3")) << m;
  m = error_of([&] { stage_path(s, "C", "Y", {}, rails); });
  EXPECT_TRUE(says(m, "related pin C is on no gate")) << m;
  // The cell's own arc is fine.
  EXPECT_EQ(stage_path(s, "B", "Y", {}, rails).stages.size(), 1u);
}

TEST(StagePath, PassGateInputIsAnError) {
  const auto m = error_of([] {
    stage_path(hand_cell("pass_gate"), "A", "Y", {{"S", true}, {"S_B", false}}, rails);
  });
  EXPECT_TRUE(says(m, "pass-transistor input")) << m;
}

TEST(StagePath, WireResistanceIsPartOfTheStage) {
  const auto p = stage_path(hand_cell("wired_inverter"), "A", "Y", {}, rails);
  ASSERT_EQ(p.stages.size(), 1u);
  EXPECT_EQ(p.stages[0].output, "Y");
}

TEST(StagePath, PinsMustBePortsOfTheCell) {
  const auto s = kit_cell("lpflow_inputiso1p_1");
  EXPECT_TRUE(says(error_of([&] { stage_path(s, "B", "X", {{"SLEEP", false}}, rails); }),
                   "related pin B is not a port"));
  EXPECT_TRUE(says(error_of([&] { stage_path(s, "A", "a_68_297#", {{"SLEEP", false}}, rails); }),
                   "output a_68_297# is not a port"));
  EXPECT_TRUE(says(error_of([&] { stage_path(s, "A", "X", {{"SLEEP_B", false}}, rails); }),
                   "side input SLEEP_B is not a port"));
  EXPECT_TRUE(says(error_of([&] { stage_path(s, "A", "X", {{"A", false}}, rails); }),
                   "side input A is the related pin"));
}

// ---- variant_subckt ---------------------------------------------------------

TEST(VariantSubckt, KitBufferWithItsStageNetExposed) {
  const auto s = kit_cell("lpflow_clkbufkapwr_8");
  const auto v = variant_subckt(s, {"a_110_47#"});
  EXPECT_EQ(v.name, "sky130_fd_sc_hd__lpflow_clkbufkapwr_8__obra_stages");
  auto ports = s.ports;
  ports.push_back("a_110_47#");
  EXPECT_EQ(v.ports, ports);
  EXPECT_EQ(v.text.rfind("* sky130_fd_sc_hd__lpflow_clkbufkapwr_8 with a_110_47# added as ports", 0), 0u)
      << v.text;

  // The kit's device lines, unchanged.
  for (const auto& line : {"X1 a_110_47# A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n",
                           "X19 VGND a_110_47# X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"})
    EXPECT_TRUE(says(v.text, line)) << line;

  // Read back as ngspice's reader would find it: same devices and sizes.
  const auto dir = obra::test::scratch("netlist_stages", "variant");
  const auto path = dir / "variant.spice";
  std::ofstream(path) << v.text;
  const auto back = read_subckt(path.string(), v.name);
  EXPECT_EQ(back.ports, v.ports);
  ASSERT_EQ(back.devices.size(), s.devices.size());
  for (size_t i = 0; i < s.devices.size(); ++i) {
    EXPECT_EQ(back.devices[i].name, s.devices[i].name);
    EXPECT_EQ(back.devices[i].nodes, s.devices[i].nodes);
    EXPECT_EQ(back.devices[i].model, s.devices[i].model);
    EXPECT_EQ(back.devices[i].params, s.devices[i].params);
  }
  std::filesystem::remove_all(dir);
}

TEST(VariantSubckt, ParamsStayAfterTheAddedPorts) {
  const auto v = variant_subckt(hand_cell("with_params"), {"n1"});
  EXPECT_TRUE(says(v.text, ".subckt with_params__obra_stages A VGND VNB VPB VPWR X n1 params: wp=1e+06u\n"))
      << v.text;
  EXPECT_TRUE(says(v.text, "* the first stage\nX0 n1 A")) << v.text;
  EXPECT_EQ(v.text.substr(v.text.size() - 6), ".ends\n");
}

TEST(VariantSubckt, ExposingAPortOrAnUnknownNetIsAnError) {
  const auto s = kit_cell("lpflow_clkbufkapwr_8");
  auto m = error_of([&] { variant_subckt(s, {"a_110_47#", "X"}); });
  EXPECT_TRUE(says(m, "X is already a port")) << m;
  m = error_of([&] { variant_subckt(s, {"a_110_48#"}); });
  EXPECT_TRUE(says(m, "no net a_110_48# in the cell")) << m;
  m = error_of([&] { variant_subckt(s, {"a_110_47#", "a_110_47#"}); });
  EXPECT_TRUE(says(m, "a_110_47# is named twice")) << m;
}

TEST(VariantSubckt, TextWithoutSubcktLineIsAnError) {
  auto s = hand_cell("fork");
  s.text = "X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u\n.ends\n";
  EXPECT_TRUE(says(error_of([&] { variant_subckt(s, {"n1"}); }), "does not start with .subckt"));
  s.text = ".subckt fork A VGND VNB VPB VPWR Y Z\n";
  EXPECT_TRUE(says(error_of([&] { variant_subckt(s, {"n1"}); }), "does not end with .ends"));
}

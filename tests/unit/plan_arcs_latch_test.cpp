#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <string>

#include "liberty/parser.h"
#include "plan/arcs.h"
#include "plan/kit.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace obra;
using namespace obra::plan;

namespace {

const std::string kLatch = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const std::vector<double> kConstraintGrid = {0.01, 0.5, 1.5};

// A latch transparent while G is low, with the kit's group layout. Table
// values are left out because the reader takes only the grids.
std::string active_low_latch(const std::string& enable = "!G", const std::string& enable_arc_type = "falling_edge",
                             const std::string& latch_body = "") {
  std::string body = latch_body.empty() ? "data_in : \"D\"; enable : \"" + enable + "\";" : latch_body;
  return "library (small) {\n"
         "  cell (lowlatch) {\n"
         "    latch (\"IQ\", \"IQ_N\") { " + body + " }\n"
         "    pin (D) {\n"
         "      direction : input;\n"
         "      clock : \"false\";\n"
         "      timing () {\n"
         "        related_pin : \"G\";\n"
         "        timing_type : setup_rising;\n"
         "        rise_constraint (vio_2_2) { index_1 (\"0.1, 1\"); index_2 (\"0.2, 2\"); }\n"
         "        fall_constraint (vio_2_2) { index_1 (\"0.1, 1\"); index_2 (\"0.2, 2\"); }\n"
         "      }\n"
         "      timing () {\n"
         "        related_pin : \"G\";\n"
         "        timing_type : hold_rising;\n"
         "        rise_constraint (vio_2_2) { index_1 (\"0.1, 1\"); index_2 (\"0.3, 3\"); }\n"
         "      }\n"
         "    }\n"
         "    pin (G) {\n"
         "      direction : input;\n"
         "      clock : true;\n"
         "      timing () {\n"
         "        related_pin : \"G\";\n"
         "        related_output_pin : \"Q\";\n"
         "        timing_type : min_pulse_width;\n"
         "        fall_constraint (constraint_3) { index_1 (\"0.1, 0.4, 1\"); }\n"
         "      }\n"
         "    }\n"
         "    pin (Q) {\n"
         "      direction : output;\n"
         "      function : \"IQ\";\n"
         "      timing () {\n"
         "        related_pin : \"D\";\n"
         "        timing_sense : positive_unate;\n"
         "        timing_type : combinational;\n"
         "        cell_rise (del_1_2_3) { index_1 (\"0.1, 1\"); index_2 (\"0.001, 0.01, 0.1\"); }\n"
         "      }\n"
         "      timing () {\n"
         "        related_pin : \"G\";\n"
         "        timing_sense : non_unate;\n"
         "        timing_type : " + enable_arc_type + ";\n"
         "        cell_rise (del_1_2_3) { index_1 (\"0.1, 1\"); index_2 (\"0.001, 0.01, 0.1\"); }\n"
         "      }\n"
         "    }\n"
         "  }\n"
         "}\n";
}

KitCell small_cell(const std::string& text) { return read_cell(liberty::parse_text(text, "small.lib"), "lowlatch"); }

// The message of what `f` throws, or "" when it throws nothing.
template <typename F>
std::string error_of(F f) {
  try {
    f();
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

}  // namespace

TEST(KitLatch, ReaderTakesTheLatchGroupClockAndConstraintGrids) {
  KitCell k = read_cell(test::kit_library(), kLatch);
  ASSERT_TRUE(k.has_latch);
  EXPECT_EQ(k.latch.iq, "IQ");
  EXPECT_EQ(k.latch.iq_n, "IQ_N");
  EXPECT_EQ(k.latch.data_in, "D");
  EXPECT_EQ(k.latch.enable, "SLEEP_B");
  for (const auto& p : k.pins) EXPECT_EQ(p.clock, p.name == "SLEEP_B") << p.name;

  int seen = 0;
  for (const auto& t : k.timings) {
    if (t.timing_type == "setup_falling" || t.timing_type == "hold_falling") {
      EXPECT_EQ(t.output, "D");
      EXPECT_EQ(t.index_1, kConstraintGrid);
      EXPECT_EQ(t.index_2, kConstraintGrid);
      ++seen;
    }
    if (t.timing_type == "min_pulse_width") {
      EXPECT_EQ(t.output, "SLEEP_B");
      EXPECT_EQ(t.related_output_pin, "Q");
      EXPECT_EQ(t.tables, std::vector<std::string>{"rise_constraint"});
      EXPECT_EQ(t.index_1, kConstraintGrid);
      EXPECT_TRUE(t.index_2.empty());
      ++seen;
    }
  }
  EXPECT_EQ(seen, 3);
}

TEST(KitLatch, ArcsOfTheKitLatch) {
  std::vector<Arc> arcs = derive_arcs(read_cell(test::kit_library(), kLatch));
  ASSERT_EQ(arcs.size(), 2u);

  const Arc& data = arcs[0];
  EXPECT_EQ(data.id(), kLatch + ":D->Q:SLEEP_B");
  EXPECT_EQ(data.timing_type, "combinational");
  EXPECT_EQ(data.timing_sense, "positive_unate");
  EXPECT_EQ(data.arc_sense, "positive_unate");
  EXPECT_EQ(data.when, "SLEEP_B");
  EXPECT_EQ(data.side, (std::map<std::string, bool>{{"SLEEP_B", true}}));
  EXPECT_EQ(data.data_pin, "");
  EXPECT_FALSE(data.edge_triggered());

  const Arc& enable = arcs[1];
  EXPECT_EQ(enable.id(), kLatch + ":SLEEP_B->Q");
  EXPECT_EQ(enable.timing_type, "rising_edge");
  EXPECT_EQ(enable.timing_sense, "non_unate");
  EXPECT_EQ(enable.arc_sense, "non_unate");
  EXPECT_EQ(enable.when, "");
  EXPECT_TRUE(enable.side.empty());
  EXPECT_EQ(enable.data_pin, "D");
  EXPECT_TRUE(enable.edge_triggered());

  for (const Arc& a : arcs) {
    EXPECT_EQ(a.output, "Q");
    ASSERT_EQ(a.kit_index_1.size(), 7u);
    ASSERT_EQ(a.kit_index_2.size(), 7u);
    EXPECT_EQ(a.kit_index_1.front(), 0.01);
    EXPECT_EQ(a.kit_index_1.back(), 1.5);
    EXPECT_EQ(a.kit_index_2.front(), 0.0005);
    EXPECT_EQ(a.kit_index_2.back(), 0.162058);
  }
}

TEST(KitLatch, ConstraintsOfTheKitLatch) {
  std::vector<Constraint> cs = derive_constraints(read_cell(test::kit_library(), kLatch));
  ASSERT_EQ(cs.size(), 3u);
  EXPECT_EQ(cs[0].id(), kLatch + ":D:setup_falling");
  EXPECT_EQ(cs[1].id(), kLatch + ":D:hold_falling");
  EXPECT_EQ(cs[2].id(), kLatch + ":SLEEP_B:min_pulse_width");
  for (const auto& c : cs) {
    EXPECT_EQ(c.related_pin, "SLEEP_B") << c.id();
    EXPECT_EQ(c.data_pin, "D") << c.id();
    EXPECT_EQ(c.output, "Q") << c.id();
    EXPECT_TRUE(c.enable_high) << c.id();
    EXPECT_EQ(c.kit_index_1, kConstraintGrid) << c.id();
  }
  EXPECT_EQ(cs[0].kit_index_2, kConstraintGrid);
  EXPECT_EQ(cs[1].kit_index_2, kConstraintGrid);
  EXPECT_TRUE(cs[2].kit_index_2.empty());
}

TEST(KitLatch, ActiveLowEnableOpensOnItsFallingEdge) {
  KitCell k = small_cell(active_low_latch());
  std::vector<Arc> arcs = derive_arcs(k);
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0].when, "!G");
  EXPECT_EQ(arcs[0].side, (std::map<std::string, bool>{{"G", false}}));
  EXPECT_EQ(arcs[0].kit_index_2, (std::vector<double>{0.001, 0.01, 0.1}));
  EXPECT_EQ(arcs[1].timing_type, "falling_edge");
  EXPECT_EQ(arcs[1].data_pin, "D");

  std::vector<Constraint> cs = derive_constraints(k);
  ASSERT_EQ(cs.size(), 3u);
  EXPECT_EQ(cs[0].timing_type, "setup_rising");
  EXPECT_EQ(cs[1].timing_type, "hold_rising");
  EXPECT_EQ(cs[2].timing_type, "min_pulse_width");
  // Each constraint takes its own group's grid.
  EXPECT_EQ(cs[0].kit_index_2, (std::vector<double>{0.2, 2}));
  EXPECT_EQ(cs[1].kit_index_2, (std::vector<double>{0.3, 3}));
  EXPECT_EQ(cs[2].kit_index_1, (std::vector<double>{0.1, 0.4, 1}));
  for (const auto& c : cs) EXPECT_FALSE(c.enable_high) << c.id();

  // The same latch spelled G' reads alike.
  EXPECT_EQ(derive_arcs(small_cell(active_low_latch("G'")))[0].when, "!G");
}

TEST(KitLatch, LatchGroupWithoutDataInOrEnableNamesCellAndLine) {
  std::string no_enable = error_of([] { small_cell(active_low_latch("", "falling_edge", "data_in : \"D\";")); });
  EXPECT_NE(no_enable.find("small.lib:3:"), std::string::npos) << no_enable;
  EXPECT_NE(no_enable.find("lowlatch has no enable"), std::string::npos) << no_enable;
  std::string no_data = error_of([] { small_cell(active_low_latch("", "falling_edge", "enable : \"!G\";")); });
  EXPECT_NE(no_data.find("small.lib:3:"), std::string::npos) << no_data;
  EXPECT_NE(no_data.find("lowlatch has no data_in"), std::string::npos) << no_data;
}

TEST(KitLatch, AClearOrPresetIsRefusedByName) {
  for (const std::string& attribute : {"clear : \"!R\";", "preset : \"!S\";"}) {
    std::string m = error_of([&] { small_cell(active_low_latch("", "falling_edge", "data_in : \"D\"; enable : \"!G\"; " + attribute)); });
    EXPECT_NE(m.find("small.lib:3:"), std::string::npos) << m;
    EXPECT_NE(m.find(attribute.substr(0, attribute.find(' '))), std::string::npos) << m;
    EXPECT_NE(m.find("not built"), std::string::npos) << m;
  }
  // The kit's own latch with a reset, dlrtp_1, is refused for its clear, not for an unrelated pin.
  std::string kit = error_of([] { read_cell(test::kit_library(), "sky130_fd_sc_hd__dlrtp_1"); });
  EXPECT_NE(kit.find("has a clear"), std::string::npos) << kit;
}

TEST(KitLatch, AnEnableThatIsNoPinOrItsComplementIsNamed) {
  for (const std::string& enable : std::vector<std::string>{"A&B", "D&G", "1", "G&!G", "H", "Q"}) {
    KitCell k = small_cell(active_low_latch(enable));
    std::string arcs = error_of([&] { derive_arcs(k); });
    EXPECT_NE(arcs.find("lowlatch latch enable '" + enable + "'"), std::string::npos) << arcs;
    std::string constraints = error_of([&] { derive_constraints(k); });
    EXPECT_NE(constraints.find("lowlatch latch enable '" + enable + "'"), std::string::npos) << constraints;
  }
  std::string garbled = error_of([] { derive_arcs(small_cell(active_low_latch("!(G"))); });
  EXPECT_NE(garbled.find("enable '!(G'"), std::string::npos) << garbled;
}

TEST(KitLatch, AKitGroupThatDisagreesIsAnErrorNamingBoth) {
  // The enable arc of "!G" is falling_edge, and a kit that says rising_edge is wrong.
  std::string edge = error_of([] { derive_arcs(small_cell(active_low_latch("!G", "rising_edge"))); });
  EXPECT_NE(edge.find("lowlatch G->Q: derived timing_type falling_edge but the kit says rising_edge"), std::string::npos) << edge;
  // And the other way round: an active-high G against the kit's falling_edge.
  std::string high = error_of([] { derive_arcs(small_cell(active_low_latch("G", "falling_edge"))); });
  EXPECT_NE(high.find("derived timing_type rising_edge but the kit says falling_edge"), std::string::npos) << high;

  // A data arc that the kit calls negative_unate.
  std::string text = active_low_latch();
  text.replace(text.find("timing_sense : positive_unate"), 29, "timing_sense : negative_unate");
  std::string sense = error_of([&] { derive_arcs(small_cell(text)); });
  EXPECT_NE(sense.find("lowlatch D->Q: derived timing_sense positive_unate but the kit says negative_unate"), std::string::npos) << sense;

  // A kit setup at the other edge counts as missing, and the message lists what the kit has.
  std::string setup = error_of([] { derive_constraints(small_cell(active_low_latch("G", "rising_edge"))); });
  EXPECT_NE(setup.find("lowlatch D setup_falling related to G: the kit has no such group"), std::string::npos) << setup;
  EXPECT_NE(setup.find("setup_rising, hold_rising"), std::string::npos) << setup;
  // A high pulse against the kit's low one.
  text = active_low_latch("G", "rising_edge");
  for (const char* edge_name : {"setup", "hold"}) text.replace(text.find(std::string(edge_name) + "_rising"), 6 + std::string(edge_name).size() + 1, std::string(edge_name) + "_falling");
  std::string pulse = error_of([&] { derive_constraints(small_cell(text)); });
  EXPECT_NE(pulse.find("G min_pulse_width related to G: the transparent-level pulse needs rise_constraint"), std::string::npos) << pulse;
}

TEST(KitLatch, OutputsOtherThanTheStateAreNotBuilt) {
  std::string text = active_low_latch();
  text.replace(text.find("function : \"IQ\""), 15, "function : \"IQ_N\"");
  std::string inverted = error_of([&] { derive_arcs(small_cell(text)); });
  EXPECT_NE(inverted.find("lowlatch pin Q: a latch output with function 'IQ_N' is not built"), std::string::npos) << inverted;
  text = active_low_latch();
  text.replace(text.find("function : \"IQ\""), 15, "function : \"IQ&D\"");
  EXPECT_NE(error_of([&] { derive_arcs(small_cell(text)); }).find("'IQ&D' is not built"), std::string::npos);
}

TEST(KitLatch, GarbledClockOrASecondLatchGroupIsAnError) {
  std::string text = active_low_latch();
  text.replace(text.find("clock : true"), 12, "clock : maybe");
  std::string clock = error_of([&] { small_cell(text); });
  EXPECT_NE(clock.find("small.lib:21:"), std::string::npos) << clock;
  EXPECT_NE(clock.find("pin G of lowlatch: clock is 'maybe'"), std::string::npos) << clock;

  text = active_low_latch();
  text.insert(text.find("    pin (D)"), "    latch (\"IQ2\") { data_in : \"D\"; enable : \"G\"; }\n");
  std::string second = error_of([&] { small_cell(text); });
  EXPECT_NE(second.find("small.lib:4:"), std::string::npos) << second;
  EXPECT_NE(second.find("second latch group"), std::string::npos) << second;
}

TEST(KitLatch, CombinationalCellsKeepTheirArcsAndHaveNoConstraints) {
  struct Expected {
    std::string cell;
    std::vector<std::string> arcs;  // id suffix and timing_sense
  };
  const std::vector<Expected> cells = {
      {"lpflow_clkinvkapwr_2", {"A->Y negative_unate"}},
      {"lpflow_clkbufkapwr_8", {"A->X positive_unate"}},
      {"lpflow_inputiso1p_1", {"A->X:!SLEEP positive_unate", "SLEEP->X:!A positive_unate"}},
      {"lpflow_inputiso0n_1", {"A->X:SLEEP_B positive_unate", "SLEEP_B->X:A positive_unate"}},
      {"lpflow_isobufsrc_4", {"A->X:!SLEEP positive_unate", "SLEEP->X:A negative_unate"}},
  };
  for (const auto& e : cells) {
    const std::string name = std::string(kCellPrefix) + e.cell;
    KitCell k = read_cell(test::kit_library(), name);
    EXPECT_FALSE(k.has_latch) << name;
    std::vector<std::string> got;
    for (const Arc& a : derive_arcs(k)) {
      got.push_back(a.id().substr(name.size() + 1) + " " + a.timing_sense);
      EXPECT_EQ(a.timing_type, "combinational") << a.id();
      EXPECT_EQ(a.data_pin, "") << a.id();
    }
    std::sort(got.begin(), got.end());
    EXPECT_EQ(got, e.arcs) << name;
    EXPECT_TRUE(derive_constraints(k).empty()) << name;
  }
}

TEST(KitLatch, GridsOfTheWrongShapeAreErrors) {
  auto with = [](const std::string& from, const std::string& to) {
    std::string text = active_low_latch();
    text.replace(text.find(from), from.size(), to);
    return small_cell(text);
  };
  // Setup with one constrained_pin_transition, one short of a grid
  std::string setup = error_of([&] { derive_constraints(with("index_2 (\"0.2, 2\")", "index_2 (\"0.2\")")); });
  EXPECT_NE(setup.find("lowlatch D setup_rising related to G: the kit's table has 1 index_2 value(s); setup and hold need at least 2"),
            std::string::npos) << setup;
  // A pulse width with a second axis.
  std::string pulse = error_of([&] { derive_constraints(with("index_1 (\"0.1, 0.4, 1\");", "index_1 (\"0.1, 0.4, 1\"); index_2 (\"1, 2\");")); });
  EXPECT_NE(pulse.find("lowlatch G min_pulse_width related to G: the kit's table has 2 index_2 value(s); a pulse width is 1-D"),
            std::string::npos) << pulse;
  // A delay table with one load.
  std::string delay = error_of([&] {
    derive_arcs(with("index_2 (\"0.001, 0.01, 0.1\"); }\n      }\n      timing () {\n        related_pin : \"G\"",
                     "index_2 (\"0.001\"); }\n      }\n      timing () {\n        related_pin : \"G\""));
  });
  EXPECT_NE(delay.find("lowlatch D->Q: the kit has no delay table"), std::string::npos) << delay;
}

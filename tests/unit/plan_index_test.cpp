// plan's kit grids: the four tables of a delay arc and both tables of a
// constraint share one grid; a garbled or unordered axis and a disagreement
// name the file and line, the cell, the timing group and the table.
#include <gtest/gtest.h>

#include <algorithm>
#include <string>
#include <vector>

#include "liberty/parser.h"
#include "plan/arcs.h"
#include "plan/kit.h"
#include "support.h"

using namespace obra;
using namespace obra::plan;

namespace {

const char* const kKit = "tests/unit/data/plan/one_cell_kit.lib";
const std::string kInverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";

struct Edit {
  std::string text;
  int line = 0;        // of the edited index
  int table_line = 0;  // of its table group
};

int line_of(const std::string& text, size_t at) {
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(at), '\n'));
}

// The fixture with the `index` of `table` replaced by `axis` (none at all
// for an empty `axis`).
Edit with_axis(const std::string& table, const std::string& index, const std::string& axis) {
  Edit e{test::slurp(kKit)};
  const size_t group = e.text.find(table + " (\"del_1_3_3\") {");
  const size_t at = e.text.find(index + "(\"", group);
  const size_t end = e.text.find(';', at);
  if (group == std::string::npos || at == std::string::npos || end == std::string::npos)
    throw std::runtime_error("the fixture has no " + table + " " + index);
  e.line = line_of(e.text, at);
  e.table_line = line_of(e.text, group);
  e.text.replace(at, end + 1 - at, axis.empty() ? "" : index + "(\"" + axis + "\");");
  return e;
}

std::string error_of(const std::string& text, const std::string& cell) {
  try {
    KitCell k = read_cell(liberty::parse_text(text, kKit), cell);
    derive_constraints(k);
    derive_arcs(k);
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

std::string located(int line) { return std::string(kKit) + ":" + std::to_string(line) + ": "; }

}  // namespace

TEST(KitGrid, GoodFixtureGivesOneArcOnTheGridOfAllFourTables) {
  const KitCell k = read_cell(liberty::parse_file(kKit), kInverter);
  ASSERT_EQ(k.timings.size(), 1u);
  std::vector<std::string> order;
  for (const auto& g : k.timings[0].grids) order.push_back(g.table);
  EXPECT_EQ(order, (std::vector<std::string>{"cell_rise", "cell_fall", "rise_transition", "fall_transition"}));
  const auto arcs = derive_arcs(k);
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(arcs[0].kit_index_1, (std::vector<double>{0.01, 0.05, 0.25}));
  EXPECT_EQ(arcs[0].kit_index_2, (std::vector<double>{0.001, 0.01, 0.1}));
}

TEST(KitGrid, GarbledCellFallIndexNamesFileCellGroupAndTable) {
  const Edit e = with_axis("cell_fall", "index_1", "0.0100000000, 0.05x0000000, 0.2500000000");
  const std::string error = error_of(e.text, kInverter);
  EXPECT_NE(error.find(located(e.line) + "cell " + kInverter + ", A->Y, cell_fall index_1: "), std::string::npos) << error;
  EXPECT_NE(error.find("'0.05x0000000' is not a number"), std::string::npos) << error;
}

TEST(KitGrid, UnorderedOrNonPositiveAxisNamesTheTable) {
  const Edit unordered = with_axis("cell_fall", "index_1", "0.01, 0.0231, 0.0122");
  const std::string error = error_of(unordered.text, kInverter);
  EXPECT_NE(error.find(located(unordered.line) + "cell " + kInverter + ", A->Y, cell_fall index_1: not increasing at 0.0122 after 0.0231"),
            std::string::npos)
      << error;
  const Edit repeated = with_axis("fall_transition", "index_2", "0.001, 0.01, 0.01");
  EXPECT_NE(error_of(repeated.text, kInverter).find("fall_transition index_2: not increasing at 0.01 after 0.01"), std::string::npos);
  const Edit zero = with_axis("rise_transition", "index_2", "0, 0.01, 0.1");
  EXPECT_NE(error_of(zero.text, kInverter).find("rise_transition index_2: starts at 0, not above 0"), std::string::npos);
}

TEST(KitGrid, EachTableOffTheGridOfCellRiseIsRefusedNamingBoth) {
  const std::string kit = test::slurp(kKit);
  const int cell_rise_line = line_of(kit, kit.find("cell_rise ("));
  for (const std::string table : {"cell_fall", "rise_transition", "fall_transition"})
    for (const auto& [index, axis] : {std::pair<std::string, std::string>{"index_1", "0.01, 0.06, 0.25"}, {"index_2", "0.001, 0.02, 0.1"}}) {
      SCOPED_TRACE(table + " " + index);
      const Edit e = with_axis(table, index, axis);
      const std::string error = error_of(e.text, kInverter);
      EXPECT_NE(error.find(located(e.table_line) + "cell " + kInverter + ", A->Y, " + table + " " + index + " disagrees with cell_rise " +
                           index + " (" + kKit + ":" + std::to_string(cell_rise_line) + "): "),
                std::string::npos)
          << error;
      EXPECT_NE(error.find(index == "index_1" ? "0.06 against 0.05 at point 2" : "0.02 against 0.01 at point 2"), std::string::npos) << error;
    }
  // A point short, and an index left to the template, which is not read.
  const Edit shorter = with_axis("cell_fall", "index_1", "0.01, 0.25");
  EXPECT_NE(error_of(shorter.text, kInverter).find("cell_fall index_1 disagrees with cell_rise index_1"), std::string::npos);
  EXPECT_NE(error_of(shorter.text, kInverter).find("2 point(s) against 3"), std::string::npos);
  const Edit from_template = with_axis("fall_transition", "index_2", "");
  EXPECT_NE(error_of(from_template.text, kInverter).find("fall_transition index_2 disagrees with cell_rise index_2"), std::string::npos);
  // The table the others are held to has its grid changed: every other disagrees with it.
  const Edit reference = with_axis("cell_rise", "index_1", "0.01, 0.06, 0.25");
  EXPECT_NE(error_of(reference.text, kInverter).find("cell_fall index_1 disagrees with cell_rise index_1"), std::string::npos);
}

TEST(KitGrid, BothTablesOfAConstraintShareOneGrid) {
  const std::string grid = "index_1 (\"0.01, 0.5, 1.5\"); index_2 (\"0.01, 0.5, 1.5\");";
  const std::string latch =
      "library (small) {\n"
      "  cell (latch) {\n"
      "    latch (\"IQ\", \"IQ_N\") { data_in : \"D\"; enable : \"G\"; }\n"
      "    pin (D) {\n"
      "      direction : input;\n"
      "      timing () {\n"
      "        related_pin : \"G\"; timing_type : setup_falling;\n"
      "        rise_constraint (vio_3_3_1) { " + grid + " }\n"
      "        fall_constraint (vio_3_3_1) { " + grid + " }\n"
      "      }\n"
      "      timing () {\n"
      "        related_pin : \"G\"; timing_type : hold_falling;\n"
      "        rise_constraint (vio_3_3_1) { " + grid + " }\n"
      "        fall_constraint (vio_3_3_1) { " + grid + " }\n"
      "      }\n"
      "    }\n"
      "    pin (G) {\n"
      "      direction : input; clock : true;\n"
      "      timing () {\n"
      "        related_pin : \"G\"; related_output_pin : \"Q\"; timing_type : min_pulse_width;\n"
      "        rise_constraint (constraint_3_0_1) { index_1 (\"0.01, 0.5, 1.5\"); }\n"
      "      }\n"
      "    }\n"
      "    pin (Q) { direction : output; function : \"IQ\"; }\n"  // no delay groups: only the constraints are derived
      "  }\n"
      "}\n";
  EXPECT_EQ(derive_constraints(read_cell(liberty::parse_text(latch, kKit), "latch")).size(), 3u);

  // The hold group's fall_constraint (line 14) off its rise_constraint (line 13)
  std::string off = latch;
  const size_t hold = off.find("hold_falling");
  const size_t fall = off.find("fall_constraint", hold);
  off.replace(off.find("0.01, 0.5, 1.5\"); }", fall), 14, "0.01, 0.4, 1.5");
  const std::string error = error_of(off, "latch");
  EXPECT_NE(error.find(located(14) + "cell latch, G->D (hold_falling), fall_constraint index_2 disagrees with rise_constraint index_2 (" +
                       kKit + ":13): 0.4 against 0.5 at point 2"),
            std::string::npos)
      << error;
}

// Two kit groups judge A->Y when !B: the one with that when and the one
// without. Their grids must agree, whichever comes first in the file.
TEST(KitGrid, TwoGroupsOfOneArcOnDifferentGridsAreRefusedInEitherOrder) {
  auto nor = [](bool when_first) {
    auto group = [](const std::string& pin, const std::string& when, const std::string& index_1) {
      return "      timing () { related_pin : \"" + pin + "\"; " + (when.empty() ? "" : "when : \"" + when + "\"; ") +
             "timing_sense : negative_unate;\n"
             "        cell_rise (t) { index_1 (\"" + index_1 + "\"); index_2 (\"0.001, 0.01\"); } }\n";
    };
    const std::string with_when = group("A", "!B", "0.01, 0.1"), without = group("A", "", "0.01, 0.2");
    return "library (small) {\n"
           "  cell (nor) {\n"
           "    pin (A) { direction : input; }\n"
           "    pin (B) { direction : input; }\n"
           "    pin (Y) { direction : output; function : \"(!A&!B)\";\n" +
           (when_first ? with_when + without : without + with_when) + group("B", "", "0.01, 0.1") +
           "    }\n"
           "  }\n"
           "}\n";
  };
  const std::string when_first = error_of(nor(true), "nor");
  EXPECT_NE(when_first.find(located(8) + "cell nor, A->Y has another grid than cell nor, A->Y when !B (" + kKit + ":6)"), std::string::npos)
      << when_first;
  const std::string plain_first = error_of(nor(false), "nor");
  EXPECT_NE(plain_first.find(located(8) + "cell nor, A->Y when !B has another grid than cell nor, A->Y (" + kKit + ":6)"), std::string::npos)
      << plain_first;
}

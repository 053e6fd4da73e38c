#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <string>

#include "liberty/parser.h"
#include "liberty/printer.h"
#include "liberty/table.h"
#include "liberty/writer.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace obra;
using liberty::CellOut;
using liberty::PinOut;
using liberty::TableOut;
using liberty::TimingOut;

namespace {

const std::string kLatch = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

// TEST DATA
// Every table value below is made up and distinct per entry, so a swapped row
// or axis shows. None is a characterised or a kit value.
TableOut made_up(std::vector<double> index_1, std::vector<double> index_2, double base) {
  TableOut t{index_1, index_2, {}};
  if (index_2.empty()) {
    t.values.emplace_back();
    for (size_t i = 0; i < index_1.size(); ++i) t.values[0].push_back(base + 0.01 * double(i));
    return t;
  }
  for (size_t i = 0; i < index_1.size(); ++i) {
    t.values.emplace_back();
    for (size_t j = 0; j < index_2.size(); ++j) t.values[i].push_back(base + 0.1 * double(i) + 0.01 * double(j));
  }
  return t;
}

liberty::HeaderOut header() {
  liberty::HeaderOut h;
  h.library = "obra_latch_test";
  h.opcond = "tt_025C_1v80";
  h.voltage_map = {{"VPWR", 1.8}, {"VPB", 1.8}, {"VGND", 0}, {"VNB", 0}};
  h.comment = "unit test data, not characterised";
  return h;
}

PinOut pin(const std::string& name, const std::string& direction, const std::string& function) {
  PinOut p;
  p.name = name;
  p.direction = direction;
  p.function = function;
  p.related_power_pin = "VPWR";
  p.related_ground_pin = "VGND";
  return p;
}

CellOut latch_cell() {
  const std::vector<double> slews = {0.01, 0.1, 1.5}, loads = {0.0005, 0.01, 0.16}, constraint = {0.01, 0.5, 1.5};
  CellOut c;
  c.name = kLatch;
  c.area = 13.7632;
  c.latch = liberty::LatchOut{"IQ", "IQ_N", "D", "SLEEP_B"};
  c.pg_pins = {{"VGND", "primary_ground", "VGND"}, {"VNB", "pwell", "VNB"}, {"VPB", "nwell", "VPB"}, {"VPWR", "primary_power", "VPWR"}};

  PinOut d = pin("D", "input", "");
  d.rise_capacitance = 0.0017;
  d.fall_capacitance = 0.0016;
  d.max_transition = 1.5;
  TimingOut setup{"SLEEP_B", "", "setup_falling", "", "", {}};
  setup.tables = {{"rise_constraint", made_up(constraint, constraint, 0.2)}, {"fall_constraint", made_up(constraint, constraint, 0.3)}};
  TimingOut hold{"SLEEP_B", "", "hold_falling", "", "", {}};
  hold.tables = {{"rise_constraint", made_up(constraint, constraint, -0.1)}, {"fall_constraint", made_up(constraint, constraint, -0.2)}};
  d.timings = {setup, hold};

  PinOut q = pin("Q", "output", "IQ");
  q.max_capacitance = 0.16;
  TimingOut transparent{"D", "positive_unate", "combinational", "SLEEP_B", "", {}};
  TimingOut opening{"SLEEP_B", "non_unate", "rising_edge", "", "", {}};
  double base = 0.1;
  for (auto* t : {&transparent, &opening})
    for (const char* name : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
      t->tables.push_back({name, made_up(slews, loads, base)});
      base += 0.05;
    }
  q.timings = {transparent, opening};

  PinOut sleep_b = pin("SLEEP_B", "input", "");
  sleep_b.clock = true;
  sleep_b.rise_capacitance = 0.0018;
  sleep_b.fall_capacitance = 0.0015;
  sleep_b.max_transition = 1.5;
  TimingOut pulse{"SLEEP_B", "", "min_pulse_width", "", "Q", {}};
  pulse.tables = {{"rise_constraint", made_up(constraint, {}, 0.4)}};
  sleep_b.timings = {pulse};

  c.pins = {d, q, sleep_b};
  return c;
}

// The merged form that make merge builds: the header without its closing
// brace, the cell, and the brace.
std::string merged(const liberty::HeaderOut& h, const CellOut& c) {
  std::string head = liberty::print(liberty::header_group(h), 0);
  while (!head.empty() && head.back() == '\n') head.pop_back();
  const size_t close = head.rfind('\n');
  if (close == std::string::npos || head.substr(close + 1) != "}") throw std::runtime_error("header does not end in its closing brace");
  return head.substr(0, close + 1) + liberty::print(liberty::cell_group(c), 1) + "}\n";
}

// Runs a shell command with its stdout and stderr into `out` and returns its exit status.
int run(const std::string& command, const fs::path& out) {
  int rc = std::system((command + " > " + out.string() + " 2>&1").c_str());
  return WIFEXITED(rc) ? WEXITSTATUS(rc) : -1;
}

bool on_path(const std::string& tool) {
  return std::system(("command -v " + tool + " > /dev/null 2>&1").c_str()) == 0;
}

std::string lower(std::string s) {
  for (auto& ch : s) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
  return s;
}

std::vector<double> axis(const liberty::Group& g, const char* name) {
  const liberty::Attribute* a = g.attribute(name);
  return a ? liberty::numbers(*a) : std::vector<double>{};
}

// A written cell group read back into the writer's input.
CellOut cell_out(const liberty::Group& g) {
  auto number = [](const liberty::Group& group, const char* name) { return std::stod(group.require(name)); };
  auto optional_number = [](const liberty::Group& group, const char* name) -> std::optional<double> {
    if (auto v = group.simple(name)) return std::stod(*v);
    return std::nullopt;
  };
  CellOut c;
  c.name = g.args.at(0);
  c.area = number(g, "area");
  c.is_isolation_cell = g.simple("is_isolation_cell").value_or("");
  c.always_on = g.simple("always_on").value_or("");
  for (const auto* latch : g.children("latch"))
    c.latch = liberty::LatchOut{latch->args.at(0), latch->args.size() > 1 ? latch->args[1] : "", latch->require("data_in"),
                                latch->require("enable")};
  for (const auto* pg : g.children("pg_pin")) c.pg_pins.push_back({pg->args.at(0), pg->require("pg_type"), pg->require("voltage_name")});
  for (const auto* p : g.children("pin")) {
    PinOut po = pin(p->args.at(0), p->require("direction"), p->simple("function").value_or(""));
    po.related_power_pin = p->simple("related_power_pin").value_or("");
    po.related_ground_pin = p->simple("related_ground_pin").value_or("");
    po.clock = p->simple("clock").value_or("") == "true";
    po.isolation_cell_data_pin = p->simple("isolation_cell_data_pin").value_or("");
    po.isolation_cell_enable_pin = p->simple("isolation_cell_enable_pin").value_or("");
    po.power_down_function = p->simple("power_down_function").value_or("");
    po.rise_capacitance = optional_number(*p, "rise_capacitance");
    po.fall_capacitance = optional_number(*p, "fall_capacitance");
    po.max_transition = optional_number(*p, "max_transition");
    po.max_capacitance = optional_number(*p, "max_capacitance");
    for (const auto* t : p->children("timing")) {
      TimingOut to{t->require("related_pin"), t->simple("timing_sense").value_or(""), t->require("timing_type"),
                   t->simple("when").value_or(""), t->simple("related_output_pin").value_or(""), {}};
      for (const auto& table : t->groups)
        to.tables.push_back({table.type, {axis(table, "index_1"), axis(table, "index_2"), liberty::rows(*table.attribute("values"))}});
      po.timings.push_back(to);
    }
    c.pins.push_back(po);
  }
  return c;
}

}  // namespace

TEST(WriteLatch, CombinationalSamplesAreWrittenUnchanged) {
  // Each committed sample is written again from its own parsed values and
  // must match byte for byte, which shows that the latch's additions left
  // the combinational cells alone.
  const fs::path samples = fs::path(__FILE__).parent_path().parent_path().parent_path() / "samples" / "plain" / "tt_025C_1v80";
  int seen = 0;
  for (const char* name : {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2.lib", "sky130_fd_sc_hd__lpflow_clkbufkapwr_8.lib"}) {
    std::string text = test::slurp(samples / name);
    const size_t first_line = text.find('\n');
    ASSERT_NE(first_line, std::string::npos) << name;
    liberty::Group g = liberty::parse_text(text, name);
    CellOut c = cell_out(g.type == "cell" ? g : *g.children("cell").at(0));
    EXPECT_FALSE(c.latch.has_value());
    EXPECT_EQ(text.substr(0, first_line + 1) + liberty::print(liberty::cell_group(c), 1), text) << name;
    liberty::HeaderOut h = header();
    liberty::declare_templates(h, c);
    EXPECT_TRUE(h.constraint_sizes.empty() && h.pulse_sizes.empty()) << name;
    liberty::Group lib = liberty::header_group(h);
    EXPECT_EQ(lib.children("lu_table_template").size(), h.table_sizes.size()) << name;
    for (const auto* t : lib.children("lu_table_template")) EXPECT_EQ(t->args.at(0).rfind("del_1_", 0), 0u) << t->args.at(0);
    ++seen;
  }
  EXPECT_EQ(seen, 2);
}

TEST(WriteLatch, ReadsBackWithLatchGroupClockAndConstraintTemplates) {
  liberty::HeaderOut h = header();
  CellOut c = latch_cell();
  liberty::declare_templates(h, c);
  EXPECT_EQ(h.table_sizes, (std::vector<std::pair<size_t, size_t>>{{3, 3}}));
  EXPECT_EQ(h.constraint_sizes, (std::vector<std::pair<size_t, size_t>>{{3, 3}}));
  EXPECT_EQ(h.pulse_sizes, std::vector<size_t>{3});

  liberty::Group lib = liberty::parse_text(merged(h, c), "latch.lib");

  // Templates
  const liberty::Group* vio = lib.child("lu_table_template", "vio_3_3");
  ASSERT_NE(vio, nullptr);
  EXPECT_EQ(vio->require("variable_1"), "related_pin_transition");
  EXPECT_EQ(vio->require("variable_2"), "constrained_pin_transition");
  EXPECT_EQ(axis(*vio, "index_2").size(), 3u);
  const liberty::Group* pulse_template = lib.child("lu_table_template", "constraint_3");
  ASSERT_NE(pulse_template, nullptr);
  EXPECT_EQ(pulse_template->require("variable_1"), "related_pin_transition");
  EXPECT_FALSE(pulse_template->simple("variable_2").has_value());
  EXPECT_EQ(pulse_template->attribute("index_2"), nullptr);
  const liberty::Group* del = lib.child("lu_table_template", "del_1_3_3");
  ASSERT_NE(del, nullptr);
  EXPECT_EQ(del->require("variable_1"), "input_net_transition");

  // Latch group and clock
  const liberty::Group* cell = lib.child("cell", kLatch);
  ASSERT_NE(cell, nullptr);
  ASSERT_EQ(cell->children("latch").size(), 1u);
  const liberty::Group* latch = cell->children("latch")[0];
  EXPECT_EQ(latch->args, (std::vector<std::string>{"IQ", "IQ_N"}));
  EXPECT_EQ(latch->require("data_in"), "D");
  EXPECT_EQ(latch->require("enable"), "SLEEP_B");
  EXPECT_EQ(cell->child("pin", "SLEEP_B")->require("clock"), "true");
  EXPECT_FALSE(cell->child("pin", "D")->simple("clock").has_value());
  EXPECT_EQ(cell->child("pin", "Q")->require("function"), "IQ");

  // Setup and hold without timing_sense, both tables on vio_3_3
  auto d_timings = cell->child("pin", "D")->children("timing");
  ASSERT_EQ(d_timings.size(), 2u);
  EXPECT_EQ(d_timings[0]->require("timing_type"), "setup_falling");
  EXPECT_EQ(d_timings[1]->require("timing_type"), "hold_falling");
  for (const auto* t : d_timings) {
    EXPECT_EQ(t->require("related_pin"), "SLEEP_B");
    EXPECT_FALSE(t->simple("timing_sense").has_value());
    ASSERT_NE(t->child("rise_constraint", "vio_3_3"), nullptr);
    ASSERT_NE(t->child("fall_constraint", "vio_3_3"), nullptr);
  }
  liberty::Table hold_fall = liberty::table_from_group(*d_timings[1]->child("fall_constraint", "vio_3_3"));
  EXPECT_DOUBLE_EQ(hold_fall.values[2][1], -0.2 + 0.2 + 0.01);  // negative values survive
  EXPECT_DOUBLE_EQ(hold_fall.values[0][0], -0.2);

  // Pulse width as a 1-D table of one row, with related_output_pin
  auto pulses = cell->child("pin", "SLEEP_B")->children("timing");
  ASSERT_EQ(pulses.size(), 1u);
  EXPECT_EQ(pulses[0]->require("timing_type"), "min_pulse_width");
  EXPECT_EQ(pulses[0]->require("related_output_pin"), "Q");
  EXPECT_FALSE(pulses[0]->simple("timing_sense").has_value());
  const liberty::Group* width = pulses[0]->child("rise_constraint", "constraint_3");
  ASSERT_NE(width, nullptr);
  EXPECT_EQ(width->attribute("index_2"), nullptr);
  liberty::Table w = liberty::table_from_group(*width);
  EXPECT_TRUE(w.one_dimensional());
  EXPECT_EQ(w.index_1, (std::vector<double>{0.01, 0.5, 1.5}));
  EXPECT_EQ(w.values, (std::vector<std::vector<double>>{{0.4, 0.41, 0.42}}));

  // Delay arcs
  auto q_timings = cell->child("pin", "Q")->children("timing");
  ASSERT_EQ(q_timings.size(), 2u);
  EXPECT_EQ(q_timings[0]->require("when"), "SLEEP_B");
  EXPECT_EQ(q_timings[0]->require("timing_sense"), "positive_unate");
  EXPECT_EQ(q_timings[1]->require("timing_type"), "rising_edge");
  EXPECT_EQ(q_timings[1]->require("timing_sense"), "non_unate");
  EXPECT_FALSE(q_timings[1]->simple("when").has_value());
}

TEST(WriteLatch, MisshapenTablesAndAnIncompleteLatchAreRefused) {
  auto failure = [](const CellOut& c) -> std::string {
    try {
      liberty::cell_group(c);
    } catch (const std::runtime_error& e) {
      return e.what();
    }
    return "";
  };
  EXPECT_EQ(failure(latch_cell()), "");

  CellOut no_enable = latch_cell();
  no_enable.latch->enable.clear();
  EXPECT_NE(failure(no_enable).find("enable"), std::string::npos);

  // A 1-D delay table
  CellOut flat_delay = latch_cell();
  flat_delay.pins[1].timings[0].tables[0].second = made_up({0.01, 0.5, 1.5}, {}, 0.1);
  EXPECT_NE(failure(flat_delay).find("cell_rise: a delay table needs index_2"), std::string::npos) << failure(flat_delay);

  // A 1-D table with a row too many, and one a value short
  CellOut two_rows = latch_cell();
  two_rows.pins[2].timings[0].tables[0].second.values.push_back({1, 2, 3});
  EXPECT_NE(failure(two_rows).find("rise_constraint: table of the wrong shape"), std::string::npos) << failure(two_rows);
  CellOut short_row = latch_cell();
  short_row.pins[2].timings[0].tables[0].second.values[0].pop_back();
  EXPECT_NE(failure(short_row).find("rise_constraint: a row of the wrong length"), std::string::npos) << failure(short_row);
}

TEST(WriteLatch, DeclaredTemplatesAreSortedWithoutRepeatsInEitherOrder) {
  CellOut small = latch_cell();
  CellOut wide = latch_cell();
  for (auto& p : wide.pins)
    for (auto& t : p.timings)
      for (auto& [type, table] : t.tables)
        if (type == "rise_constraint" || type == "fall_constraint") {
          table.index_1 = {0.01, 0.1, 0.5, 1.5};
          table = made_up(table.index_1, table.index_2.empty() ? std::vector<double>{} : std::vector<double>{0.01, 0.5, 1.5}, 0.5);
        }
  liberty::HeaderOut first = header(), second = header();
  liberty::declare_templates(first, small);
  liberty::declare_templates(first, wide);
  liberty::declare_templates(first, small);
  liberty::declare_templates(second, wide);
  liberty::declare_templates(second, small);
  std::vector<std::pair<size_t, size_t>> vio = {{3, 3}, {4, 3}};
  EXPECT_EQ(first.constraint_sizes, vio);
  EXPECT_EQ(second.constraint_sizes, vio);
  EXPECT_EQ(first.pulse_sizes, (std::vector<size_t>{3, 4}));
  EXPECT_EQ(second.pulse_sizes, (std::vector<size_t>{3, 4}));
  EXPECT_EQ(first.table_sizes, (std::vector<std::pair<size_t, size_t>>{{3, 3}}));
}

TEST(WriteLatch, OpenStaAndYosysReadTheMergedLibraryCleanly) {
  for (const char* tool : {"sta", "yosys"}) ASSERT_TRUE(on_path(tool)) << tool << " is not on the PATH: the latch's Liberty cannot be checked";
  fs::path d = test::scratch("write_latch_test", "tools");
  liberty::HeaderOut h = header();
  CellOut c = latch_cell();
  liberty::declare_templates(h, c);
  std::ofstream(d / "latch.lib") << merged(h, c);

  // OpenSTA reports the arcs as it read them
  std::ofstream(d / "read.tcl") << "read_liberty " << (d / "latch.lib").string() << "\n"
                                << "puts \"cells [llength [get_lib_cells obra_latch_test/" << kLatch << "]]\"\n"
                                << "report_lib_cell obra_latch_test/" << kLatch << "\n"
                                << "puts done\n";
  int rc = run("sta -no_init -no_splash -exit " + (d / "read.tcl").string(), d / "sta.out");
  std::string sta = test::slurp(d / "sta.out");
  EXPECT_EQ(rc, 0) << sta;
  EXPECT_EQ(lower(sta).find("warning"), std::string::npos) << sta;
  EXPECT_EQ(lower(sta).find("error"), std::string::npos) << sta;
  EXPECT_NE(sta.find("cells 1\n"), std::string::npos) << sta;
  for (const char* role : {"IQ internal", "Latch D to Q", "when SLEEP_B", "Latch En to Q", "setup", "hold", "width"})
    EXPECT_NE(sta.find(role), std::string::npos) << role << " in\n" << sta;
  EXPECT_NE(sta.find("done\n"), std::string::npos) << sta;

  // Yosys as a black box, then with the latch built
  rc = run("yosys -p 'read_liberty -lib " + (d / "latch.lib").string() + "'", d / "yosys_lib.out");
  std::string yosys = test::slurp(d / "yosys_lib.out");
  EXPECT_EQ(rc, 0) << yosys;
  EXPECT_NE(yosys.find("Imported 1 cell types from liberty file."), std::string::npos) << yosys;
  rc = run("yosys -p 'read_liberty " + (d / "latch.lib").string() + "; select -list t:*'", d / "yosys_cells.out");
  std::string cells = test::slurp(d / "yosys_cells.out");
  EXPECT_EQ(rc, 0) << cells;
  EXPECT_NE(cells.find(kLatch + "/$auto$liberty.cc"), std::string::npos) << cells;
  EXPECT_NE(cells.find("create_latch"), std::string::npos) << cells;
  for (const std::string& out : {yosys, cells}) {
    EXPECT_EQ(lower(out).find("error"), std::string::npos) << out;
    EXPECT_EQ(lower(out).find("warning"), std::string::npos) << out;
  }
}

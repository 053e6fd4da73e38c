#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>

#include "liberty/parser.h"
#include "liberty/printer.h"
#include "liberty/writer.h"
#include "plan/kit.h"
#include "plan/plan.h"
#include "steps/write_step.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace obra;
using namespace obra::plan;

namespace {

const KitPin& pin_of(const KitCell& c, const std::string& name) {
  for (const auto& p : c.pins)
    if (p.name == name) return p;
  throw std::runtime_error("no pin " + name);
}

// A buffer with the kit's layout and the attributes given in `cell_extra` and
// `pin_extra` (on its output).
KitCell small_cell(const std::string& cell_extra = "", const std::string& pin_extra = "") {
  const std::string text =
      "library (small) {\n"
      "  cell (buf) {\n" + cell_extra +
      "    pg_pin (\"VPWR\") { pg_type : \"primary_power\"; voltage_name : \"VPWR\"; }\n"
      "    pg_pin (\"VGND\") { pg_type : \"primary_ground\"; voltage_name : \"VGND\"; }\n"
      "    pin (\"A\") { direction : \"input\"; }\n"
      "    pin (\"X\") { direction : \"output\"; function : \"A\";\n" + pin_extra + "    }\n"
      "  }\n"
      "}\n";
  return read_cell(liberty::parse_text(text, "small.lib"), "buf");
}

std::string written(const liberty::CellOut& c) {
  return liberty::print(liberty::cell_group(c));
}

const char* const kNames[] = {"is_isolation_cell", "isolation_cell_enable_pin", "isolation_cell_data_pin", "always_on",
                              "power_down_function"};

}  // namespace

TEST(PowerIntent, KitIsolationAndAlwaysOnCellsAsTheKitStatesThem) {
  const KitCell iso = read_cell(test::kit_library(), "sky130_fd_sc_hd__lpflow_inputiso1p_1");
  EXPECT_EQ(iso.is_isolation_cell, "true");
  EXPECT_EQ(iso.always_on, "");
  EXPECT_EQ(pin_of(iso, "A").isolation_cell_data_pin, "true");
  EXPECT_EQ(pin_of(iso, "A").isolation_cell_enable_pin, "");
  EXPECT_EQ(pin_of(iso, "SLEEP").isolation_cell_enable_pin, "true");
  EXPECT_EQ(pin_of(iso, "SLEEP").isolation_cell_data_pin, "");
  EXPECT_EQ(pin_of(iso, "X").power_down_function, "(!VPWR+VGND)");
  EXPECT_EQ(pin_of(iso, "A").power_down_function, "");

  const KitCell inv = read_cell(test::kit_library(), "sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
  EXPECT_EQ(inv.always_on, "true");
  EXPECT_EQ(inv.is_isolation_cell, "");
  EXPECT_EQ(pin_of(inv, "Y").power_down_function, "(!KAPWR+VGND)");
  EXPECT_EQ(pin_of(inv, "A").isolation_cell_data_pin, "");
}

TEST(PowerIntent, PlanCarriesThemToTheWrittenCellAndACellWithoutGetsNone) {
  fs::path d = test::scratch("power_intent_test", "plan");
  PlanRequest r;
  r.cells = {"sky130_fd_sc_hd__lpflow_inputiso1p_1", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"};
  r.work = (d / "work").string();
  make_plan(r).write((d / "plan").string());
  const Plan p = Plan::read((d / "plan").string());
  ASSERT_EQ(p.cells.size(), 2u);

  const liberty::Group iso = liberty::parse_text(written(steps::cell_attributes(p.cells[0])), "iso.lib");
  EXPECT_EQ(iso.simple("is_isolation_cell").value_or(""), "true");
  EXPECT_FALSE(iso.simple("always_on").has_value());
  EXPECT_EQ(iso.child("pin", "A")->simple("isolation_cell_data_pin").value_or(""), "true");
  EXPECT_EQ(iso.child("pin", "SLEEP")->simple("isolation_cell_enable_pin").value_or(""), "true");
  EXPECT_FALSE(iso.child("pin", "SLEEP")->simple("isolation_cell_data_pin").has_value());
  EXPECT_EQ(iso.child("pin", "X")->simple("power_down_function").value_or(""), "(!VPWR+VGND)");

  const liberty::Group inv = liberty::parse_text(written(steps::cell_attributes(p.cells[1])), "inv.lib");
  EXPECT_EQ(inv.simple("always_on").value_or(""), "true");
  EXPECT_FALSE(inv.simple("is_isolation_cell").has_value());
  EXPECT_EQ(inv.child("pin", "Y")->simple("power_down_function").value_or(""), "(!KAPWR+VGND)");

  // A kit cell with none of them: none written.
  const KitCell plain = small_cell();
  plan::CellInfo info;
  info.name = "buf";
  info.is_isolation_cell = plain.is_isolation_cell;
  info.always_on = plain.always_on;
  for (const auto& pin : plain.pins)
    info.pins.push_back({pin.name, pin.direction, pin.function, "", "", pin.clock, pin.isolation_cell_data_pin,
                         pin.isolation_cell_enable_pin, pin.power_down_function});
  const std::string text = written(steps::cell_attributes(info));
  for (const char* name : kNames) EXPECT_EQ(text.find(name), std::string::npos) << name << " in\n" << text;
}

TEST(PowerIntent, AFalseFlagIsKeptAndGarbledOnesFail) {
  EXPECT_EQ(small_cell("    always_on : false;\n").always_on, "false");
  EXPECT_EQ(small_cell("    is_isolation_cell : \"true\";\n").is_isolation_cell, "true");
  try {
    small_cell("    is_isolation_cell : maybe;\n");
    ADD_FAILURE() << "a flag that is neither true nor false was read";
  } catch (const std::exception& e) {
    EXPECT_NE(std::string(e.what()).find("is_isolation_cell of buf is 'maybe'"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("small.lib:"), std::string::npos) << e.what();
  }
  EXPECT_THROW(small_cell("", "      isolation_cell_data_pin : yes;\n"), std::runtime_error);
  // power_down_function over the cell's own supplies only, and parseable.
  EXPECT_EQ(small_cell("", "      power_down_function : \"!VPWR + VGND\";\n").pins[1].power_down_function, "!VPWR + VGND");
  try {
    small_cell("", "      power_down_function : \"(!KAPWR+VGND)\";\n");
    ADD_FAILURE() << "a power_down_function over a supply the cell lacks was read";
  } catch (const std::exception& e) {
    EXPECT_NE(std::string(e.what()).find("names KAPWR, which is not a pg_pin"), std::string::npos) << e.what();
  }
  EXPECT_THROW(small_cell("", "      power_down_function : \"(!VPWR+\";\n"), std::runtime_error);
  EXPECT_THROW(small_cell("", "      power_down_function : \"A\";\n"), std::runtime_error);  // a signal pin
}

TEST(PowerIntent, APinsAlwaysOnIsReadAsTheCells) {
  // The kit's bleeder states always_on on its SHORT pin, not on the cell.
  const KitCell bleeder = read_cell(obra::test::kit_library(), "sky130_fd_sc_hd__lpflow_bleeder_1");
  EXPECT_EQ(pin_of(bleeder, "SHORT").always_on, "true");
  EXPECT_EQ(bleeder.always_on, "");
  EXPECT_EQ(small_cell("", "      always_on : true;\n").pins[1].always_on, "true");
  EXPECT_THROW(small_cell("", "      always_on : 1;\n"), std::runtime_error);
  plan::CellInfo info;
  info.name = "buf";
  info.pins.push_back({"X", "output", "A", "", "", false, "", "", "", "true"});
  const liberty::Group g = liberty::parse_text(written(steps::cell_attributes(info)), "buf.lib");
  EXPECT_EQ(g.child("pin", "X")->simple("always_on").value_or(""), "true");
}

TEST(PowerIntent, GarbledPlanTablesFailNamingTheLine) {
  fs::path d = test::scratch("power_intent_test", "garbled");
  PlanRequest r;
  r.cells = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2"};
  r.work = (d / "work").string();
  const std::string dir = (d / "plan").string();
  auto garbled = [&](const std::string& file, const std::string& from, const std::string& to) {
    make_plan(r).write(dir);
    std::string text = test::slurp(dir + "/" + file);
    const auto at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error(from + " not in " + file);
    std::ofstream(dir + "/" + file) << text.replace(at, from.size(), to);
    try {
      Plan::read(dir);
    } catch (const std::exception& e) {
      return std::string(e.what());
    }
    return std::string("read without an error");
  };
  EXPECT_NE(garbled("cells.tsv", "\ttrue", "\tmaybe").find("always_on is 'maybe'"), std::string::npos);
  EXPECT_NE(garbled("pins.tsv", "(!KAPWR+VGND)", "(!NOSUCH+VGND").find("pins.tsv:"), std::string::npos);
  EXPECT_NE(garbled("pins.tsv", "(!KAPWR+VGND)", "(!VDD+VGND)").find("names VDD, which is not a pg_pin"), std::string::npos);
  make_plan(r).write(dir);
  EXPECT_NO_THROW(Plan::read(dir));
}

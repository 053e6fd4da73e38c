// Reading one cell's .subckt and finding the supply of a pull-up network.
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

#include "netlist/subckt.h"

using namespace obra::netlist;

namespace {

// Fixtures are read relative to the repository root, where make runs the tests.
std::string fixture(const std::string& name) {
  const std::string path = "tests/unit/data/netlist/" + name;
  if (!std::filesystem::exists(path))
    ADD_FAILURE() << "fixture " << path << " missing: run the tests from the repository root";
  return path;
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

const std::set<std::string> kit_supplies{"KAPWR", "VPWR"};

}  // namespace

TEST(ReadSubckt, InverterDevicesAndPorts) {
  auto s = read_subckt(fixture("cells.spice"), "inv_kapwr");
  EXPECT_EQ(s.name, "inv_kapwr");
  EXPECT_EQ(s.line, 5);
  EXPECT_EQ(s.ports, (std::vector<std::string>{"A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  ASSERT_EQ(s.devices.size(), 2u);
  const Device& p = s.devices[0];
  EXPECT_EQ(p.name, "X0");
  EXPECT_EQ(p.nodes, (std::vector<std::string>{"Y", "A", "KAPWR", "VPB"}));
  EXPECT_EQ(p.model, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_EQ(p.params.at("w"), "1e+06u");
  EXPECT_EQ(p.params.at("l"), "150000u");
  EXPECT_EQ(p.line, 6);
  EXPECT_TRUE(is_pfet(p));
  EXPECT_FALSE(is_nfet(p));
  EXPECT_TRUE(is_nfet(s.devices[1]));
  EXPECT_FALSE(is_pfet(s.devices[1]));
  EXPECT_EQ(s.text,
            ".subckt inv_kapwr A KAPWR VGND VNB VPB VPWR Y\n"
            "X0 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
            "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
            ".ends\n");
}

TEST(ReadSubckt, CellNameAndDirectivesAreCaseInsensitive) {
  auto s = read_subckt(fixture("cells.spice"), "NOR_INV");
  EXPECT_EQ(s.name, "nor_inv");
  EXPECT_EQ(s.devices.size(), 6u);
  EXPECT_EQ(s.text.substr(s.text.size() - 6), ".ENDS\n");
}

TEST(ReadSubckt, ContinuationLines) {
  auto s = read_subckt(fixture("cells.spice"), "continued");
  EXPECT_EQ(s.ports,
            (std::vector<std::string>{"A", "SLEEP", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"}));
  ASSERT_EQ(s.devices.size(), 2u);
  const Device& p = s.devices[0];
  EXPECT_EQ(p.nodes, (std::vector<std::string>{"X", "A", "KAPWR", "VPB"}));
  EXPECT_EQ(p.model, "sky130_fd_pr__special_pfet_01v8_hvt");
  EXPECT_EQ(p.params.at("w"), "1e+06u");
  EXPECT_EQ(p.params.at("l"), "150000u");
  EXPECT_TRUE(is_pfet(p));
  EXPECT_TRUE(is_nfet(s.devices[1]));
  // The text keeps the file's lines, continuations and the comment among them.
  EXPECT_TRUE(says(s.text, "\n+ X\nX0 X A\n* the channel\n+ KAPWR VPB")) << s.text;
  EXPECT_TRUE(says(s.text, ".ends continued\n")) << s.text;
  EXPECT_EQ(pullup_supply(s, "X", false, kit_supplies), "KAPWR");
}

TEST(ReadSubckt, MissingFileOrCellThrowsNamingIt) {
  auto file = error_of([] { read_subckt("tests/unit/data/netlist/nokit.spice", "inv_kapwr"); });
  EXPECT_TRUE(says(file, "nokit.spice")) << file;
  auto cell = error_of([] { read_subckt(fixture("cells.spice"), "nand2"); });
  EXPECT_TRUE(says(cell, "nand2")) << cell;
  EXPECT_TRUE(says(cell, "cells.spice")) << cell;
  // A prefix of a cell's name is not that cell.
  EXPECT_THROW(read_subckt(fixture("cells.spice"), "inv"), NetlistError);
}

TEST(ReadSubckt, MissingEndsThrowsWithItsLine) {
  auto next = error_of([] { read_subckt(fixture("no_ends.spice"), "unterminated"); });
  EXPECT_TRUE(says(next, "no_ends.spice:3")) << next;
  EXPECT_TRUE(says(next, "no .ends")) << next;
  auto eof = error_of([] { read_subckt(fixture("no_ends.spice"), "last"); });
  EXPECT_TRUE(says(eof, "no_ends.spice:6")) << eof;
  EXPECT_TRUE(says(eof, "no .ends")) << eof;
}

TEST(ReadSubckt, GarbledDeviceLinesThrowWithTheirLine) {
  auto stray = error_of([] { read_subckt(fixture("garbled.spice"), "stray_token"); });
  EXPECT_TRUE(says(stray, "garbled.spice:3")) << stray;
  EXPECT_TRUE(says(stray, "stray")) << stray;
  auto model = error_of([] { read_subckt(fixture("garbled.spice"), "no_model"); });
  EXPECT_TRUE(says(model, "garbled.spice:6")) << model;
  auto source = error_of([] { read_subckt(fixture("garbled.spice"), "source_inside"); });
  EXPECT_TRUE(says(source, "garbled.spice:9")) << source;
}

TEST(PullupSupply, InverterOnKapwrForOutputAndInput) {
  auto s = read_subckt(fixture("cells.spice"), "inv_kapwr");
  EXPECT_EQ(pullup_supply(s, "Y", false, kit_supplies), "KAPWR");
  EXPECT_EQ(pullup_supply(s, "A", true, kit_supplies), "KAPWR");
}

TEST(PullupSupply, SeriesPfetAndNoWalkAcrossAGate) {
  auto s = read_subckt(fixture("cells.spice"), "nor_inv");
  EXPECT_EQ(pullup_supply(s, "A", true, kit_supplies), "VPWR");
  EXPECT_EQ(pullup_supply(s, "B", true, kit_supplies), "VPWR");  // through A's pfet
  EXPECT_EQ(pullup_supply(s, "nor_out", false, kit_supplies), "VPWR");
  EXPECT_EQ(pullup_supply(s, "Y", false, kit_supplies), "KAPWR");
}

TEST(PullupSupply, TwoSuppliesThrowNamingBoth) {
  auto s = read_subckt(fixture("cells.spice"), "two_supplies");
  auto e = error_of([&] { pullup_supply(s, "Y", false, kit_supplies); });
  EXPECT_TRUE(says(e, "Y")) << e;
  EXPECT_TRUE(says(e, "KAPWR, VPWR")) << e;
  // Either supply alone is found.
  EXPECT_EQ(pullup_supply(s, "Y", false, {"VPWR"}), "VPWR");
  EXPECT_EQ(pullup_supply(s, "Y", false, {"KAPWR"}), "KAPWR");
}

TEST(PullupSupply, NoSupplyOrNoPfetThrows) {
  auto s = read_subckt(fixture("cells.spice"), "inv_kapwr");
  auto none = error_of([&] { pullup_supply(s, "Y", false, {"VPWR"}); });
  EXPECT_TRUE(says(none, "Y")) << none;
  EXPECT_TRUE(says(none, "KAPWR")) << none;  // where the walk ended
  auto no_gate = error_of([&] { pullup_supply(s, "Y", true, kit_supplies); });
  EXPECT_TRUE(says(no_gate, "gate")) << no_gate;
  EXPECT_THROW(pullup_supply(s, "VGND", false, kit_supplies), NetlistError);
  EXPECT_THROW(pullup_supply(s, "nonet", false, kit_supplies), NetlistError);
}

// The real kit file: the project characterises sky130A, so an unset PDK_ROOT,
// a missing file or a missing cell is a failure.
TEST(KitNetlist, ClkinvkapwrFromTheKit) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set: the kit netlist cannot be read";
  const std::string path =
      std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  Subckt s;
  ASSERT_NO_THROW(s = read_subckt(path, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"));
  EXPECT_EQ(s.ports,
            (std::vector<std::string>{"A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(s.devices.size(), 5u);
  EXPECT_EQ(pullup_supply(s, "Y", false, kit_supplies), "KAPWR");
  EXPECT_EQ(pullup_supply(s, "A", true, kit_supplies), "KAPWR");
  EXPECT_EQ(pulldown_supply(s, "Y", false, {"VGND"}), "VGND");
  EXPECT_EQ(pulldown_supply(s, "A", true, {"VGND"}), "VGND");
  int pfets = 0, nfets = 0;
  for (const auto& d : s.devices) {
    pfets += is_pfet(d);
    nfets += is_nfet(d);
  }
  EXPECT_EQ(pfets, 3);
  EXPECT_EQ(nfets, 2);
}

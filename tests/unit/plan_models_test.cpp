#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>

#include "jobs/cache.h"
#include "plan/models.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace obra;

namespace {

const fs::path kCases = fs::path(__FILE__).parent_path().parent_path() / "cases" / "models";

std::string error_of(const std::function<void()>& f) {
  try {
    f();
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

plan::ModelRequest demo_request(const fs::path& kit, const std::string& section) {
  return {(kit / "lib" / "demo.lib.spice").string(), section, kit.string(),
          {{"demo_inverter", test::slurp(kCases / "inverter.spice")}}};
}

// The text after the header's comment lines.
std::string body(const std::string& text) {
  std::istringstream in(text);
  std::string line, out;
  bool header = true;
  while (std::getline(in, line)) {
    if (header && line.rfind("* ", 0) == 0) continue;
    header = false;
    out += line + "\n";
  }
  return out;
}

}  // namespace

// SYNTHETIC LIBRARY

TEST(ReducedModels, SectionReadFlatAgainstItsExpectedText) {
  const plan::ReducedModels r = plan::reduce_models(demo_request(kCases / "kit", "alpha"));
  EXPECT_EQ(r.text, test::slurp(kCases / "expected_alpha.spice"));
  EXPECT_EQ(r.families, (std::vector<std::string>{"demo_nfet", "demo_nfet_core"}));
  std::vector<std::string> read;
  for (const auto& f : r.files) read.push_back(fs::path(f).lexically_relative(kCases / "kit").generic_string());
  EXPECT_EQ(read, (std::vector<std::string>{"devices/devices.spice", "devices/fets/nfet.spice", "extra/unused.spice", "lib/demo.lib.spice",
                                            "lib/shared.lib.spice", "params/alpha.spice"}));
}

TEST(ReducedModels, OtherSectionTakesItsOwnParameters) {
  const std::string alpha = plan::reduce_models(demo_request(kCases / "kit", "alpha")).text;
  const std::string beta = plan::reduce_models(demo_request(kCases / "kit", "beta")).text;
  EXPECT_EQ(beta.rfind("* Reduced models of section beta of $PDK_ROOT/lib/demo.lib.spice,\n", 0), 0u) << beta;
  EXPECT_NE(beta.find(".param corner_factor=2\n"), std::string::npos);
  EXPECT_NE(beta.find("+ vth_shift = 0.045 ; a corner shift\n"), std::string::npos);
  EXPECT_EQ(beta.find("vth_shift = 0.012"), std::string::npos);
  EXPECT_NE(beta.find("params/beta.spice"), std::string::npos);
  EXPECT_EQ(beta.find("params/alpha.spice"), std::string::npos);
  EXPECT_NE(alpha, beta);
  EXPECT_NE(error_of([] { plan::reduce_models(demo_request(kCases / "kit", "gamma")); }).find("has no .lib section gamma"), std::string::npos);
}

TEST(ReducedModels, FamilyTheSectionLacksIsRefusedNamingIt) {
  plan::ModelRequest r = demo_request(kCases / "kit", "alpha");
  r.netlists.push_back({"demo_buffer", ".subckt demo_buffer A Y VDD VSS\nXN Y A VSS VSS demo_nfet_nokit w=1 l=0.15\n.ends\n"});
  const std::string e = error_of([&] { plan::reduce_models(r); });
  EXPECT_NE(e.find("demo_buffer: device family demo_nfet_nokit is not defined by section alpha of "), std::string::npos) << e;
  // The kit's own library.
  r = {plan::locate(plan::pdk_root(), "sky130A", "tt").models_path, "tt", plan::pdk_root(),
       {{"sky130_fd_sc_hd__x", ".subckt sky130_fd_sc_hd__x A Y VGND VNB VPB VPWR\nX0 Y A VGND VNB sky130_fd_pr__nfet_nokit w=650000u l=150000u\n.ends\n"}}};
  EXPECT_NE(error_of([&] { plan::reduce_models(r); }).find("sky130_fd_sc_hd__x: device family sky130_fd_pr__nfet_nokit is not defined by section tt of "),
            std::string::npos);
}

TEST(ReducedModels, GarbledLibraryFailsNamingTheFileAndLine) {
  const fs::path d = test::scratch("plan_models", "garbled");
  fs::copy(kCases / "kit", d / "kit", fs::copy_options::recursive);
  const fs::path nfet = d / "kit" / "devices" / "fets" / "nfet.spice";
  const std::string good = test::slurp(nfet);

  std::ofstream(nfet) << std::regex_replace(good, std::regex("\\.ends demo_nfet_core\n"), "");
  EXPECT_NE(error_of([&] { plan::reduce_models(demo_request(d / "kit", "alpha")); }).find("nfet.spice:8: .subckt demo_nfet_core has no .ends"),
            std::string::npos);
  std::ofstream(nfet) << "+ w=1\n" << good;
  EXPECT_NE(error_of([&] { plan::reduce_models(demo_request(d / "kit", "alpha")); }).find("nfet.spice:1: continuation line with no statement"),
            std::string::npos);
  std::ofstream(nfet) << good << ".include \"missing.spice\"\n";
  EXPECT_NE(error_of([&] { plan::reduce_models(demo_request(d / "kit", "alpha")); }).find("nfet.spice:18: cannot read"), std::string::npos);
  std::ofstream(nfet) << good << ".lib orphan\n";
  EXPECT_NE(error_of([&] { plan::reduce_models(demo_request(d / "kit", "alpha")); }).find("nfet.spice:18: .lib orphan has no .endl"),
            std::string::npos);
  std::ofstream(nfet) << good;
  EXPECT_NO_THROW(plan::reduce_models(demo_request(d / "kit", "alpha")));
  EXPECT_NE(error_of([&] {
              plan::ModelRequest r = demo_request(d / "kit", "alpha");
              r.netlists.clear();
              plan::reduce_models(r);
            }).find("no netlists"),
            std::string::npos);
}

TEST(ReducedModels, ChangedKitFileChangesTheFileAndThePointKey) {
  const fs::path d = test::scratch("plan_models", "changed");
  fs::copy(kCases / "kit", d / "kit", fs::copy_options::recursive);
  const fs::path models = d / "models_alpha.spice";
  const std::string deck = "* key probe\n.include \"" + models.string() + "\"\n";
  auto reduce_and_key = [&](std::string& text) {
    text = plan::reduce_models(demo_request(d / "kit", "alpha")).text;
    std::ofstream(models) << text;
    const std::vector<std::string> inputs = jobs::deck_inputs(deck, d.string());
    EXPECT_EQ(inputs, (std::vector<std::string>{models.string()}));
    return jobs::point_key(jobs::deck_fixed_text(deck, ".end\n"), "tran 1p 1n\n", inputs, "ngspice-45", {{d.string(), "$WORK"}});
  };
  std::string before, after;
  const std::string key_before = reduce_and_key(before);

  // One digit of the unused pfet's model, which the reduced file leaves out.
  const fs::path unused = d / "kit" / "extra" / "unused.spice";
  const std::string text = test::slurp(unused);
  ASSERT_NE(text.find("vth0 = -0.4261"), std::string::npos);
  std::ofstream(unused) << std::regex_replace(text, std::regex("vth0 = -0\\.4261"), "vth0 = -0.4262");
  const std::string key_after = reduce_and_key(after);
  EXPECT_NE(after, before);
  EXPECT_EQ(body(after), body(before));
  EXPECT_NE(key_after, key_before);
}

// FAMILY CHECKS

TEST(CheckFamilies, ModelFileLackingAFamilyIsRefusedNamingIt) {
  const fs::path d = test::scratch("plan_models", "lacking");
  const fs::path models = d / "models.spice";
  std::ofstream(models) << plan::reduce_models(demo_request(kCases / "kit", "alpha")).text;
  const fs::path netlist = kCases / "inverter.spice";
  EXPECT_NO_THROW(plan::check_families(models.string(), {{"demo_inverter", netlist.string()}}));

  // demo_pullup is the netlist's own; demo_nfet is the model file's, and taken out here.
  std::ofstream(models) << std::regex_replace(test::slurp(models), std::regex("\\.SUBCKT demo_nfet"), "* .SUBCKT demo_nfet");
  const std::string e = error_of([&] { plan::check_families(models.string(), {{"demo_inverter", netlist.string()}}); });
  EXPECT_NE(e.find("demo_inverter: device family demo_nfet, used by " + netlist.string() + ", is not defined by a .subckt of " + models.string()),
            std::string::npos)
      << e;
  EXPECT_EQ(e.find("demo_pullup"), std::string::npos) << e;

  // A missing file or a netlist without a subcircuit.
  EXPECT_NE(error_of([&] { plan::check_families((d / "none.spice").string(), {{"demo_inverter", netlist.string()}}); }).find("cannot read"),
            std::string::npos);
  EXPECT_NE(error_of([&] { plan::check_families(models.string(), {{"demo_inverter", (d / "none.spice").string()}}); }).find("cannot read"),
            std::string::npos);
  std::ofstream(d / "empty.spice") << "* nothing\n";
  EXPECT_NE(error_of([&] { plan::check_families(models.string(), {{"demo_inverter", (d / "empty.spice").string()}}); }).find("holds no .subckt"),
            std::string::npos);
}

TEST(CheckFamilies, NetlistFamiliesAreItsXLinesLessItsOwnSubcircuits) {
  EXPECT_EQ(plan::netlist_families(test::slurp(kCases / "inverter.spice"), "inverter.spice"), (std::vector<std::string>{"demo_nfet"}));
  EXPECT_EQ(plan::netlist_families(".subckt a x y\nX1 x y\n+ b_sub w = 1\nX2 x y C_SUB params: w=2\n.ends\n", "t"),
            (std::vector<std::string>{"b_sub", "c_sub"}));
  EXPECT_NE(error_of([] { plan::netlist_families(".subckt a x y\nX1\n.ends\n", "t"); }).find("t:2: instance X1 names no subcircuit"),
            std::string::npos);
}

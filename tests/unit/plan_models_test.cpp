#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <sstream>

#include "jobs/cache.h"
#include "plan/decks.h"
#include "plan/models.h"
#include "plan/plan.h"
#include "steps/results.h"
#include "steps/verify_step.h"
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

std::string templates() { return fs::absolute("templates").string(); }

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

// A point's key as run makes it: the deck's inputs hashed, the kit, the
// work folder and the templates aliased.
std::string key_of(const jobs::DeckGroup& g, const fs::path& work) {
  const std::vector<std::string> inputs = jobs::deck_inputs(g.head + "\n" + g.tail, g.deck_dir);
  const std::vector<jobs::PathAlias> aliases = {
      {plan::pdk_root(), "$PDK_ROOT"}, {fs::absolute(work).string(), "$WORK"}, {templates(), "$TEMPLATES"}};
  return jobs::point_key(jobs::deck_fixed_text(g.head, g.tail, test::slurp("templates/spiceinit")), g.points.at(0).stanza, inputs,
                         "ngspice-45", aliases);
}

plan::Plan planned(const std::string& cell, const fs::path& work) { return test::written_plan({cell}, work); }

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

// Run and verify check before any deck runs.
TEST(CheckFamilies, RunAndVerifyRefuseAModelFileLackingAFamily) {
  const fs::path d = test::scratch("plan_models", "run");
  plan::Plan p = planned("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", d / "work");
  const std::string text = test::slurp(p.corner.model_file);
  ASSERT_NE(text.find(".subckt  sky130_fd_pr__pfet_01v8_hvt "), std::string::npos);
  std::ofstream(p.corner.model_file) << std::regex_replace(text, std::regex("\\.subckt  sky130_fd_pr__pfet_01v8_hvt "), "* gone ");
  const std::string want = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2: device family sky130_fd_pr__pfet_01v8_hvt, used by ";

  steps::RunSettings run;
  run.work = (d / "work").string();
  std::string e = error_of([&] { steps::run_plan(p, run); });
  EXPECT_NE(e.find(want), std::string::npos) << e;
  EXPECT_FALSE(fs::exists(d / "work" / "runs"));
  EXPECT_FALSE(fs::exists(d / "work" / "cache"));

  steps::VerifySettings verify;
  verify.work = run.work;
  verify.lib_dir = (d / "lib").string();
  std::ostringstream out;
  verify.out = &out;
  e = error_of([&] { steps::verify_dense(p, steps::Results{}, verify); });
  EXPECT_NE(e.find(want), std::string::npos) << e;
  EXPECT_FALSE(fs::exists(d / "work" / "cache"));

  p.corner.model_file.clear();
  EXPECT_NE(error_of([&] { plan::check_families(p); }).find("names no model file"), std::string::npos);
}

// THE PLAN'S FILE

TEST(PlanModels, PlansInTwoWorkFoldersGiveEqualKeys) {
  const fs::path d = test::scratch("plan_models", "two_folders");
  std::vector<std::string> keys, texts;
  for (const char* work : {"one/work", "two/deeper/work"}) {
    plan::Plan p = planned("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", d / work);
    EXPECT_EQ(p.corner.model_file, (fs::absolute(d / work) / "plan" / "models_tt_025C_1v80.spice").lexically_normal().string());
    EXPECT_EQ(plan::Plan::read((d / work / "plan").string()).corner.model_file, p.corner.model_file);
    EXPECT_NE(test::slurp(d / work / "plan" / "corner.tsv").find("\nmodel_file\tmodels_tt_025C_1v80.spice\n"), std::string::npos);
    const jobs::DeckGroup g = plan::cell_group(p, p.arcs.at(0).cell, {{&p.arcs.at(0), {p.points.at(0)}}}, {}, templates());
    const auto inputs = jobs::deck_inputs(g.head + "\n" + g.tail, g.deck_dir);
    EXPECT_EQ(inputs, (std::vector<std::string>{p.cells[0].netlist, p.corner.model_file}));
    keys.push_back(key_of(g, d / work));
    texts.push_back(test::slurp(p.corner.model_file));
    // The netlists a key hashes name the kit as $PDK_ROOT, not where it lies.
    const std::string netlist = test::slurp(p.cells[0].netlist);
    EXPECT_EQ(netlist.find(plan::pdk_root()), std::string::npos) << netlist.substr(0, 200);
    EXPECT_NE(netlist.find("as plan read it from $PDK_ROOT/sky130A/"), std::string::npos) << netlist.substr(0, 200);
  }
  EXPECT_EQ(keys[0], keys[1]);
  EXPECT_EQ(texts[0], texts[1]);
  // The families of the kit's whole cell library, not only the inverter's two.
  EXPECT_NE(texts[0].find("\n* families: sky130_fd_pr__diode_pw2nd_05v5 sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt "
                          "sky130_fd_pr__res_generic_po sky130_fd_pr__special_nfet_01v8 sky130_fd_pr__special_pfet_01v8_hvt\n"),
            std::string::npos);
  EXPECT_NE(texts[0].find("  sky130A/libs.tech/combined/continuous/models_fet.spice\n"), std::string::npos);
  EXPECT_EQ(texts[0].find(plan::pdk_root()), std::string::npos);
}

// A point of the inverter has one key whether the inverter is planned alone
// or with the latch, whose special_nfet_01v8 it does not use.
TEST(PlanModels, APointsKeyDoesNotDependOnTheOtherCellsPlanned) {
  const fs::path d = test::scratch("plan_models", "cell_sets");
  plan::Plan alone = planned("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", d / "alone");
  plan::Plan both = test::written_plan({"sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_inputisolatch_1"}, d / "both");
  EXPECT_EQ(test::slurp(alone.corner.model_file), test::slurp(both.corner.model_file));
  const jobs::DeckGroup a = plan::cell_group(alone, alone.arcs.at(0).cell, {{&alone.arcs.at(0), {alone.points.at(0)}}}, {}, templates());
  const jobs::DeckGroup b = plan::cell_group(both, both.arcs.at(0).cell, {{&both.arcs.at(0), {both.points.at(0)}}}, {}, templates());
  EXPECT_EQ(key_of(a, d / "alone"), key_of(b, d / "both"));
}

// AGAINST THE FULL LIBRARY

namespace {

// Delay and transition of one point at 15 digits, the deck including the
// reduced file or, with `full`, the kit's whole library.
std::map<std::string, double> precise_point(const plan::Plan& p, const plan::Arc& arc, const plan::Point& point, const fs::path& dir,
                                           bool full) {
  const jobs::DeckGroup g = plan::cell_group(p, arc.cell, {{&arc, {point}}}, {}, templates());
  std::string deck = g.head + g.points[0].stanza + g.tail;
  const std::string include = ".include \"" + p.corner.model_file + "\"\n";
  EXPECT_NE(deck.find(include), std::string::npos);
  if (full) deck.replace(deck.find(include), include.size(), ".lib \"" + p.corner.models_path + "\" " + p.corner.section + "\n");
  // ngspice's echo gives 6 digits and print numdgt of them.
  deck = std::regex_replace(deck, std::regex("\nset noaskquit\n"), "\nset noaskquit\nset numdgt=15\n");
  deck = std::regex_replace(deck, std::regex("(echo \"@obra \\S+ (\\w+) \\$&\\w+\"\n)"), "$1print $2\n");
  fs::create_directories(dir);
  const std::string log = test::run_ngspice(dir, deck);
  std::map<std::string, double> values;
  std::smatch m;
  for (auto it = log.cbegin(); std::regex_search(it, log.cend(), m, std::regex("\n(\\w+) = (\\S+)")); it = m.suffix().first)
    values[m[1]] = std::stod(m[2]);
  return values;
}

void expect_equal_measures(const std::string& cell, const std::string& related_pin, const std::string& output) {
  const fs::path d = test::scratch("plan_models", cell.substr(std::string(plan::kCellPrefix).size()));
  const plan::Plan p = planned(cell, d / "work");
  const plan::Arc* arc = nullptr;
  for (const auto& a : p.arcs)
    if (a.related_pin == related_pin && a.output == output && !arc) arc = &a;
  ASSERT_NE(arc, nullptr);
  std::vector<plan::Point> points;
  for (const auto& pt : p.points)
    if (pt.arc == arc->id()) points.push_back(pt);
  ASSERT_FALSE(points.empty());
  const auto reduced = precise_point(p, *arc, points.back(), d / "reduced", false);
  const auto full = precise_point(p, *arc, points.back(), d / "full", true);
  for (const char* m : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    ASSERT_TRUE(reduced.count(m) && full.count(m)) << m << " in " << (d / "reduced" / "deck.log") << " and " << (d / "full" / "deck.log");
    EXPECT_GT(reduced.at(m), 0.0) << m;
    EXPECT_NEAR(reduced.at(m), full.at(m), 1e-6 * std::fabs(full.at(m))) << m;
  }
}

}  // namespace

TEST(ReducedModelsAgainstNgspice, ClkinvkapwrPointEqualsTheFullLibrary) {
  expect_equal_measures("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "A", "Y");
}

TEST(ReducedModelsAgainstNgspice, InputisolatchDToQEqualsTheFullLibrary) {
  expect_equal_measures("sky130_fd_sc_hd__lpflow_inputisolatch_1", "D", "Q");
}

#pragma once
#include <gtest/gtest.h>
#include <unistd.h>

#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/parser.h"
#include "plan/models.h"
#include "plan/plan.h"
#include "steps/results.h"

namespace obra::test {

// A fresh, empty folder under the system's temporary folder, named by the
// suite, the test and the process, so tests never share one, not even
// between two test runs at once.
inline std::filesystem::path scratch(const std::string& suite, const std::string& name) {
  std::filesystem::path d =
      std::filesystem::temp_directory_path() / ("obra_" + suite + "_" + name + "_" + std::to_string(::getpid()));
  std::filesystem::remove_all(d);
  std::filesystem::create_directories(d);
  return d;
}

// The whole text of a file; a missing file is an error naming it.
inline std::string slurp(const std::filesystem::path& p) {
  std::ifstream in(p, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + p.string());
  std::ostringstream s;
  s << in.rdbuf();
  return s.str();
}

// The SPICE scale suffixes (case-insensitive; "meg" before "m"); letters
// after the suffix are units and ignored, as ngspice does.
inline double spice_value(const std::string& text) {
  size_t used = 0;
  double v = std::stod(text, &used);
  std::string rest;
  for (size_t i = used; i < text.size(); ++i) rest += static_cast<char>(std::tolower(static_cast<unsigned char>(text[i])));
  if (rest.rfind("meg", 0) == 0) return v * 1e6;
  if (rest.empty()) return v;
  switch (rest[0]) {
    case 'f': return v * 1e-15;
    case 'p': return v * 1e-12;
    case 'n': return v * 1e-9;
    case 'u': return v * 1e-6;
    case 'm': return v * 1e-3;
    case 'k': return v * 1e3;
  }
  throw std::runtime_error("not a SPICE number: " + text);
}

// The kit's tt Liberty, parsed once per test binary.
inline const liberty::Group& kit_library() {
  static const liberty::Group lib = [] {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set: the kit's Liberty cannot be read");
    return liberty::parse_file((std::filesystem::path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" /
                                "sky130_fd_sc_hd__tt_025C_1v80.lib").string());
  }();
  return lib;
}

// A plan of these cells at tt with its files written under work/plan, as
// obra plan leaves it.
inline plan::Plan written_plan(const std::vector<std::string>& cells, const std::filesystem::path& work) {
  plan::PlanRequest r;
  r.cells = cells;
  r.work = work.string();
  plan::Plan p = plan::make_plan(r);
  p.write((work / "plan").string());
  return p;
}

// Results for a plan without ngspice: every point's four values a plane in
// slew and load (ns), every stage an inverter of 10 kOhm between the rails,
// every pin 4.5 fF rising and 4.2 fF falling.
inline steps::Results linear_results(const plan::Plan& p) {
  steps::Results results;
  for (const auto& pt : p.points) {
    steps::PointValues v{pt.arc, pt.id, pt.index_1, pt.index_2, {}, "k", ""};
    const double x = 0.01 + pt.index_1 + 3 * pt.index_2;
    v.values = {{"cell_rise", x}, {"cell_fall", 1.1 * x}, {"rise_transition", 1.2 * x}, {"fall_transition", 1.3 * x}};
    results.points.push_back(v);
  }
  for (const auto& st : p.stages) {
    steps::IvValues iv{st.arc, st.id, st.vlow, st.vstep, st.count, {}, "k", ""};
    for (int i = 0; i < st.count; ++i)
      for (int j = 0; j < st.count; ++j) {
        const double vin = st.vlow + i * st.vstep, vout = st.vlow + j * st.vstep;
        iv.current.push_back(((vin < 0.9 ? 1.8 : 0.0) - vout) / 10e3);
      }
    results.ivs.push_back(iv);
  }
  for (const auto& pc : p.pincaps) results.pincaps.push_back({pc.cell, pc.pin, 0.0045, 0.0042, "k", ""});
  return results;
}

// Runs one deck text with ngspice in `dir`, beside the templates'
// .spiceinit, and returns its log.
inline std::string run_ngspice(const std::filesystem::path& dir, const std::string& deck) {
  std::filesystem::copy_file("templates/spiceinit", dir / ".spiceinit", std::filesystem::copy_options::overwrite_existing);
  std::ofstream(dir / "deck.sp") << deck;
  std::string cmd = "cd " + dir.string() + " && OMP_NUM_THREADS=1 ngspice -b deck.sp > deck.log 2>&1";
  EXPECT_EQ(std::system(cmd.c_str()), 0);
  return slurp(dir / "deck.log");
}

// The reduced models of the corner for the netlist files of a plan built by
// hand (each cell's, its sweep variant's and each table's that exist),
// written into `dir` and named by the plan's corner.
inline void reduce_models_for(plan::Plan& p, const std::filesystem::path& dir) {
  plan::ModelRequest request{p.corner.models_path, p.corner.section, plan::pdk_root(), {}};
  auto add = [&](const std::string& cell, const std::string& path) {
    if (std::filesystem::exists(path)) request.netlists.push_back({cell, slurp(path)});
  };
  for (const auto& c : p.cells) {
    add(c.name, c.netlist);
    add(c.name, c.sweep_netlist);
  }
  for (const auto* tables : {&p.branches, &p.capacitances})
    for (const auto& b : *tables) add(p.arc(b.arc).cell, b.netlist);
  const std::filesystem::path file = dir / plan::model_file_name(p.corner.name);
  std::ofstream(file) << plan::reduce_models(request).text;
  p.corner.model_file = std::filesystem::absolute(file).string();
}

}  // namespace obra::test

#include "plan/kit.h"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "logic/function.h"

namespace fs = std::filesystem;

namespace obra::plan {

namespace {

std::string join(const std::vector<std::string>& v, const std::string& sep = ", ") {
  std::string out;
  for (size_t i = 0; i < v.size(); ++i) out += (i ? sep : "") + v[i];
  return out;
}

std::string lib_dir(const std::string& root, const std::string& kit) {
  return root + "/" + kit + "/libs.ref/sky130_fd_sc_hd/lib";
}

double number(const liberty::Group& g, const std::string& name) {
  std::string s = g.require(name);
  char* end = nullptr;
  double v = std::strtod(s.c_str(), &end);
  if (s.empty() || *end != '\0')
    throw std::runtime_error("line " + std::to_string(g.line) + ": " + g.type + " attribute " + name +
                             " is not a number: '" + s + "'");
  return v;
}

std::string unquote(std::string s) {
  if (s.size() >= 2 && s.front() == '"' && s.back() == '"') s = s.substr(1, s.size() - 2);
  return s;
}

}  // namespace

std::string pdk_root() {
  const char* r = std::getenv("PDK_ROOT");
  if (!r || !*r) throw std::runtime_error("PDK_ROOT is not set: it must name the folder that holds the sky130A kit");
  return r;
}

std::vector<std::string> known_kits(const std::string& root) {
  std::vector<std::string> kits;
  std::error_code ec;
  for (const auto& e : fs::directory_iterator(root, ec))
    if (fs::is_directory(lib_dir(root, e.path().filename().string())))
      kits.push_back(e.path().filename().string());
  std::sort(kits.begin(), kits.end());
  return kits;
}

std::string expand_corner(const std::string& c) {
  if (c == "tt") return "tt_025C_1v80";
  if (c == "ss") return "ss_100C_1v40";
  if (c == "ff") return "ff_n40C_1v95";
  return c;
}

std::vector<std::string> known_corners(const std::string& root, const std::string& kit) {
  std::vector<std::string> corners;
  std::regex name("sky130_fd_sc_hd__(.+)\\.lib");
  std::error_code ec;
  for (const auto& e : fs::directory_iterator(lib_dir(root, kit), ec)) {
    std::smatch m;
    std::string f = e.path().filename().string();
    // ccsnoise variants carry the same tables with noise data; not a corner of their own.
    if (std::regex_match(f, m, name) && f.find("ccsnoise") == std::string::npos) corners.push_back(m[1]);
  }
  std::sort(corners.begin(), corners.end());
  return corners;
}

Corner locate(const std::string& root, const std::string& kit, const std::string& corner) {
  auto kits = known_kits(root);
  if (std::find(kits.begin(), kits.end(), kit) == kits.end())
    throw std::runtime_error("unknown kit '" + kit + "' under PDK_ROOT; known kits: " +
                             (kits.empty() ? std::string("none") : join(kits)));
  Corner c;
  c.kit = kit;
  c.name = expand_corner(corner);
  auto corners = known_corners(root, kit);
  if (std::find(corners.begin(), corners.end(), c.name) == corners.end())
    throw std::runtime_error("unknown corner '" + corner + "' in kit " + kit + "; known corners: " + join(corners) +
                             " (tt, ss, ff are short for tt_025C_1v80, ss_100C_1v40, ff_n40C_1v95)");
  std::string ref = root + "/" + kit + "/libs.ref/sky130_fd_sc_hd";
  c.lib_path = ref + "/lib/sky130_fd_sc_hd__" + c.name + ".lib";
  c.spice_path = ref + "/spice/sky130_fd_sc_hd.spice";
  c.lef_path = ref + "/lef/sky130_fd_sc_hd.lef";
  c.models_path = root + "/" + kit + "/libs.tech/combined/sky130.lib.spice";
  for (const auto& p : {c.spice_path, c.lef_path, c.models_path})
    if (!fs::is_regular_file(p)) throw std::runtime_error("kit " + kit + " lacks " + p);
  c.section = model_section(c.name, c.models_path);
  return c;
}

std::string model_section(const std::string& corner_name, const std::string& models_path) {
  // operating_conditions.process is 1.0 in every corner and says nothing: the
  // section is the corner name's process letters.
  std::string letters = corner_name.substr(0, corner_name.find('_'));
  static const std::vector<std::string> processes = {"tt", "ss", "ff", "sf", "fs"};
  if (std::find(processes.begin(), processes.end(), letters) == processes.end())
    throw std::runtime_error("corner '" + corner_name + "' does not start with a process (tt, ss, ff, sf, fs)");
  std::ifstream in(models_path);
  if (!in) throw std::runtime_error(models_path + ": cannot read the model library");
  std::regex lib_line("^\\s*\\.lib\\s+(\\S+)\\s*$", std::regex::icase);
  std::string line;
  std::vector<std::string> sections;
  while (std::getline(in, line)) {
    std::smatch m;
    if (std::regex_match(line, m, lib_line)) sections.push_back(m[1]);
  }
  if (std::find(sections.begin(), sections.end(), letters) == sections.end())
    throw std::runtime_error(models_path + " has no .lib section '" + letters + "' for corner " + corner_name +
                             "; its sections: " + join(sections));
  return letters;
}

void read_header(const liberty::Group& lib, Corner& c) {
  c.time_unit = unquote(lib.require("time_unit"));
  c.voltage_unit = unquote(lib.require("voltage_unit"));
  const liberty::Attribute* cap = lib.attribute("capacitive_load_unit");
  if (!cap || cap->values.size() != 2)
    throw std::runtime_error(c.lib_path + ": library has no capacitive_load_unit (scale, unit)");
  c.cap_scale = std::stod(cap->values[0].text);
  c.cap_unit = cap->values[1].text;

  const liberty::Group* oc = lib.child("operating_conditions", c.name);
  if (!oc) {
    auto all = lib.children("operating_conditions");
    if (all.size() != 1)
      throw std::runtime_error(c.lib_path + ": no operating_conditions (\"" + c.name + "\")");
    oc = all.front();
  }
  c.opcond = oc->args.empty() ? c.name : oc->args.front();
  c.vdd = number(*oc, "voltage");
  c.temp = number(*oc, "temperature");

  for (const auto& a : lib.attributes)
    if (a.name == "voltage_map") {
      if (a.values.size() != 2) throw std::runtime_error(c.lib_path + ":" + std::to_string(a.line) + ": voltage_map wants (name, volts)");
      c.voltage_map[a.values[0].text] = std::stod(a.values[1].text);
    }
  if (c.voltage_map.empty()) throw std::runtime_error(c.lib_path + ": no voltage_map");

  c.th.input_rise = number(lib, "input_threshold_pct_rise");
  c.th.input_fall = number(lib, "input_threshold_pct_fall");
  c.th.output_rise = number(lib, "output_threshold_pct_rise");
  c.th.output_fall = number(lib, "output_threshold_pct_fall");
  c.th.slew_lower_rise = number(lib, "slew_lower_threshold_pct_rise");
  c.th.slew_upper_rise = number(lib, "slew_upper_threshold_pct_rise");
  c.th.slew_lower_fall = number(lib, "slew_lower_threshold_pct_fall");
  c.th.slew_upper_fall = number(lib, "slew_upper_threshold_pct_fall");
  c.th.slew_derate = lib.simple("slew_derate_from_library") ? number(lib, "slew_derate_from_library") : 1.0;
  for (double pct : {c.th.input_rise, c.th.input_fall, c.th.output_rise, c.th.output_fall, c.th.slew_lower_rise,
                     c.th.slew_upper_rise, c.th.slew_lower_fall, c.th.slew_upper_fall})
    if (!(pct > 0 && pct < 100)) throw std::runtime_error(c.lib_path + ": a threshold percentage outside (0, 100)");
  if (!(c.th.slew_lower_rise < c.th.slew_upper_rise && c.th.slew_lower_fall < c.th.slew_upper_fall))
    throw std::runtime_error(c.lib_path + ": slew_lower_threshold is not below slew_upper_threshold");
}

// POWER-INTENT ATTRIBUTES
namespace {

std::string flag(const liberty::Group& g, const std::string& name, const std::string& cell) {
  auto text = g.simple(name);
  if (!text) return "";
  std::string level = unquote(*text);
  if (level != "true" && level != "false")
    throw std::runtime_error(g.attribute(name)->where() + ": " + name + " of " + cell + " is '" + level + "', not true or false");
  return level;
}

std::string power_down_function(const liberty::Group& pin, const std::vector<KitPgPin>& pg_pins, const std::string& cell) {
  auto text = pin.simple("power_down_function");
  if (!text) return "";
  const std::string expr = unquote(*text);
  std::vector<std::string> names;
  for (const auto& pg : pg_pins) names.push_back(pg.name);
  const std::string problem = power_down_function_problem(expr, names);
  if (!problem.empty())
    throw std::runtime_error(pin.attribute("power_down_function")->where() + ": power_down_function of " + cell + " pin " + pin.args.at(0) +
                             ": " + problem);
  return expr;
}

// TABLE GRIDS

std::string number_text(double x) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.10g", x);
  return buf;
}

// One index of a table, empty where the table has none. A garbled number or
// an axis that is not positive and strictly increasing names the file and
// line, the group and the table. Too few points are left to the arc's checks.
std::vector<double> read_axis(const liberty::Group& table, const char* index, const std::string& group) {
  const liberty::Attribute* a = table.attribute(index);
  if (!a) return {};
  const std::string where = a->where() + ": " + group + ", " + table.type + " " + index + ": ";
  std::vector<double> axis;
  try {
    axis = liberty::numbers(*a);
  } catch (const liberty::Error& e) {
    throw std::runtime_error(where + e.message);
  }
  if (!axis.empty() && !(axis.front() > 0)) throw std::runtime_error(where + "starts at " + number_text(axis.front()) + ", not above 0");
  for (size_t i = 1; i < axis.size(); ++i)
    if (!(axis[i] > axis[i - 1]))
      throw std::runtime_error(where + "not increasing at " + number_text(axis[i]) + " after " + number_text(axis[i - 1]));
  return axis;
}

// The first way in which `axis` differs from `reference`, or "" where they are equal.
std::string axis_difference(const std::vector<double>& axis, const std::vector<double>& reference) {
  if (axis.size() != reference.size())
    return std::to_string(axis.size()) + " point(s) against " + std::to_string(reference.size());
  for (size_t i = 0; i < axis.size(); ++i)
    if (axis[i] != reference[i])
      return number_text(axis[i]) + " against " + number_text(reference[i]) + " at point " + std::to_string(i + 1);
  return "";
}

}  // namespace

std::string timing_group_name(const std::string& cell, const KitTiming& t) {
  std::string name = "cell " + cell + ", " + t.related_pin + "->" + t.output;
  if (!t.when.empty()) name += " when " + t.when;
  if (t.timing_type != "combinational") name += " (" + t.timing_type + ")";
  return name;
}

std::string grid_disagreement(const std::string& cell, const KitTiming& t) {
  if (t.grids.empty()) return "";
  const KitGrid& first = t.grids.front();
  for (const KitGrid& g : t.grids)
    for (const auto& [index, axis, reference] : {std::tuple{"index_1", &g.index_1, &first.index_1}, std::tuple{"index_2", &g.index_2, &first.index_2}}) {
      const std::string difference = axis_difference(*axis, *reference);
      if (!difference.empty())
        return g.where + ": " + timing_group_name(cell, t) + ", " + g.table + " " + index + " disagrees with " + first.table + " " +
               index + " (" + first.where + "): " + difference;
    }
  return "";
}

// The expression may name only the cell's own supplies.
std::string power_down_function_problem(const std::string& expr, const std::vector<std::string>& pg_pins) {
  logic::Function f;
  try {
    f = logic::Function::parse(expr);
  } catch (const logic::LogicError& e) {
    return e.what();
  }
  for (const auto& name : f.inputs())
    if (std::find(pg_pins.begin(), pg_pins.end(), name) == pg_pins.end()) return "names " + name + ", which is not a pg_pin of the cell";
  return "";
}

KitCell read_cell(const liberty::Group& lib, const std::string& full_name) {
  const liberty::Group* cell = lib.child("cell", full_name);
  if (!cell) {
    std::vector<std::string> lpflow;
    size_t total = 0;
    for (const auto* g : lib.children("cell")) {
      ++total;
      if (!g->args.empty() && g->args[0].rfind(std::string(kCellPrefix) + "lpflow_", 0) == 0)
        lpflow.push_back(g->args[0].substr(std::string(kCellPrefix).size()));
    }
    throw std::runtime_error("unknown cell '" + full_name + "'; the kit's library has " + std::to_string(total) +
                             " cells, its lpflow cells are: " + join(lpflow));
  }
  KitCell k;
  k.name = full_name;

  // Sequential groups
  for (const char* type : {"ff", "ff_bank", "latch_bank", "statetable"})
    for (const auto* g : cell->children(type))
      throw std::runtime_error(g->where() + ": cell " + full_name + " has a " + type +
                               " group; only a single latch group is built");
  auto latches = cell->children("latch");
  if (latches.size() > 1)
    throw std::runtime_error(latches[1]->where() + ": cell " + full_name + " has a second latch group");
  if (!latches.empty()) {
    const liberty::Group& g = *latches.front();
    if (g.args.empty() || g.args[0].empty())
      throw std::runtime_error(g.where() + ": the latch group of " + full_name + " names no state variable (latch (\"IQ\",\"IQ_N\"))");
    k.has_latch = true;
    k.latch.iq = g.args[0];
    k.latch.iq_n = g.args.size() > 1 ? g.args[1] : "";
    for (auto [name, field] : {std::pair{"data_in", &k.latch.data_in}, std::pair{"enable", &k.latch.enable}}) {
      *field = unquote(g.simple(name).value_or(""));
      if (field->empty())
        throw std::runtime_error(g.where() + ": the latch group of " + full_name + " has no " + name);
    }
    // A clear or preset adds arcs and constraints (recovery, removal) that are not built.
    for (const char* name : {"clear", "preset", "clear_preset_var1", "clear_preset_var2"})
      if (g.simple(name))
        throw std::runtime_error(g.where() + ": the latch group of " + full_name + " has a " + name +
                                 ", whose arcs and recovery and removal constraints are not built");
  }

  for (const auto* pg : cell->children("pg_pin"))
    k.pg_pins.push_back({pg->args.at(0), unquote(pg->require("pg_type")), unquote(pg->require("voltage_name"))});
  k.is_isolation_cell = flag(*cell, "is_isolation_cell", full_name);
  k.always_on = flag(*cell, "always_on", full_name);
  for (const auto* p : cell->children("pin")) {
    KitPin pin;
    pin.name = p->args.at(0);
    pin.direction = unquote(p->require("direction"));
    pin.function = unquote(p->simple("function").value_or(""));
    if (auto clock = p->simple("clock")) {
      std::string level = unquote(*clock);
      if (level != "true" && level != "false")
        throw std::runtime_error(p->attribute("clock")->where() + ": pin " + pin.name + " of " + full_name +
                                 ": clock is '" + level + "', not true or false");
      pin.clock = level == "true";
    }
    pin.isolation_cell_data_pin = flag(*p, "isolation_cell_data_pin", full_name);
    pin.isolation_cell_enable_pin = flag(*p, "isolation_cell_enable_pin", full_name);
    pin.always_on = flag(*p, "always_on", full_name);
    pin.power_down_function = power_down_function(*p, k.pg_pins, full_name);
    k.pins.push_back(pin);
    for (const auto* t : p->children("timing")) {
      KitTiming kt;
      kt.output = pin.name;
      kt.related_pin = unquote(t->require("related_pin"));
      kt.timing_sense = unquote(t->simple("timing_sense").value_or(""));
      kt.timing_type = unquote(t->simple("timing_type").value_or("combinational"));
      kt.when = unquote(t->simple("when").value_or(""));
      kt.related_output_pin = unquote(t->simple("related_output_pin").value_or(""));
      for (const auto& sub : t->groups) kt.tables.push_back(sub.type);
      kt.where = t->where();

      // Grids
      const std::string group = timing_group_name(full_name, kt);
      for (const char* type : {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"})
        for (const liberty::Group* table : t->children(type))
          kt.grids.push_back({type, table->where(), read_axis(*table, "index_1", group), read_axis(*table, "index_2", group)});
      if (!kt.grids.empty()) {
        kt.index_1 = kt.grids.front().index_1;
        kt.index_2 = kt.grids.front().index_2;
      }
      k.timings.push_back(kt);
    }
  }
  return k;
}

double lef_area(const std::string& lef_path, const std::string& macro) {
  std::ifstream in(lef_path);
  if (!in) throw std::runtime_error(lef_path + ": cannot read the kit LEF");
  std::string line;
  bool inside = false;
  int n = 0;
  std::regex size_re("^\\s*SIZE\\s+([0-9.eE+-]+)\\s+BY\\s+([0-9.eE+-]+)\\s*;");
  while (std::getline(in, line)) {
    ++n;
    std::istringstream ss(line);
    std::string w1, w2;
    ss >> w1 >> w2;
    if (w1 == "MACRO") inside = (w2 == macro);
    if (!inside) continue;
    std::smatch m;
    if (std::regex_search(line, m, size_re)) return std::stod(m[1]) * std::stod(m[2]);
    if (w1 == "END" && w2 == macro) break;
  }
  throw std::runtime_error(lef_path + ": no SIZE for MACRO " + macro);
}

}  // namespace obra::plan

#include "plan/plan.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <tuple>
#include <sstream>
#include <stdexcept>

#include "liberty/parser.h"
#include "netlist/graph.h"
#include "netlist/stages.h"
#include "netlist/subckt.h"
#include "plan/design.h"
#include "plan/graph_plan.h"
#include "plan/latch_decks.h"
#include "plan/models.h"
#include "plan/grid.h"
#include "plan/tsv.h"
#include "units/units.h"

namespace fs = std::filesystem;

namespace obra::plan {

namespace {

std::string join_numbers(const std::vector<double>& v) {
  std::string s;
  for (size_t i = 0; i < v.size(); ++i) s += (i ? "," : "") + format_number(v[i]);
  return s;
}

std::string dash(const std::string& s) { return s.empty() ? "-" : s; }
std::string undash(const std::string& s) { return s == "-" ? "" : s; }

// A power-intent flag as the kit wrote it: true, false, or "-" for none.
std::string power_flag(const Tsv& t, const TsvRow& row, const std::string& col) {
  const std::string v = t.at(row, col);
  if (v != "true" && v != "false" && v != "-")
    throw std::runtime_error(t.path() + ":" + std::to_string(row.line) + ": " + col + " is '" + v + "', not true, false or -");
  return undash(v);
}

bool flag(const Tsv& t, const TsvRow& row, const std::string& col) {
  const std::string& v = t.at(row, col);
  if (v != "0" && v != "1") throw std::runtime_error(t.path() + ":" + std::to_string(row.line) + ": " + col + " is '" + v + "', not 0 or 1");
  return v == "1";
}

std::vector<double> split_numbers(const Tsv& t, const TsvRow& row, const std::string& col) {
  std::vector<double> out;
  std::stringstream ss(t.at(row, col));
  std::string item;
  while (std::getline(ss, item, ',')) {
    char* end = nullptr;
    double v = std::strtod(item.c_str(), &end);
    if (item.empty() || *end) throw std::runtime_error(t.path() + ":" + std::to_string(row.line) + ": '" + item + "' in " + col + " is not a number");
    out.push_back(v);
  }
  return out;
}

// A path as the plan table holds it: relative to the plan's folder.
std::string relative_to(const std::string& path, const std::string& dir) {
  return fs::relative(fs::absolute(path), fs::absolute(dir)).lexically_normal().string();
}
std::string absolute_from(const std::string& path, const std::string& dir) {
  return (fs::absolute(dir) / path).lexically_normal().string();
}

std::string join_words(const std::vector<std::string>& v) {
  std::string s;
  for (size_t i = 0; i < v.size(); ++i) s += (i ? " " : "") + v[i];
  return s;
}

std::vector<std::string> split_words(const std::string& s) {
  std::vector<std::string> out;
  std::istringstream in(s);
  std::string w;
  while (in >> w) out.push_back(w);
  return out;
}

// The budget counts fitted parameters and must exceed them. An arc whose
// form has too many is left out and named, and the other arcs are still
// planned.
bool within_budget(Arc& a, int budget, size_t params) {
  if (size_t(std::max(budget, 0)) > params) return true;
  a.unresolved = "budget " + std::to_string(budget) + " is below the form's " + std::to_string(params) +
                 " fitted parameter(s) plus one; the arc is left out";
  return false;
}

}  // namespace

std::string point_id(double index_1, double index_2) {
  return "s" + format_number(index_1) + "_c" + format_number(index_2);
}

void check_transients(size_t n) {
  if (n > kMaxTransients)
    throw std::runtime_error("the plan needs " + std::to_string(n) + " transients, above the fixed limit of " +
                             std::to_string(kMaxTransients) + " (plan fewer cells per run)");
}

void check_dc_sweeps(size_t n) {
  if (n > kMaxDcSweeps)
    throw std::runtime_error("the plan needs " + std::to_string(n) + " DC sweeps, above the fixed limit of " + std::to_string(kMaxDcSweeps));
}

void check_dc_points(size_t n) {
  if (n > kMaxDcPoints)
    throw std::runtime_error("the plan needs " + std::to_string(n) + " DC points, above the fixed limit of " + std::to_string(kMaxDcPoints));
}

void check_capacitance_runs(size_t n) {
  if (n > kMaxCapacitanceRuns)
    throw std::runtime_error("the plan needs " + std::to_string(n) + " small-signal runs of its capacitance sweeps, above the fixed limit of " +
                             std::to_string(kMaxCapacitanceRuns));
}

size_t Plan::capacitance_runs() const {
  size_t n = 0;
  for (const auto& c : capacitances) {
    size_t t = size_t(c.dims());
    for (int d = 0; d < c.dims(); ++d) t *= size_t(c.count);
    n += t;
  }
  return n;
}

size_t Plan::dc_points() const {
  size_t n = 0;
  for (const auto& st : stages) n += size_t(st.count) * size_t(st.count);
  for (const auto& b : branches) {
    size_t t = 1;
    for (int d = 0; d < b.dims(); ++d) t *= size_t(b.count);
    n += t;
  }
  return n;
}

const Constraint& Plan::constraint(const std::string& id) const {
  for (const auto& c : constraints)
    if (c.id() == id) return c;
  throw std::runtime_error("the plan has no constraint " + id);
}

size_t Plan::transients() const {
  size_t n = 2 * points.size() + 2 * pincaps.size();
  for (const auto& c : constraints) n += constraint_transients(*this, c);
  return n;
}

size_t Plan::verify_transients() const {
  size_t n = 0;
  for (const auto& a : arcs) {
    if (!a.unresolved.empty()) continue;
    size_t n1 = written_axis(a.kit_index_1).size(), n2 = written_axis(a.kit_index_2).size();
    n += 2 * (n1 * n2 + (n1 - 1) * (n2 - 1));
  }
  return n;
}

const CellInfo& Plan::cell(const std::string& name) const {
  for (const auto& c : cells)
    if (c.name == name) return c;
  throw std::runtime_error("the plan has no cell " + name);
}

const Arc& Plan::arc(const std::string& id) const {
  for (const auto& a : arcs)
    if (a.id() == id) return a;
  throw std::runtime_error("the plan has no arc " + id);
}

std::vector<std::string> read_cell_list(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot read the cell list");
  std::vector<std::string> cells;
  std::string line;
  while (std::getline(in, line)) {
    line = line.substr(0, line.find('#'));
    for (auto& w : split_words(line)) {
      if (w.rfind(kCellPrefix, 0) != 0) w = kCellPrefix + w;
      if (std::find(cells.begin(), cells.end(), w) == cells.end()) cells.push_back(w);
    }
  }
  if (cells.empty()) throw std::runtime_error(path + ": no cells listed");
  return cells;
}

// The fit's start for a stage's node and Miller capacitances, from the device
// sizes (W and L in um under the kit's scale): the gates the stage's output
// drives at 8.4 fF/um^2 (4.1 nm of oxide), the drains on it at 1 fF/um, and
// the overlap of the stage's own input devices at 0.3 fF/um. The fit keeps
// each capacitance within a factor of 10 of its start
// (fit::ChainForm::start_f), and a start near the physical values keeps
// Levenberg-Marquardt out of the minima where a large Miller capacitance
// pushes an inner node past its sweep.
//
// The kit's netlists carry no drain areas, so in the plain view a drain adds
// no junction: AC runs of clkinvkapwr_2's and clkbufkapwr_8's output devices
// give 0.19 to 0.20 fF/um. Starting drains there moved isobufsrc_4's SLEEP->X
// fit to another minimum (32 to 49 failing unseen checks in the study), so
// 1 fF/um stays. The fitted values of the six cells lie inside their bounds
// with either start, but for clkinvkapwr_2's output node, which the fit
// merges into its Miller capacitance.
std::pair<double, double> capacitance_start(const netlist::Subckt& sub, const std::string& in, const std::string& out) {
  double gate_area = 0, drain_width = 0, overlap_width = 0;
  for (const auto& d : sub.devices) {
    if (!(netlist::is_pfet(d) || netlist::is_nfet(d)) || d.nodes.size() < 3) continue;
    auto w = d.params.find("w"), l = d.params.find("l");
    if (w == d.params.end() || l == d.params.end()) throw std::runtime_error(sub.name + ": device " + d.name + " lacks w or l");
    double wu = units::parse_spice_number(w->second), lu = units::parse_spice_number(l->second);
    bool on_out = d.nodes[0] == out || d.nodes[2] == out;
    if (d.nodes[1] == out) gate_area += wu * lu;
    if (on_out) drain_width += wu;
    if (on_out && d.nodes[1] == in) overlap_width += wu;
  }
  double cn = 8.4e-15 * gate_area + 1e-15 * drain_width;
  double cm = 0.3e-15 * overlap_width;
  return {std::max(cn, 0.1e-15), std::max(cm, 0.1e-15)};
}

Plan make_plan(const PlanRequest& req) {
  if (req.cells.empty()) throw std::runtime_error("no cells to plan");
  std::string root = pdk_root();
  Plan plan;
  plan.corner = locate(root, req.kit, req.corner);
  liberty::Group lib = liberty::parse_file(plan.corner.lib_path);
  read_header(lib, plan.corner);

  std::set<std::string> supplies, grounds;
  for (const auto& [name, volts] : plan.corner.voltage_map) (volts > 0 ? supplies : grounds).insert(name);

  std::string netlist_dir = fs::absolute(req.work).string() + "/netlists/" + plan.view;
  for (const auto& name : req.cells) {
    KitCell kit = read_cell(lib, name);
    netlist::Subckt sub = netlist::read_subckt(plan.corner.spice_path, name);
    CellInfo info;
    info.name = name;
    info.area = lef_area(plan.corner.lef_path, name);
    info.netlist = netlist_dir + "/" + name + ".spice";
    info.ports = sub.ports;
    for (const auto& pg : kit.pg_pins) {
      if (std::find(sub.ports.begin(), sub.ports.end(), pg.name) == sub.ports.end())
        throw std::runtime_error(name + ": pg_pin " + pg.name + " is not a port of its netlist");
      if (!plan.corner.voltage_map.count(pg.voltage_name))
        throw std::runtime_error(name + ": pg_pin " + pg.name + " names voltage " + pg.voltage_name + ", not in voltage_map");
      info.pg_pins.push_back({pg.name, pg.pg_type, pg.voltage_name});
    }
    std::set<std::string> cell_supplies, cell_grounds;
    for (const auto& pg : info.pg_pins) {
      if (pg.pg_type == "primary_power" || pg.pg_type == "backup_power" || pg.pg_type == "internal_power") cell_supplies.insert(pg.name);
      if (pg.pg_type == "primary_ground" || pg.pg_type == "backup_ground") cell_grounds.insert(pg.name);
    }
    for (const auto& p : kit.pins) {
      if (std::find(sub.ports.begin(), sub.ports.end(), p.name) == sub.ports.end())
        throw std::runtime_error(name + ": pin " + p.name + " is not a port of its netlist");
      PinInfo pin{p.name, p.direction, p.function, "", "", p.clock,
                  p.isolation_cell_data_pin, p.isolation_cell_enable_pin, p.power_down_function, p.always_on};
      bool gate = p.direction == "input";
      pin.related_power_pin = netlist::pullup_supply(sub, p.name, gate, cell_supplies);
      pin.related_ground_pin = netlist::pulldown_supply(sub, p.name, gate, cell_grounds);
      info.pins.push_back(pin);
    }
    if (kit.has_latch) info.latch = kit.latch;
    info.is_isolation_cell = kit.is_isolation_cell;
    info.always_on = kit.always_on;
    auto arcs = derive_arcs(kit);
    for (const auto& c : derive_constraints(kit)) plan.constraints.push_back(c);
    double vmin = 0, vmax = 0;
    for (const auto& [n, v] : plan.corner.voltage_map) {
      vmin = std::min(vmin, v);
      vmax = std::max(vmax, v);
    }
    std::set<std::string> rails;
    for (const auto& pg : info.pg_pins) rails.insert(pg.name);
    std::vector<std::string> exposed;  // internal stage nets the DC sweeps drive
    for (auto& a : arcs) {
      // A latch is no stage chain: every arc of the cell is a node graph,
      // since its feedback inverter stays a state that loads the path. So is
      // an arc whose path holds a series stack with a stack node.
      bool graph = a.edge_triggered() || info.has_latch();
      try {
        graph = graph || !netlist::path_stack_nodes(sub, a.related_pin, a.output, a.side, rails).empty();
      } catch (const std::exception& e) {
        a.unresolved = e.what();
        plan.arcs.push_back(a);
        continue;
      }
      if (graph) {
        Plan part;
        size_t params = 0;
        try {
          params = plan_node_graph(part, sub, a, rails, vmin, vmax, netlist_dir);
        } catch (const std::exception& e) {
          a.unresolved = e.what();
          plan.arcs.push_back(a);
          continue;
        }
        if (!within_budget(a, req.budget, params)) {
          plan.arcs.push_back(a);
          continue;
        }
        for (const auto& d : design_points(req.design, req.budget, int(params + 1), int(a.kit_index_1.size()), int(a.kit_index_2.size()))) {
          double s = a.kit_index_1[d.i], c = a.kit_index_2[d.j];
          plan.points.push_back({a.id(), point_id(s, c), d.i, d.j, s, c, "fit"});
        }
        plan.graph_nodes.insert(plan.graph_nodes.end(), part.graph_nodes.begin(), part.graph_nodes.end());
        plan.branches.insert(plan.branches.end(), part.branches.begin(), part.branches.end());
        plan.capacitances.insert(plan.capacitances.end(), part.capacitances.begin(), part.capacitances.end());
        plan.netlist_texts.insert(part.netlist_texts.begin(), part.netlist_texts.end());
        plan.arcs.push_back(a);
        continue;
      }
      netlist::StagePath path;
      try {
        path = netlist::stage_path(sub, a.related_pin, a.output, a.side, rails);
      } catch (const std::exception& e) {
        // Not resolved is not guessed: the arc is left out and listed.
        a.unresolved = e.what();
        plan.arcs.push_back(a);
        continue;
      }
      // Two capacitances per stage.
      const size_t params = 2 * path.stages.size();
      if (!within_budget(a, req.budget, params)) {
        plan.arcs.push_back(a);
        continue;
      }
      auto design = design_points(req.design, req.budget, int(params + 1), int(a.kit_index_1.size()), int(a.kit_index_2.size()));
      for (size_t k = 0; k < path.stages.size(); ++k) {
        Stage st;
        st.arc = a.id();
        st.id = "s" + std::to_string(k + 1);
        st.input = path.stages[k].input;
        st.output = path.stages[k].output;
        st.vlow = vmin - kSweepMargin;
        st.vhigh = vmax + kSweepMargin;
        st.vstep = kSweepStep;
        st.count = int(std::lround((st.vhigh - st.vlow) / st.vstep)) + 1;
        std::tie(st.cn0, st.cm0) = capacitance_start(sub, st.input, st.output);
        for (const auto& net : {st.input, st.output})
          if (std::find(sub.ports.begin(), sub.ports.end(), net) == sub.ports.end() &&
              std::find(exposed.begin(), exposed.end(), net) == exposed.end())
            exposed.push_back(net);
        plan.stages.push_back(st);
      }
      for (const auto& d : design) {
        double s = a.kit_index_1[d.i], c = a.kit_index_2[d.j];
        plan.points.push_back({a.id(), point_id(s, c), d.i, d.j, s, c, "fit"});
      }
      plan.arcs.push_back(a);
    }
    for (const auto& p : info.pins) {
      if (p.direction != "input") continue;
      auto it = std::find_if(arcs.begin(), arcs.end(), [&](const Arc& a) { return a.related_pin == p.name; });
      if (it == arcs.end()) throw std::runtime_error(name + ": input " + p.name + " has no arc to sensitise it for its capacitance");
      PinCap pc;
      pc.cell = name;
      pc.pin = p.name;
      pc.output = it->output;
      pc.side = it->side;
      // An enable pin's arc holds no side input; the data pin stays at 1.
      if (it->edge_triggered()) pc.side = {{it->data_pin, true}};
      pc.slew = it->kit_index_1[it->kit_index_1.size() / 2];
      pc.load = it->kit_index_2[it->kit_index_2.size() / 2];
      plan.pincaps.push_back(pc);
    }
    plan.netlist_texts[name] = sub.text;
    if (!exposed.empty()) {
      // The DC sweeps of inner stages need their nets as ports: a variant of
      // the kit's subcircuit, devices unchanged.
      netlist::Variant v = netlist::variant_subckt(sub, exposed);
      info.sweep_subckt = v.name;
      info.sweep_ports = v.ports;
      info.sweep_netlist = netlist_dir + "/" + v.name + ".spice";
      plan.netlist_texts[v.name] = v.text;
    } else {
      info.sweep_subckt = name;
      info.sweep_ports = sub.ports;
      info.sweep_netlist = info.netlist;
    }
    plan.cells.push_back(info);
  }
  plan.budget = req.budget;
  plan.design = req.design;
  check_transients(plan.transients() + plan.verify_transients());
  check_dc_sweeps(plan.stages.size() + plan.branches.size());
  check_dc_points(plan.dc_points());
  check_capacitance_runs(plan.capacitance_runs());

  // Reduced models
  ModelRequest models{plan.corner.models_path, plan.corner.section, root, {}};
  auto add = [&](const std::string& cell, const std::string& subckt) {
    auto it = plan.netlist_texts.find(subckt);
    if (it != plan.netlist_texts.end()) models.netlists.push_back({cell, it->second});
  };
  for (const auto& c : plan.cells) {
    add(c.name, c.name);
    if (c.sweep_subckt != c.name) add(c.name, c.sweep_subckt);
  }
  for (const auto* tables : {&plan.branches, &plan.capacitances})
    for (const auto& b : *tables) add(plan.arc(b.arc).cell, b.subckt);
  std::ifstream library(plan.corner.spice_path);
  if (!library) throw std::runtime_error(plan.corner.spice_path + ": cannot read the kit's cell netlists");
  models.library_netlists.push_back(
      {"the kit's cell netlists " + plan.corner.spice_path, std::string((std::istreambuf_iterator<char>(library)), std::istreambuf_iterator<char>())});
  ReducedModels reduced = reduce_models(models);
  plan.model_text = reduced.text;
  plan.model_inputs = reduced.files;
  plan.corner.model_file = (fs::absolute(req.work) / "plan" / model_file_name(plan.corner.name)).lexically_normal().string();
  return plan;
}

void Plan::write(const std::string& dir) const {
  Tsv corner_t({"name", "value"});
  auto kv = [&](const std::string& k, const std::string& v) { corner_t.add({k, v}); };
  kv("kit", corner.kit);
  kv("corner", corner.name);
  kv("view", view);
  kv("budget", std::to_string(budget));
  kv("design", design);
  kv("section", corner.section);
  kv("temperature", format_number(corner.temp));
  kv("voltage", format_number(corner.vdd));
  kv("operating_conditions", corner.opcond);
  kv("time_unit", corner.time_unit);
  kv("capacitive_load_unit", format_number(corner.cap_scale) + "," + corner.cap_unit);
  kv("voltage_unit", corner.voltage_unit);
  kv("input_threshold_pct_rise", format_number(corner.th.input_rise));
  kv("input_threshold_pct_fall", format_number(corner.th.input_fall));
  kv("output_threshold_pct_rise", format_number(corner.th.output_rise));
  kv("output_threshold_pct_fall", format_number(corner.th.output_fall));
  kv("slew_lower_threshold_pct_rise", format_number(corner.th.slew_lower_rise));
  kv("slew_upper_threshold_pct_rise", format_number(corner.th.slew_upper_rise));
  kv("slew_lower_threshold_pct_fall", format_number(corner.th.slew_lower_fall));
  kv("slew_upper_threshold_pct_fall", format_number(corner.th.slew_upper_fall));
  kv("slew_derate_from_library", format_number(corner.th.slew_derate));
  kv("lib", corner.lib_path);
  kv("models", corner.models_path);
  if (corner.model_file.empty()) throw std::runtime_error(dir + ": the plan has no reduced model file to name");
  kv("model_file", relative_to(corner.model_file, dir));
  kv("spice", corner.spice_path);
  kv("lef", corner.lef_path);
  for (const auto& [name, volts] : corner.voltage_map) kv("voltage_map:" + name, format_number(volts));

  Tsv cells_t({"cell", "area", "netlist", "ports", "sweep_subckt", "sweep_netlist", "sweep_ports", "latch", "is_isolation_cell", "always_on"});
  Tsv pins_t({"cell", "pin", "direction", "function", "related_power_pin", "related_ground_pin", "clock", "isolation_cell_data_pin",
              "isolation_cell_enable_pin", "power_down_function", "always_on"});
  Tsv pg_t({"cell", "pg_pin", "pg_type", "voltage_name"});
  for (const auto& c : cells) {
    // Netlist paths relative to the plan's folder, so a copied work folder
    // (signoff's fault copies) reads its own netlists and keeps its cache keys.
    const std::string latch = c.has_latch() ? c.latch.iq + "," + c.latch.iq_n + "," + c.latch.data_in + "," + c.latch.enable : "-";
    cells_t.add({c.name, format_number(c.area), relative_to(c.netlist, dir), join_words(c.ports), c.sweep_subckt,
                 relative_to(c.sweep_netlist, dir), join_words(c.sweep_ports), latch, dash(c.is_isolation_cell), dash(c.always_on)});
    for (const auto& p : c.pins)
      pins_t.add({c.name, p.name, p.direction, dash(p.function), p.related_power_pin, p.related_ground_pin, p.clock ? "1" : "0",
                  dash(p.isolation_cell_data_pin), dash(p.isolation_cell_enable_pin), dash(p.power_down_function), dash(p.always_on)});
    for (const auto& g : c.pg_pins) pg_t.add({c.name, g.name, g.pg_type, g.voltage_name});
  }
  Tsv arcs_t({"arc", "cell", "output", "related_pin", "timing_sense", "arc_sense", "timing_type", "when", "side", "data_pin", "kit_index_1",
               "kit_index_2", "unresolved"});
  for (const auto& a : arcs) {
    std::string why = a.unresolved;
    for (auto& ch : why)
      if (ch == '\t' || ch == '\n') ch = ' ';
    arcs_t.add({a.id(), a.cell, a.output, a.related_pin, a.timing_sense, a.arc_sense, a.timing_type, a.when.empty() ? "-" : a.when,
                side_text(a.side), a.data_pin.empty() ? "-" : a.data_pin, join_numbers(a.kit_index_1), join_numbers(a.kit_index_2),
                why.empty() ? "-" : why});
  }
  Tsv constraints_t({"constraint", "cell", "pin", "related_pin", "timing_type", "data_pin", "output", "enable_high", "kit_index_1", "kit_index_2"});
  for (const auto& c : constraints)
    constraints_t.add({c.id(), c.cell, c.pin, c.related_pin, c.timing_type, c.data_pin, c.output, c.enable_high ? "1" : "0",
                       join_numbers(c.kit_index_1), c.kit_index_2.empty() ? "-" : join_numbers(c.kit_index_2)});
  auto table_rows = [&](const std::vector<BranchTable>& tables) {
    Tsv t({"arc", "table", "edges", "node", "gates", "source", "held", "devices", "subckt", "netlist", "ports", "vlow", "vhigh", "vstep", "count"});
    for (const auto& b : tables)
      t.add({b.arc, b.id, b.edges, b.node, join_words(b.gates), dash(b.source), side_text(b.held), join_words(b.devices), b.subckt,
             relative_to(b.netlist, dir), join_words(b.ports), format_number(b.vlow), format_number(b.vhigh), format_number(b.vstep),
             std::to_string(b.count)});
    return t;
  };
  Tsv branches_t = table_rows(branches), capacitances_t = table_rows(capacitances);
  Tsv nodes_t({"arc", "node", "on_path", "driver", "preset_rise", "preset_fall", "stack"});
  for (const auto& n : graph_nodes)
    nodes_t.add({n.arc, n.net, n.on_path ? "1" : "0", n.driver.empty() ? "-" : n.driver, n.preset_rise ? "1" : "0", n.preset_fall ? "1" : "0",
                 n.stack ? "1" : "0"});
  Tsv points_t({"arc", "point", "i", "j", "index_1", "index_2", "role"});
  for (const auto& p : points)
    points_t.add({p.arc, p.id, std::to_string(p.i), std::to_string(p.j), format_number(p.index_1), format_number(p.index_2), p.role});
  Tsv stages_t({"arc", "stage", "input", "output", "vlow", "vhigh", "vstep", "count", "cn0", "cm0"});
  for (const auto& s : stages)
    stages_t.add({s.arc, s.id, s.input, s.output, format_number(s.vlow), format_number(s.vhigh), format_number(s.vstep), std::to_string(s.count),
                  format_number(s.cn0), format_number(s.cm0)});
  Tsv pincap_t({"cell", "pin", "output", "side", "slew", "load"});
  for (const auto& p : pincaps) pincap_t.add({p.cell, p.pin, p.output, side_text(p.side), format_number(p.slew), format_number(p.load)});

  // Netlists name the kit as $PDK_ROOT: their text is part of every key,
  // which must not depend on where the kit lies.
  std::string spice_source = corner.spice_path;
  const char* kit_root = std::getenv("PDK_ROOT");
  if (kit_root && *kit_root && spice_source.rfind(std::string(kit_root) + "/", 0) == 0)
    spice_source = "$PDK_ROOT" + spice_source.substr(std::string(kit_root).size());
  for (const auto& info : cells) {
    for (const auto& [name, path] : {std::pair<std::string, std::string>{info.name, info.netlist}, {info.sweep_subckt, info.sweep_netlist}}) {
      auto it = netlist_texts.find(name);
      if (it == netlist_texts.end()) continue;
      fs::create_directories(fs::path(path).parent_path());
      std::ofstream out(path);
      out << "* " << name << ": " << (name == info.name ? "the kit's SPICE subcircuit" : "the DC sweeps' variant of the kit's subcircuit")
          << ", as plan read it from " << spice_source << "\n" << it->second;
      if (!out) throw std::runtime_error(path + ": cannot write");
    }
  }
  if (!model_text.empty()) {
    fs::create_directories(fs::path(corner.model_file).parent_path());
    std::ofstream out(corner.model_file);
    out << model_text;
    if (!out) throw std::runtime_error(corner.model_file + ": cannot write");
  }
  for (const auto* tables : {&branches, &capacitances})
    for (const auto& b : *tables) {
      auto it = netlist_texts.find(b.subckt);
      if (it == netlist_texts.end()) continue;
      fs::create_directories(fs::path(b.netlist).parent_path());
      std::ofstream out(b.netlist);
      out << "* " << b.subckt << ": the devices of " << b.arc << (tables == &branches ? " table " : " capacitance group ") << b.id
          << " alone, as plan read them from " << spice_source << "\n" << it->second;
      if (!out) throw std::runtime_error(b.netlist + ": cannot write");
    }
  corner_t.write(dir + "/corner.tsv");
  cells_t.write(dir + "/cells.tsv");
  pins_t.write(dir + "/pins.tsv");
  pg_t.write(dir + "/pg_pins.tsv");
  arcs_t.write(dir + "/arcs.tsv");
  points_t.write(dir + "/points.tsv");
  pincap_t.write(dir + "/pincaps.tsv");
  stages_t.write(dir + "/stages.tsv");
  constraints_t.write(dir + "/constraints.tsv");
  branches_t.write(dir + "/branches.tsv");
  capacitances_t.write(dir + "/capacitances.tsv");
  nodes_t.write(dir + "/graph_nodes.tsv");
}

Plan Plan::read(const std::string& dir) {
  Plan p;
  Tsv corner_t = Tsv::read(dir + "/corner.tsv");
  std::map<std::string, std::string> kv;
  std::map<std::string, int> kv_line;
  for (const auto& r : corner_t.rows()) {
    kv[corner_t.at(r, "name")] = corner_t.at(r, "value");
    kv_line[corner_t.at(r, "name")] = r.line;
  }
  auto get = [&](const std::string& k) {
    auto it = kv.find(k);
    if (it == kv.end()) throw std::runtime_error(dir + "/corner.tsv: no row '" + k + "' (a plan of another version of obra): run obra plan");
    return it->second;
  };
  auto num = [&](const std::string& k) {
    std::string s = get(k);
    char* end = nullptr;
    double v = std::strtod(s.c_str(), &end);
    if (s.empty() || *end) throw std::runtime_error(dir + "/corner.tsv:" + std::to_string(kv_line[k]) + ": " + k + " is not a number");
    return v;
  };
  Corner& c = p.corner;
  c.kit = get("kit");
  c.name = get("corner");
  p.view = get("view");
  p.budget = int(num("budget"));
  p.design = get("design");
  c.section = get("section");
  c.temp = num("temperature");
  c.vdd = num("voltage");
  c.opcond = get("operating_conditions");
  c.time_unit = get("time_unit");
  std::string clu = get("capacitive_load_unit");
  c.cap_scale = std::stod(clu.substr(0, clu.find(',')));
  c.cap_unit = clu.substr(clu.find(',') + 1);
  c.voltage_unit = get("voltage_unit");
  c.th.input_rise = num("input_threshold_pct_rise");
  c.th.input_fall = num("input_threshold_pct_fall");
  c.th.output_rise = num("output_threshold_pct_rise");
  c.th.output_fall = num("output_threshold_pct_fall");
  c.th.slew_lower_rise = num("slew_lower_threshold_pct_rise");
  c.th.slew_upper_rise = num("slew_upper_threshold_pct_rise");
  c.th.slew_lower_fall = num("slew_lower_threshold_pct_fall");
  c.th.slew_upper_fall = num("slew_upper_threshold_pct_fall");
  c.th.slew_derate = num("slew_derate_from_library");
  c.lib_path = get("lib");
  c.models_path = get("models");
  c.model_file = absolute_from(get("model_file"), dir);
  c.spice_path = get("spice");
  c.lef_path = get("lef");
  for (const auto& [k, v] : kv)
    if (k.rfind("voltage_map:", 0) == 0) c.voltage_map[k.substr(12)] = num(k);

  Tsv cells_t = Tsv::read(dir + "/cells.tsv");
  for (const auto& r : cells_t.rows()) {
    CellInfo ci;
    ci.name = cells_t.at(r, "cell");
    ci.area = cells_t.number(r, "area");
    ci.netlist = absolute_from(cells_t.at(r, "netlist"), dir);
    ci.ports = split_words(cells_t.at(r, "ports"));
    ci.sweep_subckt = cells_t.at(r, "sweep_subckt");
    ci.sweep_netlist = absolute_from(cells_t.at(r, "sweep_netlist"), dir);
    ci.sweep_ports = split_words(cells_t.at(r, "sweep_ports"));
    if (cells_t.at(r, "latch") != "-") {
      std::vector<std::string> parts;
      std::stringstream ls(cells_t.at(r, "latch"));
      for (std::string item; std::getline(ls, item, ',');) parts.push_back(item);
      if (parts.size() != 4 || parts[2].empty() || parts[3].empty())
        throw std::runtime_error(cells_t.path() + ":" + std::to_string(r.line) + ": latch '" + cells_t.at(r, "latch") + "' is not IQ,IQ_N,data_in,enable");
      ci.latch = {parts[0], parts[1], parts[2], parts[3]};
    }
    ci.is_isolation_cell = power_flag(cells_t, r, "is_isolation_cell");
    ci.always_on = power_flag(cells_t, r, "always_on");
    p.cells.push_back(ci);
  }
  auto cell_of = [&](const Tsv& t, const TsvRow& r) -> CellInfo& {
    for (auto& ci : p.cells)
      if (ci.name == t.at(r, "cell")) return ci;
    throw std::runtime_error(t.path() + ":" + std::to_string(r.line) + ": cell " + t.at(r, "cell") + " is not in cells.tsv");
  };
  Tsv pg_t = Tsv::read(dir + "/pg_pins.tsv");
  for (const auto& r : pg_t.rows())
    cell_of(pg_t, r).pg_pins.push_back({pg_t.at(r, "pg_pin"), pg_t.at(r, "pg_type"), pg_t.at(r, "voltage_name")});
  Tsv pins_t = Tsv::read(dir + "/pins.tsv");
  for (const auto& r : pins_t.rows()) {
    CellInfo& ci = cell_of(pins_t, r);
    const std::string pdf = undash(pins_t.at(r, "power_down_function"));
    if (!pdf.empty()) {
      std::vector<std::string> supplies;
      for (const auto& pg : ci.pg_pins) supplies.push_back(pg.name);
      const std::string problem = power_down_function_problem(pdf, supplies);
      if (!problem.empty())
        throw std::runtime_error(pins_t.path() + ":" + std::to_string(r.line) + ": power_down_function '" + pdf + "': " + problem);
    }
    ci.pins.push_back({pins_t.at(r, "pin"), pins_t.at(r, "direction"), undash(pins_t.at(r, "function")),
                       pins_t.at(r, "related_power_pin"), pins_t.at(r, "related_ground_pin"), flag(pins_t, r, "clock"),
                       power_flag(pins_t, r, "isolation_cell_data_pin"), power_flag(pins_t, r, "isolation_cell_enable_pin"), pdf,
                       power_flag(pins_t, r, "always_on")});
  }
  Tsv arcs_t = Tsv::read(dir + "/arcs.tsv");
  for (const auto& r : arcs_t.rows()) {
    Arc a;
    a.cell = arcs_t.at(r, "cell");
    a.output = arcs_t.at(r, "output");
    a.related_pin = arcs_t.at(r, "related_pin");
    a.timing_sense = arcs_t.at(r, "timing_sense");
    a.arc_sense = arcs_t.at(r, "arc_sense");
    a.timing_type = arcs_t.at(r, "timing_type");
    a.when = arcs_t.at(r, "when") == "-" ? "" : arcs_t.at(r, "when");
    a.side = parse_side(arcs_t.at(r, "side"));
    a.data_pin = arcs_t.at(r, "data_pin") == "-" ? "" : arcs_t.at(r, "data_pin");
    a.kit_index_1 = split_numbers(arcs_t, r, "kit_index_1");
    a.kit_index_2 = split_numbers(arcs_t, r, "kit_index_2");
    a.unresolved = arcs_t.at(r, "unresolved") == "-" ? "" : arcs_t.at(r, "unresolved");
    if (a.id() != arcs_t.at(r, "arc"))
      throw std::runtime_error(arcs_t.path() + ":" + std::to_string(r.line) + ": arc name " + arcs_t.at(r, "arc") + " does not match its fields");
    if (a.edge_triggered() ? a.timing_sense != "non_unate" || a.data_pin.empty()
                           : a.timing_sense != "positive_unate" && a.timing_sense != "negative_unate")
      throw std::runtime_error(arcs_t.path() + ":" + std::to_string(r.line) + ": timing_sense '" + a.timing_sense + "' of a " + a.timing_type +
                               " arc: one side state of a combinational arc is positive_unate or negative_unate, an edge-triggered arc non_unate with a data pin");
    p.arcs.push_back(a);
  }
  Tsv points_t = Tsv::read(dir + "/points.tsv");
  for (const auto& r : points_t.rows()) {
    Point pt;
    pt.arc = points_t.at(r, "arc");
    pt.id = points_t.at(r, "point");
    pt.i = int(points_t.number(r, "i"));
    pt.j = int(points_t.number(r, "j"));
    pt.index_1 = points_t.number(r, "index_1");
    pt.index_2 = points_t.number(r, "index_2");
    pt.role = points_t.at(r, "role");
    p.arc(pt.arc);  // must exist
    p.points.push_back(pt);
  }
  Tsv st_t = Tsv::read(dir + "/stages.tsv");
  for (const auto& r : st_t.rows()) {
    Stage s;
    s.arc = st_t.at(r, "arc");
    s.id = st_t.at(r, "stage");
    s.input = st_t.at(r, "input");
    s.output = st_t.at(r, "output");
    s.vlow = st_t.number(r, "vlow");
    s.vhigh = st_t.number(r, "vhigh");
    s.vstep = st_t.number(r, "vstep");
    s.count = int(st_t.number(r, "count"));
    s.cn0 = st_t.number(r, "cn0");
    s.cm0 = st_t.number(r, "cm0");
    p.arc(s.arc);  // must exist
    p.stages.push_back(s);
  }
  Tsv con_t = Tsv::read(dir + "/constraints.tsv");
  for (const auto& r : con_t.rows()) {
    Constraint c;
    c.cell = con_t.at(r, "cell");
    c.pin = con_t.at(r, "pin");
    c.related_pin = con_t.at(r, "related_pin");
    c.timing_type = con_t.at(r, "timing_type");
    c.data_pin = con_t.at(r, "data_pin");
    c.output = con_t.at(r, "output");
    c.enable_high = flag(con_t, r, "enable_high");
    c.kit_index_1 = split_numbers(con_t, r, "kit_index_1");
    if (con_t.at(r, "kit_index_2") != "-") c.kit_index_2 = split_numbers(con_t, r, "kit_index_2");
    if (c.id() != con_t.at(r, "constraint"))
      throw std::runtime_error(con_t.path() + ":" + std::to_string(r.line) + ": constraint name " + con_t.at(r, "constraint") + " does not match its fields");
    p.constraints.push_back(c);
  }
  auto read_tables = [&](const std::string& file, std::vector<BranchTable>& out) {
    Tsv br_t = Tsv::read(dir + "/" + file);
    for (const auto& r : br_t.rows()) {
      BranchTable b;
      b.arc = br_t.at(r, "arc");
      b.id = br_t.at(r, "table");
      b.edges = br_t.at(r, "edges");
      b.node = br_t.at(r, "node");
      b.gates = split_words(br_t.at(r, "gates"));
      b.source = br_t.at(r, "source") == "-" ? "" : br_t.at(r, "source");
      b.held = parse_side(br_t.at(r, "held"));
      b.devices = split_words(br_t.at(r, "devices"));
      b.subckt = br_t.at(r, "subckt");
      b.netlist = absolute_from(br_t.at(r, "netlist"), dir);
      b.ports = split_words(br_t.at(r, "ports"));
      b.vlow = br_t.number(r, "vlow");
      b.vhigh = br_t.number(r, "vhigh");
      b.vstep = br_t.number(r, "vstep");
      b.count = int(br_t.number(r, "count"));
      if (b.gates.empty() || b.gates.size() > 2)
        throw std::runtime_error(br_t.path() + ":" + std::to_string(r.line) + ": a table has one or two gates besides its node");
      if (!b.source.empty() && b.source != b.gates.back())
        throw std::runtime_error(br_t.path() + ":" + std::to_string(r.line) + ": source " + b.source + " is not the table's last gate axis");
      if (b.edges != "rise" && b.edges != "fall" && b.edges != "rise fall")
        throw std::runtime_error(br_t.path() + ":" + std::to_string(r.line) + ": edges '" + b.edges + "' is none of rise, fall, rise fall");
      p.arc(b.arc);  // must exist
      out.push_back(b);
    }
  };
  read_tables("branches.tsv", p.branches);
  read_tables("capacitances.tsv", p.capacitances);
  Tsv gn_t = Tsv::read(dir + "/graph_nodes.tsv");
  for (const auto& r : gn_t.rows()) {
    GraphNodeInfo n;
    n.arc = gn_t.at(r, "arc");
    n.net = gn_t.at(r, "node");
    n.on_path = flag(gn_t, r, "on_path");
    n.driver = gn_t.at(r, "driver") == "-" ? "" : gn_t.at(r, "driver");
    n.preset_rise = flag(gn_t, r, "preset_rise");
    n.preset_fall = flag(gn_t, r, "preset_fall");
    n.stack = flag(gn_t, r, "stack");
    p.arc(n.arc);  // must exist
    p.graph_nodes.push_back(n);
  }
  Tsv pc_t = Tsv::read(dir + "/pincaps.tsv");
  for (const auto& r : pc_t.rows())
    p.pincaps.push_back({pc_t.at(r, "cell"), pc_t.at(r, "pin"), pc_t.at(r, "output"), parse_side(pc_t.at(r, "side")),
                         pc_t.number(r, "slew"), pc_t.number(r, "load")});
  return p;
}

}  // namespace obra::plan

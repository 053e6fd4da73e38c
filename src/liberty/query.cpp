#include "liberty/query.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <stdexcept>

#include "liberty/table.h"
#include "units/units.h"

namespace obra::liberty {

namespace {

std::string num(double x) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%g", x);
  return buf;
}

// LIBRARY UNITS
struct Scale {
  double time_ns = 1;  // one library time unit in ns
  double cap_pf = 1;   // one library capacitance unit in pF
};

Scale library_scale(const Group& lib) {
  const auto time_unit = lib.simple("time_unit");
  if (!time_unit) throw std::runtime_error(lib.where() + ": the library has no time_unit, so its times cannot be read as ns");
  const Attribute* cap = lib.attribute("capacitive_load_unit");
  if (!cap)
    throw std::runtime_error(lib.where() + ": the library has no capacitive_load_unit, so its loads cannot be read as pF");
  if (!cap->complex || cap->values.size() != 2)
    throw std::runtime_error(cap->where() + ": capacitive_load_unit must be written (scale, unit), as in (1, pf)");

  const std::string& scale_text = cap->values[0].text;
  char* end = nullptr;
  const double scale = std::strtod(scale_text.c_str(), &end);
  if (scale_text.empty() || *end != '\0')
    throw std::runtime_error(cap->where() + ": capacitive_load_unit scale '" + scale_text + "' is not a number");

  Scale s;
  try {
    s.time_ns = units::time_unit_seconds(*time_unit) / 1e-9;
  } catch (const units::UnitError& e) {
    throw std::runtime_error(lib.attribute("time_unit")->where() + ": " + e.what());
  }
  try {
    s.cap_pf = units::capacitive_load_unit_farads(scale, cap->values[1].text) / 1e-12;
  } catch (const units::UnitError& e) {
    throw std::runtime_error(cap->where() + ": " + e.what());
  }
  return s;
}

// A grid end converted from ns or pF can land one rounding step outside the
// written axis (0.01 pF becomes 9.999999999999998 fF), so a point within 1e-12
// of an end, relatively, is taken as that end.
double snap(double x, const std::vector<double>& axis) {
  for (double end : {axis.front(), axis.back()})
    if (std::abs(x - end) <= 1e-12 * std::abs(end)) return end;
  return x;
}

// A table read by its template's variables: index_1 is the input slew
// unless the template names the load first, as Liberty allows.
struct SlewLoadTable {
  Table table;
  bool load_first = false;

  Table::Lookup lookup(double slew, double load) const {
    if (!load_first) return table.lookup(snap(slew, table.index_1), snap(load, table.index_2));
    Table::Lookup l = table.lookup(snap(load, table.index_1), snap(slew, table.index_2));
    std::swap(l.distance_1, l.distance_2);
    return l;
  }
};

SlewLoadTable slew_load_table(const Group& lib, const Group& g) {
  const std::string what = g.where() + ": " + g.type;
  if (g.args.empty()) throw std::runtime_error(what + " names no lu_table_template");
  const Group* tmpl = lib.child("lu_table_template", g.args[0]);
  if (!tmpl) throw std::runtime_error(what + ": the library has no lu_table_template " + g.args[0]);
  const std::string v1 = tmpl->simple("variable_1").value_or("");
  const std::string v2 = tmpl->simple("variable_2").value_or("");
  SlewLoadTable t{table_from_group(g), false};
  if (v1 == "input_net_transition" && v2 == "total_output_net_capacitance") return t;
  if (v1 == "total_output_net_capacitance" && v2 == "input_net_transition") {
    t.load_first = true;
    return t;
  }
  throw std::runtime_error(tmpl->where() + ": lu_table_template " + g.args[0] + " is over " + (v1.empty() ? "-" : v1) + " and " +
                           (v2.empty() ? "-" : v2) + ", not input_net_transition and total_output_net_capacitance");
}

}  // namespace

void check_query(const Query& q) {
  if (q.edge != "rise" && q.edge != "fall") throw std::runtime_error("the edge is rise or fall, not '" + q.edge + "'");
  if (!(std::isfinite(q.slew) && q.slew > 0))
    throw std::runtime_error("--slew " + num(q.slew) + " is refused: the input transition must be a positive number of ns");
  if (!(std::isfinite(q.load) && q.load > 0))
    throw std::runtime_error("--load " + num(q.load) + " is refused: the output load must be a positive number of pF");
}

Answer query(const Group& lib, const Query& q) {
  check_query(q);
  const Scale scale = library_scale(lib);

  // Timing group
  const Group* cell = lib.child("cell", q.cell);
  if (!cell) throw std::runtime_error("the library has no cell " + q.cell);
  const Group* pin = cell->child("pin", q.output);
  if (!pin) throw std::runtime_error("cell " + q.cell + " has no pin " + q.output);
  const Group* timing = nullptr;
  int candidates = 0;
  for (const auto* t : pin->children("timing")) {
    if (t->simple("related_pin").value_or("") != q.related_pin) continue;
    ++candidates;
    if (t->simple("when").value_or("") == q.when) timing = t;
  }
  // One group for the related pin answers a query without when.
  if (!timing && q.when.empty() && candidates == 1)
    for (const auto* t : pin->children("timing"))
      if (t->simple("related_pin").value_or("") == q.related_pin) timing = t;
  if (!timing)
    throw std::runtime_error(q.cell + " has no timing group " + q.related_pin + "->" + q.output +
                             (q.when.empty() ? std::string() : " when " + q.when) +
                             (candidates > 1 ? " (it has " + std::to_string(candidates) + " with when: give --when)" : ""));
  auto table = [&](const std::string& type) {
    auto groups = timing->children(type);
    if (groups.size() != 1) throw std::runtime_error(q.cell + " " + q.related_pin + "->" + q.output + " has no single " + type);
    return slew_load_table(lib, *groups[0]);
  };

  // Lookup in library units
  Answer a;
  const SlewLoadTable delay = table("cell_" + q.edge);
  const SlewLoadTable transition = table(q.edge + "_transition");
  const double slew = q.slew / scale.time_ns, load = q.load / scale.cap_pf;
  const Table::Lookup d = delay.lookup(slew, load);
  const Table::Lookup t = transition.lookup(slew, load);

  const bool out_1 = d.distance_1 > 0 || t.distance_1 > 0;
  const bool out_2 = d.distance_2 > 0 || t.distance_2 > 0;
  a.extrapolated = d.extrapolated || t.extrapolated;
  a.axis = out_1 && out_2 ? "index_1,index_2" : out_1 ? "index_1" : out_2 ? "index_2" : "";
  a.slew_past = std::max(d.distance_1, t.distance_1) * scale.time_ns;
  a.load_past = std::max(d.distance_2, t.distance_2) * scale.cap_pf;
  if (a.extrapolated) {
    a.delay = a.transition = std::numeric_limits<double>::quiet_NaN();
    return a;
  }
  a.delay = d.value * scale.time_ns;
  a.transition = t.value * scale.time_ns;
  return a;
}

std::string extrapolation_text(const Answer& a) {
  std::string past;
  if (a.slew_past > 0) past = "slew " + num(a.slew_past) + " ns";
  if (a.load_past > 0) past += (past.empty() ? "" : " and ") + std::string("load ") + num(a.load_past) + " pF";
  return a.axis + " (" + past + " past the grid)";
}

}  // namespace obra::liberty

#include "liberty/writer.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace obra::liberty {

namespace {

Attribute simple(const std::string& name, const std::string& value, bool quoted) {
  Attribute a;
  a.name = name;
  a.values.push_back({value, quoted});
  return a;
}
Attribute number_attr(const std::string& name, double v) { return simple(name, liberty_number(v), false); }
Attribute word(const std::string& name, const std::string& v) { return simple(name, v, false); }
Attribute quoted(const std::string& name, const std::string& v) { return simple(name, v, true); }

Attribute complex_attr(const std::string& name, std::vector<Value> values) {
  Attribute a;
  a.name = name;
  a.complex = true;
  a.values = std::move(values);
  return a;
}

std::string number_list(const std::vector<double>& v) {
  std::string s;
  for (size_t i = 0; i < v.size(); ++i) s += (i ? ", " : "") + liberty_number(v[i]);
  return s;
}

Group group(const std::string& type, std::vector<std::string> args) {
  Group g;
  g.type = type;
  g.args = std::move(args);
  return g;
}

bool constraint_table(const std::string& type) { return type == "rise_constraint" || type == "fall_constraint"; }

Group table_group(const std::string& type, const TableOut& t) {
  const bool one_d = t.index_2.empty();
  if (one_d && !constraint_table(type)) throw std::runtime_error(type + ": a delay table needs index_2");
  const size_t rows_wanted = one_d ? 1 : t.index_1.size();
  const size_t row_length = one_d ? t.index_1.size() : t.index_2.size();
  if (t.index_1.size() < 2 || (!one_d && t.index_2.size() < 2) || t.values.size() != rows_wanted)
    throw std::runtime_error(type + ": table of the wrong shape");
  std::string name = constraint_table(type) ? constraint_template_name(t.index_1.size(), t.index_2.size())
                                            : template_name(t.index_1.size(), t.index_2.size());
  Group g = group(type, {name});
  g.attributes.push_back(complex_attr("index_1", {{number_list(t.index_1), true}}));
  if (!one_d) g.attributes.push_back(complex_attr("index_2", {{number_list(t.index_2), true}}));
  std::vector<Value> rows;
  for (const auto& r : t.values) {
    if (r.size() != row_length) throw std::runtime_error(type + ": a row of the wrong length");
    for (double v : r)
      if (!std::isfinite(v)) throw std::runtime_error(type + ": a value that is not finite");
    rows.push_back({number_list(r), true});
  }
  g.attributes.push_back(complex_attr("values", rows));
  return g;
}

Group template_group(const std::string& name, const std::vector<std::string>& variables, const std::vector<size_t>& sizes) {
  Group t = group("lu_table_template", {name});
  for (size_t k = 0; k < variables.size(); ++k) t.attributes.push_back(word("variable_" + std::to_string(k + 1), variables[k]));
  for (size_t k = 0; k < sizes.size(); ++k) {
    std::vector<double> placeholder;
    for (size_t i = 1; i <= sizes[k]; ++i) placeholder.push_back(double(i));
    t.attributes.push_back(complex_attr("index_" + std::to_string(k + 1), {{number_list(placeholder), true}}));
  }
  return t;
}

template <typename T>
void add_sorted(std::vector<T>& list, const T& item) {
  auto at = std::lower_bound(list.begin(), list.end(), item);
  if (at == list.end() || *at != item) list.insert(at, item);
}

}  // namespace

std::string liberty_number(double v) {
  if (!std::isfinite(v)) throw std::runtime_error("a Liberty number that is not finite");
  char buf[40];
  std::snprintf(buf, sizeof buf, "%.7g", v);
  return buf;
}

std::string template_name(size_t n1, size_t n2) {
  return "del_1_" + std::to_string(n1) + "_" + std::to_string(n2);
}

std::string constraint_template_name(size_t n1, size_t n2) {
  if (n2 == 0) return "constraint_" + std::to_string(n1);
  return "vio_" + std::to_string(n1) + "_" + std::to_string(n2);
}

void declare_templates(HeaderOut& h, const CellOut& c) {
  for (const auto& p : c.pins)
    for (const auto& t : p.timings)
      for (const auto& [type, table] : t.tables) {
        const size_t n1 = table.index_1.size(), n2 = table.index_2.size();
        if (!constraint_table(type)) add_sorted(h.table_sizes, {n1, n2});
        else if (n2 == 0) add_sorted(h.pulse_sizes, n1);
        else add_sorted(h.constraint_sizes, {n1, n2});
      }
}

Group header_group(const HeaderOut& h) {
  Group lib = group("library", {h.library});
  auto& a = lib.attributes;
  if (!h.comment.empty()) a.push_back(quoted("comment", h.comment));
  a.push_back(word("technology", "cmos"));
  a.back().complex = true;  // technology (cmos) ;
  a.push_back(word("delay_model", "table_lookup"));
  a.push_back(quoted("time_unit", h.time_unit));
  a.push_back(quoted("voltage_unit", h.voltage_unit));
  a.push_back(quoted("current_unit", "1mA"));
  a.push_back(quoted("pulling_resistance_unit", "1kohm"));
  a.push_back(quoted("leakage_power_unit", "1nW"));
  a.push_back(complex_attr("capacitive_load_unit", {{liberty_number(h.cap_scale), false}, {h.cap_unit, false}}));
  a.push_back(number_attr("nom_process", h.process));
  a.push_back(number_attr("nom_temperature", h.temperature));
  a.push_back(number_attr("nom_voltage", h.voltage));
  a.push_back(number_attr("input_threshold_pct_rise", h.input_rise));
  a.push_back(number_attr("input_threshold_pct_fall", h.input_fall));
  a.push_back(number_attr("output_threshold_pct_rise", h.output_rise));
  a.push_back(number_attr("output_threshold_pct_fall", h.output_fall));
  a.push_back(number_attr("slew_lower_threshold_pct_rise", h.slew_lower_rise));
  a.push_back(number_attr("slew_upper_threshold_pct_rise", h.slew_upper_rise));
  a.push_back(number_attr("slew_lower_threshold_pct_fall", h.slew_lower_fall));
  a.push_back(number_attr("slew_upper_threshold_pct_fall", h.slew_upper_fall));
  a.push_back(number_attr("slew_derate_from_library", h.slew_derate));
  a.push_back(quoted("default_operating_conditions", h.opcond));
  for (const auto& [name, volts] : h.voltage_map)
    a.push_back(complex_attr("voltage_map", {{name, true}, {liberty_number(volts), false}}));

  Group oc = group("operating_conditions", {h.opcond});
  oc.attributes.push_back(number_attr("process", h.process));
  oc.attributes.push_back(number_attr("temperature", h.temperature));
  oc.attributes.push_back(number_attr("voltage", h.voltage));
  lib.groups.push_back(oc);
  for (const auto& [n1, n2] : h.table_sizes)
    lib.groups.push_back(template_group(template_name(n1, n2), {"input_net_transition", "total_output_net_capacitance"}, {n1, n2}));
  for (const auto& [n1, n2] : h.constraint_sizes)
    lib.groups.push_back(template_group(constraint_template_name(n1, n2), {"related_pin_transition", "constrained_pin_transition"}, {n1, n2}));
  for (size_t n1 : h.pulse_sizes)
    lib.groups.push_back(template_group(constraint_template_name(n1, 0), {"related_pin_transition"}, {n1}));
  return lib;
}

Group cell_group(const CellOut& c) {
  Group cell = group("cell", {c.name});
  cell.attributes.push_back(number_attr("area", c.area));
  if (!c.is_isolation_cell.empty()) cell.attributes.push_back(word("is_isolation_cell", c.is_isolation_cell));
  if (!c.always_on.empty()) cell.attributes.push_back(word("always_on", c.always_on));
  if (c.latch) {
    const LatchOut& l = *c.latch;
    if (l.iq.empty() || l.data_in.empty() || l.enable.empty())
      throw std::runtime_error(c.name + ": a latch group needs its state, data_in and enable");
    Group g = group("latch", {l.iq});
    if (!l.iq_n.empty()) g.args.push_back(l.iq_n);
    g.attributes.push_back(quoted("data_in", l.data_in));
    g.attributes.push_back(quoted("enable", l.enable));
    cell.groups.push_back(g);
  }
  for (const auto& pg : c.pg_pins) {
    Group g = group("pg_pin", {pg.name});
    g.attributes.push_back(word("pg_type", pg.pg_type));
    g.attributes.push_back(quoted("voltage_name", pg.voltage_name));
    cell.groups.push_back(g);
  }
  for (const auto& p : c.pins) {
    Group g = group("pin", {p.name});
    g.attributes.push_back(word("direction", p.direction));
    if (p.clock) g.attributes.push_back(word("clock", "true"));
    if (!p.function.empty()) g.attributes.push_back(quoted("function", p.function));
    if (!p.isolation_cell_data_pin.empty()) g.attributes.push_back(word("isolation_cell_data_pin", p.isolation_cell_data_pin));
    if (!p.isolation_cell_enable_pin.empty()) g.attributes.push_back(word("isolation_cell_enable_pin", p.isolation_cell_enable_pin));
    if (!p.always_on.empty()) g.attributes.push_back(word("always_on", p.always_on));
    if (!p.power_down_function.empty()) g.attributes.push_back(quoted("power_down_function", p.power_down_function));
    if (p.rise_capacitance && p.fall_capacitance) {
      g.attributes.push_back(number_attr("capacitance", (*p.rise_capacitance + *p.fall_capacitance) / 2));
      g.attributes.push_back(number_attr("rise_capacitance", *p.rise_capacitance));
      g.attributes.push_back(number_attr("fall_capacitance", *p.fall_capacitance));
    }
    if (p.max_transition) g.attributes.push_back(number_attr("max_transition", *p.max_transition));
    if (p.max_capacitance) g.attributes.push_back(number_attr("max_capacitance", *p.max_capacitance));
    if (!p.related_power_pin.empty()) g.attributes.push_back(quoted("related_power_pin", p.related_power_pin));
    if (!p.related_ground_pin.empty()) g.attributes.push_back(quoted("related_ground_pin", p.related_ground_pin));
    for (const auto& t : p.timings) {
      Group tg = group("timing", {});
      tg.attributes.push_back(quoted("related_pin", t.related_pin));
      if (!t.related_output_pin.empty()) tg.attributes.push_back(quoted("related_output_pin", t.related_output_pin));
      if (!t.timing_sense.empty()) tg.attributes.push_back(word("timing_sense", t.timing_sense));
      tg.attributes.push_back(word("timing_type", t.timing_type));
      if (!t.when.empty()) {
        tg.attributes.push_back(quoted("when", t.when));
        tg.attributes.push_back(quoted("sdf_cond", t.when));
      }
      for (const auto& [type, table] : t.tables) tg.groups.push_back(table_group(type, table));
      g.groups.push_back(tg);
    }
    cell.groups.push_back(g);
  }
  return cell;
}

}  // namespace obra::liberty

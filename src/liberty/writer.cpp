#include "liberty/writer.h"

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

Group table_group(const std::string& type, const TableOut& t) {
  if (t.index_1.size() < 2 || t.index_2.size() < 2 || t.values.size() != t.index_1.size())
    throw std::runtime_error(type + ": table of the wrong shape");
  Group g = group(type, {template_name(t.index_1.size(), t.index_2.size())});
  g.attributes.push_back(complex_attr("index_1", {{number_list(t.index_1), true}}));
  g.attributes.push_back(complex_attr("index_2", {{number_list(t.index_2), true}}));
  std::vector<Value> rows;
  for (const auto& r : t.values) {
    if (r.size() != t.index_2.size()) throw std::runtime_error(type + ": a row of the wrong length");
    for (double v : r)
      if (!std::isfinite(v)) throw std::runtime_error(type + ": a value that is not finite");
    rows.push_back({number_list(r), true});
  }
  g.attributes.push_back(complex_attr("values", rows));
  return g;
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
  for (const auto& [n1, n2] : h.table_sizes) {
    Group t = group("lu_table_template", {template_name(n1, n2)});
    t.attributes.push_back(word("variable_1", "input_net_transition"));
    t.attributes.push_back(word("variable_2", "total_output_net_capacitance"));
    std::vector<double> i1, i2;
    for (size_t i = 1; i <= n1; ++i) i1.push_back(double(i));
    for (size_t i = 1; i <= n2; ++i) i2.push_back(double(i));
    t.attributes.push_back(complex_attr("index_1", {{number_list(i1), true}}));
    t.attributes.push_back(complex_attr("index_2", {{number_list(i2), true}}));
    lib.groups.push_back(t);
  }
  return lib;
}

Group cell_group(const CellOut& c) {
  Group cell = group("cell", {c.name});
  cell.attributes.push_back(number_attr("area", c.area));
  for (const auto& pg : c.pg_pins) {
    Group g = group("pg_pin", {pg.name});
    g.attributes.push_back(word("pg_type", pg.pg_type));
    g.attributes.push_back(quoted("voltage_name", pg.voltage_name));
    cell.groups.push_back(g);
  }
  for (const auto& p : c.pins) {
    Group g = group("pin", {p.name});
    g.attributes.push_back(word("direction", p.direction));
    if (!p.function.empty()) g.attributes.push_back(quoted("function", p.function));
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
      tg.attributes.push_back(word("timing_sense", t.timing_sense));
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

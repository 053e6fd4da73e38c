#include "plan/deck_parts.h"

#include <algorithm>
#include <cstdio>
#include <stdexcept>

namespace obra::plan::deck_parts {

units::LibraryUnits lib_units(const Corner& c) {
  return units::LibraryUnits::from_header(c.time_unit, c.cap_scale, c.cap_unit, c.voltage_unit);
}

std::string volts(double v) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.6g", v);
  return buf;
}

std::string model_file(const Corner& c) {
  if (c.model_file.empty()) throw std::runtime_error("corner " + c.name + " has no reduced model file: run obra plan");
  return c.model_file;
}

std::string supply_lines(const Plan& plan, const CellInfo& cell) {
  std::string s;
  for (const auto& pg : cell.pg_pins) {
    auto it = plan.corner.voltage_map.find(pg.voltage_name);
    if (it == plan.corner.voltage_map.end())
      throw std::runtime_error(cell.name + ": pg_pin " + pg.name + " voltage " + pg.voltage_name + " is not in voltage_map");
    s += "V" + pg.name + " " + pg.name + " 0 " + volts(it->second) + "\n";
  }
  for (const auto& port : cell.ports) {
    bool known = std::any_of(cell.pg_pins.begin(), cell.pg_pins.end(), [&](const PgPinInfo& g) { return g.name == port; }) ||
                 std::any_of(cell.pins.begin(), cell.pins.end(), [&](const PinInfo& p) { return p.name == port; });
    if (!known) throw std::runtime_error(cell.name + ": netlist port " + port + " is neither a pin nor a pg_pin of the kit's Liberty");
  }
  if (!s.empty()) s.pop_back();
  return s;
}

std::string side_lines(const std::map<std::string, bool>& side, double vdd) {
  if (side.empty()) return "* (none)";
  std::string s;
  for (const auto& [pin, level] : side) s += "V" + pin + " " + pin + " 0 " + (level ? volts(vdd) : std::string("0")) + "\n";
  s.pop_back();
  return s;
}

std::string join(const std::vector<std::string>& v) {
  std::string s;
  for (size_t i = 0; i < v.size(); ++i) s += (i ? " " : "") + v[i];
  return s;
}

}  // namespace obra::plan::deck_parts

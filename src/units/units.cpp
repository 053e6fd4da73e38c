#include "units/units.h"

#include <cctype>
#include <cmath>
#include <cstdio>

namespace obra::units {

namespace {

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

double voltage_unit_volts(const std::string& text) {
  const std::string v = lower(text);
  if (v == "1v") return 1.0;
  if (v == "100mv") return 100e-3;
  if (v == "10mv") return 10e-3;
  if (v == "1mv") return 1e-3;
  throw UnitError("voltage_unit \"" + text + "\": expected 1V, 100mV, 10mV or 1mV");
}

std::string spice_number(double value, char suffix, const char* what, double library_value) {
  if (!std::isfinite(value))
    throw UnitError(std::string(what) + " " + std::to_string(library_value) +
                    " (library units) is not a finite number");
  char buf[40];
  std::snprintf(buf, sizeof buf, "%.10g%c", value, suffix);
  return buf;
}

}  // namespace

// Liberty allows only these unit strings; a value outside them is a typo or a
// library this code was never checked against, so it stops the run.
double time_unit_seconds(const std::string& text) {
  const std::string t = lower(text);
  if (t == "1ns") return 1e-9;
  if (t == "100ps") return 100e-12;
  if (t == "10ps") return 10e-12;
  if (t == "1ps") return 1e-12;
  throw UnitError("time_unit \"" + text + "\": expected 1ns, 100ps, 10ps or 1ps");
}

double capacitive_load_unit_farads(double scale, const std::string& unit) {
  if (!(std::isfinite(scale) && scale > 0))
    throw UnitError("capacitive_load_unit scale " + std::to_string(scale) + ": expected a positive number");
  const std::string c = lower(unit);
  if (c == "pf") return scale * 1e-12;
  if (c == "ff") return scale * 1e-15;
  throw UnitError("capacitive_load_unit unit \"" + unit + "\": expected pf or ff");
}

LibraryUnits LibraryUnits::from_header(const std::string& time_unit, double cap_scale,
                                       const std::string& cap_unit,
                                       const std::string& voltage_unit) {
  LibraryUnits u;
  u.time_s = time_unit_seconds(time_unit);
  u.cap_f = capacitive_load_unit_farads(cap_scale, cap_unit);
  u.volt_v = voltage_unit_volts(voltage_unit);
  return u;
}

std::string LibraryUnits::deck_time(double t) const {
  return spice_number(t * time_s / 1e-9, 'n', "time", t);
}

std::string LibraryUnits::deck_cap(double c) const {
  return spice_number(c * cap_f / 1e-12, 'p', "capacitance", c);
}

// A NaN from a failed measure must not become a table value.
double LibraryUnits::time_from_seconds(double s) const {
  if (!std::isfinite(s)) throw UnitError("measured time " + std::to_string(s) + " s is not finite");
  return s / time_s;
}

double LibraryUnits::cap_from_farads(double f) const {
  if (!std::isfinite(f))
    throw UnitError("measured capacitance " + std::to_string(f) + " F is not finite");
  return f / cap_f;
}

double parse_spice_number(const std::string& text) {
  size_t used = 0;
  double v = 0;
  try {
    v = std::stod(text, &used);
  } catch (const std::exception&) {
    throw UnitError("'" + text + "' is not a SPICE number");
  }
  std::string rest = lower(text.substr(used));
  double scale = 1;
  if (rest.rfind("meg", 0) == 0) scale = 1e6;
  else if (!rest.empty()) {
    switch (rest[0]) {
      case 'f': scale = 1e-15; break;
      case 'p': scale = 1e-12; break;
      case 'n': scale = 1e-9; break;
      case 'u': scale = 1e-6; break;
      case 'm': scale = 1e-3; break;
      case 'k': scale = 1e3; break;
      case 'g': scale = 1e9; break;
      case 't': scale = 1e12; break;
      default:
        if (!std::isalpha(static_cast<unsigned char>(rest[0]))) throw UnitError("'" + text + "' is not a SPICE number");
    }
  }
  if (!std::isfinite(v)) throw UnitError("'" + text + "' is not a finite SPICE number");
  return v * scale;
}

}  // namespace obra::units

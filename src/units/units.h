// The one place where library units meet SPICE numbers. Every load and time
// written into a deck goes through here, with an explicit SPICE suffix, so a
// pF value can never reach ngspice as fF (architecture section 10).
#pragma once

#include <stdexcept>
#include <string>

namespace obra::units {

struct UnitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct LibraryUnits {
  double time_s = 1e-9;   // one library time unit, in seconds (time_unit : "1ns")
  double cap_f = 1e-12;   // one library capacitance unit, in farads (capacitive_load_unit(1, "pf"))
  double volt_v = 1.0;    // one library voltage unit, in volts (voltage_unit : "1V")

  // From the library header: time_unit ("1ps", "10ps", "100ps", "1ns"),
  // capacitive_load_unit's scale and unit ("pf", "ff"), voltage_unit ("1V",
  // "100mV", "10mV", "1mV"). Anything else throws UnitError naming it.
  static LibraryUnits from_header(const std::string& time_unit, double cap_scale,
                                  const std::string& cap_unit, const std::string& voltage_unit);

  // Library time -> SPICE text in ns, "%.10g" then 'n': 0.0531329 -> "0.0531329n".
  std::string deck_time(double t) const;
  // Library capacitance -> SPICE text in pF, "%.10g" then 'p': 0.0005 -> "0.0005p".
  std::string deck_cap(double c) const;

  // Measured SPICE values back into library units: 1.2e-11 s -> 0.012 (ns library).
  double time_from_seconds(double s) const;
  double cap_from_farads(double f) const;  // 5.187e-15 F -> 0.005187 (pF library)
};

// One unit of a Liberty time_unit ("1ns", "100ps", "10ps", "1ps"), in
// seconds; and one unit of capacitive_load_unit (scale, "pf" or "ff"), in
// farads. Anything else throws UnitError naming the attribute.
double time_unit_seconds(const std::string& time_unit);
double capacitive_load_unit_farads(double scale, const std::string& unit);

// A SPICE number with its scale suffix (f p n u m k meg, case-insensitive;
// letters after the suffix are units and ignored, as ngspice does):
// "1e+06u" -> 1, "0.0005p" -> 5e-16. Anything else throws naming the text.
double parse_spice_number(const std::string& text);

}  // namespace obra::units

// Liberty written by OBRA: the library header (units, thresholds, operating
// conditions, voltage_map, table templates) and one cell group per cell, built
// as Liberty groups and printed by the printer. Values come from OBRA's own
// runs; nothing here reads the kit's tables.
#pragma once
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/ast.h"

namespace obra::liberty {

struct HeaderOut {
  std::string library;            // obra_sky130_fd_sc_hd__tt_025C_1v80
  std::string opcond;             // operating_conditions name
  double process = 1, temperature = 25, voltage = 1.8;
  std::string time_unit = "1ns", voltage_unit = "1V";
  double cap_scale = 1;
  std::string cap_unit = "pf";
  double input_rise = 50, input_fall = 50, output_rise = 50, output_fall = 50;
  double slew_lower_rise = 20, slew_upper_rise = 80, slew_lower_fall = 20, slew_upper_fall = 80;
  double slew_derate = 1;
  std::map<std::string, double> voltage_map;
  std::vector<std::pair<size_t, size_t>> table_sizes;   // one lu_table_template per (index_1, index_2) size
  std::vector<std::pair<size_t, size_t>> constraint_sizes;  // setup and hold: vio_<n1>_<n2>
  std::vector<size_t> pulse_sizes;                       // min_pulse_width (1-D): constraint_<n1>
  std::string comment;            // what made it
};

struct TableOut {
  std::vector<double> index_1, index_2;      // index_2 empty: a 1-D constraint table
  std::vector<std::vector<double>> values;   // values[i][j]; one row for a 1-D table
};
struct TimingOut {
  std::string related_pin, timing_sense, timing_type, when;   // timing_sense "" for a constraint
  std::string related_output_pin;                             // min_pulse_width
  std::vector<std::pair<std::string, TableOut>> tables;  // cell_rise, rise_transition, ..., rise_constraint
};
struct PinOut {
  std::string name, direction, function, related_power_pin, related_ground_pin;
  bool clock = false;                                       // clock : true
  std::string isolation_cell_data_pin, isolation_cell_enable_pin, always_on;  // "true", "false" or "" (not written)
  std::string power_down_function;
  std::optional<double> rise_capacitance, fall_capacitance;  // inputs
  std::optional<double> max_capacitance, max_transition;
  std::vector<TimingOut> timings;
};
struct PgPinOut {
  std::string name, pg_type, voltage_name;
};
struct LatchOut {
  std::string iq, iq_n, data_in, enable;   // latch ("IQ","IQ_N") { data_in : "D"; enable : "SLEEP_B"; }
};
struct CellOut {
  std::string name;
  double area = 0;
  std::string is_isolation_cell, always_on;   // "true", "false" or "" (not written)
  std::optional<LatchOut> latch;
  std::vector<PgPinOut> pg_pins;
  std::vector<PinOut> pins;
};

// Name of the table template of a size: del_1_13_13, as the kit's del_1_7_7.
std::string template_name(size_t n1, size_t n2);
// Name of a constraint template: vio_3_3 for setup and hold, constraint_3
// for a 1-D pulse width (n2 = 0).
std::string constraint_template_name(size_t n1, size_t n2);
// Adds the template sizes that the cell's tables use to the header's lists,
// each list kept sorted and without repeats.
void declare_templates(HeaderOut& h, const CellOut& c);
Group header_group(const HeaderOut& h);   // a library group with no cells
Group cell_group(const CellOut& c);
// Numbers as Liberty text: 7 significant digits (a femtosecond in ns tables).
std::string liberty_number(double v);

}  // namespace obra::liberty

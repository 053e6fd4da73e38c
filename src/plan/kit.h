#pragma once
#include <map>
#include <string>
#include <vector>

#include "liberty/ast.h"

namespace obra::plan {

constexpr const char* kCellPrefix = "sky130_fd_sc_hd__";

struct Thresholds {
  double input_rise = 0, input_fall = 0;        // input_threshold_pct_*
  double output_rise = 0, output_fall = 0;      // output_threshold_pct_*
  double slew_lower_rise = 0, slew_upper_rise = 0;
  double slew_lower_fall = 0, slew_upper_fall = 0;
  double slew_derate = 1;                       // slew_derate_from_library
};

struct Corner {
  std::string kit;            // sky130A
  std::string name;           // tt_025C_1v80
  std::string section;        // the model library's section: tt, ss, ff, sf, fs
  double temp = 0;            // operating_conditions temperature, C
  double vdd = 0;             // operating_conditions voltage, V
  std::string opcond;         // operating_conditions name
  std::string time_unit;      // "1ns"
  double cap_scale = 1;       // capacitive_load_unit (1, "pf")
  std::string cap_unit;       // "pf"
  std::string voltage_unit;   // "1V"
  std::map<std::string, double> voltage_map;
  Thresholds th;
  std::string lib_path;       // the kit's Liberty for the corner
  std::string models_path;    // libs.tech/combined/sky130.lib.spice
  std::string model_file;     // the plan's reduced models of the section, which every deck includes
  std::string spice_path;     // the kit's cell netlists
  std::string lef_path;       // the kit's cell LEF (area)
};

// The kit's power-intent attributes, kept as the kit writes them: "true" or
// "false" for the flags, the expression for power_down_function, "" where the
// kit states none.
struct KitPin {
  std::string name, direction, function;
  bool clock = false;                     // clock : true
  std::string isolation_cell_data_pin, isolation_cell_enable_pin, always_on;
  std::string power_down_function;        // (!VPWR+VGND)
};
struct KitPgPin {
  std::string name, pg_type, voltage_name;
};
// The axes of one delay or constraint table, each positive and strictly
// increasing; empty where the table has none.
struct KitGrid {
  std::string table;    // cell_rise, cell_fall, rise_transition, fall_transition, rise_constraint, fall_constraint
  std::string where;    // file:line of the table group
  std::vector<double> index_1, index_2;
};
struct KitTiming {
  std::string output;   // the pin whose group holds it: the output of a delay arc, the constrained pin of a constraint
  std::string related_pin, timing_sense, timing_type, when;
  std::string related_output_pin;         // min_pulse_width: the output that judges the pulse
  std::vector<std::string> tables;        // its table groups, in file order (cell_rise, rise_constraint, ...)
  std::string where;                      // file:line of the timing group
  std::vector<KitGrid> grids;             // in the order of KitGrid::table's list, not file order
  std::vector<double> index_1, index_2;   // of the first of its grids (index_2 empty for a 1-D table)
};
struct KitLatch {
  std::string iq, iq_n;       // latch ("IQ","IQ_N")
  std::string data_in, enable;  // as written: "D", "SLEEP_B" (an active-low enable: "!G")
};
// No table value is taken from the kit: only names, units, thresholds and
// the index_1 / index_2 of each timing table.
struct KitCell {
  std::string name;  // full name
  std::vector<KitPin> pins;
  std::vector<KitPgPin> pg_pins;
  std::vector<KitTiming> timings;
  bool has_latch = false;
  KitLatch latch;             // when has_latch
  std::string is_isolation_cell, always_on;
};

// $PDK_ROOT, or an error saying it is unset.
std::string pdk_root();
// Kits under $PDK_ROOT that hold sky130_fd_sc_hd Liberty, sorted.
std::vector<std::string> known_kits(const std::string& pdk_root);
// tt, ss, ff are short for tt_025C_1v80, ss_100C_1v40, ff_n40C_1v95.
std::string expand_corner(const std::string& corner);
// Corner names of the kit's sky130_fd_sc_hd Liberty files, sorted.
std::vector<std::string> known_corners(const std::string& pdk_root, const std::string& kit);
// Paths of the kit and corner, after checking both exist (errors name the known ones).
Corner locate(const std::string& pdk_root, const std::string& kit, const std::string& corner);
// The model section from the corner name's process letters, checked against
// the `.lib` sections of the combined model library.
std::string model_section(const std::string& corner_name, const std::string& models_path);
// Fills the header fields of `c` from the parsed library group.
void read_header(const liberty::Group& library, Corner& c);
// One cell (full name); an unknown one is an error naming the lpflow cells.
// A latch group without data_in or enable, a second latch group, or another
// sequential group (ff, ff_bank, latch_bank, statetable) is an error naming
// the cell and the line. So is an index_1 or index_2 of a delay or
// constraint table that is garbled, not positive or not strictly increasing,
// naming also the timing group and the table.
KitCell read_cell(const liberty::Group& library, const std::string& full_name);
// "cell X, A->Y when B" or "cell X, SLEEP_B->D (setup_falling)": a timing
// group in messages.
std::string timing_group_name(const std::string& cell, const KitTiming& t);
// The first table of the group whose index_1 or index_2 differs from that of
// its first table, named with its file and line, the group and both tables;
// "" where they all agree.
std::string grid_disagreement(const std::string& cell, const KitTiming& t);
// What is wrong with a power_down_function over a cell's pg_pins: a garbled
// expression or a name that is no pg_pin; "" where it is sound.
std::string power_down_function_problem(const std::string& expr, const std::vector<std::string>& pg_pins);
// SIZE w BY h of a MACRO in a LEF file, in um^2.
double lef_area(const std::string& lef_path, const std::string& macro);

}  // namespace obra::plan

// A Liberty NLDM table (cell_rise, cell_fall, rise_transition,
// fall_transition, ...) and its lookup as an STA engine reads it.
#pragma once

#include <string>
#include <vector>

#include "liberty/ast.h"

namespace obra::liberty {

// A 1-D table (a min_pulse_width's rise_constraint) has an empty index_2
// and one row, values[0][i] at index_1[i], as Liberty writes it.
struct Table {
  std::vector<double> index_1;              // input transition (ns), strictly increasing
  std::vector<double> index_2;              // output load (pF), strictly increasing; empty for 1-D
  std::vector<std::vector<double>> values;  // values[i][j] at (index_1[i], index_2[j])
  std::string source;  // "file:line: cell_rise (...)" for messages; may be empty

  bool one_dimensional() const { return index_2.empty(); }

  // Sizes agree, >= 2 points per axis, strictly increasing, all finite;
  // otherwise throws std::runtime_error naming the source and the fault.
  void validate() const;

  struct Lookup {
    double value;
    bool extrapolated;  // the point lies outside the grid on some axis
    std::string axis;   // "", "index_1", "index_2" or "index_1,index_2"
    double distance;    // beyond the end, in the axis' unit; index_1's when both
    double distance_1;  // beyond the end of index_1 (ns), 0 inside
    double distance_2;  // beyond the end of index_2 (pF), 0 inside
  };

  // Bilinear interpolation in the cell holding (x1, x2), as OpenSTA reads a
  // table. Outside the grid: linear extrapolation from the end cell, with
  // extrapolated = true; the caller decides whether that is acceptable.
  // A point exactly on the first or last index value is inside.
  // Validates the table first; a non-finite x1 or x2 throws. A 1-D table is
  // linear in index_1 and ignores x2.
  Lookup lookup(double x1, double x2) const;
};

// A table group such as cell_rise ("del_1_7_7") { index_1 (...); index_2
// (...); values (...); }, validated. Errors name the file and line. Only a
// rise_constraint or fall_constraint may lack index_2 (a 1-D table).
Table table_from_group(const Group& g);

}  // namespace obra::liberty

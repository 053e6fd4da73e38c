// One DC table of a node graph: the current that a group of series branches
// drives into its node, over one or two switching gate voltages and the
// node's own voltage, on a regular grid shared by every axis
// (templates/branch.sp). Multilinear between grid points; a lookup outside
// the sweep is an error, never a clamp.
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace obra::fit {

struct GridTable {
  std::string name;                 // for messages: which branch table
  int dims = 2;                     // axes: the gate(s), then the node
  double v0 = 0, dv = 0;
  int n = 0;                        // points per axis: v0 + i*dv
  std::vector<double> current;      // amperes into the node, row-major over (gate 1, gate 2, node): [(i1 * n + i2) * n + j]

  // 2 or 3 axes, at least 2 points and a positive step, n^dims currents,
  // all finite. Throws FitError naming the table and the fault.
  void validate() const;
  // v[0 .. dims-1]: the gate voltage(s) in the table's order, then the node's.
  double at(const double* v) const;
  // max |dI/dV_node| over the grid (neighbouring points along the node axis), S.
  double max_abs_slope() const;
  double v_max() const { return v0 + (n - 1) * dv; }

  // A table sampled from a known law: synthetic tables for tests.
  static GridTable sample(std::string name, int dims, double lo, double hi, double step,
                          const std::function<double(const double* v)>& current);
};

}  // namespace obra::fit

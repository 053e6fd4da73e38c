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
 private:
  mutable double slope_[3] = {-1, -1, -1}, least_ = 0;
  mutable bool least_known_ = false;
 public:

  // 2 or 3 axes, at least 2 points and a positive step, n^dims currents,
  // all finite. Throws FitError naming the table and the fault.
  void validate() const;
  // v[0 .. dims-1]: the gate voltage(s) in the table's order, then the node's.
  double at(const double* v) const;
  // The corners and weights of v, for several tables on one grid.
  struct Stencil {
    size_t offset[8];
    double weight[8];
    int count = 0;
  };
  Stencil stencil(const double* v) const;
  double at(const Stencil& s) const;
  // max |dI/dV| along one axis over the grid (neighbouring points), S; without
  // an axis, along the node's. Both are computed once per axis, from `current`
  // as it is at the first call: the step rule asks for them at every edge.
  double max_abs_slope(int axis) const;
  double max_abs_slope() const { return max_abs_slope(dims - 1); }
  double least() const;  // the least value of the grid, computed once

  double v_max() const { return v0 + (n - 1) * dv; }

  // A table sampled from a known law: synthetic tables for tests.
  static GridTable sample(std::string name, int dims, double lo, double hi, double step,
                          const std::function<double(const double* v)>& current);
};

}  // namespace obra::fit

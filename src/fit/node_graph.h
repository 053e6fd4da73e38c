// The physical form of an arc whose path has feedback, series stacks that
// switch together, or loads that switch (a latch's arcs): a node graph. Every node is a state;
// its current is the sum of its branch tables (GridTable), each over its
// gate voltages (the input ramp or other nodes) and the node itself. A
// branch from a rail drives one node. A branch between two nodes (a series
// stack's inner node and the node below it) has the other node as its last
// gate axis, and its current leaves that source node as it enters its own:
//
//   M dV/dt = I(V, Vin) + b dVin/dt
//
// M holds each node's capacitance and the Miller capacitances between a node
// and its driver (b for a driver that is the input); the output node also
// carries the load. Nodes on the path from the related pin to the output
// have fitted capacitances, exp(theta) each; nodes off the path take a device
// estimate scaled by one shared fitted factor exp(theta), so the parameter
// count stays small whatever the node count (design-review R1).
//
// Capacitance tables add the devices' own charge per volt, which changes
// across the swing: each holds dQ_i/dV_j of one device group over the
// group's nets, from the small-signal sweep at its DC points, and adds to
// M (and to b where a column is the input) at the state of every step. M
// is then neither constant nor symmetric and is solved by LU at each step.
//
// Each output edge has its own tables, capacitance tables and preset (the
// data level differs), sharing the constant capacitances. The state before
// the edge is the DC solution nearest the preset levels with the input at
// its starting level, so the stored state of a latch comes from its preset,
// not from a DC solve of the whole loop. Integration, step rule and
// measurement are those of ChainForm.
#pragma once

#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "fit/grid_table.h"
#include "fit/stage_chain.h"

namespace obra::fit {

struct GraphForm {
  static constexpr int kInput = -1;   // a table axis or a Miller capacitance's far end: the input ramp

  struct Table {
    GridTable table;
    std::vector<int> gates;  // node index (or kInput) of each gate axis, in the table's order
    int node = 0;            // the node it drives (its last axis)
    int source = -1;         // a branch between two nodes: the node its current leaves (also the last of gates); -1 for a rail
  };
  // A node's theta: no constant capacitance, only what its capacitance tables give.
  static constexpr int kTablesOnly = -2;
  struct CapTable {
    std::string name;
    std::vector<int> nets;           // node index (or kInput) of each axis, in the tables' order
    std::vector<GridTable> entries;  // [i * k + j]: dQ(nets[i]) / dV(nets[j]) in farads (the grid's `current`), k = nets.size()
    int factor = -1;                 // theta index of its factor, bounded as the shared one; -1: 1
  };
  struct Variant {
    std::vector<Table> tables;
    std::vector<double> preset;  // volts per node: where the DC solution before the edge is sought
    std::vector<CapTable> caps;  // the devices' capacitances at this edge's static levels
  };
  struct Node {
    std::string name;
    int theta = -1;          // >= 0: fitted, exp(theta[this]) F; -1: device_f * exp(theta[shared]); kTablesOnly: 0
    double device_f = 0;     // the device estimate of a node off the path, F
    bool stack = false;      // an inner node of a series stack (messages name it so)
  };
  struct Miller {
    int node = 0, source = kInput;  // between the two; source kInput couples to the input ramp
    int theta = 0;                  // exp(theta[this]) F
  };

  std::vector<Node> nodes;
  std::vector<Miller> millers;
  int shared = -1;         // theta index of the factor of the device estimates (-1: none used)
  // The shared factor is exp(B tanh(theta / B)): 1 at theta = 0 and never
  // beyond 1/4 or 4. The points barely see a node off the path, and an
  // unbounded factor ran to 0.003 on the latch's feedback node, a node of
  // 8 aF that asked for a 4 fs step.
  static constexpr double kSharedBound = 1.3862943611198906;  // ln 4
  double shared_factor(const std::vector<double>& theta) const;
  static double bounded_factor(double theta);
  int output = -1;         // node index of the output; it carries the load
  Variant rise, fall;      // by the output's edge
  Thresholds th;
  double t_edge_s = spice::kEdgeStartSeconds;  // only the window's length depends on it

  static constexpr int kMinSteps = ChainForm::kMinSteps;
  static constexpr long kMaxSteps = ChainForm::kMaxSteps;
  long max_steps = kMaxSteps;  // tests lower it
  // Newton iterations for the state before the edge; a DC solution of a few
  // nodes from rail levels converges in well under 20 on real tables.
  static constexpr int kMaxNewton = 60;

  // Called with the input and the state at every evaluation of the edge's
  // derivative, RK4's inner stages included; empty: none.
  std::function<void(double vin, const std::vector<double>& v)> observer;

  // Checks the indices, tables and presets; throws FitError naming the fault.
  void validate() const;
  size_t parameter_count() const;
  // The state before the edge: input at vin, from the variant's preset.
  std::vector<double> steady_state(bool output_rises, double vin) const;
  // One edge of the input ramp into load_f, as ChainForm::simulate.
  EdgeResult simulate(const std::vector<double>& theta, const Edge& e, double tramp_s, double load_f) const;
  double window_s(double tramp_s, double load_f) const;
  double step_s(const std::vector<double>& theta, bool output_rises, double tramp_s, double load_f) const;

 private:
  mutable std::map<std::pair<bool, double>, std::vector<double>> steady_cache_;  // depends on no theta
};

}  // namespace obra::fit

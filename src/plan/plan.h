#pragma once
#include <map>
#include <string>
#include <vector>

#include "plan/arcs.h"
#include "plan/design.h"
#include "plan/kit.h"
#include "netlist/subckt.h"

namespace obra::plan {

// The most transients one plan may ask for. Why this count: CI has 120
// minutes on 2 cores for both views, verify, the chain and two signoff runs;
// a transient costs 0.15 to 1 s in a batch deck (architecture section 13), so
// 8,000 transients are at most about 70 minutes of one core, 35 on two.
constexpr size_t kMaxTransients = 8000;
// Throws when n transients are above kMaxTransients.
void check_transients(size_t n);
// The most DC sweeps one plan may ask for: each is a 121 x 121 point sweep of
// one stage, 1 to 1.5 s with the reduced models and its table in one
// wrdata (20 s with the kit's whole library and an echo per point); 40 is
// about a minute of one core.
constexpr size_t kMaxDcSweeps = 40;
void check_dc_sweeps(size_t n);
// The most DC points: a two-axis table of 14,641 points takes about 2 s in
// ngspice and a three-axis one of 226,981 about 21 s (the times of the 0.4 V
// sweeps scaled by their points), so a million points is under two and a
// half minutes of one core.
constexpr size_t kMaxDcPoints = 1000000;
void check_dc_points(size_t n);
// The most small-signal runs of the capacitance sweeps: one run takes about
// 2 ms in ngspice, so 100,000 are under four minutes of one core.
constexpr size_t kMaxCapacitanceRuns = 100000;
void check_capacitance_runs(size_t n);

// The DC sweeps of a stage or a node graph's tables: each node 0.6 V past
// each rail of voltage_map, in 25 mV steps. The fitted forms of the lpflow
// buffers drive an inner node up to 0.54 V past a rail at the fastest input,
// which a 0.4 V sweep did not hold (clkbufkapwr_1, isobufsrc_8 and
// isobufsrc_16 were left out). Past about 0.6 V the drain junctions begin to
// conduct, so a wider sweep only steepens the table (up to 2.6 times more
// integration steps at 0.7 V) and spends DC points the three-axis tables need.
constexpr double kSweepMargin = 0.6;
constexpr double kSweepStep = 0.025;

struct PinInfo {
  std::string name, direction, function;
  std::string related_power_pin, related_ground_pin;
  bool clock = false;   // clock : true (a latch's enable)
  std::string isolation_cell_data_pin, isolation_cell_enable_pin, power_down_function;  // as the kit states them, "" where it does not
  std::string always_on;
};
struct PgPinInfo {
  std::string name, pg_type, voltage_name;
};
struct CellInfo {
  std::string name;               // full name
  double area = 0;                // um^2, from the kit LEF's SIZE
  std::string netlist;            // the cell's subcircuit, extracted by plan under <work>/netlists/<view>/
  std::vector<std::string> ports; // subcircuit port order
  std::string sweep_subckt;       // what the DC sweeps instantiate: the cell, or its variant with inner stage nets as ports
  std::string sweep_netlist;
  std::vector<std::string> sweep_ports;
  std::vector<PinInfo> pins;
  std::vector<PgPinInfo> pg_pins;
  KitLatch latch;                 // the latch group as the kit writes it; empty names for a combinational cell
  std::string is_isolation_cell, always_on;   // "true", "false", or "" where the kit states none
  bool has_latch() const { return !latch.data_in.empty(); }
};
struct Point {
  std::string arc;     // Arc::id()
  std::string id;      // point_id(index_1, index_2)
  int i = 0, j = 0;    // position in the written index_1 / index_2
  double index_1 = 0;  // input transition, ns
  double index_2 = 0;  // output load, pF
  std::string role;    // "fit": one of the arc's budget points, on the kit's grid
};
struct Stage {
  std::string arc;     // Arc::id()
  std::string id;      // s1, s2, ... from the input
  std::string input, output;   // the stage's driving and driven nets
  double vlow = 0, vhigh = 0, vstep = 0;
  int count = 0;       // sweep points per axis
  double cn0 = 0, cm0 = 0;     // the fit's fixed start for the stage's node and Miller capacitances, F
};
// One DC table of a node graph (netlist/graph.h), swept by
// templates/branch.sp over the subcircuit of its devices alone: the node
// inner, the first gate outer, the second gate (if any) in a .control loop.
// A capacitance group has the same fields, its axes being its gates and its
// node, and is swept by templates/cap.sp.
struct BranchTable {
  std::string arc;      // Arc::id()
  std::string id;       // b1, b2, ...
  std::string edges;    // the output edges whose graph uses it: "rise", "fall" or "rise fall"
  std::string node;
  std::vector<std::string> gates;    // 1 or 2 switching gate nets, the source last where there is one
  std::map<std::string, bool> held;  // gate nets at a static level (ports, or inner nets the statics set), held by the sweep
  std::vector<std::string> devices;  // the kit netlist's device names
  std::string subckt;                // its devices alone, in `netlist`
  std::string netlist;
  std::vector<std::string> ports;
  double vlow = 0, vhigh = 0, vstep = 0;
  int count = 0;        // sweep points per axis
  std::string source;                // a series branch between two nodes: the node it draws from (the last of gates); "" for a rail
  int dims() const { return int(gates.size()) + 1; }
};
// A node of an arc's node graph.
struct GraphNodeInfo {
  std::string arc, net;
  bool on_path = false;
  std::string driver;   // on the path: the net before it
  bool preset_rise = false, preset_fall = false;  // level before the measured edge of each output edge
  bool stack = false;   // an inner net of a series stack that switches with the related pin
};
struct PinCap {
  std::string cell, pin, output;
  std::map<std::string, bool> side;  // a sensitising state of the pin's first arc
  double slew = 0, load = 0;         // ns, pF: the kit grid's middle index_1 and index_2
};
struct Plan {
  Corner corner;
  std::string view = "plain";
  std::vector<CellInfo> cells;
  std::vector<Arc> arcs;
  std::vector<Point> points;
  std::vector<PinCap> pincaps;
  std::vector<Stage> stages;
  std::vector<BranchTable> branches;
  std::vector<BranchTable> capacitances;  // a graph's device groups for templates/cap.sp: node and gates are its axes
  std::vector<GraphNodeInfo> graph_nodes;
  std::vector<Constraint> constraints;
  int budget = 10;
  std::string design = kDefaultDesign;
  std::map<std::string, std::string> netlist_texts;  // cell -> subcircuit text, written by write()
  std::string model_text;                  // corner.model_file's text, written by write()
  std::vector<std::string> model_inputs;   // every kit file the reduction read

  size_t transients() const;   // two per fit point (one per edge), two per pin capacitance, the constraints' trials at most
  size_t verify_transients() const;  // verify --dense at most: two per written point and cell centre of the 13 x 13 candidates
  size_t dc_points() const;    // every stage sweep and branch table
  size_t capacitance_runs() const;  // one small-signal run per axis at every point of each capacitance sweep
  void write(const std::string& plan_dir) const;
  static Plan read(const std::string& plan_dir);
  const CellInfo& cell(const std::string& name) const;
  const Arc& arc(const std::string& id) const;
  const Constraint& constraint(const std::string& id) const;
};

// The fit's start for the node capacitance of `out` and its Miller
// capacitance to `in`, farads, from the device sizes of the cell.
std::pair<double, double> capacitance_start(const netlist::Subckt& sub, const std::string& in, const std::string& out);

// A point's name from its values, not its place in a grid, so its deck
// stanza and cache key stay the same whatever grid or design asks for it.
std::string point_id(double index_1, double index_2);

// Short names of cells.txt (whitespace separated, '#' comments); the prefix
// sky130_fd_sc_hd__ is added where missing.
std::vector<std::string> read_cell_list(const std::string& path);

struct PlanRequest {
  std::string kit = "sky130A";
  std::string corner = "tt";
  std::vector<std::string> cells;  // full names
  std::string work = "build/obra";
  int budget = 10;     // transient points per arc
  std::string design = kDefaultDesign;   // the point design (plan/design.h)
};
// The plan reads the kit's Liberty for the corner (header, pins, functions,
// grids), the cells' netlists and the LEF (area), and copies no table value.
// Builds the plan; every error (kit, corner, cell, sense, count) is raised
// before anything is written.
Plan make_plan(const PlanRequest& request);

}  // namespace obra::plan

#include "fit/node_graph.h"

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <string>

#include "fit/fit_error.h"
#include "fit/output_crossings.h"

namespace obra::fit {

namespace {

struct Capacitances {
  std::vector<double> node, miller;  // farads
};

}  // namespace

void GraphForm::validate() const {
  auto fail = [](const std::string& why) { throw FitError("node graph: " + why); };
  const int n = static_cast<int>(nodes.size());
  if (n == 0) fail("no node");
  if (output < 0 || output >= n) fail("the output index " + std::to_string(output) + " names no node");
  const size_t count = parameter_count();
  bool uses_shared = false;
  std::vector<bool> tabled[2] = {std::vector<bool>(nodes.size(), false), std::vector<bool>(nodes.size(), false)};
  for (const Variant* v : {&rise, &fall}) {
    std::vector<bool>& seen = tabled[v == &rise ? 0 : 1];
    for (const auto& c : v->caps) {
      const size_t k = c.nets.size();
      if (k != 2 && k != 3) fail("capacitance table " + c.name + " has " + std::to_string(k) + " nets; a table has 2 or 3");
      if (c.entries.size() != k * k)
        fail("capacitance table " + c.name + " has " + std::to_string(c.entries.size()) + " entries for " + std::to_string(k) + " nets");
      for (size_t i = 0; i < k; ++i) {
        if (c.nets[i] < kInput || c.nets[i] >= n) fail("capacitance table " + c.name + " has a net that names no node");
        for (size_t j = 0; j < i; ++j)
          if (c.nets[i] == c.nets[j]) fail("capacitance table " + c.name + " names a net twice");
        if (c.nets[i] != kInput) seen[static_cast<size_t>(c.nets[i])] = true;
      }
      for (const auto& e : c.entries) {
        e.validate();
        if (e.dims != static_cast<int>(k)) fail("capacitance table " + c.name + " has an entry of " + std::to_string(e.dims) + " axes");
      }
      if (c.factor < -1 || c.factor >= static_cast<int>(count)) fail("capacitance table " + c.name + " names parameter " + std::to_string(c.factor));
    }
  }
  auto node_name = [&](int k) {
    const Node& node = nodes[static_cast<size_t>(k)];
    return (node.stack ? "stack node " : "node ") + node.name;
  };
  for (size_t k = 0; k < nodes.size(); ++k) {
    const auto& node = nodes[k];
    if (node.theta >= static_cast<int>(count)) fail("node " + node.name + " names parameter " + std::to_string(node.theta));
    if (node.theta == kTablesOnly) {
      for (int e = 0; e < 2; ++e)
        if (!tabled[e][k])
          fail(node_name(static_cast<int>(k)) + " takes its capacitance from tables, but the " + (e == 0 ? "rise" : "fall") +
               " edge has no capacitance table of it");
    } else if (node.theta < 0) {
      uses_shared = true;
      if (!(std::isfinite(node.device_f) && node.device_f > 0))
        fail("node " + node.name + " off the path needs a positive device estimate, has " + num(node.device_f));
    }
  }
  if (uses_shared && shared < 0) fail("a node takes the shared factor, but no parameter holds it");
  for (const auto& m : millers) {
    if (m.node < 0 || m.node >= n || m.source < kInput || m.source >= n || m.source == m.node)
      fail("a Miller capacitance between " + std::to_string(m.node) + " and " + std::to_string(m.source) + " names no pair of nodes");
    if (m.theta < 0 || m.theta >= static_cast<int>(count)) fail("a Miller capacitance names parameter " + std::to_string(m.theta));
  }
  for (const Variant* v : {&rise, &fall}) {
    const char* edge = v == &rise ? "rise" : "fall";
    if (v->preset.size() != nodes.size())
      fail(std::string("the ") + edge + " preset has " + std::to_string(v->preset.size()) + " levels for " + std::to_string(n) + " nodes");
    std::vector<bool> driven(nodes.size(), false);
    for (const auto& t : v->tables) {
      t.table.validate();
      if (t.node < 0 || t.node >= n) fail("table " + t.table.name + " drives no node");
      if (static_cast<int>(t.gates.size()) + 1 != t.table.dims)
        fail("table " + t.table.name + " has " + std::to_string(t.table.dims) + " axes for " + std::to_string(t.gates.size()) + " gate(s)");
      for (int g : t.gates)
        if (g < kInput || g >= n) fail("table " + t.table.name + " has a gate that names no node");
      driven[static_cast<size_t>(t.node)] = true;
      if (t.source == -1) continue;
      if (t.source < 0 || t.source >= n) fail("table " + t.table.name + " draws from source " + std::to_string(t.source) + ", which names no node");
      if (t.source == t.node) fail("table " + t.table.name + " draws from its own " + node_name(t.node));
      if (t.gates.empty() || t.gates.back() != t.source)
        fail("table " + t.table.name + " draws from " + node_name(t.source) + ", which is not its last gate axis");
      driven[static_cast<size_t>(t.source)] = true;
    }
    for (int k = 0; k < n; ++k)
      if (!driven[static_cast<size_t>(k)]) fail(node_name(k) + " has no table in the " + edge + " graph");
  }
}

size_t GraphForm::parameter_count() const {
  int last = shared;
  for (const auto& node : nodes) last = std::max(last, node.theta);
  for (const auto& m : millers) last = std::max(last, m.theta);
  for (const Variant* v : {&rise, &fall})
    for (const auto& c : v->caps) last = std::max(last, c.factor);
  return static_cast<size_t>(last + 1);
}

namespace {

Capacitances capacitances(const GraphForm& f, const std::vector<double>& theta) {
  if (theta.size() != f.parameter_count())
    throw FitError("theta has " + std::to_string(theta.size()) + " values, the node graph needs " + std::to_string(f.parameter_count()));
  auto positive = [](double c) { return std::isfinite(c) && c > 0; };
  Capacitances c;
  const double factor = f.shared_factor(theta);
  for (const auto& node : f.nodes) {
    if (node.theta == GraphForm::kTablesOnly) {
      c.node.push_back(0.0);
      continue;
    }
    const double v = node.theta >= 0 ? std::exp(theta[static_cast<size_t>(node.theta)]) : node.device_f * factor;
    // exp keeps them positive, but not from overflowing or vanishing.
    if (!positive(v)) throw FitError("node " + node.name + ": capacitance " + num(v) + " F is not positive and finite");
    c.node.push_back(v);
  }
  for (const auto& m : f.millers) {
    const double v = std::exp(theta[static_cast<size_t>(m.theta)]);
    if (!positive(v)) throw FitError("a Miller capacitance of " + f.nodes[static_cast<size_t>(m.node)].name + " is not positive and finite");
    c.miller.push_back(v);
  }
  return c;
}

std::vector<double> table_factors(const GraphForm::Variant& var, const std::vector<double>& theta) {
  std::vector<double> out;
  for (const auto& t : var.caps) out.push_back(t.factor < 0 ? 1.0 : GraphForm::bounded_factor(theta[static_cast<size_t>(t.factor)]));
  return out;
}

// The capacitance tables' part of M and b at the input vin and the state v.
void add_tables(const GraphForm::Variant& var, const std::vector<double>& factors, double vin, const Eigen::VectorXd& v,
                Eigen::MatrixXd& m, Eigen::VectorXd& b) {
  double at[3];
  for (size_t t = 0; t < var.caps.size(); ++t) {
    const auto& table = var.caps[t];
    const size_t k = table.nets.size();
    for (size_t a = 0; a < k; ++a) at[a] = table.nets[a] == GraphForm::kInput ? vin : v[table.nets[a]];
    // Every entry of a table shares its grid: the corners and weights once.
    GridTable::Stencil stencil = table.entries.front().stencil(at);
    for (size_t i = 0; i < k; ++i) {
      const int row = table.nets[i];
      if (row == GraphForm::kInput) continue;
      for (size_t j = 0; j < k; ++j) {
        const double value = factors[t] * table.entries[i * k + j].at(stencil);
        const int col = table.nets[j];
        if (col == GraphForm::kInput) b[row] -= value;
        else m(row, col) += value;
      }
    }
  }
}

// M and b of M dV/dt = I + b dVin/dt.
void capacitance_matrix(const GraphForm& f, const Capacitances& c, double load_f, Eigen::MatrixXd& m, Eigen::VectorXd& b) {
  const int n = static_cast<int>(f.nodes.size());
  m = Eigen::MatrixXd::Zero(n, n);
  b = Eigen::VectorXd::Zero(n);
  for (int k = 0; k < n; ++k) m(k, k) = c.node[static_cast<size_t>(k)];
  m(f.output, f.output) += load_f;
  for (size_t q = 0; q < f.millers.size(); ++q) {
    const auto& p = f.millers[q];
    const double cm = c.miller[q];
    m(p.node, p.node) += cm;
    if (p.source == GraphForm::kInput) {
      b[p.node] += cm;
    } else {
      m(p.source, p.source) += cm;
      m(p.node, p.source) -= cm;
      m(p.source, p.node) -= cm;
    }
  }
}

// Each node's current at the input voltage vin and node voltages v.
void node_currents(const GraphForm::Variant& var, double vin, const Eigen::VectorXd& v, Eigen::VectorXd& out) {
  out.setZero();
  double at[3];
  for (const auto& t : var.tables) {
    size_t a = 0;
    for (int g : t.gates) at[a++] = g == GraphForm::kInput ? vin : v[g];
    at[a] = v[t.node];
    const double i = t.table.at(at);
    out[t.node] += i;
    if (t.source >= 0) out[t.source] -= i;
  }
}

}  // namespace

double GraphForm::bounded_factor(double theta) { return std::exp(kSharedBound * std::tanh(theta / kSharedBound)); }

double GraphForm::shared_factor(const std::vector<double>& theta) const {
  if (shared < 0) return 1.0;
  if (static_cast<size_t>(shared) >= theta.size()) throw FitError("theta has no shared factor at " + std::to_string(shared));
  return bounded_factor(theta[static_cast<size_t>(shared)]);
}

double GraphForm::window_s(double tramp_s, double load_f) const {
  return spice::edge_window_seconds(tramp_s, load_f) - spice::kEdgeStartSeconds + t_edge_s;
}

double GraphForm::step_s(const std::vector<double>& theta, bool output_rises, double tramp_s, double load_f) const {
  Eigen::MatrixXd m;
  Eigen::VectorXd b;
  capacitance_matrix(*this, capacitances(*this, theta), load_f, m, b);
  const Eigen::Index n = m.rows();
  // A capacitance table adds the least of its self capacitances over its
  // grid, so the step holds wherever the state goes. Its couplings are left
  // out; a step they made unstable ends in a voltage that is not finite or
  // in a lookup outside a sweep, and either fails the point.
  const Variant& var = output_rises ? rise : fall;
  const std::vector<double> factors = table_factors(var, theta);
  for (size_t t = 0; t < var.caps.size(); ++t) {
    const auto& table = var.caps[t];
    const size_t k = table.nets.size();
    for (size_t i = 0; i < k; ++i) {
      const int row = table.nets[i];
      if (row == kInput) continue;
      m(row, row) += factors[t] * std::max(0.0, table.entries[i * k + i].least());
    }
  }
  // As ChainForm::step_s: the largest row sum of G^1/2 M^-1 G^1/2 bounds the
  // fastest rate of the linearised graph, G = diag(sum of max|dI/dV_k| of
  // the tables at node k).
  // A branch between two nodes stiffens both. Alone it decays at
  // |dI/dV_node| / C_node + |dI/dV_source| / C_source, so the slope along each
  // of those two axes counts at that node. Sorted sums keep the step
  // independent of the order of the tables.
  std::vector<std::vector<double>> slopes(static_cast<size_t>(n));
  for (const auto& t : var.tables) {
    slopes[static_cast<size_t>(t.node)].push_back(t.table.max_abs_slope());
    if (t.source >= 0) slopes[static_cast<size_t>(t.source)].push_back(t.table.max_abs_slope(t.table.dims - 2));
  }
  Eigen::VectorXd g = Eigen::VectorXd::Zero(n);
  for (Eigen::Index k = 0; k < n; ++k) {
    auto& at_node = slopes[static_cast<size_t>(k)];
    std::sort(at_node.begin(), at_node.end());
    for (double slope : at_node) g[k] += slope;
  }
  const Eigen::VectorXd root_g = g.cwiseSqrt();
  const Eigen::MatrixXd m_inverse = m.ldlt().solve(Eigen::MatrixXd::Identity(n, n));
  const Eigen::MatrixXd s = root_g.asDiagonal() * m_inverse * root_g.asDiagonal();
  const double rate = s.cwiseAbs().rowwise().sum().maxCoeff();
  double h = window_s(tramp_s, load_f) / kMinSteps;
  if (rate > 0) h = std::min(h, 0.5 / rate);
  return h;
}

std::vector<double> GraphForm::steady_state(bool output_rises, double vin) const {
  auto cached = steady_cache_.find({output_rises, vin});
  if (cached != steady_cache_.end()) return cached->second;
  const Variant& var = output_rises ? rise : fall;
  const int n = static_cast<int>(nodes.size());
  Eigen::VectorXd v(n), f(n), f_step(n), trial(n);
  for (int k = 0; k < n; ++k) v[k] = var.preset[static_cast<size_t>(k)];
  // Newton with a finite-difference Jacobian, each step at most 0.1 V on any
  // node: from rail levels it stays in the basin of the preset's state.
  const double h = 1e-4;
  bool converged = false;
  for (int it = 0; it < kMaxNewton && !converged; ++it) {
    node_currents(var, vin, v, f);
    Eigen::MatrixXd jac(n, n);
    for (int k = 0; k < n; ++k) {
      trial = v;
      trial[k] += h;
      node_currents(var, vin, trial, f_step);
      jac.col(k) = (f_step - f) / h;
    }
    Eigen::FullPivLU<Eigen::MatrixXd> lu(jac);
    if (lu.rank() < n)
      throw FitError(std::string("node graph: no DC state before the ") + (output_rises ? "rise" : "fall") +
                     " edge: the tables' slopes are singular at the preset");
    Eigen::VectorXd dv = lu.solve(-f);
    const double largest = dv.cwiseAbs().maxCoeff();
    if (largest > 0.1) dv *= 0.1 / largest;
    v += dv;
    converged = largest < 1e-9;
  }
  if (!converged)
    throw FitError(std::string("node graph: the DC state before the ") + (output_rises ? "rise" : "fall") + " edge did not converge in " +
                   std::to_string(kMaxNewton) + " Newton steps");
  std::vector<double> out(v.data(), v.data() + n);
  steady_cache_[{output_rises, vin}] = out;
  return out;
}

EdgeResult GraphForm::simulate(const std::vector<double>& theta, const Edge& e, double tramp_s, double load_f) const {
  const std::string point = std::string("node graph, input ") + (e.input_rises ? "rise" : "fall") + " / output " +
                            (e.output_rises ? "rise" : "fall") + ", tramp " + num(tramp_s * 1e9) + " ns, load " + num(load_f * 1e12) +
                            " pF";
  try {
    if (!(std::isfinite(tramp_s) && tramp_s > 0)) throw FitError("tramp must be positive and finite");
    if (!(std::isfinite(load_f) && load_f >= 0)) throw FitError("load must be non-negative and finite");
    if (!(std::isfinite(th.vdd) && th.vdd > 0 && std::isfinite(th.slew_derate) && th.slew_derate > 0))
      throw FitError("thresholds need a positive vdd and slew_derate");
    const Variant& var = e.output_rises ? rise : fall;
    const int n = static_cast<int>(nodes.size());

    Eigen::MatrixXd m;
    Eigen::VectorXd b;
    capacitance_matrix(*this, capacitances(*this, theta), load_f, m, b);
    const bool tabled = !var.caps.empty();
    const std::vector<double> factors = table_factors(var, theta);
    const Eigen::LDLT<Eigen::MatrixXd> ldlt(m);
    if (!tabled && ldlt.info() != Eigen::Success) throw FitError("the capacitance matrix could not be factorised");

    const double t_end = window_s(tramp_s, load_f);
    const double h = step_s(theta, e.output_rises, tramp_s, load_f);
    // A rounding error in t_end / h must not add a step.
    const double steps = std::ceil(t_end / h * (1 - 1e-12));
    if (!(steps <= static_cast<double>(max_steps)))
      throw FitError("the window of " + num(t_end * 1e9) + " ns at a step of " + num(h * 1e12) + " ps needs " + num(steps) +
                     " steps, more than the limit of " + std::to_string(max_steps));

    const double v_start = e.input_rises ? 0.0 : th.vdd;
    const std::vector<double> start = steady_state(e.output_rises, v_start);
    Eigen::VectorXd v = Eigen::Map<const Eigen::VectorXd>(start.data(), n);

    Eigen::VectorXd current(n), b_now(n);
    Eigen::MatrixXd m_now(n, n);
    Eigen::PartialPivLU<Eigen::MatrixXd> lu(n);  // allocated once, refactorised at every stage
    std::vector<double> observed;
    auto derivative = [&](double vin, double slope, const Eigen::VectorXd& x, Eigen::VectorXd& out) {
      if (observer) {
        observed.assign(x.data(), x.data() + n);
        observer(vin, observed);
      }
      node_currents(var, vin, x, current);
      if (!tabled) {
        current += b * slope;
        out = ldlt.solve(current);
        return;
      }
      m_now = m;
      b_now = b;
      add_tables(var, factors, vin, x, m_now, b_now);
      current += b_now * slope;
      lu.compute(m_now);
      out = lu.solve(current);
    };

    return integrate_edge(th, e, t_edge_s, tramp_s, t_end, h, output, v, derivative);
  } catch (const FitError& err) {
    throw FitError(point + ": " + err.what());
  }
}

}  // namespace obra::fit

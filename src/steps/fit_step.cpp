#include "steps/fit_step.h"

#include <algorithm>
#include <atomic>
#include <thread>
#include <map>
#include <memory>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "plan/grid.h"
#include "plan/tsv.h"
#include "units/units.h"

namespace obra::steps {

using namespace plan;

namespace {

fit::GridTable grid_of(const std::string& name, int dims, double vlow, double vstep, int count, std::vector<double> values) {
  fit::GridTable t;
  t.name = name;
  t.dims = dims;
  t.v0 = vlow;
  t.dv = vstep;
  t.n = count;
  t.current = std::move(values);
  t.validate();
  return t;
}

// The node graph of an arc from the plan's nodes, tables and capacitance
// groups and the run's sweeps. Every node, a series stack's inner node
// included, takes its capacitance from the groups' tables, all scaled by the
// one fitted factor (theta0: 0, a factor of 1).
std::shared_ptr<const fit::GraphForm> graph_form(const Plan& plan, const Arc& arc, const Results& results, std::vector<double>& theta0) {
  auto g = std::make_shared<fit::GraphForm>();
  std::map<std::string, int> index;
  for (const auto& n : plan.graph_nodes)
    if (n.arc == arc.id()) {
      index[n.net] = int(g->nodes.size());
      g->nodes.push_back({n.net, fit::GraphForm::kTablesOnly, 0, n.stack});
      g->rise.preset.push_back(n.preset_rise ? plan.corner.vdd : 0.0);
      g->fall.preset.push_back(n.preset_fall ? plan.corner.vdd : 0.0);
    }
  if (g->nodes.empty()) throw std::runtime_error(arc.id() + ": no node graph planned");
  auto node_of = [&](const std::string& net) {
    if (net == arc.related_pin) return fit::GraphForm::kInput;
    auto it = index.find(net);
    if (it == index.end()) throw std::runtime_error(arc.id() + ": net " + net + " is neither the related pin nor a node of the graph");
    return it->second;
  };
  theta0.push_back(0.0);
  g->output = node_of(arc.output);
  for (const auto& b : plan.branches) {
    if (b.arc != arc.id()) continue;
    const BranchValues& v = results.branch(arc.id(), b.id);
    if (!v.failure.empty()) throw std::runtime_error(arc.id() + ": DC table " + b.id + " failed: " + v.failure);
    fit::GraphForm::Table t;
    t.table = grid_of(arc.id() + " " + b.id, v.dims, v.vlow, v.vstep, v.count, v.current);
    for (const auto& gate : b.gates) t.gates.push_back(node_of(gate));
    t.node = node_of(b.node);
    if (!b.source.empty()) {
      t.source = node_of(b.source);
      if (t.source == fit::GraphForm::kInput)
        throw std::runtime_error(arc.id() + ": DC table " + b.id + " draws from the related pin " + b.source + ", not from a node of the graph");
    }
    if (b.edges.find("rise") != std::string::npos) g->rise.tables.push_back(t);
    if (b.edges.find("fall") != std::string::npos) g->fall.tables.push_back(t);
  }
  for (const auto& c : plan.capacitances) {
    if (c.arc != arc.id()) continue;
    const CapValues& v = results.capacitance(arc.id(), c.id);
    if (!v.failure.empty()) throw std::runtime_error(arc.id() + ": capacitance sweep " + c.id + " failed: " + v.failure);
    const size_t n = size_t(v.dims);
    if (v.dims != c.dims() || v.capacitance.size() % (n * n) != 0)
      throw std::runtime_error(arc.id() + ": capacitance sweep " + c.id + " does not match its group's " + std::to_string(c.dims()) + " nets");
    fit::GraphForm::CapTable t;
    t.name = arc.id() + " " + c.id;
    for (const auto& gate : c.gates) t.nets.push_back(node_of(gate));
    t.nets.push_back(node_of(c.node));
    t.factor = 0;
    const size_t points = v.capacitance.size() / (n * n);
    for (size_t e = 0; e < n * n; ++e) {
      std::vector<double> values(points);
      for (size_t p = 0; p < points; ++p) values[p] = v.capacitance[p * n * n + e];
      t.entries.push_back(grid_of(t.name + " C(" + std::to_string(e / n + 1) + "," + std::to_string(e % n + 1) + ")", v.dims, v.vlow,
                                  v.vstep, v.count, values));
    }
    if (c.edges.find("rise") != std::string::npos) g->rise.caps.push_back(t);
    if (c.edges.find("fall") != std::string::npos) g->fall.caps.push_back(t);
  }
  return g;
}

}  // namespace

fit::ArcSetup arc_setup(const Plan& plan, const Arc& arc, const Results& results) {
  const Corner& c = plan.corner;
  auto u = units::LibraryUnits::from_header(c.time_unit, c.cap_scale, c.cap_unit, c.voltage_unit);
  fit::ArcSetup s;
  const bool graph = std::any_of(plan.graph_nodes.begin(), plan.graph_nodes.end(), [&](const GraphNodeInfo& n) { return n.arc == arc.id(); });
  if (graph) s.graph = graph_form(plan, arc, results, s.theta0);
  if (arc.edge_triggered()) {
    if (!graph) throw std::runtime_error(arc.id() + ": an edge-triggered arc needs its node graph");
    s.edge_triggered = true;
    s.trigger_rises = arc.timing_type == "rising_edge";
  }
  for (const auto& st : plan.stages) {
    if (st.arc != arc.id()) continue;
    const IvValues& v = results.iv(arc.id(), st.id);
    if (!v.failure.empty()) throw std::runtime_error(arc.id() + ": DC sweep " + st.id + " failed: " + v.failure);
    fit::IvTable t;
    t.name = arc.id() + " " + st.id;
    t.vin0 = t.vout0 = v.vlow;
    t.dvin = t.dvout = v.vstep;
    t.nin = t.nout = v.count;
    t.current = v.current;
    t.validate();
    s.form.stages.push_back(t);
    s.form.start_f.push_back(st.cn0);
    s.form.start_f.push_back(st.cm0);
    s.theta0.push_back(std::log(st.cn0));
    s.theta0.push_back(std::log(st.cm0));
  }
  if (s.form.stages.empty() && !s.graph) throw std::runtime_error(arc.id() + ": no stage planned");
  s.form.th.vdd = c.vdd;
  s.form.th.in_rise = c.th.input_rise / 100;
  s.form.th.in_fall = c.th.input_fall / 100;
  s.form.th.out_rise = c.th.output_rise / 100;
  s.form.th.out_fall = c.th.output_fall / 100;
  s.form.th.slew_lower_rise = c.th.slew_lower_rise / 100;
  s.form.th.slew_upper_rise = c.th.slew_upper_rise / 100;
  s.form.th.slew_lower_fall = c.th.slew_lower_fall / 100;
  s.form.th.slew_upper_fall = c.th.slew_upper_fall / 100;
  s.form.th.slew_derate = c.th.slew_derate;
  if (s.graph) {
    auto g = std::make_shared<fit::GraphForm>(*s.graph);
    g->th = s.form.th;
    g->validate();
    s.graph = g;
  }
  s.positive_unate = arc.timing_sense == "positive_unate";
  // The deck's ramp: index_1 x derate is its slew_lower..upper time (both
  // edges share thresholds in the kit; the rising edge's are used).
  double span = (c.th.slew_upper_rise - c.th.slew_lower_rise) / 100;
  if (std::fabs(span - (c.th.slew_upper_fall - c.th.slew_lower_fall) / 100) > 1e-12)
    throw std::runtime_error("the surrogate's ramp assumes equal rise and fall slew thresholds");
  s.slew_to_tramp = u.time_s * c.th.slew_derate / span;
  s.time_s = u.time_s;
  s.cap_f = u.cap_f;
  auto w1 = written_axis(arc.kit_index_1), w2 = written_axis(arc.kit_index_2);
  s.s_range = {w1.front(), w1.back()};
  s.c_range = {w2.front(), w2.back()};
  s.floor_ns = u.time_from_seconds(2e-12);
  return s;
}

std::vector<fit::TrainingPoint> training_points(const Plan& plan, const Arc& arc, const Results& results) {
  std::vector<fit::TrainingPoint> pts;
  for (const auto& p : plan.points) {
    if (p.arc != arc.id() || p.role != "fit") continue;
    auto it = std::find_if(results.points.begin(), results.points.end(),
                           [&](const PointValues& v) { return v.arc == p.arc && v.point == p.id; });
    if (it == results.points.end()) throw std::runtime_error(arc.id() + " " + p.id + ": no result for this fit point");
    if (!it->failure.empty()) throw std::runtime_error(arc.id() + " " + p.id + ": the fit point failed: " + it->failure);
    fit::TrainingPoint t;
    t.slew_ns = p.index_1;
    t.load_pf = p.index_2;
    t.sim.q[fit::kCellRise] = it->values.at("cell_rise");
    t.sim.q[fit::kCellFall] = it->values.at("cell_fall");
    t.sim.q[fit::kRiseTransition] = it->values.at("rise_transition");
    t.sim.q[fit::kFallTransition] = it->values.at("fall_transition");
    pts.push_back(t);
  }
  if (pts.empty()) throw std::runtime_error(arc.id() + ": no fit points");
  return pts;
}

std::vector<ArcFit> fit_arcs(const Plan& plan, const Results& results, int workers) {
  if (workers < 1) throw std::invalid_argument("fit_arcs: workers must be at least 1, not " + std::to_string(workers));
  std::vector<ArcFit> out(plan.arcs.size());
  auto fit_one = [&](size_t i) {
    const Arc& a = plan.arcs[i];
    ArcFit& f = out[i];
    f.arc = a.id();
    if (!a.unresolved.empty()) {
      f.failure = "stage path not resolved: " + a.unresolved;
      return;
    }
    try {
      auto s = fit::Surrogate::fit(arc_setup(plan, a, results), training_points(plan, a, results));
      f.theta = s.theta();
      size_t k = 0;
      for (const auto& st : plan.stages)
        if (st.arc == a.id() && s.setup().form.is_merged(k++)) f.merged.push_back(st.id);
    } catch (const std::exception& e) {
      f.failure = e.what();
    }
  };

  std::atomic<size_t> next{0};
  auto work = [&]() {
    for (size_t i = next++; i < out.size(); i = next++) fit_one(i);
  };
  std::vector<std::thread> threads;
  for (int w = 1; w < std::min<int>(workers, int(out.size())); ++w) threads.emplace_back(work);
  work();
  for (auto& t : threads) t.join();
  return out;
}

void write_fits(const std::string& path, const std::vector<ArcFit>& fits) {
  Tsv t({"arc", "theta", "merged", "failure"});
  for (const auto& f : fits) {
    std::string th, merged;
    for (double v : f.theta) th += (th.empty() ? "" : ",") + format_number(v);
    for (const auto& id : f.merged) merged += (merged.empty() ? "" : ",") + id;
    std::string why = f.failure;
    for (auto& ch : why)
      if (ch == '\t' || ch == '\n') ch = ' ';
    t.add({f.arc, th.empty() ? "-" : th, merged.empty() ? "-" : merged, why.empty() ? "-" : why});
  }
  t.write(path);
}

std::vector<ArcFit> read_fits(const std::string& path) {
  Tsv t = Tsv::read(path);
  std::vector<ArcFit> out;
  for (const auto& r : t.rows()) {
    ArcFit f;
    f.arc = t.at(r, "arc");
    f.failure = t.at(r, "failure") == "-" ? "" : t.at(r, "failure");
    if (t.at(r, "theta") != "-") {
      std::stringstream ss(t.at(r, "theta"));
      std::string item;
      while (std::getline(ss, item, ',')) {
        char* end = nullptr;
        double v = std::strtod(item.c_str(), &end);
        if (item.empty() || *end) throw std::runtime_error(path + ":" + std::to_string(r.line) + ": theta '" + item + "' is not a number");
        f.theta.push_back(v);
      }
    }
    if (t.at(r, "merged") != "-") {
      std::stringstream ms(t.at(r, "merged"));
      for (std::string id; std::getline(ms, id, ',');) {
        if (id.empty()) throw std::runtime_error(path + ":" + std::to_string(r.line) + ": an empty stage in merged '" + t.at(r, "merged") + "'");
        f.merged.push_back(id);
      }
    }
    if (f.failure.empty() && f.theta.empty()) throw std::runtime_error(path + ":" + std::to_string(r.line) + ": neither theta nor a failure");
    out.push_back(f);
  }
  return out;
}

std::string theta_text(const Plan& plan, const Arc& arc, const std::vector<double>& theta, const std::vector<std::string>& merged) {
  std::string out;
  size_t k = 0;
  auto next = [&]() -> double {
    if (k >= theta.size()) throw std::runtime_error(arc.id() + ": theta has " + std::to_string(theta.size()) + " values, fewer than its form");
    return theta[k++];
  };
  // A capacitance within 1% of a factor kStartFactor from its start is at its bound.
  auto capacitance = [&](double start_f) {
    const double c = fit::ChainForm::capacitance(next(), start_f), ratio = c / start_f;
    const double f = fit::ChainForm::kStartFactor;
    char buf[96];
    std::snprintf(buf, sizeof buf, "%.3g fF (start %.3g fF)", c * 1e15, start_f * 1e15);
    return std::string(buf) + (ratio < 1.01 / f || ratio > 0.99 * f ? " (at its bound)" : "");
  };
  if (std::any_of(plan.graph_nodes.begin(), plan.graph_nodes.end(), [&](const GraphNodeInfo& n) { return n.arc == arc.id(); })) {
    const double factor = fit::GraphForm::bounded_factor(next());
    char buf[80];
    std::snprintf(buf, sizeof buf, "device capacitances x %.3g", factor);
    out = buf;
    const double b = fit::GraphForm::kSharedBound;
    if (factor < 1.01 * std::exp(-b) || factor > 0.99 * std::exp(b)) out += " (at its bound)";
  } else {
    for (const auto& st : plan.stages) {
      if (st.arc != arc.id()) continue;
      const bool node_merged = std::find(merged.begin(), merged.end(), st.id) != merged.end();
      out += (out.empty() ? "" : "; ") + st.id + " (" + st.output + ") node ";
      out += node_merged ? std::string("merged into Miller") : capacitance(st.cn0);
      out += ", Miller " + capacitance(st.cm0);
    }
  }
  if (k != theta.size()) throw std::runtime_error(arc.id() + ": theta has " + std::to_string(theta.size()) + " values, its form " + std::to_string(k));
  return out;
}

fit::Surrogate rebuild(const Plan& plan, const Arc& arc, const Results& results, const ArcFit& f) {
  if (!f.failure.empty()) throw std::runtime_error(arc.id() + ": its fit failed: " + f.failure);
  fit::ArcSetup setup = arc_setup(plan, arc, results);
  std::vector<std::string> unknown = f.merged;
  for (const auto& st : plan.stages) {
    if (st.arc != arc.id()) continue;
    auto it = std::find(unknown.begin(), unknown.end(), st.id);
    setup.form.merged.push_back(it != unknown.end());
    if (it != unknown.end()) unknown.erase(it);
  }
  if (!unknown.empty()) throw std::runtime_error(arc.id() + ": the fit merged stage " + unknown.front() + ", which the plan does not have");
  if (!setup.graph) setup.theta0 = setup.form.parameters_of(setup.theta0);
  return fit::Surrogate::rebuild(setup, f.theta, training_points(plan, arc, results));
}

}  // namespace obra::steps

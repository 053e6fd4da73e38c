#include "verify/checks.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <stdexcept>
#include <tuple>

namespace obra::verify {

std::string format_figure(const char* f, double x) {
  char b[64];
  std::snprintf(b, sizeof b, f, x);
  return b;
}

namespace {

std::string fmt(const char* f, double x) { return format_figure(f, x); }

std::string at(const std::string& table, double index_1, double index_2, const std::string& kind) {
  return table + " " + fmt("%g", index_1) + " ns, " + fmt("%g", index_2) + " pF (" + kind + ")";
}

std::string named(const Check& c) {
  return c.cell + " " + short_arc(c.cell, c.arc) + " " + c.where();
}

void require_numbers(const Check& c) {
  if (!std::isfinite(c.model) || !std::isfinite(c.sim))
    throw std::runtime_error("verify: " + named(c) + ": model " + fmt("%g", c.model) + ", sim " + fmt("%g", c.sim) +
                             " is not a number to compare; a failed run is a missing run");
}

}  // namespace

double allowed(double sim, const Bound& b) { return std::max(b.pct / 100.0 * std::fabs(sim), b.abs); }

double Check::error() const { return model - sim; }

double Check::relative() const {
  double e = std::fabs(error());
  if (sim == 0) return e == 0 ? 0.0 : std::numeric_limits<double>::infinity();
  return e / std::fabs(sim);
}

double Check::ratio(const Bound& b) const { return std::fabs(error()) / allowed(sim, b); }

// Written as "not within" so that a NaN ratio is a miss.
bool Check::miss(const Bound& b) const { return !(ratio(b) <= 1.0); }

std::string Check::where() const { return at(table, index_1, index_2, kind); }

std::string short_arc(const std::string& cell, const std::string& arc) {
  const std::string prefix = cell + ":";
  return arc.compare(0, prefix.size(), prefix) == 0 ? arc.substr(prefix.size()) : arc;
}

std::vector<TableSummary> summarise(const std::vector<Check>& checks, const Bound& b) {
  std::vector<TableSummary> out;
  std::vector<std::vector<double>> rels;
  std::map<std::tuple<std::string, std::string, std::string>, size_t> slot;
  for (const Check& c : checks) {
    require_numbers(c);
    auto key = std::make_tuple(c.cell, c.arc, c.table);
    auto it = slot.find(key);
    if (it == slot.end()) {
      it = slot.emplace(key, out.size()).first;
      TableSummary s;
      s.cell = c.cell;
      s.arc = c.arc;
      s.table = c.table;
      out.push_back(s);
      rels.emplace_back();
    }
    if (c.seen) continue;  // the fit's own points say nothing about prediction
    TableSummary& s = out[it->second];
    double r = c.ratio(b);
    if (s.unseen == 0 || r > s.worst_ratio) {  // strict: a tie keeps the first
      s.worst_ratio = r;
      s.worst_rel = c.relative();
      s.worst_abs = std::fabs(c.error());
      s.worst = c;
    }
    ++s.unseen;
    if (c.miss(b)) ++s.misses;
    rels[it->second].push_back(c.relative());
  }
  for (size_t i = 0; i < out.size(); ++i)
    if (!rels[i].empty()) out[i].median_rel = median(rels[i]);
  return out;
}

double median(std::vector<double> v) {
  if (v.empty()) throw std::runtime_error("median of no values");
  for (double x : v)
    if (std::isnan(x)) throw std::runtime_error("median: a value is not a number");
  std::sort(v.begin(), v.end());
  size_t n = v.size();
  return n % 2 ? v[n / 2] : (v[n / 2 - 1] + v[n / 2]) / 2.0;
}

std::vector<Centre> centres(const liberty::Table& t) {
  t.validate();
  std::vector<Centre> out;
  for (size_t i = 0; i + 1 < t.index_1.size(); ++i)
    for (size_t j = 0; j + 1 < t.index_2.size(); ++j) {
      Centre c;
      c.index_1 = (t.index_1[i] + t.index_1[i + 1]) / 2.0;
      c.index_2 = (t.index_2[j] + t.index_2[j + 1]) / 2.0;
      c.model = t.lookup(c.index_1, c.index_2).value;
      out.push_back(c);
    }
  return out;
}

std::string Missing::text() const {
  return short_arc(cell, arc) + " " + at(table, index_1, index_2, kind) + ": " + (why.empty() ? "no direct run" : why);
}

std::vector<CellVerdict> cell_verdicts(const std::vector<WrittenCell>& cells, const std::vector<Check>& checks,
                                       const std::vector<Missing>& missing, const Bound& b) {
  std::map<std::string, size_t> cell_slot;
  std::map<std::pair<std::string, std::string>, size_t> unseen_per_arc;
  for (size_t i = 0; i < cells.size(); ++i) {
    if (!cell_slot.emplace(cells[i].cell, i).second)
      throw std::runtime_error("verify: cell " + cells[i].cell + " is written twice");
    for (const auto& a : cells[i].arcs) unseen_per_arc[{cells[i].cell, a}] = 0;
  }
  auto arc_of = [&](const std::string& cell, const std::string& arc, const std::string& what) -> size_t& {
    auto it = unseen_per_arc.find({cell, arc});
    if (it == unseen_per_arc.end())
      throw std::runtime_error("verify: " + what + " names " + cell + " " + arc + ", which is not a written arc");
    return it->second;
  };

  struct Tally {
    const Check* worst = nullptr;
    double worst_ratio = 0;
    size_t misses = 0;
    std::vector<const Missing*> missing;
  };
  std::vector<Tally> tally(cells.size());
  for (const Check& c : checks) {
    require_numbers(c);
    size_t& n = arc_of(c.cell, c.arc, "a check");
    if (c.seen) continue;
    ++n;
    Tally& t = tally[cell_slot.at(c.cell)];
    double r = c.ratio(b);
    if (c.miss(b)) ++t.misses;
    if (!t.worst || r > t.worst_ratio) {  // strict: a tie keeps the first
      t.worst = &c;
      t.worst_ratio = r;
    }
  }
  for (const Missing& m : missing) {
    arc_of(m.cell, m.arc, "a missing run");
    tally[cell_slot.at(m.cell)].missing.push_back(&m);
  }

  std::vector<CellVerdict> out;
  for (size_t i = 0; i < cells.size(); ++i) {
    const Tally& t = tally[i];
    std::vector<std::string> unchecked;
    for (const auto& a : cells[i].arcs)
      if (unseen_per_arc.at({cells[i].cell, a}) == 0) unchecked.push_back(short_arc(cells[i].cell, a));
    CellVerdict v;
    v.cell = cells[i].cell;
    v.passed = t.misses == 0 && t.missing.empty() && unchecked.empty() && !cells[i].arcs.empty();
    std::vector<std::string> parts;
    if (!t.missing.empty())
      parts.push_back(std::to_string(t.missing.size()) + " missing direct run(s), first " + t.missing.front()->text());
    if (cells[i].arcs.empty()) parts.push_back("no arcs to check");
    for (const auto& a : unchecked) parts.push_back("no unseen check of " + a);
    if (t.worst) {
      const Check& w = *t.worst;
      // Library time is ns (the kit's time_unit "1ns", which write keeps), so 1000 x is ps.
      // Two decimals: a 5.04% miss must not print as "5.0%".
      std::string s = "worst unseen error " + fmt("%.2f", 100.0 * w.relative()) + "% (" +
                      fmt("%.2f", 1000.0 * std::fabs(w.error())) + " ps) at " + short_arc(w.cell, w.arc) + " " +
                      w.where();
      if (t.misses > 1) s += ", " + std::to_string(t.misses) + " unseen points miss";
      parts.insert(parts.begin(), s);
    }
    for (size_t k = 0; k < parts.size(); ++k) v.worst += (k ? "; " : "") + parts[k];
    out.push_back(v);
  }
  return out;
}

}  // namespace obra::verify

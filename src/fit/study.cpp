#include "fit/study.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "liberty/table.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;

namespace obra::fit {

const std::vector<std::string> kFixtureColumns = {"cell",      "arc",       "kind",           "index_1",
                                                  "index_2",   "seen",      "cell_rise",      "cell_fall",
                                                  "rise_transition", "fall_transition", "key"};

namespace {

std::string fmt(const char* f, double x) {
  char b[64];
  std::snprintf(b, sizeof b, f, x);
  return b;
}

std::string at_line(const std::string& path, int line) { return path + ":" + std::to_string(line) + ": "; }

std::vector<std::string> split_tabs(const std::string& s) {
  std::vector<std::string> out;
  size_t start = 0;
  while (true) {
    size_t tab = s.find('\t', start);
    out.push_back(s.substr(start, tab == std::string::npos ? std::string::npos : tab - start));
    if (tab == std::string::npos) return out;
    start = tab + 1;
  }
}

std::vector<std::string> split_words(const std::string& s) {
  std::istringstream in(s);
  std::vector<std::string> out;
  for (std::string w; in >> w;) out.push_back(w);
  return out;
}

double number(const std::string& path, int line, const std::string& column, const std::string& text) {
  char* end = nullptr;
  double v = std::strtod(text.c_str(), &end);
  if (text.empty() || *end || !std::isfinite(v))
    throw std::runtime_error(at_line(path, line) + column + " '" + text + "' is not a finite number");
  return v;
}

bool is_sha256(const std::string& s) {
  return s.size() == 64 && std::all_of(s.begin(), s.end(), [](char c) { return std::isxdigit(static_cast<unsigned char>(c)); });
}

void read_meta(Fixture& f) {
  std::ifstream in(f.meta_path);
  if (!in)
    throw std::runtime_error(f.meta_path + ": missing: every fixture has its .meta beside it, with the keys of its DC runs (make fixtures)");
  struct Kind {
    std::string prefix, what, part;
    std::vector<SweepKey>* keys;
  };
  const Kind kinds[] = {{"dc sweep:", "DC sweep", "stage", &f.sweeps},
                        {"dc table:", "DC table", "table", &f.tables},
                        {"cap table:", "capacitance sweep", "group", &f.capacitances}};
  int line = 0;
  for (std::string s; std::getline(in, s);) {
    ++line;
    const Kind* kind = nullptr;
    for (const auto& k : kinds)
      if (s.compare(0, k.prefix.size(), k.prefix) == 0) kind = &k;
    if (!kind) continue;  // the fixture's description

    // "<arc> <stage or table> key <sha256>", read from the end: only the arc may hold spaces.
    auto w = split_words(s.substr(kind->prefix.size()));
    if (w.size() < 4 || w[w.size() - 2] != "key" || !is_sha256(w.back()))
      throw std::runtime_error(at_line(f.meta_path, line) + "not '" + kind->prefix + " <arc> <" + kind->part + "> key <sha256>'");
    SweepKey k;
    k.line = line;
    k.key = w.back();
    k.stage = w[w.size() - 3];
    for (size_t i = 0; i + 3 < w.size(); ++i) k.arc += (i ? " " : "") + w[i];
    for (const auto& other : *kind->keys)
      if (other.arc == k.arc && other.stage == k.stage)
        throw std::runtime_error(at_line(f.meta_path, line) + kind->what + " " + k.stage + " of " + k.arc + " is already given on line " +
                                 std::to_string(other.line));
    kind->keys->push_back(k);
  }
}

void check_key(const Fixture& f, const std::vector<SweepKey>& keys, const std::string& what, const std::string& arc,
               const std::string& id, const std::string& key) {
  for (const auto& k : keys) {
    if (k.arc != arc || k.stage != id) continue;
    if (k.key != key)
      throw std::runtime_error(at_line(f.meta_path, k.line) + what + " " + id + " of " + arc + " was made with key " + k.key +
                               ", this run's is " + key + ": the fixture was made with other decks, models or ngspice");
    return;
  }
  throw std::runtime_error(f.meta_path + ": no key for " + what + " " + id + " of " + arc);
}

}  // namespace

std::vector<std::string> Fixture::arcs() const {
  std::vector<std::string> out;
  for (const auto& r : rows)
    if (std::find(out.begin(), out.end(), r.arc) == out.end()) out.push_back(r.arc);
  return out;
}

Fixture read_fixture(const std::string& path) {
  Fixture f;
  f.path = path;
  const fs::path p(path);
  // <cell>.<corner>.<view>.tsv: the cell's short name holds no '.'.
  const std::string stem = p.stem().string();
  const size_t v = stem.rfind('.');
  const size_t c = v == std::string::npos || v == 0 ? std::string::npos : stem.rfind('.', v - 1);
  if (p.extension() != ".tsv" || c == std::string::npos || c == 0 || v == c + 1 || v + 1 == stem.size())
    throw std::runtime_error(path + ": a fixture's name is <cell>.<corner>.<view>.tsv");
  const std::string short_cell = stem.substr(0, c);
  f.corner = stem.substr(c + 1, v - c - 1);
  f.view = stem.substr(v + 1);
  f.meta_path = (p.parent_path() / (stem + ".meta")).string();

  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot read the fixture");
  std::string s;
  std::string header;
  for (size_t i = 0; i < kFixtureColumns.size(); ++i) header += (i ? "\t" : "") + kFixtureColumns[i];
  if (!std::getline(in, s) || s != header)
    throw std::runtime_error(at_line(path, 1) + "the header is not the fixture's columns (" + header + ")");
  int line = 1;
  while (std::getline(in, s)) {
    ++line;
    auto fields = split_tabs(s);
    if (fields.size() != kFixtureColumns.size())
      throw std::runtime_error(at_line(path, line) + std::to_string(fields.size()) + " fields, a fixture row has " +
                               std::to_string(kFixtureColumns.size()));
    FixtureRow r;
    r.line = line;
    r.cell = fields[0];
    r.arc = fields[1];
    r.kind = fields[2];
    if (r.cell != short_cell && !(r.cell.size() > short_cell.size() + 2 &&
                                  r.cell.compare(r.cell.size() - short_cell.size() - 2, std::string::npos, "__" + short_cell) == 0))
      throw std::runtime_error(at_line(path, line) + "cell " + r.cell + " is not the fixture's " + short_cell);
    if (f.cell.empty()) f.cell = r.cell;
    if (r.cell != f.cell) throw std::runtime_error(at_line(path, line) + "cell " + r.cell + ", the rows above are " + f.cell);
    if (r.arc.compare(0, r.cell.size() + 1, r.cell + ":") != 0)
      throw std::runtime_error(at_line(path, line) + "arc " + r.arc + " is not an arc of " + r.cell);
    if (r.kind != "point" && r.kind != "centre")
      throw std::runtime_error(at_line(path, line) + "kind '" + r.kind + "' is neither point nor centre");
    r.index_1 = number(path, line, "index_1", fields[3]);
    r.index_2 = number(path, line, "index_2", fields[4]);
    if (fields[5] != "0" && fields[5] != "1") throw std::runtime_error(at_line(path, line) + "seen '" + fields[5] + "' is neither 0 nor 1");
    r.seen = fields[5] == "1";
    for (int q = 0; q < kQuantities; ++q) r.sim.q[q] = number(path, line, kFixtureColumns[6 + q], fields[6 + q]);
    r.key = fields[10];
    if (r.key.empty()) throw std::runtime_error(at_line(path, line) + "no key");
    f.rows.push_back(r);
  }
  if (f.rows.empty()) throw std::runtime_error(path + ": no rows");
  read_meta(f);
  return f;
}

void check_sweep_key(const Fixture& f, const std::string& arc, const std::string& stage, const std::string& key) {
  check_key(f, f.sweeps, "DC sweep", arc, stage, key);
}

void check_capacitance_key(const Fixture& f, const std::string& arc, const std::string& group, const std::string& key) {
  check_key(f, f.capacitances, "capacitance sweep", arc, group, key);
}

void check_table_key(const Fixture& f, const std::string& arc, const std::string& table, const std::string& key) {
  check_key(f, f.tables, "DC table", arc, table, key);
}

double as_written(double v) {
  const std::string text = liberty::liberty_number(v);
  return std::strtod(text.c_str(), nullptr);
}

std::vector<double> unrounded_axis(const std::vector<double>& written, const std::vector<double>& candidates, const std::string& what) {
  std::vector<double> out;
  for (double w : written) {
    auto it = std::find_if(candidates.begin(), candidates.end(), [&](double c) { return as_written(c) == w; });
    if (it == candidates.end())
      throw std::runtime_error(what + ": written index " + fmt("%.10g", w) + " is neither a kit value nor the midpoint of two");
    out.push_back(*it);
  }
  return out;
}

WrittenGrid written_grid(const Fixture& f, const std::string& arc) {
  std::set<double> s1, s2;
  std::set<std::pair<double, double>> pairs;
  for (const auto& r : f.rows) {
    if (r.arc != arc || r.kind != "point") continue;
    if (!pairs.insert({r.index_1, r.index_2}).second)
      throw std::runtime_error(at_line(f.path, r.line) + "a second point row of " + arc + " at " + fmt("%g", r.index_1) + " ns, " +
                               fmt("%g", r.index_2) + " pF");
    s1.insert(r.index_1);
    s2.insert(r.index_2);
  }
  WrittenGrid g{{s1.begin(), s1.end()}, {s2.begin(), s2.end()}};
  if (g.index_1.size() < 2 || g.index_2.size() < 2 || pairs.size() != g.index_1.size() * g.index_2.size())
    throw std::runtime_error(f.path + ": the " + std::to_string(pairs.size()) + " point rows of " + arc + " do not fill a written grid of " +
                             std::to_string(g.index_1.size()) + " x " + std::to_string(g.index_2.size()) + " (at least 2 x 2)");
  return g;
}

std::vector<TrainingPoint> fixture_training_points(const Fixture& f, const std::string& arc, const std::vector<FitPoint>& fit_points) {
  if (fit_points.empty()) throw std::runtime_error(f.path + ": " + arc + ": no fit points to train on");
  std::vector<TrainingPoint> out;
  for (const auto& [s, c] : fit_points) {
    auto it = std::find_if(f.rows.begin(), f.rows.end(), [&](const FixtureRow& r) {
      return r.arc == arc && r.kind == "point" && r.index_1 == as_written(s) && r.index_2 == as_written(c);
    });
    if (it == f.rows.end())
      throw std::runtime_error(f.path + ": " + arc + ": no point row at the plan's fit point " + fmt("%g", s) + " ns, " + fmt("%g", c) +
                               " pF (the fixture was made with another grid)");
    out.push_back({s, c, it->sim});
  }
  return out;
}

ArcEvaluation evaluate_arc(const Fixture& f, const std::string& arc, const Model& model, const std::vector<double>& at_1,
                           const std::vector<double>& at_2, const std::vector<FitPoint>& fit_points, const verify::Bound& bound) {
  const WrittenGrid g = written_grid(f, arc);
  auto check_axis = [&](const std::vector<double>& at, const std::vector<double>& written, const char* name) {
    bool same = at.size() == written.size();
    for (size_t i = 0; same && i < at.size(); ++i) same = as_written(at[i]) == written[i];
    if (!same) throw std::runtime_error(f.path + ": " + arc + ": the model's " + name + " values are not the fixture's written " + name);
  };
  check_axis(at_1, g.index_1, "index_1");
  check_axis(at_2, g.index_2, "index_2");

  // The four tables as the written Liberty holds them.
  std::vector<liberty::Table> tables(kQuantities);
  for (int q = 0; q < kQuantities; ++q) {
    tables[q].index_1 = g.index_1;
    tables[q].index_2 = g.index_2;
    tables[q].values.assign(g.index_1.size(), std::vector<double>(g.index_2.size(), 0.0));
    tables[q].source = f.path + ": " + arc + " " + quantity_name(static_cast<Quantity>(q));
  }
  for (size_t i = 0; i < at_1.size(); ++i)
    for (size_t j = 0; j < at_2.size(); ++j) {
      const std::string where = f.path + ": " + arc + " at " + fmt("%g", g.index_1[i]) + " ns, " + fmt("%g", g.index_2[j]) + " pF: ";
      Quantities y;
      try {
        y = model(at_1[i], at_2[j]);
      } catch (const std::exception& e) {
        throw std::runtime_error(where + "the model gave no value: " + e.what());
      }
      for (int q = 0; q < kQuantities; ++q) {
        if (!std::isfinite(y.q[q]))
          throw std::runtime_error(where + "the model's " + quantity_name(static_cast<Quantity>(q)) + " is not finite");
        tables[q].values[i][j] = as_written(y.q[q]);
      }
    }

  std::set<std::pair<size_t, size_t>> seen;
  for (const auto& [s, c] : fit_points) {
    auto i = std::find(g.index_1.begin(), g.index_1.end(), as_written(s));
    auto j = std::find(g.index_2.begin(), g.index_2.end(), as_written(c));
    if (i == g.index_1.end() || j == g.index_2.end())
      throw std::runtime_error(f.path + ": " + arc + ": the fit point " + fmt("%g", s) + " ns, " + fmt("%g", c) + " pF is not a written point");
    seen.insert({size_t(i - g.index_1.begin()), size_t(j - g.index_2.begin())});
  }

  ArcEvaluation e;
  for (const auto& r : f.rows) {
    if (r.arc != arc) continue;
    double model_at[kQuantities];
    bool is_seen = false;
    if (r.kind == "point") {
      const size_t i = size_t(std::find(g.index_1.begin(), g.index_1.end(), r.index_1) - g.index_1.begin());
      const size_t j = size_t(std::find(g.index_2.begin(), g.index_2.end(), r.index_2) - g.index_2.begin());
      for (int q = 0; q < kQuantities; ++q) model_at[q] = tables[q].values[i][j];
      is_seen = seen.count({i, j}) > 0;
    } else {
      for (int q = 0; q < kQuantities; ++q) {
        const auto l = tables[q].lookup(r.index_1, r.index_2);
        if (l.extrapolated) throw std::runtime_error(at_line(f.path, r.line) + "a centre outside the written grid of " + arc);
        model_at[q] = l.value;
      }
    }
    for (int q = 0; q < kQuantities; ++q) {
      verify::Check k;
      k.cell = r.cell;
      k.arc = r.arc;
      k.table = quantity_name(static_cast<Quantity>(q));
      k.kind = r.kind;
      k.index_1 = r.index_1;
      k.index_2 = r.index_2;
      k.model = model_at[q];
      k.sim = r.sim.q[q];
      k.seen = is_seen;
      e.checks.push_back(k);
    }
  }
  e.tables = verify::summarise(e.checks, bound);
  for (const auto& t : e.tables)
    if (t.unseen == 0) throw std::runtime_error(f.path + ": " + arc + " " + t.table + ": no unseen row to judge");
  return e;
}

ArcFigures arc_figures(const ArcEvaluation& e) {
  ArcFigures a;
  std::vector<double> rels;
  for (const auto& k : e.checks)
    if (!k.seen) rels.push_back(k.relative());
  bool first = true;
  for (const auto& t : e.tables) {
    if (t.unseen == 0) continue;
    a.unseen += t.unseen;
    a.misses += t.misses;
    if (first || t.worst_ratio > a.worst_ratio) {  // strict: a tie keeps the first table
      a.worst_ratio = t.worst_ratio;
      a.worst_rel = t.worst_rel;
      a.worst_abs = t.worst_abs;
      a.worst = t.worst;
      first = false;
    }
  }
  if (rels.empty()) throw std::runtime_error("arc figures: no unseen check");
  a.median_rel = verify::median(rels);
  return a;
}

namespace {

// A Liberty when ("A&!B|C") in an arc's name may hold '|', which would split a table cell.
std::string row(const std::vector<std::string>& fields) {
  std::string s = "|";
  for (const auto& f : fields) {
    s += " ";
    for (char c : f) s += c == '|' ? std::string("\\|") : std::string(1, c);
    s += " |";
  }
  return s + "\n";
}

std::string place(const verify::Check& k) {
  return fmt("%g", k.index_1) + " ns, " + fmt("%g", k.index_2) + " pF (" + k.kind + ")";
}

}  // namespace

std::string study_report(const StudyRun& run, const std::vector<StudyResult>& results, const verify::Bound& bound) {
  const std::pair<const char*, const std::string*> named[] = {{"date", &run.date}, {"commit", &run.commit}, {"command", &run.command}};
  for (const auto& [what, value] : named)
    if (value->empty()) throw std::runtime_error(std::string("study report: the run has no ") + what);
  if (results.empty()) throw std::runtime_error("study report: no fixture was evaluated");

  const std::string limit = fmt("%g", bound.pct) + "% or " + fmt("%g", 1000.0 * bound.abs) + " ps";
  std::ostringstream o;
  o << "# Fit study: the surrogate and the closed-form baseline\n\n";
  o << "Run: " << run.date << ", commit " << run.commit << ", `" << run.command << "`\n\n";
  o << "The fixtures (tests/study/, `make fixtures`) are verify's dense direct runs of the arcs whose unseen points "
       "verify reports: nothing here is held out. The plan's point design and residual were chosen on these same arcs, "
       "so no arc here is one they were not tuned on. Each model is refitted on the "
    << run.budget << " fit points per arc of the point design `" << run.design
    << "` (obra plan --explain), its tables written on the fixture's grid as Liberty holds them (7 significant digits), and "
       "every other row judged as verify judges it: the written value at a point, the bilinear value STA reads at a "
       "cell centre; failing is beyond "
    << limit << ", whichever is larger. Worst: the check nearest its limit.\n\n";
  o << "Surrogate: the current-source form with its Gaussian-process residual (architecture section 5), " << run.residual
    << ", length scale " << fmt("%g", run.length_scale)
    << ". Baseline: a0 + a1*C + a2*T + a3*T^2/(T + a4*C + a5) per table, a4 and a5 >= 0, fitted by the same LM on the same "
       "points and floor.\n\n";

  o << "## Per arc\n\n";
  o << "| fixture | arc | model | fit points | unseen | failing | worst % | worst ps | where | median % |\n";
  o << "|---|---|---|--:|--:|--:|--:|--:|---|--:|\n";
  for (const auto& r : results) {
    const ArcFigures a = arc_figures(r.evaluation);
    o << row({r.fixture, verify::short_arc(a.worst.cell, r.arc), r.model, std::to_string(r.fit_points), std::to_string(a.unseen),
              std::to_string(a.misses), fmt("%.2f", 100.0 * a.worst_rel), fmt("%.2f", 1000.0 * a.worst_abs),
              a.worst.table + " " + place(a.worst), fmt("%.2f", 100.0 * a.median_rel)});
  }

  o << "\n## Per table\n\n";
  o << "| fixture | arc | model | table | unseen | failing | worst % | worst ps | where | median % |\n";
  o << "|---|---|---|---|--:|--:|--:|--:|---|--:|\n";
  for (const auto& r : results)
    for (const auto& t : r.evaluation.tables)
      o << row({r.fixture, verify::short_arc(t.cell, r.arc), r.model, t.table, std::to_string(t.unseen), std::to_string(t.misses),
                fmt("%.2f", 100.0 * t.worst_rel), fmt("%.2f", 1000.0 * t.worst_abs), place(t.worst),
                fmt("%.2f", 100.0 * t.median_rel)});
  return o.str();
}

}  // namespace obra::fit

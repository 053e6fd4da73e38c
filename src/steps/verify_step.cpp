#include "steps/verify_step.h"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>

#include "jobs/point_runner.h"
#include "jobs/pool.h"
#include "liberty/parser.h"
#include "liberty/table.h"
#include "plan/decks.h"
#include "plan/kit.h"
#include "plan/latch_decks.h"
#include "plan/models.h"
#include "plan/tsv.h"
#include "steps/checkout.h"
#include "steps/verify_constraints.h"
#include "units/units.h"
#include "verify/checks.h"
#include "verify/kit_compare.h"
#include "verify/pending.h"
#include "verify/report.h"

namespace fs = std::filesystem;

namespace obra::steps {

using namespace plan;

namespace {

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot read");
  return std::string((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
}

// The timing group of `arc` in a cell group: same output pin, related_pin and when.
const liberty::Group* timing_group(const liberty::Group& cell, const Arc& arc) {
  const liberty::Group* pin = cell.child("pin", arc.output);
  if (!pin) return nullptr;
  for (const auto* t : pin->children("timing")) {
    if (t->simple("related_pin").value_or("") != arc.related_pin) continue;
    if (t->simple("when").value_or("") != arc.when) continue;
    return t;
  }
  return nullptr;
}

const liberty::Group* kit_timing_group(const liberty::Group& cell, const Arc& arc) {
  const liberty::Group* pin = cell.child("pin", arc.output);
  if (!pin) return nullptr;
  const liberty::Group* any = nullptr;
  for (const auto* t : pin->children("timing")) {
    if (t->simple("related_pin").value_or("") != arc.related_pin) continue;
    std::string when = t->simple("when").value_or("");
    if (when == arc.when) return t;
    if (when.empty() && !any) any = t;
  }
  return any;
}

}  // namespace

VerifyOutcome verify_dense(const Plan& plan, const Results& results, const VerifySettings& s) {
  std::ostream& out = s.out ? *s.out : std::cout;
  const Corner& c = plan.corner;
  auto u = units::LibraryUnits::from_header(c.time_unit, c.cap_scale, c.cap_unit, c.voltage_unit);
  if (s.lib_dir.empty()) throw std::runtime_error("verify: no library folder given");
  const std::string& lib_dir = s.lib_dir;
  std::string templates = fs::absolute(s.templates_dir).string();
  const std::string report_path = s.report.empty() ? s.work + "/" + verify::report_path(plan.view, c.name) : s.report;

  // A verify that stops early leaves no list or report for make to merge.
  fs::remove(lib_dir + "/cells.list");
  fs::remove(report_path);
  out << "verify: the library obra write wrote, " << lib_dir << "\n";

  // Every input before the first simulation.
  std::vector<verify::PendingRow> pending;
  if (!s.pending.empty()) pending = verify::read_pending(s.pending);
  const std::string spiceinit = read_text(templates + "/spiceinit");
  check_families(plan);
  liberty::Group kit_lib = liberty::parse_file(c.lib_path);
  verify::Bound bound;
  bound.abs = u.time_from_seconds(2e-12);

  // Why write left a cell out, where it did.
  std::map<std::string, std::string> not_written;
  if (fs::exists(lib_dir + "/left_out.tsv")) {
    Tsv lo = Tsv::read(lib_dir + "/left_out.tsv");
    for (const auto& r : lo.rows()) not_written[lo.at(r, "cell")] = lo.at(r, "reason");
  }

  struct ArcTables {
    const Arc* arc;
    std::map<std::string, liberty::Table> tables;
    std::vector<Point> points, centres;
  };
  std::vector<ArcTables> arcs;
  std::vector<verify::WrittenCell> written;
  std::vector<verify::CellVerdict> unwritten;
  std::vector<verify::Missing> missing;
  for (const auto& cell : plan.cells) {
    std::string path = lib_dir + "/cells/" + cell.name + ".lib";
    if (!fs::exists(path)) {
      std::string why = not_written.count(cell.name) ? not_written[cell.name] : "no written Liberty (" + path + ")";
      unwritten.push_back({cell.name, false, "not written: " + why});
      continue;
    }
    liberty::Group g = liberty::parse_file(path);
    const liberty::Group* cg = g.type == "cell" ? &g : g.child("cell", cell.name);
    if (!cg) throw std::runtime_error(path + ": no cell group " + cell.name);
    verify::WrittenCell wc{cell.name, {}};
    for (const auto& a : plan.arcs) {
      if (a.cell != cell.name) continue;
      wc.arcs.push_back(a.id());
      ArcTables at{&a, {}, {}, {}};
      const liberty::Group* tg = timing_group(*cg, a);
      if (!tg) {
        missing.push_back({cell.name, a.id(), "all", "point", 0, 0, "no timing group in " + path});
        continue;
      }
      for (const auto& name : kTables) {
        auto groups = tg->children(name);
        if (groups.size() != 1) {
          missing.push_back({cell.name, a.id(), name, "point", 0, 0, "not one " + name + " table in " + path});
          continue;
        }
        at.tables[name] = liberty::table_from_group(*groups[0]);
      }
      if (at.tables.size() != kTables.size()) continue;
      const auto& t = at.tables.at("cell_rise");
      for (const auto& name : kTables) {
        const auto& o = at.tables.at(name);
        if (o.index_1 != t.index_1 || o.index_2 != t.index_2)
          throw std::runtime_error(path + ": the four tables of " + a.id() + " are on different grids");
      }
      for (size_t i = 0; i < t.index_1.size(); ++i)
        for (size_t j = 0; j < t.index_2.size(); ++j)
          at.points.push_back({a.id(), point_id(t.index_1[i], t.index_2[j]), int(i), int(j), t.index_1[i], t.index_2[j], "written"});
      for (size_t i = 0; i + 1 < t.index_1.size(); ++i)
        for (size_t j = 0; j + 1 < t.index_2.size(); ++j) {
          double x = 0.5 * (t.index_1[i] + t.index_1[i + 1]), y = 0.5 * (t.index_2[j] + t.index_2[j + 1]);
          at.centres.push_back({a.id(), point_id(x, y), int(i), int(j), x, y, "centre"});
        }
      arcs.push_back(at);
    }
    written.push_back(wc);
  }

  // The direct runs, all arcs through one pool and the cache.
  std::vector<ArcPoints> direct;
  for (const auto& at : arcs) {
    ArcPoints ap{at.arc, at.points};
    ap.points.insert(ap.points.end(), at.centres.begin(), at.centres.end());
    direct.push_back(ap);
  }
  std::vector<jobs::DeckGroup> groups = delay_groups(plan, direct, {}, templates);
  jobs::RunOptions o;
  o.workers = s.workers;
  // A cell's points keep every worker busy.
  o.decks_per_group = std::max(2, s.workers);
  o.work_dir = fs::absolute(s.work).string();
  o.spiceinit_text = spiceinit;
  o.aliases = {{pdk_root(), "$PDK_ROOT"}, {o.work_dir, "$WORK"}, {templates, "$TEMPLATES"}};
  o.progress = s.progress;
  o.label = "verify";

  // The latch's constraints, one trial each side of each written table;
  // first, so their template and tables are read before any simulation.
  std::vector<std::string> written_names;
  for (const auto& w : written) written_names.push_back(w.cell);
  ConstraintVerify constraints = verify_constraints(plan, written_names, lib_dir, kit_lib, o, templates);

  auto t0 = std::chrono::steady_clock::now();
  auto runs = groups.empty() ? std::vector<jobs::PointResult>{} : jobs::run_points(groups, o);
  std::map<std::pair<std::string, std::string>, const jobs::PointResult*> by_id;
  for (const auto& r : runs) by_id[{r.group, r.id}] = &r;
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();

  std::vector<verify::Check> checks;
  std::vector<verify::SimCount> counts;
  Tsv dense({"cell", "arc", "kind", "index_1", "index_2", "seen", "cell_rise", "cell_fall", "rise_transition", "fall_transition", "key"});
  for (const auto& at : arcs) {
    const Arc& a = *at.arc;
    std::set<std::string> fit_ids;
    for (const auto& p : plan.points)
      if (p.arc == a.id() && p.role == "fit") fit_ids.insert(p.id);
    auto centre_models = std::map<std::string, std::vector<verify::Centre>>{};
    for (const auto& name : kTables) centre_models[name] = verify::centres(at.tables.at(name));
    auto take = [&](const Point& p, bool centre, size_t centre_index) {
      auto it = by_id.find(arc_point_place(a, p.id));
      std::string failure = it == by_id.end() ? "not run" : it->second->failure;
      if (failure.empty()) failure = unsettled(it->second->values, c.vdd);
      if (failure.empty() && a.edge_triggered()) failure = guard_failure(it->second->values, c.vdd);
      if (!failure.empty()) {
        missing.push_back({a.cell, a.id(), "all", centre ? "centre" : "point", p.index_1, p.index_2, failure});
        return;
      }
      std::vector<std::string> row = {a.cell, a.id(), centre ? "centre" : "point", format_number(p.index_1), format_number(p.index_2),
                                      (!centre && fit_ids.count(p.id)) ? "1" : "0"};
      for (const auto& name : kTables) {
        verify::Check k;
        k.cell = a.cell;
        k.arc = a.id();
        k.table = name;
        k.kind = centre ? "centre" : "point";
        k.index_1 = p.index_1;
        k.index_2 = p.index_2;
        k.model = centre ? centre_models[name].at(centre_index).model : at.tables.at(name).values[size_t(p.i)][size_t(p.j)];
        k.sim = u.time_from_seconds(it->second->values.at(name));
        k.seen = !centre && fit_ids.count(p.id);
        checks.push_back(k);
        row.push_back(format_number(k.sim));
      }
      row.push_back(it->second->key);
      dense.add(row);
    };
    for (const auto& p : at.points) take(p, false, 0);
    for (size_t k = 0; k < at.centres.size(); ++k) take(at.centres[k], true, k);
    verify::SimCount sc;
    sc.arc = a.id();
    sc.fit_points = fit_ids.size();
    for (const auto& st : plan.stages) sc.dc_sweeps += st.arc == a.id();
    for (const auto* tables : {&plan.branches, &plan.capacitances})
      for (const auto& b : *tables) sc.dc_sweeps += b.arc == a.id();
    sc.kit_grid = a.kit_index_1.size() * a.kit_index_2.size();
    sc.written_points = at.points.size();
    sc.centres = at.centres.size();
    sc.verify_runs = at.points.size() + at.centres.size();
    sc.verify_seconds = seconds;
    counts.push_back(sc);
  }
  dense.write(s.work + "/verify/" + plan.view + "/" + c.name + ".tsv");

  auto verdicts = verify::cell_verdicts(written, checks, missing, bound);
  for (auto& v : verdicts) {
    auto f = constraints.failed.find(v.cell);
    if (f == constraints.failed.end()) continue;
    v.passed = false;
    v.worst += (v.worst.empty() ? "" : "; ") + f->second;
  }
  verdicts.insert(verdicts.end(), unwritten.begin(), unwritten.end());
  // Keep the plan's cell order.
  std::vector<verify::CellVerdict> ordered;
  for (const auto& cell : plan.cells)
    for (const auto& v : verdicts)
      if (v.cell == cell.name) ordered.push_back(v);
  auto decision = verify::decide(ordered, pending, s.config, s.signoff_corner);
  if (s.pending.empty()) {
    // No pending list excuses a left-out cell.
    decision.problems.clear();
    for (const auto& v : ordered)
      if (!v.passed) decision.problems.push_back("left out " + v.cell + ": " + v.worst + " (no pending list was given with --pending)");
  } else {
    // A left-out cell's row states its error as this run measured it.
    for (const auto& p : verify::stale_rows(ordered, pending, s.config, s.signoff_corner)) decision.problems.push_back(p);
  }

  // The written tables against the kit's, at the kit's grid points.
  std::vector<verify::KitEntry> kit;
  for (const auto& at : arcs) {
    const Arc& a = *at.arc;
    const liberty::Group* kc = kit_lib.child("cell", a.cell);
    const liberty::Group* kt = kc ? kit_timing_group(*kc, a) : nullptr;
    if (!kt) continue;
    for (const auto& name : kTables) {
      auto groups = kt->children(name);
      if (groups.empty()) continue;
      liberty::Table k = liberty::table_from_group(*groups[0]);
      for (size_t i = 0; i < k.index_1.size(); ++i)
        for (size_t j = 0; j < k.index_2.size(); ++j) {
          auto ours = at.tables.at(name).lookup(k.index_1[i], k.index_2[j]);
          if (ours.extrapolated) continue;
          kit.push_back({a.cell, a.id(), name, k.index_1[i], k.index_2[j], ours.value, k.values[i][j], a.timing_type + " " + a.timing_sense});
        }
    }
  }
  verify::KitMedians medians;
  if (!kit.empty()) medians = verify::kit_medians(kit);
  else if (!arcs.empty())
    decision.problems.push_back("no table of the kit's " + c.lib_path + " could be compared with the written arcs");

  auto tables = verify::summarise(checks, bound);
  verify::RunInfo run{verify::utc_date(std::time(nullptr)), binary_commit(), s.command, plan.view, c.name};
  if (fs::path(report_path).has_parent_path()) fs::create_directories(fs::path(report_path).parent_path());
  {
    std::ofstream r(report_path);
    r << verify::report(run, tables, medians, counts, decision, ordered, bound);
    if (!constraints.report.empty()) r << "\n" << constraints.report;
    if (!r) throw std::runtime_error(report_path + ": cannot write");
  }
  {
    std::ofstream list(lib_dir + "/cells.list");
    for (const auto& cell : decision.listed) list << cell << "\n";
    if (!list) throw std::runtime_error(lib_dir + "/cells.list: cannot write");
  }

  for (const auto& t : tables) {
    char line[400];
    std::snprintf(line, sizeof line, "verify: %s %s: %zu unseen, %zu miss(es), worst %.2f%% (%.3f ps) at %s, median %.2f%%\n",
                  verify::short_arc(t.cell, t.arc).c_str(), t.table.c_str(), t.unseen, t.misses, 100 * t.worst_rel,
                  1000 * t.worst_abs, t.worst.where().c_str(), 100 * t.median_rel);
    out << line;
  }
  for (const auto& k : checks)
    if (!k.seen && k.miss(bound)) {
      char line[400];
      std::snprintf(line, sizeof line, "verify: miss %s %s: table %.6g ns, ngspice %.6g ns (%.2f%%)\n",
                    verify::short_arc(k.cell, k.arc).c_str(), k.where().c_str(), k.model, k.sim, 100 * k.relative());
      out << line;
    }
  for (const auto& m : missing) out << "verify: missing direct run " << m.text() << "\n";
  size_t held = 0;
  for (const auto& k : constraints.checks) {
    held += k.counts();
    if (k.counts()) continue;
    out << "verify: constraint " << verify::short_arc(k.cell, k.constraint) << " " << k.table << " (data " << (k.data_rises ? "rise" : "fall")
        << ") " << verify::format_figure("%.5g", k.written) << " ns at " << verify::format_figure("%.4g", k.index_1) << ", "
        << verify::format_figure("%.4g", k.index_2) << " ns: inside " << k.inside << ", outside " << k.outside << "\n";
  }
  if (!constraints.checks.empty())
    out << "verify: constraint trials: " << held << " of " << constraints.checks.size() << " written values hold (inside passes, outside fails)\n";
  for (const auto& v : ordered)
    out << "verify: " << v.cell << (v.passed ? " passed" : " left out") << (v.worst.empty() ? "" : ": " + v.worst) << "\n";
  if (!kit.empty()) {
    char line[200];
    std::snprintf(line, sizeof line, "verify: median error against the kit's tables %.2f%% over %zu entries\n", 100 * medians.library, medians.entries);
    out << line;
  }
  for (const auto& p : decision.problems) out << "verify: " << p << "\n";
  out << "verify: " << decision.listed.size() << " cell(s) in " << lib_dir << "/cells.list; report " << report_path << "\n";

  VerifyOutcome res;
  res.listed = decision.listed;
  res.left_out = decision.left_out;
  res.problems = decision.problems;
  res.report = report_path;
  return res;
}

}  // namespace obra::steps

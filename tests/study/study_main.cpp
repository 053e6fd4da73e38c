#include <boost/program_options.hpp>
#include <algorithm>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "fit/closed_form.h"
#include "fit/study.h"
#include "fit/surrogate.h"
#include "jobs/point_runner.h"
#include "plan/branch_decks.h"
#include "plan/decks.h"
#include "plan/grid.h"
#include "plan/kit.h"
#include "plan/design.h"
#include "plan/models.h"
#include "plan/plan.h"
#include "steps/fit_step.h"
#include "steps/results.h"
#include "units/units.h"
#include "verify/checks.h"
#include "verify/report.h"

namespace po = boost::program_options;
namespace fs = std::filesystem;
using namespace obra;

namespace {

// The corner the study can plan for now; the fixture's name says which it holds.
const char* kCorner = "tt_025C_1v80";
const char* kView = "plain";

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot read");
  return std::string((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
}

std::string shell_line(const char* command) {
  FILE* p = popen(command, "r");
  if (!p) return "";
  std::string s;
  char buf[256];
  while (fgets(buf, sizeof buf, p)) s += buf;
  if (pclose(p) != 0) return "";
  return s;
}

// The commit as `git rev-parse --short HEAD`; a run on a changed or extended
// work tree says so, as its figures are not the commit's alone.
std::string head_commit() {
  std::string s = shell_line("git rev-parse --short HEAD 2>/dev/null");
  while (!s.empty() && (s.back() == '\n' || s.back() == ' ')) s.pop_back();
  if (s.empty()) return "unknown (not a git checkout)";
  std::string changes = shell_line("git status --porcelain -- . ':(exclude)reports' 2>/dev/null");
  return changes.empty() ? s : s + " with uncommitted changes";
}

struct Options {
  int budget = 10;                    // the run being evaluated
  std::string design = plan::kDefaultDesign;
  std::vector<int> budgets;           // --budget, one or more
  std::vector<std::string> designs;   // --design, one or more
  int workers = 2;
  double length_scale = fit::ArcSetup{}.length_scale;  // the residual's, as the surrogate's default
  std::string residual = "relative";  // or "absolute", as ArcSetup::relative_residual
  std::string work, report, templates;
  std::vector<std::string> fixtures;
};

// The arcs' DC runs through the cache, as obra run makes them: a stage
// chain's sweeps and a node graph's branch tables and capacitance sweeps,
// each held to the key the fixture recorded.
steps::Results dc_runs(const plan::Plan& p, const fit::Fixture& f, const Options& o) {
  const std::string templates = fs::absolute(o.templates).string();
  const auto arcs = f.arcs();
  auto of_fixture = [&](const std::string& arc) { return std::find(arcs.begin(), arcs.end(), arc) != arcs.end(); };
  std::vector<const plan::Stage*> stages;
  std::vector<const plan::BranchTable*> tables;
  std::vector<jobs::DeckGroup> groups;
  for (const auto& st : p.stages) {
    if (!of_fixture(st.arc)) continue;
    stages.push_back(&st);
    groups.push_back(plan::iv_group(p, st, templates));
  }
  for (const auto& b : p.branches) {
    if (!of_fixture(b.arc)) continue;
    tables.push_back(&b);
    groups.push_back(plan::branch_group(p, b, templates));
  }
  std::vector<const plan::BranchTable*> caps;
  for (const auto& c : p.capacitances) {
    if (!of_fixture(c.arc)) continue;
    caps.push_back(&c);
    groups.push_back(plan::capacitance_group(p, c, templates));
  }
  for (const auto& arc : arcs) {
    const bool planned = std::any_of(stages.begin(), stages.end(), [&](const plan::Stage* st) { return st->arc == arc; }) ||
                         std::any_of(tables.begin(), tables.end(), [&](const plan::BranchTable* b) { return b->arc == arc; });
    if (!planned) throw std::runtime_error(f.path + ": the plan has neither a DC sweep nor a DC table for " + arc);
  }
  jobs::RunOptions r;
  r.workers = o.workers;
  r.work_dir = fs::absolute(o.work).string();
  r.spiceinit_text = read_text(templates + "/spiceinit");
  // The same aliases as obra run, so the keys match the fixture's.
  r.aliases = {{plan::pdk_root(), "$PDK_ROOT"}, {r.work_dir, "$WORK"}, {templates, "$TEMPLATES"}};
  r.progress = &std::cout;
  const auto out = jobs::run_points(groups, r);
  auto result = [&](const std::string& group, const std::string& id, const std::string& what) -> const jobs::PointResult& {
    auto it = std::find_if(out.begin(), out.end(), [&](const jobs::PointResult& x) { return x.group == group && x.id == id; });
    if (it == out.end()) throw std::logic_error("run_points lost the " + what);
    return *it;
  };

  steps::Results res;
  for (const auto* st : stages) {
    const auto& run = result(plan::iv_group_name(*st), st->id, "DC sweep " + st->id + " of " + st->arc);
    if (!run.failure.empty()) throw std::runtime_error("DC sweep " + st->id + " of " + st->arc + " failed: " + run.failure);
    fit::check_sweep_key(f, st->arc, st->id, run.key);
    steps::IvValues v{st->arc, st->id, st->vlow, st->vstep, st->count, {}, run.key, ""};
    const size_t n = size_t(st->count) * size_t(st->count);
    if (run.values.at("points") != double(n))
      throw std::runtime_error("DC sweep " + st->id + " of " + st->arc + " gave " + std::to_string(run.values.at("points")) +
                               " points, not " + std::to_string(n));
    for (size_t k = 0; k < n; ++k) v.current.push_back(run.values.at("i." + std::to_string(k)));
    res.ivs.push_back(v);
  }
  for (const auto* b : tables) {
    const auto& run = result(plan::branch_group_name(*b), b->id, "DC table " + b->id + " of " + b->arc);
    steps::BranchValues v = steps::branch_values(*b, run);
    if (!v.failure.empty()) throw std::runtime_error("DC table " + b->id + " of " + b->arc + " failed: " + v.failure);
    fit::check_table_key(f, b->arc, b->id, run.key);
    res.branches.push_back(v);
  }
  for (const auto* c : caps) {
    const auto& run = result(plan::capacitance_group_name(*c), c->id, "capacitance sweep " + c->id + " of " + c->arc);
    steps::CapValues v = steps::capacitance_values(*c, run);
    if (!v.failure.empty()) throw std::runtime_error("capacitance sweep " + c->id + " of " + c->arc + " failed: " + v.failure);
    fit::check_capacitance_key(f, c->arc, c->id, run.key);
    res.capacitances.push_back(v);
  }
  return res;
}

// The plan refused the fixture's cell at this design and budget.
struct NotPlanned : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// For each committed fixture and each of its arcs, the plan's budget points
// taken from the fixture (no transient is simulated), the arc's DC sweeps or
// branch tables run through the cache and held to the keys the fixture
// recorded, the surrogate and the closed-form baseline fitted, and both judged
// on the fixture's rows as verify judges the written library. The report names
// the run. `bound` is set to verify's for the fixture's corner (its 2 ps in
// library units).
std::vector<fit::StudyResult> study_fixture(const std::string& path, const Options& o, verify::Bound& bound) {
  const fit::Fixture f = fit::read_fixture(path);
  if (f.corner != kCorner)
    throw std::runtime_error(path + ": corner " + f.corner + ": the study plans " + kCorner + " only for now");
  if (f.view != kView) throw std::runtime_error(path + ": view " + f.view + ": the plan has the " + kView + " view only");
  std::cout << "study: " << path << ": " << f.rows.size() << " rows of " << f.cell << "\n";

  plan::PlanRequest req;
  req.corner = f.corner;
  req.cells = {f.cell};
  req.work = o.work;
  req.budget = o.budget;
  req.design = o.design;
  plan::Plan p;
  try {
    p = plan::make_plan(req);
  } catch (const std::runtime_error& e) {
    throw NotPlanned(path + ": " + e.what());
  }
  // The DC runs include make lib's reduced models, which stay as make lib
  // wrote them (this plan's are the same text).
  p.model_text.clear();
  p.write(o.work + "/study/plan");  // the netlists the DC runs include; make lib's plan stays as it is
  plan::check_families(p);
  const steps::Results dc = dc_runs(p, f, o);

  const auto& c = p.corner;
  const auto u = units::LibraryUnits::from_header(c.time_unit, c.cap_scale, c.cap_unit, c.voltage_unit);
  bound = verify::Bound{};  // verify's: 5% or 2 ps
  bound.abs = u.time_from_seconds(2e-12);

  std::vector<fit::StudyResult> out;
  const std::string name = fs::path(path).filename().string();
  for (const auto& id : f.arcs()) {
    const plan::Arc* arc = nullptr;
    for (const auto& a : p.arcs)
      if (a.id() == id) arc = &a;
    if (!arc) throw std::runtime_error(path + ": arc " + id + " is not in the plan of " + f.cell);
    std::vector<fit::FitPoint> fit_points;
    for (const auto& pt : p.points)
      if (pt.arc == id && pt.role == "fit") fit_points.push_back({pt.index_1, pt.index_2});
    const auto training = fit::fixture_training_points(f, id, fit_points);

    fit::ArcSetup setup = steps::arc_setup(p, *arc, dc);
    setup.length_scale = o.length_scale;
    setup.relative_residual = o.residual == "relative";
    const fit::Surrogate surrogate = fit::Surrogate::fit(setup, training);
    const fit::ClosedForm baseline = fit::ClosedForm::fit(training, setup.floor_ns);

    const fit::WrittenGrid g = fit::written_grid(f, id);
    const auto at_1 = fit::unrounded_axis(g.index_1, plan::written_axis(arc->kit_index_1), path + ": " + id + " index_1");
    const auto at_2 = fit::unrounded_axis(g.index_2, plan::written_axis(arc->kit_index_2), path + ": " + id + " index_2");
    const std::pair<const char*, fit::Model> models[] = {
        {"surrogate", [&](double s, double l) { return surrogate.predict(s, l); }},
        {"baseline", [&](double s, double l) { return baseline.predict(s, l); }}};
    for (const auto& [model, predict] : models) {
      fit::StudyResult r{name, id, model, training.size(), fit::evaluate_arc(f, id, predict, at_1, at_2, fit_points, bound)};
      for (const auto& t : r.evaluation.tables) {
        char line[400];
        std::snprintf(line, sizeof line, "study: %s %s %s: %zu unseen, %zu failing, worst %.2f%% (%.3f ps) at %s, median %.2f%%\n",
                      model, verify::short_arc(t.cell, t.arc).c_str(), t.table.c_str(), t.unseen, t.misses, 100 * t.worst_rel,
                      1000 * t.worst_abs, t.worst.where().c_str(), 100 * t.median_rel);
        std::cout << line;
      }
      out.push_back(std::move(r));
    }
  }
  return out;
}

}  // namespace

int main(int argc, char** argv) {
  Options o;
  po::options_description opts("study [options] fixture.tsv...");
  opts.add_options()("help,h", "this help")("budget", po::value<std::vector<int>>(&o.budgets)->multitoken(), "fit points per arc (one or more; default 10)")(
      "design", po::value<std::vector<std::string>>(&o.designs)->multitoken(), "point designs (obra plan --explain; one or more; default the plan's)")(
      "work", po::value<std::string>(&o.work)->default_value("build/obra/study"), "work folder: the DC runs' cache")(
      "report", po::value<std::string>(&o.report)->default_value("reports/fit_study.md"), "the report written")(
      "templates", po::value<std::string>(&o.templates)->default_value("templates"), "deck templates")(
      "jobs,j", po::value<int>(&o.workers)->default_value(2), "ngspice workers")(
      "length-scale", po::value<double>(&o.length_scale)->default_value(fit::ArcSetup{}.length_scale), "the residual's length scale in the scaled (log s, log C) plane")(
      "residual", po::value<std::string>(&o.residual)->default_value("relative"), "the surrogate's residual: relative (y0 (1 + r)) or absolute (y0 + r)")(
      "fixture", po::value<std::vector<std::string>>(&o.fixtures), "fixture files");
  po::positional_options_description positional;
  positional.add("fixture", -1);
  std::string command;
  for (int i = 0; i < argc; ++i) command += (i ? " " : "") + std::string(argv[i]);
  try {
    po::variables_map vm;
    po::store(po::command_line_parser(argc, argv).options(opts).positional(positional).run(), vm);
    po::notify(vm);
    if (vm.count("help")) {
      std::cout << opts;
      return 0;
    }
    if (o.fixtures.empty()) throw std::runtime_error("no fixture given (tests/study/*.tsv)");
    if (o.budgets.empty()) o.budgets = {10};
    if (o.designs.empty()) o.designs = {plan::kDefaultDesign};
    for (int b : o.budgets)
      if (b < 1) throw std::runtime_error("--budget must be positive");
    if (!(o.length_scale > 0)) throw std::runtime_error("--length-scale must be positive");
    if (o.residual != "relative" && o.residual != "absolute") throw std::runtime_error("--residual is relative or absolute, not " + o.residual);

    // Every design at every budget; the first combination's results are the
    // report's detail, all of them its summary.
    std::vector<fit::StudyResult> results;
    verify::Bound bound;
    std::ostringstream summary, not_planned;
    summary << "\n## Designs and budgets\n\n"
               "Unseen checks failing per arc (of the unseen checks), worst error, for every design and budget of this run.\n\n"
               "| design | budget | fixture | arc | unseen | surrogate failing | surrogate worst % | baseline failing | baseline worst % |\n"
               "|---|--:|---|---|--:|--:|--:|--:|--:|\n";
    bool first = true;
    for (const auto& design : o.designs)
      for (int budget : o.budgets) {
        o.design = design;
        o.budget = budget;
        std::vector<fit::StudyResult> these;
        for (size_t i = 0; i < o.fixtures.size(); ++i) {
          verify::Bound b;
          std::vector<fit::StudyResult> r;
          try {
            r = study_fixture(o.fixtures[i], o, b);
          } catch (const NotPlanned& e) {
            // The first combination is the report's detail and must be whole.
            // A later one can ask for fewer points than a cell's form has
            // parameters (the enable arc's node graph), so it is listed.
            if (first) throw;
            const std::string name = fs::path(o.fixtures[i]).filename().string();
            std::cout << "study: not planned at design " << design << ", budget " << budget << ": " << e.what() << "\n";
            summary << "| " << design << " | " << budget << " | " << name << " | not planned | - | - | - | - | - |\n";
            not_planned << "- design " << design << ", budget " << budget << ": " << e.what() << "\n";
            continue;
          }
          // One report states one bound: fixtures of other time units would need their own.
          if ((i || !first) && (b.pct != bound.pct || b.abs != bound.abs))
            throw std::runtime_error(o.fixtures[i] + ": its corner's 2 ps is not the first fixture's in library units");
          bound = b;
          for (size_t k = 0; k + 1 < r.size(); k += 2) {
            const auto s = fit::arc_figures(r[k].evaluation), c = fit::arc_figures(r[k + 1].evaluation);
            char row[600];
            std::snprintf(row, sizeof row, "| %s | %d | %s | %s | %zu | %zu | %.2f | %zu | %.2f |\n", design.c_str(), budget,
                          r[k].fixture.c_str(), verify::short_arc(r[k].evaluation.checks.empty() ? "" : r[k].evaluation.checks[0].cell, r[k].arc).c_str(),
                          s.unseen, s.misses, 100 * s.worst_rel, c.misses, 100 * c.worst_rel);
            summary << row;
          }
          these.insert(these.end(), r.begin(), r.end());
        }
        if (first) results = these;
        first = false;
      }
    if (!not_planned.str().empty()) summary << "\nNot planned (obra plan refused the budget or design for the cell):\n\n" << not_planned.str();
    o.design = o.designs.front();
    o.budget = o.budgets.front();
    fit::StudyRun run{verify::utc_date(std::time(nullptr)), head_commit(), command, o.budget, o.design, o.length_scale, o.residual};
    const std::string text = fit::study_report(run, results, bound) + (o.designs.size() * o.budgets.size() > 1 ? summary.str() : "");
    if (fs::path(o.report).has_parent_path()) fs::create_directories(fs::path(o.report).parent_path());
    std::ofstream r(o.report);
    r << text;
    if (!r) throw std::runtime_error(o.report + ": cannot write");
    std::cout << text << "study: report " << o.report << "\n";
  } catch (const std::exception& e) {
    std::cerr << "study: " << e.what() << "\n";
    return 1;
  }
  return 0;
}

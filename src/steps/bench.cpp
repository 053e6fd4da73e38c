#include "steps/bench.h"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "jobs/point_runner.h"
#include "jobs/pool.h"
#include "plan/kit.h"
#include "plan/latch_decks.h"
#include "plan/tsv.h"
#include "steps/checkout.h"
#include "verify/report.h"

namespace obra::steps {
namespace fs = std::filesystem;

namespace {

double since(std::chrono::steady_clock::time_point t0) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
}

std::string seconds_text(double s) {
  char b[32];
  std::snprintf(b, sizeof b, "%.1f", s);
  return b;
}

std::string last_lines(const std::string& text, size_t count) {
  size_t at = text.size();
  for (size_t n = 0; n <= count && at > 0; ++n) {
    size_t nl = text.rfind('\n', at - 1);
    if (nl == std::string::npos) return text;
    at = nl;
  }
  return text.substr(at + 1);
}

}  // namespace

double BenchOutcome::obra_seconds() const {
  double s = 0;
  for (const auto& step : steps) s += step.seconds;
  return s;
}

double BenchOutcome::ratio() const {
  if (!(brute_seconds > 0)) throw std::logic_error("bench: no brute-force time to divide by");
  return obra_seconds() / brute_seconds;
}

std::vector<plan::ArcPoints> brute_force_points(const plan::Plan& plan) {
  std::vector<plan::ArcPoints> out;
  for (const auto& a : plan.arcs) {
    if (!a.unresolved.empty()) continue;
    plan::ArcPoints ap{&a, {}};
    for (size_t i = 0; i < a.kit_index_1.size(); ++i)
      for (size_t j = 0; j < a.kit_index_2.size(); ++j)
        ap.points.push_back({a.id(), plan::point_id(a.kit_index_1[i], a.kit_index_2[j]), int(i), int(j), a.kit_index_1[i],
                             a.kit_index_2[j], "brute"});
    out.push_back(ap);
  }
  return out;
}

std::string bench_report(const BenchOutcome& o) {
  std::ostringstream r;
  r << "# Run cost against brute force, " << o.view << " view, " << o.corner << "\n\n";
  r << "Run: " << o.date << ", commit " << o.commit << ", `" << o.command << "`, " << o.workers
    << " ngspice workers of one thread each. Both runs start from an empty cache. " << o.cells << " cell(s), " << o.arcs
    << " arc(s).\n\n";
  r << "| | OBRA (plan, run, fit, write) | brute force (the kit's grid) |\n";
  r << "|---|--:|--:|\n";
  const size_t same = 2 * o.pincaps + o.constraint_trials;
  r << "| delay points | " << o.fit_points << " | " << o.brute_points << " |\n";
  r << "| their transients (two a point) | " << 2 * o.fit_points << " | " << 2 * o.brute_points << " |\n";
  r << "| pin capacitances (two transients each), constraint runs | " << o.pincaps << ", " << o.constraint_runs << " | "
    << o.pincaps << ", " << o.constraint_runs << " |\n";
  r << "| transients in all, at most (the constraints' bisection trials at most " << o.constraint_trials << ") | "
    << 2 * o.fit_points + same << " | " << 2 * o.brute_points + same << " |\n";
  r << "| DC and capacitance sweeps | " << o.sweeps << " | 0 |\n";
  r << "| wall time | " << seconds_text(o.obra_seconds()) << " s | " << seconds_text(o.brute_seconds) << " s |\n\n";
  r << "OBRA's steps:";
  for (size_t k = 0; k < o.steps.size(); ++k)
    r << (k ? "," : "") << " " << o.steps[k].name << " " << seconds_text(o.steps[k].seconds) << " s";
  r << ". Brute force runs the same pin capacitance and constraint decks as OBRA, and the delay points through the same "
       "decks and pool, with the plan and model file that OBRA's plan wrote; it writes no library.\n\n";
  char ratio[32];
  std::snprintf(ratio, sizeof ratio, "%.2f", o.ratio());
  r << "Wall time of OBRA over brute force: **" << ratio << "**.\n";
  return r.str();
}

BenchOutcome run_bench(const BenchSettings& s) {
  if (s.workers < 1) throw std::runtime_error("bench: -j must be at least 1");
  if (s.obra.empty()) throw std::runtime_error("bench: no obra binary to run");
  std::ostream& log = s.progress ? *s.progress : std::cerr;
  const fs::path work = fs::absolute(s.work);
  const fs::path obra_work = work / "obra", brute_work = work / "brute";
  const std::string cells = fs::absolute(s.cells).string();
  if (!fs::is_regular_file(cells)) throw std::runtime_error("bench: " + s.cells + ": no cell list");
  fs::remove_all(obra_work);
  fs::remove_all(brute_work);
  fs::create_directories(work);

  // OBRA, step by step, as a user runs it
  BenchOutcome o;
  o.workers = s.workers;
  o.command = s.command;
  o.commit = binary_commit();
  o.date = verify::utc_date(std::time(nullptr));
  const std::string j = std::to_string(s.workers);
  const std::vector<std::pair<std::string, std::vector<std::string>>> commands = {
      {"plan", {"plan", "--kit", s.kit, "--corner", s.corner, "--cells", cells, "--budget", std::to_string(s.budget)}},
      {"run", {"run", "-j", j, "--templates", s.templates_dir}},
      {"fit", {"fit", "-j", j}},
      {"write", {"write", "-j", j, "-o", (obra_work / "lib").string()}}};
  for (const auto& [name, args] : commands) {
    std::vector<std::string> argv = {s.obra};
    argv.insert(argv.end(), args.begin(), args.end());
    argv.insert(argv.end(), {"--work", obra_work.string()});
    log << "[bench] obra " << name << "\n" << std::flush;
    auto t0 = std::chrono::steady_clock::now();
    jobs::CommandRun run = jobs::run_command(argv);
    const double seconds = since(t0);
    if (run.exit_code != 0)
      throw std::runtime_error("bench: obra " + name + " exited with status " + std::to_string(run.exit_code) +
                               ", so its time is no figure; its last lines:\n" + last_lines(run.output, 12));
    o.steps.push_back({name, seconds});
    log << "[bench] obra " << name << ": " << seconds_text(seconds) << " s\n" << std::flush;
  }

  // Brute force on OBRA's plan
  const plan::Plan plan = plan::Plan::read((obra_work / "plan").string());
  o.view = plan.view;
  o.corner = plan.corner.name;
  o.cells = plan.cells.size();
  o.fit_points = plan.points.size();
  o.sweeps = plan.stages.size() + plan.branches.size() + plan.capacitances.size();
  o.pincaps = plan.pincaps.size();
  const std::string templates = fs::absolute(s.templates_dir).string();
  std::ifstream init_in(templates + "/spiceinit");
  if (!init_in) throw std::runtime_error(templates + "/spiceinit: cannot read the ngspice start-up file");
  const std::string spiceinit((std::istreambuf_iterator<char>(init_in)), std::istreambuf_iterator<char>());

  const std::vector<plan::ArcPoints> brute = brute_force_points(plan);
  o.arcs = brute.size();
  for (const auto& a : brute) o.brute_points += a.points.size();
  std::vector<jobs::DeckGroup> groups = plan::delay_groups(plan, brute, plan.pincaps, templates);
  for (const auto& c : plan.constraints) {
    groups.push_back(plan::constraint_group(plan, c, templates));
    o.constraint_runs += groups.back().points.size();
    o.constraint_trials += plan::constraint_transients(plan, c);
  }
  jobs::RunOptions options;
  options.workers = s.workers;
  // A cell's points keep every worker busy.
  options.decks_per_group = std::max(2, s.workers);
  options.work_dir = brute_work.string();
  options.spiceinit_text = spiceinit;
  options.aliases = {{plan::pdk_root(), "$PDK_ROOT"}, {options.work_dir, "$WORK"}, {templates, "$TEMPLATES"}};
  options.progress = s.progress;
  options.label = "bench";
  log << "[bench] brute force: " << o.brute_points << " points of the kit's grid\n" << std::flush;
  auto t0 = std::chrono::steady_clock::now();
  const std::vector<jobs::PointResult> runs = jobs::run_points(groups, options);
  o.brute_seconds = since(t0);
  for (const auto& r : runs)
    if (!r.failure.empty()) throw std::runtime_error("bench: brute-force point " + r.group + " " + r.id + " failed: " + r.failure);
  log << "[bench] brute force: " << seconds_text(o.brute_seconds) << " s\n" << std::flush;
  return o;
}

}  // namespace obra::steps

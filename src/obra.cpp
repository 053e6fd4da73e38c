#include <boost/program_options.hpp>
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "jobs/interrupt.h"
#include "jobs/work_lock.h"
#include "liberty/parser.h"
#include "liberty/query.h"
#include "plan/design.h"
#include "plan/models.h"
#include "plan/plan.h"
#include "steps/bench.h"
#include "steps/fit_step.h"
#include "steps/provenance.h"
#include "steps/results.h"
#include "steps/templates_dir.h"
#include "steps/verify_step.h"
#include "steps/write_step.h"

namespace po = boost::program_options;
namespace fs = std::filesystem;
using namespace obra;

namespace {

const char* kUsage =
    "usage: obra <command> [options]\n"
    "  plan   --kit sky130A --corner tt --cells cells.txt --budget 10 [--explain]\n"
    "                                                       derive arcs, fit points and DC sweeps; print the counts\n"
    "  run    -j 2                                          simulate every planned point through the cache\n"
    "  fit    -j 2                                          fit each arc's surrogate to its points and DC sweeps\n"
    "  write  -o lib -j 2                                   write Liberty from the surrogates, header.lib, grid.tsv\n"
    "  verify --dense                                       simulate every written point and centre; cells.list, report\n"
    "  query  --cell C --arc A->Y --edge rise --slew S --load L   read a delay and transition (ns, pF); exit 3 off the grid\n"
    "  bench  --cells cells.txt -j 2 --work build/bench         time plan to write against brute force on the kit's grid\n"
    "common: --work build/obra (the work folder); obra <command> --help for its options\n";

po::variables_map parse(const std::vector<std::string>& args, po::options_description& opts) {
  opts.add_options()("help,h", "this help")("work", po::value<std::string>()->default_value("build/obra"), "work folder");
  po::variables_map vm;
  po::store(po::command_line_parser(args).options(opts).run(), vm);
  po::notify(vm);
  return vm;
}

// The command line as the lock file and the report name it.
std::string command_line(const std::string& cmd, const std::vector<std::string>& args) {
  std::string line = "obra " + cmd;
  for (const auto& a : args) line += " " + a;
  return line;
}

std::string templates_option(const po::variables_map& vm) {
  return vm.count("templates") ? vm["templates"].as<std::string>() : steps::default_templates();
}

// Every regular file of a folder, sorted: the templates a run reads.
std::vector<std::string> files_in(const std::string& dir) {
  std::vector<std::string> out;
  for (const auto& e : fs::directory_iterator(dir))
    if (e.is_regular_file()) out.push_back(e.path().string());
  std::sort(out.begin(), out.end());
  return out;
}

std::vector<std::string> joined(std::vector<std::string> a, const std::vector<std::string>& b) {
  a.insert(a.end(), b.begin(), b.end());
  return a;
}

// The work folder's plan, after its manifest and those of the steps before
// `reader` are checked, so nothing stale or changed is read.
plan::Plan checked_plan(const std::string& work, const std::string& reader) {
  steps::check_plan(work);
  plan::Plan p = plan::Plan::read(work + "/plan");
  steps::check_before(work, reader, p.view, p.corner.name);
  return p;
}

int cmd_plan(const std::vector<std::string>& args) {
  po::options_description opts("obra plan");
  opts.add_options()("kit", po::value<std::string>()->default_value("sky130A"), "process kit under $PDK_ROOT")(
      "corner", po::value<std::string>()->default_value("tt"), "kit corner name (tt, ss, ff are short names)")(
      "cells", po::value<std::string>()->default_value("cells.txt"), "cell list (short names)")(
      "budget", po::value<int>()->default_value(10), "transient points per arc, from the point design")(
      "design", po::value<std::string>()->default_value(plan::kDefaultDesign), "the point design (--explain lists them)")(
      "explain", "print the point design and stop");
  auto vm = parse(args, opts);
  if (vm.count("help")) { std::cout << opts; return 0; }
  if (vm.count("explain")) { std::cout << plan::explain_design(); return 0; }
  plan::PlanRequest req;
  req.kit = vm["kit"].as<std::string>();
  req.corner = vm["corner"].as<std::string>();
  req.cells = plan::read_cell_list(vm["cells"].as<std::string>());
  req.work = vm["work"].as<std::string>();
  req.budget = vm["budget"].as<int>();
  req.design = vm["design"].as<std::string>();
  plan::Plan p = plan::make_plan(req);  // every check before anything is written
  fs::create_directories(req.work);
  jobs::WorkLock lock(req.work, command_line("plan", args));
  std::string dir = req.work + "/plan";
  fs::remove_all(dir);
  fs::remove_all(req.work + "/netlists/" + p.view);
  p.write(dir);
  steps::record(req.work, "plan", p.view, p.corner.name,
                joined({vm["cells"].as<std::string>(), p.corner.lib_path, p.corner.spice_path, p.corner.lef_path}, p.model_inputs),
                steps::work_outputs(req.work, "plan", p.view, p.corner.name));
  std::cout << "plan: kit " << p.corner.kit << ", corner " << p.corner.name << " (models section " << p.corner.section
            << ", .temp " << p.corner.temp << ", supply " << p.corner.vdd << " V), view " << p.view << "\n";
  std::cout << "plan: models " << dir << "/" << plan::model_file_name(p.corner.name) << ", reduced from " << p.model_inputs.size()
            << " kit file(s) of section " << p.corner.section << "\n";
  for (const auto& a : p.arcs) {
    size_t n = 0;
    for (const auto& pt : p.points) n += pt.arc == a.id();
    std::cout << "  arc " << a.id() << "  " << a.timing_sense << "  " << n << " points"
              << (a.unresolved.empty() ? std::string() : ", left out: " + a.unresolved) << "\n";
  }
  for (const auto& c : p.constraints) std::cout << "  constraint " << c.id() << "  related_pin " << c.related_pin << "\n";
  std::cout << "plan: " << p.cells.size() << " cell(s), " << p.arcs.size() << " arc(s), " << p.constraints.size() << " constraint(s), design "
            << p.design << ", budget " << p.budget << ": " << p.points.size() << " fit points, " << p.pincaps.size() << " pin capacitance(s), "
            << p.stages.size() + p.branches.size() << " DC sweep(s) (limit " << plan::kMaxDcSweeps << "), " << p.dc_points() << " DC points (limit "
            << plan::kMaxDcPoints << "), " << p.capacitances.size() << " capacitance sweep(s) of " << p.capacitance_runs()
            << " small-signal runs (limit " << plan::kMaxCapacitanceRuns << "); transients: run " << p.transients() << ", verify --dense at most " << p.verify_transients() << " (limit "
            << plan::kMaxTransients << " for both)\n";
  return 0;
}

int cmd_run(const std::vector<std::string>& args) {
  po::options_description opts("obra run");
  opts.add_options()("jobs,j", po::value<int>()->default_value(2), "ngspice workers, one thread each")(
      "templates", po::value<std::string>(), "deck templates (default: beside the obra binary)");
  auto vm = parse(args, opts);
  if (vm.count("help")) { std::cout << opts; return 0; }
  int j = vm["jobs"].as<int>();
  if (j < 1) throw std::runtime_error("-j must be at least 1");
  std::string work = vm["work"].as<std::string>();
  std::string templates = templates_option(vm);
  jobs::WorkLock lock(work, command_line("run", args));
  plan::Plan p = checked_plan(work, "run");
  steps::RunSettings s;
  s.workers = j;
  s.work = work;
  s.templates_dir = templates;
  s.progress = &std::cerr;
  jobs::InterruptGuard interrupts;
  steps::Results r;
  try {
    r = steps::run_plan(p, s);
  } catch (const jobs::Interrupted& e) {
    std::cerr << "run: " << e.what() << ", run obra run again for the rest\n";
    return 128 + e.signal();
  }
  r.write(work + "/results/" + p.view, p.corner.name);
  steps::record(work, "run", p.view, p.corner.name, joined(steps::work_outputs(work, "plan", p.view, p.corner.name), files_in(templates)),
                steps::work_outputs(work, "run", p.view, p.corner.name));
  size_t failed = r.failed();
  for (const auto& pt : r.points)
    if (!pt.failure.empty()) std::cerr << "run: failed point " << pt.arc << " " << pt.point << " (" << pt.index_1 << " ns, " << pt.index_2 << " pF): " << pt.failure << "\n";
  for (const auto& pc : r.pincaps)
    if (!pc.failure.empty()) std::cerr << "run: failed capacitance " << pc.cell << " " << pc.pin << ": " << pc.failure << "\n";
  for (const auto& v : r.ivs)
    if (!v.failure.empty()) std::cerr << "run: failed DC sweep " << v.arc << " " << v.stage << ": " << v.failure << "\n";
  for (const auto& v : r.branches)
    if (!v.failure.empty()) std::cerr << "run: failed DC table " << v.arc << " " << v.branch << ": " << v.failure << "\n";
  for (const auto& v : r.capacitances)
    if (!v.failure.empty()) std::cerr << "run: failed capacitance sweep " << v.arc << " " << v.group << ": " << v.failure << "\n";
  for (const auto& v : r.constraints)
    if (!v.failure.empty()) std::cerr << "run: failed constraint " << v.constraint << " (data " << (v.data_rises ? "rise" : "fall") << "): " << v.failure << "\n";
  std::cout << "run: " << r.points.size() << " points, " << r.pincaps.size() << " pin capacitance(s), " << r.ivs.size() + r.branches.size()
            << " DC sweep(s), " << r.capacitances.size() << " capacitance sweep(s), " << r.constraints.size() << " constraint run(s), " << failed << " failed; results in "
            << work << "/results/" << p.view << "/" << p.corner.name << ".tsv\n";
  return failed ? 1 : 0;
}

int cmd_fit(const std::vector<std::string>& args) {
  po::options_description opts("obra fit");
  opts.add_options()("jobs,j", po::value<int>()->default_value(2), "arcs fitted at once, one thread each");
  auto vm = parse(args, opts);
  if (vm.count("help")) { std::cout << opts; return 0; }
  if (vm["jobs"].as<int>() < 1) throw std::runtime_error("-j must be at least 1");
  std::string work = vm["work"].as<std::string>();
  jobs::WorkLock lock(work, command_line("fit", args));
  plan::Plan p = checked_plan(work, "fit");
  steps::Results r = steps::Results::read(work + "/results/" + p.view, p.corner.name);
  auto fits = steps::fit_arcs(p, r, vm["jobs"].as<int>());
  std::string path = work + "/fit/" + p.view + "/" + p.corner.name + ".tsv";
  steps::write_fits(path, fits);
  steps::record(work, "fit", p.view, p.corner.name,
                joined(steps::work_outputs(work, "plan", p.view, p.corner.name), steps::work_outputs(work, "run", p.view, p.corner.name)),
                steps::work_outputs(work, "fit", p.view, p.corner.name));
  std::vector<std::string> failed;
  for (const auto& f : fits) {
    if (f.failure.empty()) {
      std::cout << "fit: " << f.arc << ": " << steps::theta_text(p, p.arc(f.arc), f.theta, f.merged) << "\n";
    } else {
      failed.push_back(f.arc);
      std::cerr << "fit: " << f.arc << " failed (the arc is left out): " << f.failure << "\n";
    }
  }
  std::cout << "fit: " << fits.size() << " arc(s), " << failed.size() << " failed; " << path << "\n";
  if (failed.empty()) return 0;
  std::string names;
  for (const auto& a : failed) names += (names.empty() ? "" : ", ") + a;
  std::cerr << "fit: " << failed.size() << " arc(s) failed and are left out: " << names << "\n";
  return 1;
}

int cmd_verify(const std::vector<std::string>& args) {
  po::options_description opts("obra verify");
  opts.add_options()("dense", "simulate every written point and cell centre (the only mode)")(
      "extracted", "also the extracted view (not built yet)")("jobs,j", po::value<int>()->default_value(2), "ngspice workers")(
      "templates", po::value<std::string>(), "deck templates (default: beside the obra binary)")(
      "pending", po::value<std::string>(), "the pending list whose rows excuse left-out cells (none by default)")(
      "config", po::value<std::string>()->default_value("obra-plain"), "signoff configuration of the pending rows")(
      "signoff-corner", po::value<std::string>()->default_value("tt"), "its corner name")(
      "report", po::value<std::string>()->default_value(""), "report path (default <work>/reports/verify_<view>_<corner>.md)");
  auto vm = parse(args, opts);
  if (vm.count("help")) { std::cout << opts; return 0; }
  if (!vm.count("dense")) throw std::runtime_error("verify checks every written point and centre: give --dense");
  if (vm.count("extracted")) throw std::runtime_error("the extracted view is not built yet (signoff/pending: obra-extracted:*)");
  std::string work = vm["work"].as<std::string>();
  std::string templates = templates_option(vm);
  if (vm["jobs"].as<int>() < 1) throw std::runtime_error("-j must be at least 1");
  jobs::WorkLock lock(work, command_line("verify", args));
  plan::Plan p = checked_plan(work, "verify");
  // The library that write wrote, and no other.
  steps::Manifest written = steps::check(work, "write", p.view, p.corner.name);
  if (written.library.empty()) throw std::runtime_error(steps::manifest_path(work, "write", p.view, p.corner.name) + ": no library row: run obra write");
  steps::Results r = steps::Results::read(work + "/results/" + p.view, p.corner.name);
  steps::VerifySettings s;
  s.workers = vm["jobs"].as<int>();
  s.work = work;
  s.templates_dir = templates;
  s.lib_dir = written.library;
  if (vm.count("pending")) s.pending = vm["pending"].as<std::string>();
  s.config = vm["config"].as<std::string>();
  s.signoff_corner = vm["signoff-corner"].as<std::string>();
  s.report = vm["report"].as<std::string>();
  s.progress = &std::cerr;
  s.out = &std::cout;
  std::string cmd = "obra verify --dense";
  for (const auto& a : args)
    if (a != "--dense") cmd += " " + a;
  s.command = cmd;
  fs::remove(steps::manifest_path(work, "verify", p.view, p.corner.name));
  jobs::InterruptGuard interrupts;
  steps::VerifyOutcome o;
  try {
    o = steps::verify_dense(p, r, s);
  } catch (const jobs::Interrupted& e) {
    std::cerr << "verify: " << e.what() << ", run obra verify again for the rest\n";
    return 128 + e.signal();
  }
  std::vector<std::string> read = joined(steps::work_outputs(work, "plan", p.view, p.corner.name), steps::work_outputs(work, "run", p.view, p.corner.name));
  for (const auto& f : written.outputs) read.push_back(steps::on_disk(work, f.path));
  steps::record(work, "verify", p.view, p.corner.name, read,
                joined(steps::work_outputs(work, "verify", p.view, p.corner.name), {o.report, written.library + "/cells.list"}));
  return o.ok() ? 0 : 1;
}

int cmd_query(const std::vector<std::string>& args) {
  po::options_description opts("obra query");
  opts.add_options()("lib", po::value<std::string>()->default_value("lib/plain/tt_025C_1v80/obra_sky130_fd_sc_hd__tt_025C_1v80.lib"),
                     "a merged library, or the folder obra write wrote (header.lib and cells/)")("cell", po::value<std::string>()->required(), "cell (the prefix sky130_fd_sc_hd__ is added)")(
      "arc", po::value<std::string>()->required(), "related_pin->output, e.g. A->Y")("when", po::value<std::string>()->default_value(""),
                                                                                      "the timing group's when")(
      "edge", po::value<std::string>()->required(), "the output's edge: rise or fall")("slew", po::value<double>()->required(),
                                                                                       "input transition, ns")(
      "load", po::value<double>()->required(), "output load, pF");
  po::options_description all("obra query");
  all.add(opts);
  all.add_options()("help,h", "this help")("work", po::value<std::string>()->default_value("build/obra"), "unused");
  po::variables_map vm;
  po::store(po::command_line_parser(args).options(all).run(), vm);
  if (vm.count("help")) { std::cout << opts; return 0; }
  po::notify(vm);
  liberty::Query q;
  q.cell = vm["cell"].as<std::string>();
  if (q.cell.rfind(plan::kCellPrefix, 0) != 0) q.cell = plan::kCellPrefix + q.cell;
  std::string arc = vm["arc"].as<std::string>();
  auto arrow = arc.find("->");
  if (arrow == std::string::npos || arrow == 0 || arrow + 2 >= arc.size())
    throw std::runtime_error("--arc is related_pin->output, not '" + arc + "'");
  q.related_pin = arc.substr(0, arrow);
  q.output = arc.substr(arrow + 2);
  q.when = vm["when"].as<std::string>();
  q.edge = vm["edge"].as<std::string>();
  q.slew = vm["slew"].as<double>();
  q.load = vm["load"].as<double>();
  liberty::check_query(q);
  const std::string path = vm["lib"].as<std::string>();
  liberty::Group lib;
  if (fs::is_directory(path)) {
    // The folder write wrote: its header and the one cell's file.
    lib = liberty::parse_file(path + "/header.lib");
    const std::string cell_path = path + "/cells/" + q.cell + ".lib";
    if (!fs::exists(cell_path)) throw std::runtime_error(path + " holds no written cell " + q.cell + " (" + cell_path + ")");
    liberty::Group cell = liberty::parse_file(cell_path);
    if (cell.type == "cell") lib.groups.push_back(cell);
    else
      for (const auto* c : cell.children("cell")) lib.groups.push_back(*c);
  } else {
    lib = liberty::parse_file(path);
  }
  liberty::Answer a = liberty::query(lib, q);
  const std::string asked = q.cell + " " + arc + (q.when.empty() ? "" : " when " + q.when);
  std::cout.precision(10);
  std::cerr.precision(10);
  // The seed's first pitfall: outside the characterised grid is no answer, so nothing goes to stdout.
  if (a.extrapolated) {
    std::cerr << "query: " << asked << " at " << q.slew << " ns, " << q.load << " pF is outside the written grid on "
              << liberty::extrapolation_text(a) << ": not an answer\n";
    return 3;
  }
  std::cout << "query: " << asked << " at " << q.slew << " ns, " << q.load << " pF: cell_" << q.edge << " " << a.delay << " ns, "
            << q.edge << "_transition " << a.transition << " ns\n";
  return 0;
}

int cmd_write(const std::vector<std::string>& args) {
  po::options_description opts("obra write");
  opts.add_options()("output,o", po::value<std::string>()->default_value("lib"), "library root: <root>/<view>/<corner>/")(
      "jobs,j", po::value<int>()->default_value(2), "arcs tabulated at once, one thread each");
  auto vm = parse(args, opts);
  if (vm.count("help")) { std::cout << opts; return 0; }
  if (vm["jobs"].as<int>() < 1) throw std::runtime_error("-j must be at least 1");
  std::string work = vm["work"].as<std::string>();
  jobs::WorkLock lock(work, command_line("write", args));
  plan::Plan p = checked_plan(work, "write");
  steps::Results r = steps::Results::read(work + "/results/" + p.view, p.corner.name);
  auto fits = steps::read_fits(work + "/fit/" + p.view + "/" + p.corner.name + ".tsv");
  auto s = steps::write_library(p, r, fits, vm["output"].as<std::string>(), vm["jobs"].as<int>());
  std::vector<std::string> read = joined(steps::work_outputs(work, "plan", p.view, p.corner.name), steps::work_outputs(work, "run", p.view, p.corner.name));
  steps::record(work, "write", p.view, p.corner.name, joined(read, steps::work_outputs(work, "fit", p.view, p.corner.name)), s.files, s.dir);
  for (const auto& c : s.written) std::cout << "write: " << s.dir << "/cells/" << c << ".lib\n";
  for (const auto& l : s.left_out) std::cerr << "write: left out " << l.cell << ": " << l.reason << "\n";
  std::cout << "write: " << s.written.size() << " cell(s) in " << s.dir << "/cells.list, " << s.left_out.size() << " left out\n";
  if (s.left_out.empty()) return 0;
  std::string names;
  for (const auto& l : s.left_out) names += (names.empty() ? "" : ", ") + l.cell;
  std::cerr << "write: " << s.left_out.size() << " cell(s) left out of the library: " << names << "\n";
  return 1;
}

int cmd_bench(const std::vector<std::string>& args) {
  po::options_description opts("obra bench");
  opts.add_options()("kit", po::value<std::string>()->default_value("sky130A"), "process kit under $PDK_ROOT")(
      "corner", po::value<std::string>()->default_value("tt"), "kit corner name")(
      "cells", po::value<std::string>()->default_value("cells.txt"), "cell list (short names)")(
      "budget", po::value<int>()->default_value(10), "OBRA's transient points per arc")(
      "jobs,j", po::value<int>()->default_value(2), "ngspice workers, one thread each, for both runs")(
      "templates", po::value<std::string>(), "deck templates (default: beside the obra binary)");
  po::options_description all("obra bench");
  all.add(opts);
  all.add_options()("help,h", "this help")("work", po::value<std::string>()->default_value("build/bench"),
                                           "bench folder, emptied first: obra/ and brute/ below it");
  po::variables_map vm;
  po::store(po::command_line_parser(args).options(all).run(), vm);
  po::notify(vm);
  if (vm.count("help")) { std::cout << all; return 0; }
  steps::BenchSettings s;
  s.kit = vm["kit"].as<std::string>();
  s.corner = vm["corner"].as<std::string>();
  s.cells = vm["cells"].as<std::string>();
  s.budget = vm["budget"].as<int>();
  s.workers = vm["jobs"].as<int>();
  s.work = vm["work"].as<std::string>();
  s.templates_dir = fs::absolute(templates_option(vm)).string();
  std::error_code ec;
  s.obra = fs::read_symlink("/proc/self/exe", ec).string();
  if (ec) throw std::runtime_error("cannot find obra's own binary (/proc/self/exe): " + ec.message());
  s.command = command_line("bench", args);
  s.progress = &std::cerr;
  fs::create_directories(s.work);
  jobs::WorkLock lock(s.work, s.command);
  steps::BenchOutcome o = steps::run_bench(s);
  const std::string report = s.work + "/reports/bench_" + o.view + "_" + o.corner + ".md";
  fs::create_directories(s.work + "/reports");
  const std::string text = steps::bench_report(o);
  std::ofstream out(report);
  out << text;
  out.close();
  if (!out) throw std::runtime_error(report + ": cannot write");
  std::cout << text << "bench: " << report << "\n";
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> args(argv + 1, argv + argc);
  if (args.empty() || args[0] == "help" || args[0] == "--help" || args[0] == "-h") {
    std::cout << kUsage;
    return args.empty() ? 2 : 0;
  }
  std::string cmd = args[0];
  args.erase(args.begin());
  try {
    if (cmd == "plan") return cmd_plan(args);
    if (cmd == "run") return cmd_run(args);
    if (cmd == "fit") return cmd_fit(args);
    if (cmd == "write") return cmd_write(args);
    if (cmd == "verify") return cmd_verify(args);
    if (cmd == "query") return cmd_query(args);
    if (cmd == "bench") return cmd_bench(args);
    std::cerr << "obra: unknown command '" << cmd << "'\n" << kUsage;
    return 2;
  } catch (const po::error& e) {
    // query keeps 3 for an answer off the grid, so its option errors are errors like any other.
    std::cerr << "obra " << cmd << ": " << e.what() << "\n";
    return cmd == "query" ? 1 : 2;
  } catch (const std::exception& e) {
    std::cerr << "obra " << cmd << ": error: " << e.what() << "\n";
    return 1;
  }
}

// Step manifests, the work-folder lock and the templates beside the binary.
#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

#include "jobs/work_lock.h"
#include "steps/provenance.h"
#include "steps/templates_dir.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace obra::steps;

namespace {

void put(const fs::path& p, const std::string& text) {
  fs::create_directories(p.parent_path());
  std::ofstream(p) << text;
}

std::string error_of(const std::function<void()>& f) {
  try {
    f();
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

// A work folder with plan, run and fit recorded, each reading the one before.
fs::path chain(const std::string& name) {
  fs::path w = obra::test::scratch("provenance", name);
  const std::string work = w.string();
  put(w / "kit.lib", "library (k) { }\n");
  put(w / "plan" / "points.tsv", "arc\tpoint\nA->Y\tp1\n");
  put(w / "plan" / "arcs.tsv", "arc\nA->Y\n");
  record(work, "plan", "plain", "tt", {(w / "kit.lib").string()}, work_outputs(work, "plan", "plain", "tt"));
  put(w / "results" / "plain" / "tt.tsv", "arc\tcell_rise\nA->Y\t0.0312\n");
  put(w / "results" / "plain" / "tt.iv" / "s1.tsv", "v\ti\n0\t1e-6\n");
  record(work, "run", "plain", "tt", work_outputs(work, "plan", "plain", "tt"), work_outputs(work, "run", "plain", "tt"));
  put(w / "fit" / "plain" / "tt.tsv", "arc\ttheta\nA->Y\t-34.1\n");
  std::vector<std::string> read = work_outputs(work, "plan", "plain", "tt");
  for (const auto& f : work_outputs(work, "run", "plain", "tt")) read.push_back(f);
  record(work, "fit", "plain", "tt", read, work_outputs(work, "fit", "plain", "tt"));
  return w;
}

}  // namespace

TEST(Provenance, AnUnchangedChainPassesAndPathsInsideTheWorkFolderAreRelative) {
  fs::path w = chain("unchanged");
  auto ms = check_before(w.string(), "write", "plain", "tt");
  ASSERT_EQ(ms.size(), 3u);
  EXPECT_EQ(ms[1].step, "run");
  EXPECT_EQ(ms[1].outputs.front().path, "results/plain/tt.tsv");  // the points table first
  EXPECT_EQ(ms[1].outputs.back().path, "results/plain/tt.iv/s1.tsv");
  EXPECT_TRUE(fs::path(ms[0].inputs.front().path).is_absolute() == false);
}

TEST(Provenance, AChangedResultsDigitIsRefusedNamingRun) {
  fs::path w = chain("digit");
  put(w / "results" / "plain" / "tt.tsv", "arc\tcell_rise\nA->Y\t0.0313\n");
  std::string e = error_of([&] { check_before(w.string(), "fit", "plain", "tt"); });
  EXPECT_EQ(e, "results/plain/tt.tsv was changed after obra run wrote it: run obra run");
}

TEST(Provenance, ANewPlanMakesRunStaleAndTheEarliestStepIsNamed) {
  fs::path w = chain("replan");
  put(w / "plan" / "points.tsv", "arc\tpoint\nA->Y\tp2\n");
  record(w.string(), "plan", "plain", "tt", {(w / "kit.lib").string()}, work_outputs(w.string(), "plan", "plain", "tt"));
  std::string e = error_of([&] { check_before(w.string(), "write", "plain", "tt"); });
  EXPECT_EQ(e, "results/plain/tt.tsv is older than the plan (plan/points.tsv): run obra run");
  // The fit, one step on, is stale too; with run done again, it is the one named.
  record(w.string(), "run", "plain", "tt", work_outputs(w.string(), "plan", "plain", "tt"), work_outputs(w.string(), "run", "plain", "tt"));
  e = error_of([&] { check_before(w.string(), "write", "plain", "tt"); });
  EXPECT_EQ(e, "fit/plain/tt.tsv is older than the plan (plan/points.tsv): run obra fit");
}

TEST(Provenance, AChangedKitFileMakesThePlanStale) {
  fs::path w = chain("kit");
  put(w / "kit.lib", "library (k) { time_unit : \"1ps\"; }\n");
  std::string e = error_of([&] { check_before(w.string(), "fit", "plain", "tt"); });
  EXPECT_EQ(e, "plan/arcs.tsv is older than kit.lib: run obra plan");
}

TEST(Provenance, MissingManifestOrOutputNamesTheStepThatMakesIt) {
  fs::path w = chain("missing");
  fs::remove(w / "fit" / "plain" / "tt.manifest");
  std::string e = error_of([&] { check_before(w.string(), "write", "plain", "tt"); });
  EXPECT_NE(e.find("fit/plain/tt.manifest is missing (obra fit writes it): run obra fit"), std::string::npos) << e;
  fs::remove(w / "results" / "plain" / "tt.iv" / "s1.tsv");
  e = error_of([&] { check_before(w.string(), "fit", "plain", "tt"); });
  EXPECT_EQ(e, "results/plain/tt.iv/s1.tsv is missing (obra run wrote it): run obra run");
}

TEST(Provenance, GarbledManifestsFailNamingTheLine) {
  fs::path w = chain("garbled");
  fs::path m = w / "results" / "plain" / "tt.manifest";
  std::string text = obra::test::slurp(m);
  put(m, text + "output\tnot-a-hash\tresults/plain/tt.tsv\n");
  EXPECT_NE(error_of([&] { check(w.string(), "run", "plain", "tt"); }).find("is not a SHA-256"), std::string::npos);
  put(m, text + "outcome\t" + std::string(64, 'a') + "\tx\n");
  EXPECT_NE(error_of([&] { check(w.string(), "run", "plain", "tt"); }).find("role 'outcome'"), std::string::npos);
  put(m, "role\tsha256\tpath\nstep\t-\tfit\n");
  EXPECT_NE(error_of([&] { check(w.string(), "run", "plain", "tt"); }).find("the manifest of obra fit, not of obra run"), std::string::npos);
  put(m, "role\tsha256\tpath\nstep\t-\trun\n");
  EXPECT_NE(error_of([&] { check(w.string(), "run", "plain", "tt"); }).find("no output recorded"), std::string::npos);
}

TEST(Provenance, WriteRecordsItsLibraryFolder) {
  fs::path w = chain("library");
  put(w / "lib3" / "plain" / "tt" / "header.lib", "library (obra) { }\n");
  record(w.string(), "write", "plain", "tt", {}, {(w / "lib3" / "plain" / "tt" / "header.lib").string()}, (w / "lib3" / "plain" / "tt").string());
  Manifest m = check(w.string(), "write", "plain", "tt");
  EXPECT_EQ(m.library, fs::absolute(w / "lib3" / "plain" / "tt").lexically_normal().generic_string());
  EXPECT_EQ(m.outputs.front().path, "lib3/plain/tt/header.lib");
  // Inside the work folder the path is relative to it, wherever the reader runs.
  EXPECT_EQ(on_disk(w.string(), m.outputs.front().path), (w / "lib3" / "plain" / "tt" / "header.lib").string());
  EXPECT_EQ(on_disk(w.string(), "/abs/header.lib"), "/abs/header.lib");
}

TEST(WorkLock, ASecondHolderFailsAtOnceNamingTheFirst) {
  fs::path w = obra::test::scratch("work_lock", "second");
  {
    obra::jobs::WorkLock first(w.string(), "obra run -j 2");
    std::string e = error_of([&] { obra::jobs::WorkLock second(w.string(), "obra fit"); });
    EXPECT_NE(e.find(" is in use by obra run -j 2 (process " + std::to_string(::getpid()) + ")"), std::string::npos) << e;
    // The holder's line is left as the first wrote it.
    EXPECT_EQ(obra::test::slurp(w / "obra.lock"), "obra run -j 2 (process " + std::to_string(::getpid()) + ")\n");
  }
  EXPECT_EQ(error_of([&] { obra::jobs::WorkLock again(w.string(), "obra fit"); }), "");
  EXPECT_NE(error_of([&] { obra::jobs::WorkLock none((w / "absent").string(), "obra fit"); }).find("run obra plan"), std::string::npos);
}

TEST(TemplatesDir, TheCheckoutLayoutThenTheInstalledOneElseBothNamed) {
  fs::path d = obra::test::scratch("templates_dir", "layouts");
  put(d / "checkout" / "templates" / "spiceinit", "set num_threads=1\n");
  EXPECT_EQ(templates_beside((d / "checkout" / "bin" / "obra").string()), (d / "checkout" / "templates").string());
  put(d / "prefix" / "share" / "obra" / "templates" / "spiceinit", "set num_threads=1\n");
  EXPECT_EQ(templates_beside((d / "prefix" / "bin" / "obra").string()), (d / "prefix" / "share" / "obra" / "templates").string());
  std::string e = error_of([&] { templates_beside((d / "bare" / "bin" / "obra").string()); });
  EXPECT_NE(e.find("bare/templates"), std::string::npos) << e;
  EXPECT_NE(e.find("bare/share/obra/templates"), std::string::npos) << e;
  EXPECT_NE(e.find("give --templates"), std::string::npos) << e;
}

TEST(Provenance, AFileTheManifestDoesNotHoldIsRefused) {
  fs::path w = chain("unlisted");
  // A row taken out of the run's manifest by hand.
  fs::path m = w / "results" / "plain" / "tt.manifest";
  std::string text = obra::test::slurp(m), kept;
  std::istringstream lines(text);
  for (std::string line; std::getline(lines, line);)
    if (line.find("tt.iv/s1.tsv") == std::string::npos) kept += line + "\n";
  put(m, kept);
  EXPECT_EQ(error_of([&] { check(w.string(), "run", "plain", "tt"); }),
            "results/plain/tt.iv/s1.tsv is not in the manifest of obra run: run obra run");
  // A netlist plan did not write.
  fs::path n = chain("netlist");
  put(n / "netlists" / "plain" / "extra.spice", ".subckt extra a b\n.ends\n");
  EXPECT_EQ(error_of([&] { check(n.string(), "plan", "plain", "tt"); }),
            "netlists/plain/extra.spice is not in the manifest of obra plan: run obra plan");
}

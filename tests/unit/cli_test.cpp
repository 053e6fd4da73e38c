// The commands on a work folder as a user meets them: stale and changed
// inputs refused, exit statuses, the lock, the library verify checks, and
// templates found beside the binary. One real run of the inverter at budget 3
// is made once and copied for each test.
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "jobs/sha256.h"
#include "jobs/work_lock.h"
#include "plan/tsv.h"
#include "steps/provenance.h"
#include "support.h"

namespace fs = std::filesystem;

namespace {

struct Outcome {
  int status = -1;
  std::string output;
};

// bin/obra (built by make check before the tests), run in `dir`.
Outcome run_obra(const fs::path& dir, const std::string& args) {
  static const std::string exe = fs::absolute("bin/obra").string();
  fs::path out = dir / "obra.out";
  std::string cmd = "cd '" + dir.string() + "' && '" + exe + "' " + args + " > obra.out 2>&1";
  int rc = std::system(cmd.c_str());
  return {WIFEXITED(rc) ? WEXITSTATUS(rc) : -1, obra::test::slurp(out)};
}

// plan, run, fit and write of the inverter at budget 3, once per test binary.
const fs::path& base() {
  static const fs::path dir = [] {
    fs::path d = obra::test::scratch("cli", "base");
    fs::create_directories(d / "w");
    std::ofstream(d / "w" / "cells.txt") << "lpflow_clkinvkapwr_2\n";
    for (const char* args : {"plan --cells w/cells.txt --budget 3 --work w", "run -j 2 --work w", "fit --work w", "write -o lib --work w"}) {
      Outcome o = run_obra(d, args);
      if (o.status != 0) throw std::runtime_error(std::string("obra ") + args + " failed:\n" + o.output);
    }
    return d;
  }();
  return dir;
}

// A copy of the base work folder (the library stays with the base).
fs::path copy_of(const std::string& name) {
  fs::path d = obra::test::scratch("cli", name);
  fs::copy(base() / "w", d / "w", fs::copy_options::recursive);
  return d;
}

const std::string kResults = "w/results/plain/tt_025C_1v80.tsv";

}  // namespace

TEST(Cli, ANewPlanMakesFitAndWriteRefuseNamingRun) {
  fs::path d = copy_of("replan");
  ASSERT_EQ(run_obra(d, "plan --cells w/cells.txt --budget 4 --work w").status, 0);
  for (const char* step : {"fit --work w", "write -o lib --work w"}) {
    Outcome o = run_obra(d, step);
    EXPECT_EQ(o.status, 1) << step;
    EXPECT_NE(o.output.find("results/plain/tt_025C_1v80.tsv is older than the plan (plan/"), std::string::npos) << o.output;
    EXPECT_NE(o.output.find(": run obra run"), std::string::npos) << o.output;
  }
  EXPECT_FALSE(fs::exists(d / "lib"));
}

TEST(Cli, ADigitChangedInTheResultsFailsFit) {
  fs::path d = copy_of("digit");
  std::string text = obra::test::slurp(d / kResults);
  size_t at = text.find("\t0.0");
  ASSERT_NE(at, std::string::npos);
  text[at + 3] = text[at + 3] == '9' ? '8' : '9';
  std::ofstream(d / kResults) << text;
  Outcome o = run_obra(d, "fit --work w");
  EXPECT_EQ(o.status, 1);
  EXPECT_NE(o.output.find("results/plain/tt_025C_1v80.tsv was changed after obra run wrote it: run obra run"), std::string::npos) << o.output;
}

TEST(Cli, AFailedArcFailsFitAndItsLeftOutCellFailsWrite) {
  fs::path d = copy_of("failed_arc");
  // A run whose first point failed, recorded as run records it.
  obra::plan::Tsv t = obra::plan::Tsv::read((d / kResults).string());
  obra::plan::Tsv failed(t.columns());
  bool first = true;
  for (const auto& r : t.rows()) {
    std::vector<std::string> row = r.cells;
    if (first)
      for (const char* c : {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "failure"})
        row[t.column(c)] = std::string(c) == "failure" ? "ngspice exited 1" : "-";
    first = false;
    failed.add(row);
  }
  failed.write((d / kResults).string());
  const std::string work = (d / "w").string();
  obra::steps::record(work, "run", "plain", "tt_025C_1v80", obra::steps::work_outputs(work, "plan", "plain", "tt_025C_1v80"),
                      obra::steps::work_outputs(work, "run", "plain", "tt_025C_1v80"));

  Outcome fit = run_obra(d, "fit --work w");
  EXPECT_EQ(fit.status, 1) << fit.output;
  EXPECT_NE(fit.output.find("fit: 1 arc(s) failed and are left out: sky130_fd_sc_hd__lpflow_clkinvkapwr_2:A->Y"), std::string::npos) << fit.output;
  Outcome write = run_obra(d, "write -o lib --work w");
  EXPECT_EQ(write.status, 1) << write.output;
  EXPECT_NE(write.output.find("write: 1 cell(s) left out of the library: sky130_fd_sc_hd__lpflow_clkinvkapwr_2"), std::string::npos)
      << write.output;
}

TEST(Cli, VerifyChecksTheLibraryThatWriteWroteAndNoOther) {
  fs::path d = copy_of("library");
  ASSERT_EQ(run_obra(d, "write -o lib3/ --work w").status, 0);
  fs::remove(d / "lib3" / "plain" / "tt_025C_1v80" / "header.lib");
  Outcome o = run_obra(d, "verify --dense --work w");
  EXPECT_EQ(o.status, 1);
  EXPECT_NE(o.output.find("lib3/plain/tt_025C_1v80/header.lib is missing (obra write wrote it): run obra write"), std::string::npos) << o.output;
  EXPECT_EQ(o.output.find("lib3//"), std::string::npos) << o.output;
  EXPECT_EQ(o.output.find("[run]"), std::string::npos) << "nothing is simulated before the inputs are checked:\n" << o.output;
}

TEST(Cli, ASecondCommandOnAHeldFolderFailsAtOnceAndChangesNothing) {
  fs::path d = copy_of("lock");
  const std::string fit = (d / "w" / "fit" / "plain" / "tt_025C_1v80.tsv").string();
  const std::string before = obra::jobs::sha256_file(fit);
  obra::jobs::WorkLock held((d / "w").string(), "obra run -j 2");
  Outcome o = run_obra(d, "fit --work w");
  EXPECT_EQ(o.status, 1);
  EXPECT_NE(o.output.find("w is in use by obra run -j 2 (process " + std::to_string(::getpid()) + ")"), std::string::npos) << o.output;
  EXPECT_EQ(obra::jobs::sha256_file(fit), before);
}

TEST(Cli, RunFromAnotherFolderFindsTheTemplatesBesideTheBinary) {
  fs::path d = copy_of("elsewhere");
  Outcome o = run_obra(d, "run -j 2 --work w");
  EXPECT_EQ(o.status, 0) << o.output;
  EXPECT_NE(o.output.find("5/5 points and sweeps, 0 failed, 5 from the cache"), std::string::npos) << o.output;
}

TEST(Cli, VerifyReadsThePendingListBeforeItSimulates) {
  fs::path d = copy_of("pending");
  ASSERT_EQ(run_obra(d, "write -o lib --work w").status, 0);
  Outcome o = run_obra(d, "verify --dense --pending no-such-pending --work w");
  EXPECT_EQ(o.status, 1);
  EXPECT_NE(o.output.find("no-such-pending"), std::string::npos) << o.output;
  EXPECT_EQ(o.output.find("[run]"), std::string::npos) << o.output;
}

TEST(Cli, QueryReadsTheFolderWriteWrote) {
  const std::string lib = "--lib lib/plain/tt_025C_1v80 --arc 'A->Y' --edge rise ";
  Outcome in = run_obra(base(), "query " + lib + "--cell lpflow_clkinvkapwr_2 --slew 0.1 --load 0.01");
  EXPECT_EQ(in.status, 0) << in.output;
  EXPECT_NE(in.output.find("cell_rise "), std::string::npos) << in.output;
  Outcome off = run_obra(base(), "query " + lib + "--cell lpflow_clkinvkapwr_2 --slew 9 --load 0.01");
  EXPECT_EQ(off.status, 3) << off.output;
  EXPECT_EQ(off.output.find("cell_rise "), std::string::npos) << off.output;
  Outcome none = run_obra(base(), "query " + lib + "--cell lpflow_isobufsrc_4 --slew 0.1 --load 0.01");
  EXPECT_EQ(none.status, 1);
  EXPECT_NE(none.output.find("holds no written cell sky130_fd_sc_hd__lpflow_isobufsrc_4"), std::string::npos) << none.output;
}

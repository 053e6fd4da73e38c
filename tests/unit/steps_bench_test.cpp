#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <set>

#include "plan/plan.h"
#include "steps/bench.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace obra;

TEST(BenchPoints, EveryPointOfTheKitGridOfEveryKeptArc) {
  fs::path d = test::scratch("bench", "points");
  plan::PlanRequest r;
  r.cells = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_inputiso1p_1"};
  r.work = d.string();
  plan::Plan p = plan::make_plan(r);
  ASSERT_EQ(p.arcs.size(), 3u);
  p.arcs[2].unresolved = "left out for this test";

  auto brute = steps::brute_force_points(p);
  ASSERT_EQ(brute.size(), 2u);
  for (const auto& a : brute) {
    SCOPED_TRACE(a.arc->id());
    const size_t n1 = a.arc->kit_index_1.size(), n2 = a.arc->kit_index_2.size();
    EXPECT_EQ(n1 * n2, 49u);
    ASSERT_EQ(a.points.size(), n1 * n2);
    std::set<std::string> ids;
    for (const auto& q : a.points) {
      EXPECT_EQ(q.arc, a.arc->id());
      EXPECT_EQ(q.index_1, a.arc->kit_index_1[size_t(q.i)]);
      EXPECT_EQ(q.index_2, a.arc->kit_index_2[size_t(q.j)]);
      EXPECT_EQ(q.id, plan::point_id(q.index_1, q.index_2));
      ids.insert(q.id);
    }
    EXPECT_EQ(ids.size(), n1 * n2);
  }
  EXPECT_EQ(brute[0].arc, &p.arcs[0]);
  EXPECT_EQ(brute[1].arc, &p.arcs[1]);
}

// By hand: OBRA 0.5 + 20 + 12 + 1.5 = 34 s against 85 s of brute force is 0.40.
TEST(BenchReport, RatioIsOBRAOverBruteForceAndTransientsTwiceThePoints) {
  steps::BenchOutcome o;
  o.view = "plain";
  o.corner = "tt_025C_1v80";
  o.date = "2026-12-21 15:00 UTC";
  o.commit = "abc1234";
  o.command = "obra bench -j 2";
  o.workers = 2;
  o.cells = 1;
  o.arcs = 1;
  o.fit_points = 10;
  o.brute_points = 49;
  o.sweeps = 1;
  o.pincaps = 1;
  o.constraint_runs = 2;
  o.constraint_trials = 30;
  o.steps = {{"plan", 0.5}, {"run", 20}, {"fit", 12}, {"write", 1.5}};
  o.brute_seconds = 85;
  EXPECT_DOUBLE_EQ(o.obra_seconds(), 34);
  EXPECT_DOUBLE_EQ(o.ratio(), 0.4);
  const std::string r = steps::bench_report(o);
  EXPECT_NE(r.find("| delay points | 10 | 49 |"), std::string::npos) << r;
  EXPECT_NE(r.find("| their transients (two a point) | 20 | 98 |"), std::string::npos) << r;
  // 20 + 2 + 30 and 98 + 2 + 30.
  EXPECT_NE(r.find("| transients in all, at most (the constraints' bisection trials at most 30) | 52 | 130 |"), std::string::npos) << r;
  EXPECT_NE(r.find("| pin capacitances (two transients each), constraint runs | 1, 2 | 1, 2 |"), std::string::npos) << r;
  EXPECT_NE(r.find("| wall time | 34.0 s | 85.0 s |"), std::string::npos) << r;
  EXPECT_NE(r.find("plan 0.5 s, run 20.0 s, fit 12.0 s, write 1.5 s"), std::string::npos) << r;
  EXPECT_NE(r.find("**0.40**"), std::string::npos) << r;
  EXPECT_NE(r.find("2026-12-21 15:00 UTC, commit abc1234, `obra bench -j 2`"), std::string::npos) << r;

  // Slower than brute force reads above 1.
  o.brute_seconds = 17;
  EXPECT_NE(steps::bench_report(o).find("**2.00**"), std::string::npos);
  o.brute_seconds = 0;
  EXPECT_THROW(steps::bench_report(o), std::logic_error);
}

// A step that fails gives no figure: the bench stops and names it.
TEST(Bench, AFailedStepStopsTheBenchNamingIt) {
  fs::path d = test::scratch("bench", "failed");
  const fs::path obra = d / "obra";
  std::ofstream(obra) << "#!/bin/sh\nif [ \"$1\" = run ]; then echo 'run: failed point A->Y'; exit 1; fi\nexit 0\n";
  fs::permissions(obra, fs::perms::owner_all);
  std::ofstream(d / "cells.txt") << "lpflow_clkinvkapwr_2\n";
  steps::BenchSettings s;
  s.cells = (d / "cells.txt").string();
  s.work = (d / "bench").string();
  s.templates_dir = fs::absolute("templates").string();
  s.obra = obra.string();
  std::ostringstream progress;
  s.progress = &progress;
  try {
    steps::run_bench(s);
    FAIL() << "a failed run gave a bench";
  } catch (const std::runtime_error& e) {
    const std::string what = e.what();
    EXPECT_NE(what.find("obra run exited with status 1"), std::string::npos) << what;
    EXPECT_NE(what.find("run: failed point A->Y"), std::string::npos) << what;
  }
  EXPECT_NE(progress.str().find("[bench] obra plan: "), std::string::npos) << progress.str();
  EXPECT_EQ(progress.str().find("[bench] obra run: "), std::string::npos) << progress.str();

  s.cells = (d / "none.txt").string();
  EXPECT_THROW(steps::run_bench(s), std::runtime_error);
}

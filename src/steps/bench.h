#pragma once
#include <ostream>
#include <string>
#include <vector>

#include "plan/decks.h"
#include "plan/plan.h"

namespace obra::steps {

struct BenchSettings {
  std::string kit = "sky130A";
  std::string corner = "tt";
  std::string cells = "cells.txt";
  int budget = 10;
  int workers = 2;
  std::string work = "build/bench";  // <work>/obra for OBRA's steps, <work>/brute for brute force
  std::string templates_dir;
  std::string obra;                  // the obra binary that runs plan, run, fit and write
  std::string command = "obra bench";
  std::ostream* progress = nullptr;
};

struct BenchStep {
  std::string name;
  double seconds = 0;
};

struct BenchOutcome {
  std::string view, corner, date, commit, command;
  int workers = 0;
  size_t cells = 0, arcs = 0;
  size_t fit_points = 0, brute_points = 0;           // delay points, two transients each
  size_t sweeps = 0;                                 // OBRA's DC and capacitance sweeps
  size_t pincaps = 0, constraint_runs = 0;           // the same runs in both
  size_t constraint_trials = 0;                      // their transients at most
  std::vector<BenchStep> steps;                      // OBRA's plan, run, fit and write
  double brute_seconds = 0;
  double obra_seconds() const;
  double ratio() const;                              // OBRA's wall time over brute force's
};

// Brute force: every point of the kit's grid (kit_index_1 x kit_index_2) of
// every arc the plan keeps, named as the plan names points.
std::vector<plan::ArcPoints> brute_force_points(const plan::Plan& plan);

// <work>/reports/bench_<view>_<corner>.md: both runs side by side and the
// ratio of their wall times, with the run's date, commit and command.
std::string bench_report(const BenchOutcome& outcome);

// Empties <work>, runs `obra plan`, `run`, `fit` and `write` in <work>/obra
// from an empty cache, each timed, then the brute-force points of the same
// plan, its pin capacitances and its constraint runs through the same decks
// and pool in <work>/brute, from an empty cache of its own. A step that
// fails, or a brute-force run that fails, throws naming it: no figure is
// printed for a run that did not complete.
BenchOutcome run_bench(const BenchSettings& settings);

}  // namespace obra::steps

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include "fit/study.h"
#include "jobs/point_runner.h"
#include "plan/branch_decks.h"
#include "plan/decks.h"
#include "plan/kit.h"
#include "plan/plan.h"
#include "support.h"

namespace fs = std::filesystem;
using obra::fit::ArcEvaluation;
using obra::fit::as_written;
using obra::fit::FitPoint;
using obra::fit::Fixture;
using obra::fit::Quantities;
using obra::fit::read_fixture;

namespace {

const std::string kCell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const std::string kArc = kCell + ":A->Y";
const std::string kName = "lpflow_clkinvkapwr_2.tt_025C_1v80.plain";
const std::string kKey = std::string(64, 'a');

// The synthetic arc: kit axes, the written axes (index_1 with the midpoint of
// its first pair inserted), and a truth per table that is linear in slew and
// load, so the bilinear value at a centre is the truth itself.
const std::vector<double> kKit1 = {0.01, 0.1, 1.0}, kKit2 = {0.001, 0.01, 0.1};
const std::vector<double> kAt1 = {0.01, std::sqrt(0.01 * 0.1), 0.1, 1.0}, kAt2 = kKit2;
const std::vector<double> kCandidates1 = {0.01, std::sqrt(0.01 * 0.1), 0.1, std::sqrt(0.1 * 1.0), 1.0};

// cell_rise: 52 ps and up, every 6% error is past 5% and past 2 ps.
// cell_fall: 22 ps at most, every 6% error is within 2 ps.
// rise_transition: above 33.3 ps (where 6% passes 2 ps) only at slew 1 ns
// (0.21 ns) and at the centres' slew 0.55 ns (0.12 ns); 30 ps at 0.1 ns.
// fall_transition: 43.2 ps and up, every 6% error fails.
Quantities truth(double s, double c) {
  return {{0.05 + 0.1 * s + 1.0 * c, 0.002 + 0.01 * s + 0.1 * c, 0.01 + 0.2 * s, 0.04 + 0.3 * s + 2.0 * c}};
}

// The budget points: two written points, one of which would fail at 6%.
const std::vector<FitPoint> kFit = {{0.01, 0.001}, {1.0, 0.1}};

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.17g", v);
  return b;
}

std::string header() {
  std::string h;
  for (size_t i = 0; i < obra::fit::kFixtureColumns.size(); ++i) h += (i ? "\t" : "") + obra::fit::kFixtureColumns[i];
  return h + "\n";
}

std::vector<std::string> fields(const std::string& kind, double s, double c, bool seen) {
  Quantities y = truth(s, c);
  std::vector<std::string> f = {kCell, kArc, kind, num(s), num(c), seen ? "1" : "0"};
  for (double v : y.q) f.push_back(num(v));
  f.push_back(kKey);
  return f;
}

std::string join(const std::vector<std::string>& f) {
  std::string r;
  for (size_t i = 0; i < f.size(); ++i) r += (i ? "\t" : "") + f[i];
  return r + "\n";
}

std::string row(const std::string& kind, double s, double c, bool seen) { return join(fields(kind, s, c, seen)); }

// The fixture as verify --dense writes it: points row by row, then centres;
// `hole` leaves out the point row at that index_1.
std::string synthetic_rows(double hole = 0) {
  std::vector<double> w1, w2;
  for (double v : kAt1) w1.push_back(as_written(v));
  for (double v : kAt2) w2.push_back(as_written(v));
  std::string t;
  for (double s : w1)
    for (double c : w2)
      if (!(s == hole && c == w2[0])) t += row("point", s, c, (s == 0.01 && c == 0.001) || (s == 1.0 && c == 0.1));
  for (size_t i = 0; i + 1 < w1.size(); ++i)
    for (size_t j = 0; j + 1 < w2.size(); ++j) t += row("centre", (w1[i] + w1[i + 1]) / 2, (w2[j] + w2[j + 1]) / 2, false);
  return t;
}

std::string meta() {
  return "fixture: " + kCell + ", corner tt_025C_1v80, view plain\n"
         "dc sweep: " + kArc + " s1 key " + std::string(64, 'b') + "\n";
}

void write(const fs::path& p, const std::string& text) {
  std::ofstream out(p);
  out << text;
}

// A fixture and its .meta in a scratch folder, removed at the end.
struct Scratch {
  fs::path dir;
  explicit Scratch(const std::string& test) : dir(obra::test::scratch("study", test)) {}
  ~Scratch() { fs::remove_all(dir); }
  std::string fixture(const std::string& rows, const std::string& meta_text) const {
    write(dir / (kName + ".tsv"), header() + rows);
    if (!meta_text.empty()) write(dir / (kName + ".meta"), meta_text);
    return (dir / (kName + ".tsv")).string();
  }
};

// The message of what f throws, "" when it does not.
template <class F>
std::string error_of(F f) {
  try {
    f();
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

// The truth times factor, or times factors per table.
ArcEvaluation evaluate(const Fixture& f, double factor, std::vector<double> per_table = {}) {
  if (per_table.empty()) per_table.assign(4, factor);
  auto model = [per_table](double s, double c) {
    Quantities y = truth(s, c);
    for (int q = 0; q < 4; ++q) y.q[q] *= per_table[size_t(q)];
    return y;
  };
  return obra::fit::evaluate_arc(f, kArc, model, kAt1, kAt2, kFit, obra::verify::Bound{});
}

size_t misses(const ArcEvaluation& e, const std::string& table) {
  for (const auto& t : e.tables)
    if (t.table == table) return t.misses;
  ADD_FAILURE() << "no table " << table;
  return 0;
}

}  // namespace

TEST(StudyFixture, ReadsAGoodFixture) {
  Scratch s("good");
  const Fixture f = read_fixture(s.fixture(synthetic_rows(), meta()));
  EXPECT_EQ(f.cell, kCell);
  EXPECT_EQ(f.corner, "tt_025C_1v80");
  EXPECT_EQ(f.view, "plain");
  ASSERT_EQ(f.rows.size(), 12u + 6u);
  EXPECT_EQ(f.rows[0].line, 2);
  EXPECT_TRUE(f.rows[0].seen);
  EXPECT_EQ(f.rows[12].kind, "centre");
  EXPECT_EQ(f.arcs(), std::vector<std::string>{kArc});
  ASSERT_EQ(f.sweeps.size(), 1u);
  EXPECT_EQ(f.sweeps[0].arc, kArc);
  EXPECT_EQ(f.sweeps[0].stage, "s1");
  EXPECT_EQ(f.sweeps[0].line, 2);
}

TEST(StudyFixture, GarbledRowsFailNamingFileAndLine) {
  Scratch s("garbled");
  const std::string good_first = row("point", 0.01, 0.001, true);

  // A missing field: the key dropped from line 3.
  auto f = fields("point", 0.01, 0.01, false);
  f.pop_back();
  std::string path = s.fixture(good_first + join(f), meta());
  std::string e = error_of([&] { read_fixture(path); });
  EXPECT_NE(e.find(path + ":3:"), std::string::npos) << e;
  EXPECT_NE(e.find("10 fields"), std::string::npos) << e;

  // A non-number in cell_fall on line 2.
  f = fields("point", 0.01, 0.01, false);
  f[7] = "0.0x1";
  path = s.fixture(join(f), meta());
  e = error_of([&] { read_fixture(path); });
  EXPECT_NE(e.find(path + ":2:"), std::string::npos) << e;
  EXPECT_NE(e.find("cell_fall '0.0x1'"), std::string::npos) << e;

  // An unknown kind on line 3.
  path = s.fixture(good_first + row("corner", 0.01, 0.01, false), meta());
  e = error_of([&] { read_fixture(path); });
  EXPECT_NE(e.find(path + ":3:"), std::string::npos) << e;
  EXPECT_NE(e.find("kind 'corner'"), std::string::npos) << e;

  // A garbled dc sweep line in the .meta, its line 2.
  path = s.fixture(synthetic_rows(), "fixture: x\ndc sweep: " + kArc + " s1 " + kKey + "\n");
  e = error_of([&] { read_fixture(path); });
  EXPECT_NE(e.find(kName + ".meta:2:"), std::string::npos) << e;
}

TEST(StudyFixture, MissingFilesFailNamingThem) {
  Scratch s("missing");
  const std::string path = s.fixture(synthetic_rows(), "");  // no .meta
  std::string e = error_of([&] { read_fixture(path); });
  EXPECT_NE(e.find((s.dir / (kName + ".meta")).string()), std::string::npos) << e;
  const std::string absent = (s.dir / "lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv").string();
  e = error_of([&] { read_fixture(absent); });
  EXPECT_NE(e.find(absent), std::string::npos) << e;
  const std::string unnamed = (s.dir / "clkinvkapwr.tsv").string();
  e = error_of([&] { read_fixture(unnamed); });
  EXPECT_NE(e.find("<cell>.<corner>.<view>.tsv"), std::string::npos) << e;
}

TEST(StudyFixture, SweepKeysMustMatchTheMeta) {
  Scratch s("keys");
  const Fixture f = read_fixture(s.fixture(synthetic_rows(), meta()));
  EXPECT_NO_THROW(obra::fit::check_sweep_key(f, kArc, "s1", std::string(64, 'b')));
  std::string e = error_of([&] { obra::fit::check_sweep_key(f, kArc, "s1", std::string(64, 'c')); });
  EXPECT_NE(e.find(f.meta_path + ":2:"), std::string::npos) << e;
  EXPECT_NE(e.find("other decks, models or ngspice"), std::string::npos) << e;
  e = error_of([&] { obra::fit::check_sweep_key(f, kArc, "s2", std::string(64, 'b')); });
  EXPECT_NE(e.find("no key for DC sweep s2"), std::string::npos) << e;
}

// An edge-triggered arc's branch tables, beside a stage sweep of the same name.
TEST(StudyFixture, ReadsAndChecksBranchTableKeys) {
  Scratch s("tables");
  const std::string enable = kCell + ":SLEEP_B->Q";
  const std::string text = meta() +
                           "dc table: " + enable + " b1 key " + std::string(64, 'c') + "\n"
                           "dc table: " + enable + " b2 key " + std::string(64, 'd') + "\n"
                           "dc sweep: " + enable + " b1 key " + std::string(64, 'e') + "\n";
  const Fixture f = read_fixture(s.fixture(synthetic_rows(), text));
  ASSERT_EQ(f.tables.size(), 2u);
  EXPECT_EQ(f.tables[1].arc, enable);
  EXPECT_EQ(f.tables[1].stage, "b2");
  EXPECT_EQ(f.tables[1].line, 4);
  EXPECT_EQ(f.sweeps.size(), 2u);

  EXPECT_NO_THROW(obra::fit::check_table_key(f, enable, "b2", std::string(64, 'd')));
  std::string e = error_of([&] { obra::fit::check_table_key(f, enable, "b2", std::string(64, 'c')); });
  EXPECT_NE(e.find(f.meta_path + ":4:"), std::string::npos) << e;
  EXPECT_NE(e.find("DC table b2 of " + enable), std::string::npos) << e;
  EXPECT_NE(e.find("other decks, models or ngspice"), std::string::npos) << e;

  // A table and a sweep of one name are two keys: neither stands in for the other.
  EXPECT_NO_THROW(obra::fit::check_sweep_key(f, enable, "b1", std::string(64, 'e')));
  e = error_of([&] { obra::fit::check_table_key(f, enable, "b1", std::string(64, 'e')); });
  EXPECT_NE(e.find(f.meta_path + ":3:"), std::string::npos) << e;
  e = error_of([&] { obra::fit::check_sweep_key(f, enable, "b2", std::string(64, 'd')); });
  EXPECT_NE(e.find("no key for DC sweep b2 of " + enable), std::string::npos) << e;

  // A table the .meta does not record, and an arc it does not record.
  e = error_of([&] { obra::fit::check_table_key(f, enable, "b3", std::string(64, 'c')); });
  EXPECT_NE(e.find(f.meta_path + ": no key for DC table b3 of " + enable), std::string::npos) << e;
  e = error_of([&] { obra::fit::check_table_key(f, kArc, "b1", std::string(64, 'c')); });
  EXPECT_NE(e.find("no key for DC table b1 of " + kArc), std::string::npos) << e;
}

TEST(StudyFixture, ReadsAndChecksCapacitanceSweepKeys) {
  Scratch s("capacitances");
  const std::string enable = kCell + ":SLEEP_B->Q";
  const std::string text = meta() + "dc table: " + enable + " c1 key " + std::string(64, 'c') + "\n" +
                           "cap table: " + enable + " c1 key " + std::string(64, 'f') + "\n";
  const Fixture f = read_fixture(s.fixture(synthetic_rows(), text));
  ASSERT_EQ(f.capacitances.size(), 1u);
  EXPECT_EQ(f.capacitances[0].line, 4);
  EXPECT_NO_THROW(obra::fit::check_capacitance_key(f, enable, "c1", std::string(64, 'f')));
  // A branch table of the same name is another key.
  std::string e = error_of([&] { obra::fit::check_capacitance_key(f, enable, "c1", std::string(64, 'c')); });
  EXPECT_NE(e.find(f.meta_path + ":4:"), std::string::npos) << e;
  EXPECT_NE(e.find("capacitance sweep c1 of " + enable), std::string::npos) << e;
  e = error_of([&] { obra::fit::check_capacitance_key(f, enable, "c2", std::string(64, 'f')); });
  EXPECT_NE(e.find("no key for capacitance sweep c2 of " + enable), std::string::npos) << e;
  // A garbled line fails naming its line.
  e = error_of([&] { read_fixture(s.fixture(synthetic_rows(), meta() + "cap table: " + enable + " c1 key 123\n")); });
  EXPECT_NE(e.find(".meta:3:"), std::string::npos) << e;
}

TEST(StudyFixture, GarbledBranchTableLinesFailNamingFileAndLine) {
  Scratch s("garbled_tables");
  const std::string enable = kCell + ":SLEEP_B->Q";
  const std::string good = "dc table: " + enable + " b1 key " + std::string(64, 'c') + "\n";
  const std::string bad[] = {
      "dc table: " + enable + " b2 " + std::string(64, 'c') + "\n",              // no "key"
      "dc table: " + enable + " b2 key " + std::string(63, 'c') + "\n",          // a short key
      "dc table: " + enable + " b2 key " + std::string(63, 'c') + "g\n",         // not hex
      "dc table: b2 key " + std::string(64, 'c') + "\n",                          // no arc
  };
  for (const auto& line : bad) {
    const std::string path = s.fixture(synthetic_rows(), meta() + good + line);
    const std::string e = error_of([&] { read_fixture(path); });
    EXPECT_NE(e.find(kName + ".meta:4:"), std::string::npos) << line << e;
    EXPECT_NE(e.find("not 'dc table: <arc> <table> key <sha256>'"), std::string::npos) << line << e;
  }

  // The same table twice.
  const std::string path = s.fixture(synthetic_rows(), meta() + good + good);
  const std::string e = error_of([&] { read_fixture(path); });
  EXPECT_NE(e.find(kName + ".meta:4:"), std::string::npos) << e;
  EXPECT_NE(e.find("DC table b1 of " + enable + " is already given on line 3"), std::string::npos) << e;
}

TEST(StudyFixture, TrainingPointsComeFromTheFixtureRows) {
  Scratch s("training");
  const Fixture f = read_fixture(s.fixture(synthetic_rows(), meta()));
  const auto pts = obra::fit::fixture_training_points(f, kArc, kFit);
  ASSERT_EQ(pts.size(), 2u);
  EXPECT_EQ(pts[1].slew_ns, 1.0);
  EXPECT_EQ(pts[1].sim.q[obra::fit::kFallTransition], truth(1.0, 0.1).q[obra::fit::kFallTransition]);
  const std::string e = error_of([&] { obra::fit::fixture_training_points(f, kArc, {{0.5, 0.001}}); });
  EXPECT_NE(e.find(f.path), std::string::npos) << e;
  EXPECT_NE(e.find("no point row"), std::string::npos) << e;
}

TEST(StudyFixture, WrittenIndexValuesMapBackToTheirCandidates) {
  const std::vector<double> written = {0.01, as_written(std::sqrt(0.001)), 1.0};
  const auto at = obra::fit::unrounded_axis(written, kCandidates1, "index_1");
  ASSERT_EQ(at.size(), 3u);
  EXPECT_EQ(at[1], std::sqrt(0.01 * 0.1));  // the unrounded midpoint that write predicts at
  EXPECT_NE(written[1], at[1]);
  EXPECT_THROW(obra::fit::unrounded_axis({0.05}, kCandidates1, "index_1"), std::runtime_error);
}

TEST(StudyEvaluation, ThreePercentPassesEverywhere) {
  Scratch s("three");
  const Fixture f = read_fixture(s.fixture(synthetic_rows(), meta()));
  const ArcEvaluation e = evaluate(f, 1.03);
  ASSERT_EQ(e.tables.size(), 4u);
  for (const auto& t : e.tables) {
    EXPECT_EQ(t.unseen, 10u + 6u) << t.table;  // 12 points less 2 seen, and 6 centres
    EXPECT_EQ(t.misses, 0u) << t.table;
    EXPECT_NEAR(t.worst_rel, 0.03, 1e-6) << t.table;
    EXPECT_NEAR(t.median_rel, 0.03, 1e-6) << t.table;
  }
}

TEST(StudyEvaluation, SixPercentFailsAboveTheFloorOnly) {
  Scratch s("six");
  const Fixture f = read_fixture(s.fixture(synthetic_rows(), meta()));
  const ArcEvaluation e = evaluate(f, 1.06);
  EXPECT_EQ(misses(e, "cell_rise"), 16u);
  EXPECT_EQ(misses(e, "cell_fall"), 0u);
  EXPECT_EQ(misses(e, "rise_transition"), 2u + 2u);  // slew 1 ns at 1 and 10 fF (100 fF is seen), two centres at 0.55 ns
  EXPECT_EQ(misses(e, "fall_transition"), 16u);
  const auto a = obra::fit::arc_figures(e);
  EXPECT_EQ(a.unseen, 64u);
  EXPECT_EQ(a.misses, 36u);
  EXPECT_NEAR(a.median_rel, 0.06, 1e-6);
}

TEST(StudyEvaluation, CentresReadTheRoundedTableBilinearly) {
  Scratch s("centres");
  const Fixture f = read_fixture(s.fixture(synthetic_rows(), meta()));
  // A model with a kink: the centre's check must hold the bilinear value of
  // the written points, not the model at the centre.
  auto model = [](double sl, double c) {
    Quantities y = truth(sl, c);
    if (sl > 0.5) y.q[0] += 0.1;
    return y;
  };
  const ArcEvaluation e = obra::fit::evaluate_arc(f, kArc, model, kAt1, kAt2, kFit, obra::verify::Bound{});
  for (const auto& k : e.checks)
    if (k.kind == "centre" && k.table == "cell_rise" && k.index_1 > 0.5) {
      EXPECT_NEAR(k.model - k.sim, 0.05, 1e-6);  // half the step at slew 1 ns
    }
}

TEST(StudyEvaluation, UnusableInputsFail) {
  Scratch s("unusable");
  const Fixture f = read_fixture(s.fixture(synthetic_rows(), meta()));
  auto exact = [](double sl, double c) { return truth(sl, c); };
  const obra::verify::Bound b;
  // A fit point that is not a written point.
  std::string e = error_of([&] { obra::fit::evaluate_arc(f, kArc, exact, kAt1, kAt2, {{0.5, 0.001}}, b); });
  EXPECT_NE(e.find("not a written point"), std::string::npos) << e;
  // A model that cannot predict somewhere.
  auto broken = [](double sl, double c) -> Quantities {
    if (sl == 1.0 && c == 0.01) throw std::runtime_error("no crossing");
    return truth(sl, c);
  };
  e = error_of([&] { obra::fit::evaluate_arc(f, kArc, broken, kAt1, kAt2, kFit, b); });
  EXPECT_NE(e.find("at 1 ns, 0.01 pF"), std::string::npos) << e;
  EXPECT_NE(e.find("no crossing"), std::string::npos) << e;
  // Grid values that are not the fixture's.
  e = error_of([&] { obra::fit::evaluate_arc(f, kArc, exact, kKit1, kAt2, kFit, b); });
  EXPECT_NE(e.find("index_1"), std::string::npos) << e;
  // A fixture without a full grid of points.
  const Fixture holed = read_fixture(s.fixture(synthetic_rows(0.1), meta()));
  e = error_of([&] { obra::fit::written_grid(holed, kArc); });
  EXPECT_NE(e.find("do not fill a written grid"), std::string::npos) << e;
}

TEST(StudyEvaluation, TheArcsWorstIsTheLargestRatioInEitherOrder) {
  Scratch s("worst");
  const Fixture f = read_fixture(s.fixture(synthetic_rows(), meta()));
  // Ratios 1.2 (cell_rise) and 1.6 (fall_transition) above the floor.
  ArcEvaluation e = evaluate(f, 0, {1.06, 1.0, 1.0, 1.08});
  const auto forward = obra::fit::arc_figures(e);
  std::reverse(e.tables.begin(), e.tables.end());
  const auto backward = obra::fit::arc_figures(e);
  EXPECT_EQ(forward.worst.table, "fall_transition");
  EXPECT_EQ(backward.worst.table, "fall_transition");
  EXPECT_NEAR(forward.worst_ratio, 1.6, 1e-5);  // the written values carry 7 digits
  EXPECT_EQ(forward.worst_ratio, backward.worst_ratio);
}

TEST(StudyReport, NamesItsRunAndSaysNothingIsHeldOut) {
  Scratch s("report");
  const Fixture f = read_fixture(s.fixture(synthetic_rows(), meta()));
  obra::fit::StudyResult r{kName + ".tsv", kArc, "surrogate", 2, evaluate(f, 1.06)};
  const obra::fit::StudyRun run{"2026-12-20 15:00 UTC", "abc1234", "build/study/study x.tsv", 10};
  const std::string text = obra::fit::study_report(run, {r}, obra::verify::Bound{});
  EXPECT_NE(text.find("Run: 2026-12-20 15:00 UTC, commit abc1234, `build/study/study x.tsv`"), std::string::npos) << text;
  EXPECT_NE(text.find("nothing here is held out"), std::string::npos) << text;
  EXPECT_NE(text.find("| A->Y | surrogate | 2 | 64 | 36 |"), std::string::npos) << text;
  EXPECT_NE(text.find("| A->Y | surrogate | cell_fall | 16 | 0 |"), std::string::npos) << text;
  obra::fit::StudyRun no_commit = run;
  no_commit.commit.clear();
  EXPECT_THROW(obra::fit::study_report(no_commit, {r}, obra::verify::Bound{}), std::runtime_error);
  EXPECT_THROW(obra::fit::study_report(run, {}, obra::verify::Bound{}), std::runtime_error);
}

// The committed fixtures hold the keys of the DC runs that make study repeats:
// a change to a template, the model file or the netlists that moves those
// keys must come with fixtures made again (make lib, then make fixtures).
// Nothing is simulated here.
TEST(StudyFixture, CommittedFixturesHoldTheKeysOfTodaysDecks) {
  const fs::path d = obra::test::scratch("study_test", "fixture_keys");
  const std::string templates = fs::absolute("templates").string();
  const std::string version = obra::jobs::ngspice_version();
  size_t fixtures = 0, keys = 0;
  for (const auto& entry : fs::directory_iterator("tests/study")) {
    if (entry.path().extension() != ".tsv") continue;
    const obra::fit::Fixture f = obra::fit::read_fixture(entry.path().string());
    SCOPED_TRACE(f.path);
    ++fixtures;
    obra::plan::PlanRequest r;
    r.cells = {f.cell};
    r.corner = f.corner;
    r.work = (d / f.cell).string();
    obra::plan::Plan p = obra::plan::make_plan(r);
    p.write(r.work + "/plan");
    const auto arcs = f.arcs();
    auto of_fixture = [&](const std::string& arc) { return std::find(arcs.begin(), arcs.end(), arc) != arcs.end(); };
    std::vector<obra::jobs::DeckGroup> groups;
    std::vector<std::function<void(const std::string&)>> checks;
    for (const auto& st : p.stages)
      if (of_fixture(st.arc)) {
        groups.push_back(obra::plan::iv_group(p, st, templates));
        checks.push_back([&f, st](const std::string& key) { obra::fit::check_sweep_key(f, st.arc, st.id, key); });
      }
    for (const auto& b : p.branches)
      if (of_fixture(b.arc)) {
        groups.push_back(obra::plan::branch_group(p, b, templates));
        checks.push_back([&f, b](const std::string& key) { obra::fit::check_table_key(f, b.arc, b.id, key); });
      }
    for (const auto& c : p.capacitances)
      if (of_fixture(c.arc)) {
        groups.push_back(obra::plan::capacitance_group(p, c, templates));
        checks.push_back([&f, c](const std::string& key) { obra::fit::check_capacitance_key(f, c.arc, c.id, key); });
      }
    ASSERT_FALSE(groups.empty());
    obra::jobs::RunOptions o;
    o.work_dir = fs::absolute(r.work).string();
    o.spiceinit_text = obra::test::slurp("templates/spiceinit");
    o.aliases = {{obra::plan::pdk_root(), "$PDK_ROOT"}, {o.work_dir, "$WORK"}, {templates, "$TEMPLATES"}};
    const auto computed = obra::jobs::point_keys(groups, o, version);
    for (size_t g = 0; g < groups.size(); ++g) {
      ASSERT_EQ(computed[g].size(), 1u);
      EXPECT_NO_THROW(checks[g](computed[g][0])) << groups[g].name;
      ++keys;
    }
  }
  EXPECT_EQ(fixtures, 6u);
  EXPECT_EQ(keys, 63u);
}

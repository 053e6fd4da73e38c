#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include "jobs/point_runner.h"
#include "plan/branch_decks.h"
#include "plan/decks.h"
#include "plan/plan.h"
#include "spice/measures.h"
#include "steps/results.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace obra;

namespace {

plan::Plan inverter_plan(const fs::path& work) {
  plan::PlanRequest r;
  r.cells = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2"};
  r.work = work.string();
  plan::Plan p = plan::make_plan(r);
  p.write((work / "plan").string());  // writes the cell's netlist the decks include
  return p;
}

std::string templates() { return fs::absolute("templates").string(); }

// The cell's deck holding these points of one arc alone.
jobs::DeckGroup arc_deck(const plan::Plan& p, const plan::Arc& arc, const std::vector<plan::Point>& points) {
  return plan::cell_group(p, arc.cell, {{&arc, points}}, {}, templates());
}

// `text` placed after the line of `stanza` that starts with `at`.
std::string insert_after(const std::string& stanza, const std::string& at, const std::string& text) {
  const size_t start = stanza.find(at);
  if (start == std::string::npos) throw std::runtime_error("the stanza lacks '" + at + "':\n" + stanza);
  const size_t end = stanza.find('\n', start);
  return stanza.substr(0, end + 1) + text + stanza.substr(end + 1);
}

// The log with each wrdata line read from `dir` as run does.
std::string with_tables(const std::string& log, const fs::path& dir) {
  std::istringstream in(log);
  std::string line, out;
  while (std::getline(in, line)) out += spice::table_line(line, dir.string()) + "\n";
  return out;
}

// echo prints 6 significant digits: the file's value rounded so must be the
// echoed one, to half a unit of the sixth digit, and zero exactly zero.
// Returns the count of values that differ, the first few reported.
size_t differences(const std::map<std::string, double>& file, const std::map<std::string, double>& echoed,
                   const std::vector<std::pair<std::string, std::string>>& pairs) {
  size_t bad = 0;
  for (const auto& [file_name, echo_name] : pairs) {
    const double v = file.at(file_name), e = echoed.at(echo_name);
    const bool same = v == 0 ? e == 0
                             : std::fabs(v - e) <= 0.5 * std::pow(10.0, std::floor(std::log10(std::fabs(v))) - 5) * (1 + 1e-9);
    if (!same && ++bad <= 5) ADD_FAILURE() << file_name << " " << v << " in the file, " << echo_name << " " << e << " echoed";
  }
  return bad;
}

}  // namespace

TEST(ArcDeck, LoadIsWrittenInFaradsWithItsSuffix) {
  fs::path d = test::scratch("deck_test", "units");
  plan::Plan p = inverter_plan(d);
  plan::Point pt = p.points.front();  // 0.01 ns, 0.0005 pF
  auto g = arc_deck(p, p.arcs[0], {pt});
  std::smatch m;
  ASSERT_TRUE(std::regex_search(g.points[0].stanza, m, std::regex("alterparam cload_Y=(\\S+)")));
  // 0.0005 pF is 5e-16 F; a factor-1000 slip of the suffix fails here.
  EXPECT_NEAR(test::spice_value(m[1]), 5e-16, 1e-22) << m[1];
  ASSERT_TRUE(std::regex_search(g.points[0].stanza, m, std::regex("alterparam tramp=(\\S+)")));
  // 20-80% thresholds, derate 1: the full ramp is index_1 / 0.6.
  EXPECT_NEAR(test::spice_value(m[1]), 0.01e-9 / 0.6, 1e-18) << m[1];
  EXPECT_NE(g.head.find(".temp 25"), std::string::npos);
  EXPECT_EQ(p.corner.model_file, (fs::absolute(d) / "plan" / "models_tt_025C_1v80.spice").lexically_normal().string());
  EXPECT_NE(g.head.find("\n.include \"" + p.corner.model_file + "\"\n"), std::string::npos) << g.head;
  EXPECT_NE(g.head.find("VKAPWR KAPWR 0 1.8"), std::string::npos);
}

TEST(ArcDeck, SsCornerRendersItsSectionAndTemperature) {
  fs::path d = test::scratch("deck_test", "ss");
  plan::PlanRequest r;
  r.cells = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2"};
  r.corner = "ss";
  r.work = d.string();
  plan::Plan p = plan::make_plan(r);
  p.write((d / "plan").string());
  auto g = arc_deck(p, p.arcs[0], {p.points.front()});
  EXPECT_NE(g.head.find("\n.include \"" + p.corner.model_file + "\"\n"), std::string::npos) << g.head;
  EXPECT_EQ(fs::path(p.corner.model_file).filename(), "models_ss_100C_1v40.spice");
  EXPECT_NE(test::slurp(d / "plan" / "corner.tsv").find("\nsection\tss\n"), std::string::npos);
  EXPECT_EQ(test::slurp(p.corner.model_file).rfind("* Reduced models of section ss of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice,\n", 0), 0u);
  EXPECT_NE(g.head.find(".temp 100"), std::string::npos) << g.head;
  EXPECT_NE(g.head.find("VKAPWR KAPWR 0 1.4"), std::string::npos) << g.head;
  EXPECT_NE(g.points[0].stanza.find("alterparam v1_A=1.4"), std::string::npos);
}

// S2: the falling-input edge run alone, from its own operating point, equals
// the same edge run after the rising one in the same stanza.
TEST(ArcDeck, OneEdgeAloneEqualsTheSameEdgeInThePair) {
  fs::path d = test::scratch("deck_test", "edge");
  plan::Plan p = inverter_plan(d);
  plan::Point pt = p.points[1];  // the design's second point: 1.5 ns, 0.3955 pF, the slowest edges
  ASSERT_DOUBLE_EQ(pt.index_1, 1.5);
  ASSERT_DOUBLE_EQ(pt.index_2, 0.395518);
  auto g = arc_deck(p, p.arcs[0], {pt});
  std::string pair = g.head + g.points[0].stanza + g.tail;
  // The same stanza without its first (rising-input) half.
  std::string stanza = g.points[0].stanza;
  size_t a = stanza.find("* A rises");
  size_t b = stanza.find("* A falls");
  ASSERT_NE(a, std::string::npos);
  ASSERT_NE(b, std::string::npos);
  std::string alone_stanza = stanza.substr(0, a) + stanza.substr(b);
  std::string alone = g.head + alone_stanza + g.tail;
  fs::create_directories(d / "pair");
  fs::create_directories(d / "alone");
  const std::string id = g.points[0].id;
  auto rp = spice::parse_points(test::run_ngspice(d / "pair", pair), 0, {id}, plan::kArcMeasures);
  auto ra = spice::parse_points(test::run_ngspice(d / "alone", alone), 0, {id}, {"cell_rise", "rise_transition", "rise_end"});
  ASSERT_EQ(rp[0].failure, "");
  ASSERT_EQ(ra[0].failure, "");
  for (const char* m : {"cell_rise", "rise_transition"}) {
    double x = rp[0].values.at(m), y = ra[0].values.at(m);
    EXPECT_NEAR(x, y, 0.001 * std::fabs(y)) << m;
  }
  EXPECT_EQ(plan::unsettled(rp[0].values, 1.8), "");
}

TEST(ArcDeck, PointAloneEqualsTheSamePointInABatch) {
  fs::path d = test::scratch("deck_test", "batch");
  plan::Plan p = inverter_plan(d);
  std::vector<plan::Point> three = {p.points[0], p.points[4], p.points[1]};
  std::string init = test::slurp("templates/spiceinit");
  jobs::RunOptions o;
  o.workers = 1;
  o.decks_per_group = 1;
  o.spiceinit_text = init;
  o.work_dir = (d / "batch").string();
  auto batch = jobs::run_points({arc_deck(p, p.arcs[0], three)}, o);
  o.work_dir = (d / "alone").string();
  auto alone = jobs::run_points({arc_deck(p, p.arcs[0], {p.points[4]})}, o);
  ASSERT_EQ(batch.size(), 3u);
  ASSERT_EQ(alone.size(), 1u);
  ASSERT_EQ(batch[1].failure, "");
  ASSERT_EQ(alone[0].failure, "");
  EXPECT_EQ(batch[1].key, alone[0].key);
  for (const auto& m : plan::kArcMeasures) EXPECT_EQ(batch[1].values.at(m), alone[0].values.at(m)) << m;
}

// Two arcs and a pin of one cell in one deck: a point after the other arc's
// point and after a pin capacitance equals the same point alone, so no level
// or load of one point reaches the next. The head is the cell's alone, so
// run's and verify's groups give a point the same key.
TEST(ArcDeck, ArcsOfOneCellShareADeckAndLeaveNothingToTheNext) {
  fs::path d = test::scratch("deck_test", "shared");
  plan::Plan p = test::written_plan({"sky130_fd_sc_hd__lpflow_inputiso1p_1"}, d);
  ASSERT_EQ(p.arcs.size(), 2u);
  auto points_of = [&](const plan::Arc& a) {
    std::vector<plan::Point> pts;
    for (const auto& q : p.points)
      if (q.arc == a.id()) pts.push_back(q);
    return pts;
  };
  const plan::Arc& data = p.arcs[0];   // A->X when !SLEEP: SLEEP held low
  const plan::Arc& sleep = p.arcs[1];  // SLEEP->X when !A: A held low
  ASSERT_EQ(data.related_pin, "A");
  ASSERT_EQ(sleep.related_pin, "SLEEP");
  const plan::Point first = points_of(sleep)[1], last = points_of(data)[1];
  const plan::PinCap* sleep_pin = nullptr;
  for (const auto& pc : p.pincaps)
    if (pc.pin == "SLEEP") sleep_pin = &pc;
  ASSERT_NE(sleep_pin, nullptr);

  auto batch_group = plan::cell_group(p, data.cell, {{&sleep, {first}}, {&data, {last}}}, {*sleep_pin}, templates());
  auto alone_group = plan::cell_group(p, data.cell, {{&data, {last}}}, {}, templates());
  EXPECT_EQ(batch_group.head, alone_group.head);
  ASSERT_EQ(batch_group.points.size(), 3u);
  // Stanzas run in the order given: the other arc, then this one, then the pin. Move this one last.
  std::swap(batch_group.points[1], batch_group.points[2]);
  EXPECT_EQ(batch_group.points[2].id, plan::arc_point_id(data, last.id));
  EXPECT_EQ(batch_group.points[2].id, "A-X-SLEEP0-" + last.id);
  EXPECT_EQ(batch_group.points[1].id, "SLEEP-capacitance");

  jobs::RunOptions o;
  o.workers = 1;
  o.decks_per_group = 1;
  o.spiceinit_text = test::slurp("templates/spiceinit");
  o.work_dir = (d / "batch").string();
  auto batch = jobs::run_points({batch_group}, o);
  o.work_dir = (d / "alone").string();
  auto alone = jobs::run_points({alone_group}, o);
  ASSERT_EQ(batch.size(), 3u);
  for (const auto& b : batch) ASSERT_EQ(b.failure, "") << b.id;
  ASSERT_EQ(alone[0].failure, "");
  EXPECT_EQ(batch[2].key, alone[0].key);
  for (const auto& m : plan::kArcMeasures) EXPECT_EQ(batch[2].values.at(m), alone[0].values.at(m)) << m;
  // The other arc's point and the pin ran and measured something of their own.
  EXPECT_NE(batch[0].values.at("cell_rise"), alone[0].values.at("cell_rise"));
  EXPECT_GT(batch[1].values.at("rise_capacitance"), 0);
}

// Every input of the cell is ramped or held by each point, never left to the
// previous point's levels.
TEST(ArcDeck, AnInputNeitherRampedNorHeldIsRefused) {
  fs::path d = test::scratch("deck_test", "unheld");
  plan::PlanRequest r;
  r.cells = {"sky130_fd_sc_hd__lpflow_inputiso1p_1"};
  r.work = d.string();
  plan::Plan p = plan::make_plan(r);
  plan::Arc a = p.arcs[0];
  a.side.clear();
  try {
    plan::cell_group(p, a.cell, {{&a, {p.points.front()}}}, {}, templates());
    FAIL() << "an unheld input was accepted";
  } catch (const std::runtime_error& e) {
    EXPECT_NE(std::string(e.what()).find("input SLEEP is neither ramped nor held"), std::string::npos) << e.what();
  }
}

// Input capacitance: the deck's INTEG over the ramp against a trapezoid
// integration of the same source current written out by ngspice.
TEST(PinCapDeck, ChargeOverSwingMatchesAHandIntegration) {
  fs::path d = test::scratch("deck_test", "pincap");
  plan::Plan p = inverter_plan(d);
  ASSERT_EQ(p.pincaps.size(), 1u);
  auto g = plan::cell_group(p, p.pincaps[0].cell, {}, {p.pincaps[0]}, templates());
  std::string stanza = g.points[0].stanza;
  // After each meas of the charge, write the source current out.
  stanza = std::regex_replace(stanza, std::regex("(meas tran q_rise[^\n]*\n)"), "$1wrdata i_rise.txt i(VA)\n");
  stanza = std::regex_replace(stanza, std::regex("(meas tran q_fall[^\n]*\n)"), "$1wrdata i_fall.txt i(VA)\n");
  std::string log = test::run_ngspice(d, g.head + stanza + g.tail);
  auto r = spice::parse_points(log, 0, {g.points[0].id}, plan::kPinCapMeasures);
  ASSERT_EQ(r[0].failure, "") << log;
  std::smatch m;
  std::string st = g.points[0].stanza;
  ASSERT_TRUE(std::regex_search(st, m, std::regex("q_rise INTEG i\\(VA\\) FROM=(\\S+) TO=(\\S+)")));
  double from = test::spice_value(m[1]), to_rise = test::spice_value(m[2]);
  ASSERT_TRUE(std::regex_search(st, m, std::regex("q_fall INTEG i\\(VA\\) FROM=(\\S+) TO=(\\S+)")));
  double to_fall = test::spice_value(m[2]);
  auto integrate = [&](const fs::path& file, double t0, double t1) {
    std::ifstream in(file);
    double t, i, pt = 0, pi = 0, q = 0;
    bool first = true;
    while (in >> t >> i) {
      if (!first && t > t0 && pt < t1) {
        // Trapezoid on the part of [pt, t] inside [t0, t1], current linear in between.
        double a = std::max(pt, t0), b = std::min(t, t1);
        auto at = [&](double x) { return pi + (i - pi) * (x - pt) / (t - pt); };
        q += 0.5 * (at(a) + at(b)) * (b - a);
      }
      pt = t; pi = i; first = false;
    }
    EXPECT_FALSE(first) << "no data in " << file;
    return q;
  };
  double c_rise = -integrate(d / "i_rise.txt", from, to_rise) / 1.8;
  double c_fall = integrate(d / "i_fall.txt", from, to_fall) / 1.8;
  double m_rise = r[0].values.at("rise_capacitance"), m_fall = r[0].values.at("fall_capacitance");
  EXPECT_NEAR(m_rise, c_rise, 0.01 * c_rise);
  EXPECT_NEAR(m_fall, c_fall, 0.01 * c_fall);
  // Rise and fall differ by more than the tolerance, so a swap is caught.
  EXPECT_GT(std::fabs(c_rise - c_fall), 0.03 * c_fall) << c_rise << " " << c_fall;
  // A few fF: the size of five fets' gates of this cell, not 1000x either way.
  EXPECT_GT(m_rise, 2e-15);
  EXPECT_LT(m_rise, 8e-15);
}

// Side inputs: every deck of an arc holds each side input at its when level,
// read back from the rendered text: the arc point sets both ends of the side
// input's source to its level, and the stage sweeps hold it with a DC source.
TEST(ArcDeck, SideInputsSitAtTheirWhenLevels) {
  fs::path d = test::scratch("deck_test", "side");
  plan::PlanRequest r;
  r.cells = {"sky130_fd_sc_hd__lpflow_inputiso1p_1", "sky130_fd_sc_hd__lpflow_isobufsrc_4", "sky130_fd_sc_hd__lpflow_inputiso0n_1"};
  r.work = d.string();
  plan::Plan p = plan::make_plan(r);
  struct Held {
    std::string pin, level;
  };
  std::map<std::string, Held> expect = {
      {"sky130_fd_sc_hd__lpflow_inputiso1p_1:A->X:!SLEEP", {"SLEEP", "0"}},
      {"sky130_fd_sc_hd__lpflow_inputiso1p_1:SLEEP->X:!A", {"A", "0"}},
      {"sky130_fd_sc_hd__lpflow_isobufsrc_4:A->X:!SLEEP", {"SLEEP", "0"}},
      {"sky130_fd_sc_hd__lpflow_isobufsrc_4:SLEEP->X:A", {"A", "1.8"}},
      {"sky130_fd_sc_hd__lpflow_inputiso0n_1:SLEEP_B->X:A", {"A", "1.8"}},
      {"sky130_fd_sc_hd__lpflow_inputiso0n_1:A->X:SLEEP_B", {"SLEEP_B", "1.8"}},
  };
  ASSERT_EQ(p.arcs.size(), expect.size());
  for (const auto& a : p.arcs) {
    ASSERT_TRUE(expect.count(a.id())) << a.id();
    const Held& h = expect[a.id()];
    std::vector<plan::Point> pts;
    for (const auto& q : p.points)
      if (q.arc == a.id()) pts.push_back(q);
    auto g = arc_deck(p, a, {pts.front()});
    const std::string& stanza = g.points[0].stanza;
    const std::string held = "alterparam v0_" + h.pin + "=" + h.level + "\nalterparam v1_" + h.pin + "=" + h.level + "\n";
    const size_t ramp = stanza.find("* " + a.related_pin + " rises");
    ASSERT_NE(ramp, std::string::npos) << stanza;
    EXPECT_LT(stanza.find(held), ramp) << a.id() << "\n" << stanza;
    // The related pin is driven by the ramp only, never held.
    EXPECT_EQ(stanza.substr(0, ramp).find("v0_" + a.related_pin + "="), std::string::npos) << a.id();
    EXPECT_NE(g.head.find("V" + a.related_pin + " " + a.related_pin + " 0 PWL("), std::string::npos) << g.head;
    for (const auto& st : p.stages) {
      if (st.arc != a.id()) continue;
      auto iv = plan::iv_group(p, st, templates());
      const std::string source = "V" + h.pin + " " + h.pin + " 0 " + h.level + "\n";
      EXPECT_NE(iv.head.find(source), std::string::npos) << a.id() << " " << st.id;
    }
  }
}

// The six cells of cells.txt: every stage sweep, branch table and
// capacitance sweep runs kSweepMargin past both rails on its own grid, the
// rendered sweep line carries the range, and the plan stays inside its limits.
TEST(IvDeck, EverySweepReachesTheMarginPastBothRails) {
  fs::path d = test::scratch("deck_test", "margin");
  plan::PlanRequest r;
  r.cells = plan::read_cell_list("cells.txt");
  r.work = d.string();
  plan::Plan p = plan::make_plan(r);
  const double low = -plan::kSweepMargin, high = 1.8 + plan::kSweepMargin;
  auto spans = [&](const std::string& what, double vlow, double vhigh, double vstep, int count) {
    EXPECT_NEAR(vlow, low, 1e-12) << what;
    EXPECT_NEAR(vhigh, high, 1e-12) << what;
    EXPECT_NEAR(vlow + (count - 1) * vstep, high, 1e-9) << what << ": the last point is not the upper end";
  };
  ASSERT_FALSE(p.stages.empty());
  ASSERT_FALSE(p.branches.empty());
  ASSERT_FALSE(p.capacitances.empty());
  for (const auto& st : p.stages) spans(st.arc + " " + st.id, st.vlow, st.vhigh, st.vstep, st.count);
  for (const auto& b : p.branches) spans(b.arc + " " + b.id, b.vlow, b.vhigh, b.vstep, b.count);
  for (const auto& c : p.capacitances) spans(c.arc + " " + c.id, c.vlow, c.vhigh, c.vstep, c.count);
  EXPECT_EQ(p.stages.front().count, 121);  // -0.6 V to 2.4 V in 25 mV steps

  auto g = plan::iv_group(p, p.stages.front(), templates());
  EXPECT_NE(g.points[0].stanza.find("dc Vstage_out -0.6 2.4 0.025 Vstage_in -0.6 2.4 0.025\n"), std::string::npos)
      << g.points[0].stanza;

  EXPECT_LE(p.stages.size() + p.branches.size(), plan::kMaxDcSweeps);
  EXPECT_LE(p.dc_points(), plan::kMaxDcPoints);
  EXPECT_LE(p.capacitance_runs(), plan::kMaxCapacitanceRuns);
}

// ---- DC tables by wrdata against the echo loops they replaced

// One deck writes the table and then echoes it as the old stanza did, one
// current per line, so both come from the same sweep.
TEST(IvDeck, WrittenTableEqualsTheEchoedOne) {
  fs::path d = test::scratch("deck_test", "iv_table");
  plan::Plan p = inverter_plan(d);
  const plan::Stage& st = p.stages.front();
  auto g = plan::iv_group(p, st, templates());
  const std::string id = g.points[0].id;
  const std::string echo_loop =
      "let k = 0\n"
      "while k < points\n"
      "  let value = current[k]\n"
      "  echo \"@obra " + id + " e$&k $&value\"\n"
      "  let k = k + 1\n"
      "end\n";
  const std::string stanza = insert_after(g.points[0].stanza, "echo \"@obra " + id + " i wrdata", echo_loop);
  const std::string log = with_tables(test::run_ngspice(d, g.head + stanza + g.tail), d);

  const size_t n = size_t(st.count) * size_t(st.count);
  ASSERT_EQ(n, 14641u);
  auto file = spice::parse_points(log, 0, {id}, g.points[0].names)[0];
  ASSERT_EQ(file.failure, "");
  ASSERT_EQ(file.values.size(), n + 1);
  std::vector<std::string> echo_names;
  std::vector<std::pair<std::string, std::string>> pairs;
  for (size_t k = 0; k < n; ++k) {
    echo_names.push_back("e" + std::to_string(k));
    pairs.push_back({"i." + std::to_string(k), echo_names.back()});
  }
  auto echoed = spice::parse_points(log, 0, {id}, echo_names)[0];
  ASSERT_EQ(echoed.failure, "");
  EXPECT_EQ(differences(file.values, echoed.values, pairs), 0u);
}

// The latch's first two-gate table on a coarse grid (11 points an axis), so
// that the appended sweeps stay short: the file against the old stanza's
// rows, each the node's sweep at one gate setting.
TEST(BranchDeck, WrittenTableEqualsTheEchoedRows) {
  fs::path d = test::scratch("deck_test", "branch_table");
  plan::Plan p = test::written_plan({"sky130_fd_sc_hd__lpflow_inputisolatch_1"}, d);
  auto table = std::find_if(p.branches.begin(), p.branches.end(), [](const plan::BranchTable& b) { return b.dims() == 3; });
  ASSERT_NE(table, p.branches.end());
  plan::BranchTable b = *table;
  b.count = 11;
  b.vstep = (b.vhigh - b.vlow) / 10;
  auto g = plan::branch_group(p, b, templates());
  const std::string count = std::to_string(b.count);
  const std::string echo_rows =
      "  set gate = 0\n"
      "  while $gate < " + count + "\n"
      "    let first = $gate * " + count + "\n"
      "    let last = first + " + count + " - 1\n"
      "    let line = current[first,last]\n"
      "    let number = $row * " + count + " + $gate\n"
      "    set name = \"$&number\"\n"
      "    echo @obra " + b.id + " r$name $&line\n"
      "    let next_gate = $gate + 1\n"
      "    set gate = \"$&next_gate\"\n"
      "  end\n";
  const std::string stanza = insert_after(g.points[0].stanza, "  wrdata ", echo_rows);
  const std::string log = with_tables(test::run_ngspice(d, g.head + stanza + g.tail), d);

  const size_t n = size_t(b.count);
  ASSERT_EQ(g.points[0].names, std::vector<std::string>{"i[1331]"});
  auto file = spice::parse_points(log, 0, {b.id}, g.points[0].names)[0];
  ASSERT_EQ(file.failure, "");
  ASSERT_EQ(file.values.size(), n * n * n);
  std::vector<std::string> rows;
  std::vector<std::pair<std::string, std::string>> pairs;
  for (size_t row = 0; row < n * n; ++row) {
    rows.push_back("r" + std::to_string(row) + "[" + count + "]");
    for (size_t k = 0; k < n; ++k)
      pairs.push_back({"i." + std::to_string(row * n + k), "r" + std::to_string(row) + "." + std::to_string(k)});
  }
  auto echoed = spice::parse_points(log, 0, {b.id}, rows)[0];
  ASSERT_EQ(echoed.failure, "");
  EXPECT_EQ(differences(file.values, echoed.values, pairs), 0u);

  // The results' reading of the same table: row-major, node inner.
  jobs::PointResult result;
  result.values = file.values;
  steps::BranchValues values = steps::branch_values(b, result);
  ASSERT_EQ(values.failure, "");
  ASSERT_EQ(values.current.size(), n * n * n);
  const double echoed_value = echoed.values.at("r" + std::to_string(2 * n + 3) + ".4");
  EXPECT_NEAR(values.current[(2 * n + 3) * n + 4], echoed_value, 5e-6 * std::fabs(echoed_value));
}

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "spice/deck_template.h"
#include "spice/measures.h"
#include "support.h"

using namespace obra::spice;
namespace fs = std::filesystem;

namespace {

// Fixtures lie beside this file; the tests run from the checkout's root.
const fs::path kData = fs::path(__FILE__).parent_path() / "data" / "spice";

template <class F>
std::string error_of(F&& f) {
  try {
    f();
  } catch (const std::exception& e) {
    return e.what();
  }
  ADD_FAILURE() << "nothing thrown";
  return "";
}

// A scratch folder named for the running test, removed at the end.
class Scratch {
 public:
  Scratch() {
    const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
    dir_ = fs::temp_directory_path() / (std::string("obra_spice_test_") + info->name());
    fs::remove_all(dir_);
    fs::create_directories(dir_);
  }
  ~Scratch() { fs::remove_all(dir_); }
  std::string write(const std::string& name, const std::string& text) const {
    std::ofstream(dir_ / name, std::ios::binary) << text;
    return (dir_ / name).string();
  }

 private:
  fs::path dir_;
};

std::string replace_line(std::string log, const std::string& from, const std::string& to) {
  size_t at = log.find(from);
  if (at == std::string::npos) throw std::runtime_error("fixture lacks '" + from + "'");
  return log.replace(at, from.size(), to);
}

const std::vector<std::string> kIds = {"rc1", "rc2", "rc3"};
const std::vector<std::string> kNames = {"tpd", "trise"};

}  // namespace

// ---- render

TEST(Render, FillsEveryPlaceholder) {
  std::string out = render("R1 in out {r}\nC1 out 0 {c} ; {r} again\n", {{"r", "1k"}, {"c", "10f"}}, "t.sp");
  EXPECT_EQ(out, "R1 in out 1k\nC1 out 0 10f ; 1k again\n");
}

TEST(Render, SingleQuotedExpressionsPassThrough) {
  EXPECT_EQ(render("Vin in 0 PWL(0 0 'tedge' 0 'tedge+tramp' {vdd})\n", {{"vdd", "1.8"}}, "t.sp"),
            "Vin in 0 PWL(0 0 'tedge' 0 'tedge+tramp' 1.8)\n");
}

TEST(Render, MissingValueNamesPlaceholderAndLine) {
  std::string e = error_of([] { render("* deck\nR1 in out {r}\nC1 out 0 {c}\n", {{"r", "1k"}}, "arc.sp"); });
  EXPECT_NE(e.find("arc.sp:3"), std::string::npos) << e;
  EXPECT_NE(e.find("{c}"), std::string::npos) << e;
}

TEST(Render, UnusedValueIsNamed) {
  std::string e = error_of([] { render("R1 in out {r}\n", {{"r", "1k"}, {"cload", "10f"}}, "arc.sp"); });
  EXPECT_NE(e.find("arc.sp"), std::string::npos) << e;
  EXPECT_NE(e.find("cload"), std::string::npos) << e;
}

TEST(Render, StrayBracesNameTheLine) {
  std::string open = error_of([] { render("* a\n* b\nR1 in out {r\n", {{"r", "1k"}}, "arc.sp"); });
  EXPECT_NE(open.find("arc.sp:3"), std::string::npos) << open;
  std::string close = error_of([] { render("* a\nR1 in out r}\n", {}, "arc.sp"); });
  EXPECT_NE(close.find("arc.sp:2"), std::string::npos) << close;
  // A SPICE brace expression is refused: templates quote expressions.
  std::string expr = error_of([] { render("R1 in out {rval*2}\n", {{"rval", "1k"}}, "arc.sp"); });
  EXPECT_NE(expr.find("arc.sp:1"), std::string::npos) << expr;
  EXPECT_NE(expr.find("single quotes"), std::string::npos) << expr;
}

TEST(Render, LineCountsFromFirstLine) {
  std::string e = error_of([] { render("echo x\ntran 1p {tstop}\n", {}, "arc.sp", 40); });
  EXPECT_NE(e.find("arc.sp:41"), std::string::npos) << e;
}

// ---- DeckTemplate

TEST(DeckTemplate, SplitsAtTheMarkers) {
  DeckTemplate t = DeckTemplate::read((kData / "rc_step.sp").string());
  EXPECT_EQ(t.head.rfind("* RC step", 0), 0u);
  EXPECT_NE(t.head.find("set noaskquit\n"), std::string::npos);
  EXPECT_EQ(t.stanza.rfind("echo @obra begin {id}\n", 0), 0u) << t.stanza;
  EXPECT_EQ(t.tail, "quit\n.endc\n.end\n");
  EXPECT_EQ(t.head.find("*@"), std::string::npos);
  EXPECT_EQ(t.stanza.find("*@"), std::string::npos);
  EXPECT_EQ(t.stanza_line, 9);
  EXPECT_EQ(t.tail_line, 19);
}

TEST(DeckTemplate, RendersThePartsWithOneSetOfValues) {
  DeckTemplate t = DeckTemplate::read((kData / "rc_step.sp").string());
  RenderedDeck d = render(t, {{"vdd", "1.8"}, {"id", "rc1"}, {"r", "1k"}, {"c", "100f"}, {"tramp", "100p"},
                              {"tstop", "2n"}});
  EXPECT_NE(d.head.find("'100p+tramp' 1.8)"), std::string::npos);
  EXPECT_NE(d.stanza.find("echo @obra rc1 tpd $&tpd\n"), std::string::npos);
  // A missing stanza value names the file's line, not the stanza's.
  std::string e = error_of([&] { render(t, {{"vdd", "1.8"}, {"id", "rc1"}, {"r", "1k"}, {"c", "100f"},
                                            {"tramp", "100p"}}); });
  EXPECT_NE(e.find("rc_step.sp:14"), std::string::npos) << e;
}

TEST(DeckTemplate, MarkerFaults) {
  Scratch s;
  auto check = [&](const std::string& name, const std::string& text, const std::string& want) {
    std::string path = s.write(name, text);
    std::string e = error_of([&] { DeckTemplate::read(path); });
    EXPECT_NE(e.find(name), std::string::npos) << e;
    EXPECT_NE(e.find(want), std::string::npos) << name << ": " << e;
  };
  check("none.sp", "* deck\n.control\nquit\n.endc\n", "no *@point");
  check("no_end.sp", "* deck\n*@point\ntran 1p 1n\n", "no *@end point");
  check("twice.sp", "* deck\n*@point\n*@end point\n*@point\n*@end point\n", "twice.sp:4");
  check("order.sp", "* deck\n*@end point\n*@point\n", "order.sp:2");
  check("typo.sp", "* deck\n*@points\n*@end point\n", "typo.sp:2");
  EXPECT_NE(error_of([] { DeckTemplate::read("no/such/template.sp"); }).find("no/such/template.sp"),
            std::string::npos);
  check("beside.sp", "* deck\n*@point a\n*@end point\n*@point\n*@end point\n", "beside.sp:4");
  check("again.sp", "* deck\n*@point a\n*@end point\n*@point a\n*@end point\n", "again.sp:4");
  check("between.sp", "* deck\n*@point a\n*@end point\necho x\n*@point b\n*@end point\n", "between.sp:5");
  check("nested.sp", "* deck\n*@point a\n*@point b\n*@end point\n", "nested.sp:3");
  check("open.sp", "* deck\n*@point a\n*@end point\n*@point b\ntran 1p 1n\n", "no *@end point");
}

TEST(DeckTemplate, NamedStanzasOneAfterAnother) {
  Scratch s;
  std::string path = s.write("kinds.sp", "* deck\n.control\n*@point arc\necho arc {id}\n*@end point\n\n*@point pincap\n"
                                         "echo pincap {id}\n*@end point\nquit\n.endc\n");
  DeckTemplate t = DeckTemplate::read(path);
  EXPECT_EQ(t.head, "* deck\n.control\n");
  EXPECT_EQ(t.stanza, "");
  EXPECT_EQ(t.stanza_of("arc"), "echo arc {id}\n");
  EXPECT_EQ(t.stanza_of("pincap"), "echo pincap {id}\n");
  EXPECT_EQ(t.line_of("arc"), 4);
  EXPECT_EQ(t.line_of("pincap"), 8);
  EXPECT_EQ(t.tail, "quit\n.endc\n");
  EXPECT_EQ(t.tail_line, 10);
  EXPECT_NE(error_of([&] { t.stanza_of("edge"); }).find("no stanza *@point edge"), std::string::npos);
}

// ---- parse_points on captured ngspice output

TEST(ParsePoints, GoodPoints) {
  auto out = parse_points(obra::test::slurp(kData / "rc_alter_error_out.txt"), 0, kIds, kNames);
  ASSERT_EQ(out.size(), 3u);
  EXPECT_EQ(out[0].id, "rc1");
  EXPECT_EQ(out[0].failure, "");
  EXPECT_DOUBLE_EQ(out[0].values.at("tpd"), 7.34478e-11);
  EXPECT_DOUBLE_EQ(out[0].values.at("trise"), 1.44401e-10);
  EXPECT_EQ(out[2].failure, "");
  EXPECT_DOUBLE_EQ(out[2].values.at("tpd"), 1.40709e-10);
}

TEST(ParsePoints, OutcomesFollowTheOrderOfIds) {
  auto out = parse_points(obra::test::slurp(kData / "rc_points_out.txt"), 0, {"rc3", "rc1"}, kNames);
  ASSERT_EQ(out.size(), 2u);
  EXPECT_EQ(out[0].id, "rc3");
  EXPECT_DOUBLE_EQ(out[0].values.at("tpd"), 1.40709e-10);
  EXPECT_EQ(out[1].id, "rc1");
  EXPECT_DOUBLE_EQ(out[1].values.at("tpd"), 7.34478e-11);
}

TEST(ParsePoints, FailedMeasureFailsOnlyItsPoint) {
  // rc2's RC is too slow: ngspice prints "... failed!" and echoes no value.
  auto out = parse_points(obra::test::slurp(kData / "rc_points_out.txt"), 0, kIds, kNames);
  EXPECT_EQ(out[0].failure, "");
  EXPECT_NE(out[1].failure.find("Error: measure  tpd  trig(TARG) : out of interval"), std::string::npos)
      << out[1].failure;
  EXPECT_TRUE(out[1].values.empty());
  EXPECT_EQ(out[2].failure, "");
  EXPECT_DOUBLE_EQ(out[2].values.at("trise"), 2.77331e-10);
}

TEST(ParsePoints, EmptyValueAloneFails) {
  // The echo line alone, without ngspice's error lines around it.
  std::string log = obra::test::slurp(kData / "rc_alter_error_out.txt");
  log = replace_line(log, "Error: parameter 'rload' not found,", "");
  log = replace_line(log, "@obra rc2 trise 4.15888E-10", "@obra rc2 trise");
  auto out = parse_points(log, 0, kIds, kNames);
  EXPECT_EQ(out[1].failure, "measure trise empty (its .measure failed)");
  EXPECT_EQ(out[0].failure, "");
}

TEST(ParsePoints, BadValuesFail) {
  std::string log = obra::test::slurp(kData / "rc_alter_error_out.txt");
  log = replace_line(log, "Error: parameter 'rload' not found,", "");
  for (const char* bad : {"failed", "FAILED", "nan", "inf", "-inf", "1.2e-10x", "1e999"}) {
    auto out = parse_points(replace_line(log, "@obra rc3 tpd 1.40709E-10", std::string("@obra rc3 tpd ") + bad), 0,
                            kIds, kNames);
    EXPECT_NE(out[2].failure.find("measure tpd"), std::string::npos) << bad << ": " << out[2].failure;
    EXPECT_TRUE(out[2].values.empty()) << bad;
    EXPECT_EQ(out[1].failure, "") << bad;
  }
}

TEST(ParsePoints, MissingMeasureFails) {
  std::string log = obra::test::slurp(kData / "rc_points_out.txt");
  log = replace_line(log, "@obra rc1 trise 1.44401E-10\n", "");
  auto out = parse_points(log, 0, kIds, kNames);
  EXPECT_EQ(out[0].failure, "measure trise missing");
  EXPECT_EQ(out[2].failure, "");
  // A name no one expects is no failure.
  auto fewer = parse_points(log, 0, kIds, {"tpd"});
  EXPECT_EQ(fewer[0].failure, "");
}

TEST(ParsePoints, MeasureOutsideItsPointDoesNotCount) {
  std::string log = obra::test::slurp(kData / "rc_points_out.txt");
  log = replace_line(log, "@obra rc1 trise 1.44401E-10\n@obra end rc1\n", "@obra end rc1\n@obra rc1 trise 1.44401E-10\n");
  EXPECT_EQ(parse_points(log, 0, kIds, kNames)[0].failure, "measure trise missing");
}

TEST(ParsePoints, ErrorInsideOnePointFailsOnlyThatPoint) {
  auto out = parse_points(obra::test::slurp(kData / "rc_alter_error_out.txt"), 0, kIds, kNames);
  EXPECT_EQ(out[0].failure, "");
  EXPECT_NE(out[1].failure.find("Error: parameter 'rload' not found,"), std::string::npos) << out[1].failure;
  EXPECT_TRUE(out[1].values.empty());
  EXPECT_EQ(out[2].failure, "");
}

TEST(ParsePoints, EveryTroubleWordFails) {
  std::string log = obra::test::slurp(kData / "rc_alter_error_out.txt");
  log = replace_line(log, "Error: parameter 'rload' not found,", "");
  for (const char* line : {"doAnalyses: TRAN:  Timestep too small; time = 1e-10", "tran simulation(s) aborted",
                           "Warning: singular matrix:  check node out", "Warning: No convergence in gmin stepping",
                           "ERROR: x", "source stepping failed",
                           "Warning : vd: non-increasing PWL time points"}) {
    auto out = parse_points(replace_line(log, "@obra rc2 tpd", std::string(line) + "\n@obra rc2 tpd"), 0, kIds,
                            kNames);
    EXPECT_NE(out[1].failure.find(line), std::string::npos) << line;
    EXPECT_EQ(out[0].failure, "") << line;
    EXPECT_EQ(out[2].failure, "") << line;
  }
}

TEST(ParsePoints, TroubleBetweenPointsFailsTheNext) {
  std::string log = obra::test::slurp(kData / "rc_points_out.txt");
  log = replace_line(log, "@obra end rc2\n@obra begin rc3\n",
                     "@obra end rc2\nError: parameter 'rload' not found,\n@obra begin rc3\n");
  auto out = parse_points(log, 0, {"rc1", "rc3"}, kNames);
  EXPECT_EQ(out[0].failure, "");
  EXPECT_NE(out[1].failure.find("rload"), std::string::npos) << out[1].failure;
}

TEST(ParsePoints, ErrorInHeaderFailsAll) {
  auto out = parse_points(obra::test::slurp(kData / "rc_header_error_out.txt"), 0, kIds, kNames);
  for (const auto& o : out) {
    EXPECT_NE(o.failure.find("deck header"), std::string::npos) << o.id << ": " << o.failure;
    EXPECT_NE(o.failure.find("Error: RHS \"vsupply / 2\" invalid"), std::string::npos) << o.failure;
    EXPECT_TRUE(o.values.empty());
  }
}

TEST(ParsePoints, ErrorAfterTheLastPointFailsAll) {
  std::string log = obra::test::slurp(kData / "rc_alter_error_out.txt");
  log = replace_line(log, "Error: parameter 'rload' not found,", "");
  log = replace_line(log, "ngspice-45 done", "Error: no such vector tpd\nngspice-45 done");
  for (const auto& o : parse_points(log, 0, kIds, kNames))
    EXPECT_NE(o.failure.find("after the last point"), std::string::npos) << o.id;
}

TEST(ParsePoints, NonZeroExitFailsAll) {
  std::string log = obra::test::slurp(kData / "rc_alter_error_out.txt");
  for (int code : {1, -1, 139})
    for (const auto& o : parse_points(log, code, kIds, kNames)) {
      EXPECT_EQ(o.failure, "ngspice exited with status " + std::to_string(code));
      EXPECT_TRUE(o.values.empty());
    }
}

TEST(ParsePoints, MissingEndFails) {
  std::string log = obra::test::slurp(kData / "rc_points_out.txt");
  log = log.substr(0, log.find("@obra end rc3"));  // the deck stopped inside rc3
  auto out = parse_points(log, 0, kIds, kNames);
  EXPECT_EQ(out[0].failure, "");
  EXPECT_NE(out[2].failure.find("no '@obra end rc3' line"), std::string::npos) << out[2].failure;
  EXPECT_TRUE(out[2].values.empty());
}

TEST(ParsePoints, MissingOrRepeatedBeginFails) {
  std::string log = obra::test::slurp(kData / "rc_points_out.txt");
  auto missing = parse_points(replace_line(log, "@obra begin rc3\n", ""), 0, kIds, kNames);
  EXPECT_EQ(missing[2].failure, "no '@obra begin rc3' line");
  EXPECT_EQ(missing[0].failure, "");
  auto twice = parse_points(log + "@obra begin rc1\n@obra end rc1\n", 0, kIds, kNames);
  EXPECT_EQ(twice[0].failure, "point rc1 echoed twice");
  EXPECT_EQ(parse_points(log, 0, {"rc9"}, kNames)[0].failure, "no '@obra begin rc9' line");
}

TEST(ParsePoints, BadIdsThrow) {
  EXPECT_THROW(parse_points("", 0, {"rc1", "rc1"}, kNames), std::invalid_argument);
  EXPECT_THROW(parse_points("", 0, {"two words"}, kNames), std::invalid_argument);
  EXPECT_THROW(parse_points("", 0, {"begin"}, kNames), std::invalid_argument);
  EXPECT_THROW(parse_points("", 0, {""}, kNames), std::invalid_argument);
}

// ---- vector measures: a DC table's rows

TEST(ParsePoints, VectorMeasureTakesExactlyItsCount) {
  const std::string log =
      "@obra begin b1\n"
      "@obra b1 r0 1.5e-06 -2E-07 3\n"
      "@obra b1 r1 4 5 6\n"
      "@obra end b1\n";
  auto out = parse_points(log, 0, {"b1"}, {"r0[3]", "r1[3]"});
  ASSERT_EQ(out[0].failure, "");
  EXPECT_DOUBLE_EQ(out[0].values.at("r0.0"), 1.5e-6);
  EXPECT_DOUBLE_EQ(out[0].values.at("r0.1"), -2e-7);
  EXPECT_DOUBLE_EQ(out[0].values.at("r1.2"), 6);
  EXPECT_EQ(out[0].values.size(), 6u);
  // One value short, one too many, a garbled value, a missing row: each fails.
  EXPECT_NE(parse_points(log, 0, {"b1"}, {"r0[4]"})[0].failure.find("has 3 values, not 4"), std::string::npos);
  EXPECT_NE(parse_points(log, 0, {"b1"}, {"r0[2]"})[0].failure.find("has 3 values, not 2"), std::string::npos);
  const std::string garbled = "@obra begin b1\n@obra b1 r0 1 x2 3\n@obra end b1\n";
  EXPECT_NE(parse_points(garbled, 0, {"b1"}, {"r0[3]"})[0].failure.find("value 1 is not a finite number"), std::string::npos);
  EXPECT_NE(parse_points(log, 0, {"b1"}, {"r2[3]"})[0].failure.find("measure r2[3] missing"), std::string::npos);
}

// ---- DC tables written by wrdata

namespace {

// Rows as ngspice 45 writes them with numdgt=15: the sweep value, then the current.
std::string wrdata_rows(const std::vector<std::pair<double, double>>& rows) {
  std::string text;
  char buf[80];
  for (const auto& [sweep, current] : rows) {
    std::snprintf(buf, sizeof buf, "% .15e % .15e \n", sweep, current);
    text += buf;
  }
  return text;
}

const std::vector<std::pair<double, double>> kRows = {{-0.6, 7.317435514812647e-04}, {-0.575, -2.5e-11}, {-0.55, 0.0}};
const std::string kTableLine = "@obra s1 i wrdata s1.dc";

// The point around one table line, parsed as a three-value vector.
PointOutcome table_point(const std::string& line) {
  return parse_points("@obra begin s1\n@obra s1 points 3\n" + line + "\n@obra end s1\n", 0, {"s1"}, {"points", "i[3]"})[0];
}

}  // namespace

TEST(TableLine, GoodTableBecomesTheMeasureLine) {
  Scratch s;
  const std::string dir = fs::path(s.write("s1.dc", wrdata_rows(kRows))).parent_path().string();
  const std::string line = table_line(kTableLine, dir);
  EXPECT_EQ(line, "@obra s1 i 7.317435514812647e-04 -2.500000000000000e-11 0.000000000000000e+00");
  const PointOutcome o = table_point(line);
  ASSERT_EQ(o.failure, "");
  EXPECT_EQ(o.values.at("i.0"), 7.317435514812647e-04);
  EXPECT_EQ(o.values.at("i.1"), -2.5e-11);
  EXPECT_EQ(o.values.at("i.2"), 0.0);
  EXPECT_EQ(o.values.size(), 4u);
}

TEST(TableLine, BlankRowsAreSkipped) {
  Scratch s;
  const std::string rows = wrdata_rows(kRows);
  const std::string spaced = "\n" + rows.substr(0, rows.find('\n') + 1) + "  \n\n" + rows.substr(rows.find('\n') + 1) + "\n";
  const std::string dir = fs::path(s.write("s1.dc", spaced)).parent_path().string();
  EXPECT_EQ(table_line(kTableLine, dir), "@obra s1 i 7.317435514812647e-04 -2.500000000000000e-11 0.000000000000000e+00");
}

TEST(TableLine, OtherLinesPassAsTheyAre) {
  for (const std::string line : {"@obra begin s1", "@obra end s1", "@obra s1 points 3", "@obra s1 i wrdata",
                                 "@obra s1 i wrdata s1.dc extra", "@obra end s1 wrdata s1.dc", "Error: no such vector",
                                 "wrdata s1.dc current", ""})
    EXPECT_EQ(table_line(line, "no/such/folder"), line);
}

TEST(TableLine, BadTablesFailTheirPointNamingTheFile) {
  Scratch s;
  const std::string dir = fs::path(s.write("placeholder", "")).parent_path().string();
  const std::string rows = wrdata_rows(kRows);
  struct Case {
    std::string what, text, why;
  };
  const std::vector<Case> cases = {
      {"three columns", rows + " 1.0e+00  2.0e-06  3.0e-06 \n", "row 4: 3 columns, not 2"},
      {"one column", rows + " 1.0e+00\n", "row 4: 1 column, not 2"},
      {"garbled number", rows + " 1.0e+00  2.0e-O6 \n", "row 4: '2.0e-O6' is not a finite number"},
      {"garbled sweep", " -6.0x0e-01  1.0e-06 \n" + rows, "row 1: '-6.0x0e-01' is not a finite number"},
      {"nan", rows + " 1.0e+00 nan \n", "row 4: 'nan' is not a finite number"},
      {"inf", rows + " 1.0e+00 -inf \n", "row 4: '-inf' is not a finite number"},
      {"empty", "", "no rows"},
      {"blank", "\n \n", "no rows"},
  };
  for (const Case& c : cases) {
    s.write("s1.dc", c.text);
    const std::string line = table_line(kTableLine, dir);
    EXPECT_EQ(line, "Error: wrdata table s1.dc: " + c.why) << c.what;
    const PointOutcome o = table_point(line);
    EXPECT_NE(o.failure.find("wrdata table s1.dc: " + c.why), std::string::npos) << c.what << ": " << o.failure;
    EXPECT_TRUE(o.values.empty()) << c.what;
  }

  // A file that is missing, a folder, or outside the run folder.
  EXPECT_EQ(table_line("@obra s1 i wrdata none.dc", dir), "Error: wrdata table none.dc: no such file");
  fs::create_directories(fs::path(dir) / "folder.dc");
  EXPECT_EQ(table_line("@obra s1 i wrdata folder.dc", dir), "Error: wrdata table folder.dc: not a regular file");
  EXPECT_EQ(table_line("@obra s1 i wrdata ../s1.dc", dir), "Error: wrdata table ../s1.dc: not a file of the run folder");
  const PointOutcome missing = table_point(table_line("@obra s1 i wrdata none.dc", dir));
  EXPECT_NE(missing.failure.find("Error: wrdata table none.dc: no such file"), std::string::npos) << missing.failure;
}

// A table one row short or long is a vector of the wrong length: the
// measure is named, as table_line cannot know the count.
TEST(TableLine, ShortOrLongTableFailsItsMeasure) {
  Scratch s;
  const std::string dir = fs::path(s.write("placeholder", "")).parent_path().string();
  s.write("s1.dc", wrdata_rows({kRows[0], kRows[1]}));
  EXPECT_NE(table_point(table_line(kTableLine, dir)).failure.find("measure i[3] has 2 values, not 3"), std::string::npos);
  s.write("s1.dc", wrdata_rows({kRows[0], kRows[1], kRows[2], kRows[2]}));
  EXPECT_NE(table_point(table_line(kTableLine, dir)).failure.find("measure i[3] has 4 values, not 3"), std::string::npos);
}

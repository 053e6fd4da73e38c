// The report: each section, the run that made it, a row per table, and the
// simulation count by hand.
#include <gtest/gtest.h>

#include <stdexcept>

#include "verify/report.h"

using namespace obra::verify;

TEST(VerifySimCount, SavedIsKitGridLessFitPoints) {
  SimCount c;
  c.arc = "A->Y";
  c.fit_points = 10;
  c.written_points = 196;  // the check's runs never enter saved
  c.centres = 144;
  c.verify_runs = 340;
  EXPECT_EQ(c.saved(), 39);
  c.fit_points = 52;
  EXPECT_EQ(c.saved(), -3);
}

TEST(VerifyReport, SectionsRunAndARowPerTable) {
  const std::string inv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  RunInfo run{"2025-01-31 14:05 UTC", "2413bf8", "./bin/obra verify --dense --work build/obra", "plain", "tt"};
  std::vector<TableSummary> tables;
  for (const char* t : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    TableSummary s;
    s.cell = inv;
    s.arc = inv + ":A->Y";
    s.table = t;
    s.unseen = 3;
    s.worst.index_1 = 1.5;
    s.worst.index_2 = 0.3955;
    s.worst.kind = "centre";
    tables.push_back(s);
  }
  KitMedians kit{{{inv + ":A->Y", 0.031}}, 0.031, 196};
  SimCount count;
  count.arc = inv + ":A->Y";
  count.fit_points = 10;
  Decision decision{{}, {inv}, {"add to signoff/pending: obra-plain:liberty:" + inv + "/tt/present  worst unseen error 7.1%"}};
  std::vector<CellVerdict> cells = {{inv, false, "worst unseen error 7.1%"}};

  std::string r = report(run, tables, kit, {count}, decision, cells);
  for (const char* h : {"## Unseen points", "## Against the kit", "## Simulation count per arc", "The check's cost", "## Cells"})
    EXPECT_NE(r.find(h), std::string::npos) << h << "\n" << r;
  EXPECT_NE(r.find("2413bf8"), std::string::npos) << r;
  EXPECT_NE(r.find("`./bin/obra verify --dense --work build/obra`"), std::string::npos) << r;
  for (const char* t : {"| cell_rise |", "| cell_fall |", "| rise_transition |", "| fall_transition |"})
    EXPECT_NE(r.find(std::string("| ") + inv + " | A->Y " + t), std::string::npos) << t << "\n" << r;
  EXPECT_NE(r.find("| 10 | 0 | 49 | 39 |"), std::string::npos) << r;
  EXPECT_NE(r.find("Library median: 3.10% over 196 entries."), std::string::npos) << r;
  EXPECT_NE(r.find("| " + inv + " | left out | worst unseen error 7.1% |"), std::string::npos) << r;
  EXPECT_NE(r.find("- add to signoff/pending:"), std::string::npos) << r;

  std::string none = report(run, tables, KitMedians(), {count}, decision, cells);
  EXPECT_NE(none.find("No kit entries were compared."), std::string::npos) << none;
  EXPECT_EQ(none.find("Library median"), std::string::npos) << none;

  run.commit.clear();
  EXPECT_THROW(report(run, tables, kit, {count}, decision, cells), std::runtime_error);
}

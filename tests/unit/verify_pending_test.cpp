// signoff/pending: reading it, and the rule that decides cells.list.
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <stdexcept>

#include "support.h"
#include "verify/pending.h"

namespace fs = std::filesystem;
using namespace obra::verify;

namespace {

const std::string inv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const std::string buf = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1";
const std::string worst = "worst unseen error 7.1% (7.30 ps) at A->Y cell_fall 1.5 ns, 0.3955 pF (centre)";

std::string failure(const fs::path& p) {
  try {
    read_pending(p.string());
  } catch (const std::runtime_error& e) {
    return e.what();
  }
  return "";
}

PendingRow row_for(const std::string& cell, int line = 1) {
  return {present_key("obra-plain", cell, "tt"), worst, line};
}

}  // namespace

TEST(VerifyPending, ReadsRowsAndSkipsBlankLines) {
  fs::path d = obra::test::scratch("verify_pending", "good");
  std::ofstream(d / "pending") << "obra-plain:liberty:" << inv << "/tt/present   " << worst << "\n"
                               << "\n"
                               << "obra:chain\tthe worked-calculation chain is not built yet  \n";
  auto rows = read_pending((d / "pending").string());
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].key, present_key("obra-plain", inv, "tt"));
  EXPECT_EQ(rows[0].reason, worst);
  EXPECT_EQ(rows[0].line, 1);
  EXPECT_EQ(rows[1].key, "obra:chain");
  EXPECT_EQ(rows[1].reason, "the worked-calculation chain is not built yet");
  EXPECT_EQ(rows[1].line, 3);
  fs::remove_all(d);
}

TEST(VerifyPending, GarbledLinesFailNamingFileAndLine) {
  fs::path d = obra::test::scratch("verify_pending", "garbled");
  std::ofstream(d / "key_only") << "obra:fit   not built yet\nobra:chain\n";
  std::ofstream(d / "comment") << "# a comment\n";
  std::ofstream(d / "spaced") << "obra plain:liberty:x/tt/present  reason\n";
  std::ofstream(d / "indented") << "  obra:fit  not built yet\n";
  std::ofstream(d / "twice") << "obra:fit  a\nobra:fit  b\n";
  std::string m = failure(d / "key_only");
  EXPECT_NE(m.find((d / "key_only").string() + ":2:"), std::string::npos) << m;
  EXPECT_NE(m.find("no reason"), std::string::npos) << m;
  EXPECT_NE(failure(d / "comment").find(":1: a '#' line"), std::string::npos);
  EXPECT_NE(failure(d / "spaced").find(":1: key 'obra' has no ':'"), std::string::npos);
  EXPECT_NE(failure(d / "indented").find(":1: starts with white space"), std::string::npos);
  EXPECT_NE(failure(d / "twice").find(":2: key 'obra:fit' is already on line 1"), std::string::npos);
  fs::remove_all(d);
}

TEST(VerifyPending, MissingFileFails) {
  fs::path d = obra::test::scratch("verify_pending", "missing");
  std::string m = failure(d / "pending");
  EXPECT_NE(m.find((d / "pending").string()), std::string::npos) << m;
  fs::remove_all(d);
}

TEST(VerifyDecide, PassWithoutRowIsListed) {
  Decision d = decide({{inv, true, "worst unseen error 1.0%"}}, {}, "obra-plain", "tt");
  EXPECT_EQ(d.listed, std::vector<std::string>{inv});
  EXPECT_TRUE(d.left_out.empty());
  EXPECT_TRUE(d.problems.empty());
}

TEST(VerifyDecide, FailWithRowIsLeftOutWithoutProblem) {
  Decision d = decide({{inv, false, worst}}, {row_for(inv)}, "obra-plain", "tt");
  EXPECT_TRUE(d.listed.empty());
  EXPECT_EQ(d.left_out, std::vector<std::string>{inv});
  EXPECT_TRUE(d.problems.empty());
}

TEST(VerifyDecide, FailWithoutRowNamesTheKeyAndTheWorstError) {
  Decision d = decide({{inv, false, worst}}, {{"obra-plain:*", "not this one", 1}}, "obra-plain", "tt");
  EXPECT_EQ(d.left_out, std::vector<std::string>{inv});
  ASSERT_EQ(d.problems.size(), 1u);
  EXPECT_EQ(d.problems[0], "add to signoff/pending: obra-plain:liberty:" + inv + "/tt/present  " + worst);
}

TEST(VerifyDecide, PassWithRowAsksForItsRemoval) {
  Decision d = decide({{inv, true, "worst unseen error 1.0%"}}, {row_for(inv, 4)}, "obra-plain", "tt");
  EXPECT_EQ(d.listed, std::vector<std::string>{inv});
  ASSERT_EQ(d.problems.size(), 1u);
  EXPECT_EQ(d.problems[0], "remove from signoff/pending: obra-plain:liberty:" + inv + "/tt/present: the cell passes (line 4)");
}

TEST(VerifyDecide, TwoCellsInBothOrders) {
  CellVerdict pass{buf, true, "worst unseen error 1.0%"};
  CellVerdict fail{inv, false, worst};
  std::vector<PendingRow> rows = {row_for(buf, 1)};  // the passing cell still has its row; the failing one has none
  for (auto cells : {std::vector<CellVerdict>{pass, fail}, std::vector<CellVerdict>{fail, pass}}) {
    Decision d = decide(cells, rows, "obra-plain", "tt");
    EXPECT_EQ(d.listed, std::vector<std::string>{buf});
    EXPECT_EQ(d.left_out, std::vector<std::string>{inv});
    ASSERT_EQ(d.problems.size(), 2u);
    size_t add = d.problems[0].rfind("add", 0) == 0 ? 0 : 1;
    EXPECT_NE(d.problems[add].find(inv), std::string::npos);
    EXPECT_EQ(d.problems[1 - add].rfind("remove from signoff/pending: obra-plain:liberty:" + buf, 0), 0u);
  }
  EXPECT_THROW(decide({pass, pass}, {}, "obra-plain", "tt"), std::runtime_error);
}

TEST(VerifyPending, ALeftOutCellsRowMustStateItsMeasuredError) {
  const std::string key = present_key("obra-plain", "c1", "tt");
  std::vector<CellVerdict> cells = {{"c1", false, "worst unseen error 13.44% (5.25 ps) at A->X cell_fall 0.1 ns, 0.01 pF (point)"}};
  std::vector<PendingRow> current = {{key, "worst unseen error 13.44% (5.25 ps) at ...", 1}};
  std::vector<PendingRow> stale = {{key, "worst unseen error 22.27% (8.70 ps) at ...", 4}};
  std::vector<PendingRow> bare = {{key, "not built yet", 2}};
  EXPECT_TRUE(stale_rows(cells, current, "obra-plain", "tt").empty());
  auto p = stale_rows(cells, stale, "obra-plain", "tt");
  ASSERT_EQ(p.size(), 1u);
  EXPECT_NE(p[0].find("line 4"), std::string::npos) << p[0];
  EXPECT_EQ(stale_rows(cells, bare, "obra-plain", "tt").size(), 1u);
  // A passing cell is decide()'s business, not this rule's.
  cells[0].passed = true;
  EXPECT_TRUE(stale_rows(cells, stale, "obra-plain", "tt").empty());
}

// run's results: capacitance sweeps read back as written, and a garbled file fails.
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "steps/results.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace obra::steps;

TEST(Results, CapacitanceSweepsReadBackAndGarbledFilesFail) {
  fs::path d = obra::test::scratch("steps_results_test", "capacitance_results");
  Results r;
  CapValues v{"cell:A->Y", "c1", 3, -0.4, 2.6, 2, {}, "key", ""};
  for (int k = 0; k < 8 * 9; ++k) v.capacitance.push_back((k % 4 == 0 ? 1.0 : -0.1) * (1 + k) * 1e-16);
  r.capacitances.push_back(v);
  r.capacitances.push_back({"cell:A->Y", "c2", 2, -0.4, 2.6, 2, {}, "-", "the deck exited 1"});
  r.write(d.string(), "tt");
  Results q = Results::read(d.string(), "tt");
  ASSERT_EQ(q.capacitances.size(), 2u);
  EXPECT_EQ(q.capacitance("cell:A->Y", "c1").capacitance, v.capacitance);
  EXPECT_EQ(q.capacitance("cell:A->Y", "c2").failure, "the deck exited 1");
  EXPECT_THROW(q.capacitance("cell:A->Y", "c3"), std::runtime_error);
  // Axes written as volts, one row per point: the last point is (2.2, 2.2, 2.2).
  const std::string table = obra::test::slurp(d / "tt.cap" / "cell_A-_Y.c1.tsv");
  EXPECT_NE(table.find("\n2.2\t2.2\t2.2\t"), std::string::npos) << table;
  auto garble = [&](const fs::path& file, const std::string& from, const std::string& to) {
    std::string text = obra::test::slurp(file);
    auto at = text.find(from);
    ASSERT_NE(at, std::string::npos) << from;
    std::ofstream(file) << text.replace(at, from.size(), to);
  };
  garble(d / "tt.cap.tsv", "\tc1\t3\t", "\tc1\t4\t");
  EXPECT_THROW(Results::read(d.string(), "tt"), std::runtime_error);
  r.write(d.string(), "tt");
  std::string rows = obra::test::slurp(d / "tt.cap" / "cell_A-_Y.c1.tsv");
  std::ofstream(d / "tt.cap" / "cell_A-_Y.c1.tsv") << rows.substr(0, rows.rfind('\n', rows.size() - 2) + 1);  // one row short
  EXPECT_THROW(Results::read(d.string(), "tt"), std::runtime_error);
}

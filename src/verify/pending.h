// signoff/pending and the rule that decides cells.list: a cell whose every
// arc passes is listed; a left-out cell needs its pending row, with its
// measured error; a listed cell that passes must lose its row.
#pragma once

#include <string>
#include <vector>

#include "verify/checks.h"

namespace obra::verify {

// One row a line: KEY, white space, the reason. Blank lines are ignored.
// signoff reads this file too, so verify accepts no more than it: no '#'
// lines, no leading white space, no row without a reason, no key without a
// ':' (every key is <config>:<what>; one without is a key split by a space),
// no key twice. Each is an error naming the file and line.
struct PendingRow {
  std::string key, reason;
  int line = 0;
};
std::vector<PendingRow> read_pending(const std::string& path);  // a missing file is an error

// The row that lists a left-out cell: <config>:liberty:<cell>/<corner>/present
// (config: obra-plain; corner: signoff's corner name, tt).
std::string present_key(const std::string& config, const std::string& cell, const std::string& corner);

struct Decision {
  std::vector<std::string> listed;    // cells.list: every arc passed
  std::vector<std::string> left_out;  // failed
  // "add to signoff/pending: <key>  <worst>" for a left-out cell without its
  // row; "remove from signoff/pending: <key>: the cell passes (line N)" for a
  // row whose cell now passes. verify exits 1 on any.
  std::vector<std::string> problems;
};

// Cells in their order. Only the cell's exact present_key row counts: a
// wildcard such as obra-extracted:* does not carry the cell's measured error.
// A cell given twice throws.
Decision decide(const std::vector<CellVerdict>& cells, const std::vector<PendingRow>& pending, const std::string& config,
                const std::string& corner);

// A left-out cell's row must state its error as this run measured it: the
// worst error's figure (e.g. "13.44%") must stand in the row's reason. One
// problem per row that does not ("signoff/pending line N: <key> must state
// the measured error: <worst>").
std::vector<std::string> stale_rows(const std::vector<CellVerdict>& cells, const std::vector<PendingRow>& pending,
                                    const std::string& config, const std::string& corner);

}  // namespace obra::verify

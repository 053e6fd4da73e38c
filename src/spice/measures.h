#pragma once

#include <map>
#include <string>
#include <vector>

namespace obra::spice {

// The measures of a batch deck are read back from ngspice's output. Per
// point the deck's .control block echoes
//   @obra begin <id>
//   @obra <id> <name> <value>      one per .measure, value from $&name
//   @obra end <id>
// A failed .measure leaves $&name unset, so its line ends after the name
// (ngspice also prints "... failed!" and "Error: &name: no such variable.").
// The stanza should echo its begin line first, so that everything its
// tran and meas print falls between begin and end. ngspice repeats the deck's
// title line at each `reset`: a title holding one of the words below fails
// every point.
struct PointOutcome {
  std::string id;
  std::map<std::string, double> values;  // the expected names only; empty when the point failed
  std::string failure;                   // empty when the point is good; else why (first reason)
};

// A name of the form base[N] (N > 0) is a vector measure: one echo line
// "@obra <id> <base> v0 .. v<N-1>" with exactly N finite numbers (a DC
// table's row, echoed with $&vector), kept as values base.0 .. base.<N-1>.
//
// One outcome per id, in the order of ids. A point fails when: the deck
// exited non-zero; its begin or end is missing or repeated; an expected name
// is missing, empty, 'failed' or not a finite number; a line between its
// begin and end holds an ngspice error or failure (case-insensitive "error",
// "failed", "timestep too small", "aborted", "singular matrix",
// "no convergence", "non-increasing"). Such a line before the first begin (the deck's header)
// or after the last end fails every point; one between the end of a point
// and the begin of the next fails the next, whose stanza printed it.
// The @obra lines themselves are judged by their values, not by these words.
// An id must be one word and neither "begin" nor "end"; a bad or repeated id
// throws std::invalid_argument.
std::vector<PointOutcome> parse_points(const std::string& log, int exit_code, const std::vector<std::string>& ids,
                                       const std::vector<std::string>& names);

// A DC table is written to a file by wrdata and named in the log by
// "@obra <id> <base> wrdata <file>", file in run_dir. Such a line comes back
// as the measure line "@obra <id> <base> v0 .. v<N-1>", the last column of
// each row (wrdata writes the sweep value, then the current). Blank rows are
// skipped. A missing or unreadable file, a row of other than two columns or
// a column that is not a finite number comes back as an ngspice-like error
// line naming the file, which fails the point. Any other line is returned
// as it is.
std::string table_line(const std::string& line, const std::string& run_dir);

}  // namespace obra::spice

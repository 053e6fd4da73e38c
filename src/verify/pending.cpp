#include "verify/pending.h"

#include <fstream>
#include <map>
#include <set>
#include <stdexcept>

namespace obra::verify {

namespace {

bool blank(char c) { return c == ' ' || c == '\t'; }

}  // namespace

std::vector<PendingRow> read_pending(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot read (missing file?)");
  std::vector<PendingRow> rows;
  std::map<std::string, int> seen;
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    const std::string where = path + ":" + std::to_string(n) + ": ";
    if (line.find_first_not_of(" \t") == std::string::npos) continue;
    if (line[0] == '#') throw std::runtime_error(where + "a '#' line; signoff/pending has no comments");
    if (blank(line[0])) throw std::runtime_error(where + "starts with white space; a row starts with its key");
    size_t end = 0;
    while (end < line.size() && !blank(line[end])) ++end;
    PendingRow r;
    r.key = line.substr(0, end);
    r.line = n;
    size_t from = line.find_first_not_of(" \t", end);
    if (from == std::string::npos) throw std::runtime_error(where + "key '" + r.key + "' has no reason");
    size_t to = line.find_last_not_of(" \t");
    r.reason = line.substr(from, to + 1 - from);
    if (r.key.find(':') == std::string::npos)
      throw std::runtime_error(where + "key '" + r.key + "' has no ':' (a key is <config>:<what>, with no spaces)");
    auto [it, fresh] = seen.emplace(r.key, n);
    if (!fresh)
      throw std::runtime_error(where + "key '" + r.key + "' is already on line " + std::to_string(it->second));
    rows.push_back(r);
  }
  return rows;
}

std::string present_key(const std::string& config, const std::string& cell, const std::string& corner) {
  return config + ":liberty:" + cell + "/" + corner + "/present";
}

Decision decide(const std::vector<CellVerdict>& cells, const std::vector<PendingRow>& pending, const std::string& config,
                const std::string& corner) {
  std::map<std::string, const PendingRow*> rows;
  for (const auto& r : pending) rows.emplace(r.key, &r);
  std::set<std::string> given;
  Decision d;
  for (const CellVerdict& c : cells) {
    if (!given.insert(c.cell).second) throw std::runtime_error("verify: cell " + c.cell + " is judged twice");
    const std::string key = present_key(config, c.cell, corner);
    auto row = rows.find(key);
    if (c.passed) {
      d.listed.push_back(c.cell);
      if (row != rows.end())
        d.problems.push_back("remove from signoff/pending: " + key + ": the cell passes (line " +
                             std::to_string(row->second->line) + ")");
    } else {
      d.left_out.push_back(c.cell);
      if (row == rows.end()) d.problems.push_back("add to signoff/pending: " + key + "  " + c.worst);
    }
  }
  return d;
}

std::vector<std::string> stale_rows(const std::vector<CellVerdict>& cells, const std::vector<PendingRow>& pending,
                                    const std::string& config, const std::string& corner) {
  std::vector<std::string> problems;
  for (const auto& v : cells) {
    if (v.passed) continue;
    const std::string key = present_key(config, v.cell, corner);
    std::string figure;
    const size_t pct = v.worst.find('%');
    if (pct != std::string::npos) {
      const size_t space = v.worst.find_last_of(' ', pct);
      const size_t start = space == std::string::npos ? 0 : space + 1;
      figure = v.worst.substr(start, pct + 1 - start);
    }
    for (const auto& row : pending)
      if (row.key == key && !figure.empty() && row.reason.find(figure) == std::string::npos)
        problems.push_back("signoff/pending line " + std::to_string(row.line) + ": " + key + " must state the measured error: " + v.worst);
  }
  return problems;
}

}  // namespace obra::verify

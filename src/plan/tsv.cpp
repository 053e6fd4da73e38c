#include "plan/tsv.h"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace obra::plan {

namespace {
std::vector<std::string> split_tabs(const std::string& line) {
  std::vector<std::string> out;
  size_t start = 0;
  while (true) {
    size_t tab = line.find('\t', start);
    out.push_back(line.substr(start, tab == std::string::npos ? std::string::npos : tab - start));
    if (tab == std::string::npos) break;
    start = tab + 1;
  }
  return out;
}
}  // namespace

Tsv Tsv::read(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot read (missing file?)");
  std::string line;
  if (!std::getline(in, line) || line.empty())
    throw std::runtime_error(path + ":1: missing header line");
  Tsv t(split_tabs(line));
  t.path_ = path;
  int n = 1;
  while (std::getline(in, line)) {
    ++n;
    if (line.empty()) continue;
    auto cells = split_tabs(line);
    if (cells.size() != t.columns_.size())
      throw std::runtime_error(path + ":" + std::to_string(n) + ": " + std::to_string(cells.size()) +
                               " fields where the header has " + std::to_string(t.columns_.size()));
    t.rows_.push_back({n, std::move(cells)});
  }
  return t;
}

void Tsv::write(const std::string& path) const {
  std::filesystem::path p(path);
  if (p.has_parent_path()) std::filesystem::create_directories(p.parent_path());
  std::string tmp = path + ".tmp";
  {
    std::ofstream out(tmp);
    if (!out) throw std::runtime_error(path + ": cannot write");
    for (size_t i = 0; i < columns_.size(); ++i) out << (i ? "\t" : "") << columns_[i];
    out << "\n";
    for (const auto& r : rows_) {
      for (size_t i = 0; i < r.cells.size(); ++i) out << (i ? "\t" : "") << r.cells[i];
      out << "\n";
    }
    if (!out) throw std::runtime_error(path + ": write failed");
  }
  std::filesystem::rename(tmp, path);
}

void Tsv::add(std::vector<std::string> row) {
  if (row.size() != columns_.size())
    throw std::logic_error("row of " + std::to_string(row.size()) + " fields for " +
                           std::to_string(columns_.size()) + " columns");
  for (const auto& c : row)
    if (c.find_first_of("\t\n") != std::string::npos)
      throw std::logic_error("a table field holds a tab or newline: " + c);
  rows_.push_back({static_cast<int>(rows_.size()) + 2, std::move(row)});
}

size_t Tsv::column(const std::string& name) const {
  for (size_t i = 0; i < columns_.size(); ++i)
    if (columns_[i] == name) return i;
  throw std::runtime_error(path_ + ":1: no column '" + name + "'");
}

const std::string& Tsv::at(const TsvRow& row, const std::string& name) const {
  return row.cells.at(column(name));
}

double Tsv::number(const TsvRow& row, const std::string& name) const {
  const std::string& s = at(row, name);
  char* end = nullptr;
  double v = std::strtod(s.c_str(), &end);
  if (s.empty() || *end != '\0' || !std::isfinite(v))
    throw std::runtime_error(path_ + ":" + std::to_string(row.line) + ": column '" + name +
                             "' is not a finite number: '" + s + "'");
  return v;
}

std::string format_number(double v) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.17g", v);
  // Shortest text that reads back equal, for tables a person reads too.
  for (int p = 6; p <= 17; ++p) {
    char shorter[64];
    std::snprintf(shorter, sizeof shorter, "%.*g", p, v);
    if (std::strtod(shorter, nullptr) == v) return shorter;
  }
  return buf;
}

}  // namespace obra::plan

// Plain text tables between OBRA's steps: TSV, one header line, Liberty's
// names and units (ns, pF, V). A missing file, a missing column or a row of
// the wrong width is an error naming the file and line.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace obra::plan {

struct TsvRow {
  int line = 0;
  std::vector<std::string> cells;
};

class Tsv {
 public:
  explicit Tsv(std::vector<std::string> columns) : columns_(std::move(columns)) {}
  static Tsv read(const std::string& path);
  void write(const std::string& path) const;  // via a temporary name and rename

  void add(std::vector<std::string> row);
  const std::vector<std::string>& columns() const { return columns_; }
  const std::vector<TsvRow>& rows() const { return rows_; }
  size_t column(const std::string& name) const;  // throws naming the file
  const std::string& at(const TsvRow& row, const std::string& name) const;
  double number(const TsvRow& row, const std::string& name) const;  // throws naming file:line
  const std::string& path() const { return path_; }

 private:
  std::vector<std::string> columns_;
  std::vector<TsvRow> rows_;
  std::string path_ = "(table)";
};

// Numbers written so that they read back bit for bit.
std::string format_number(double v);

}  // namespace obra::plan

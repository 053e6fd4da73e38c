#include "spice/measures.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace obra::spice {
namespace {

const char* const kTag = "@obra";

// What ngspice prints when an analysis or a measure went wrong. "failed"
// catches "meas ... failed!"; "error" also "Error: &name: no such variable."
// "non-increasing" catches a PWL source whose time points do not increase,
// which ngspice only warns about and then runs with a broken waveform.
const char* const kTrouble[] = {"error", "failed", "timestep too small", "aborted", "singular matrix",
                                "no convergence", "non-increasing"};

std::vector<std::string> words(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> w;
  std::string s;
  while (in >> s) w.push_back(s);
  return w;
}

bool is_trouble(const std::string& line) {
  std::string lower(line);
  std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
  for (const char* t : kTrouble)
    if (lower.find(t) != std::string::npos) return true;
  return false;
}

struct Point {
  int begin = -1, end = -1;      // log line numbers (1-based), -1 when absent
  bool repeated_begin = false, repeated_end = false;
  std::string trouble;           // first ngspice error line inside the point or just before its begin
  std::map<std::string, std::vector<std::vector<std::string>>> raw;  // name -> value words of each echo line
};

std::string line_ref(int n, const std::string& text) { return "log line " + std::to_string(n) + ": " + text; }

// Empty when `raw` is a good value for `name`; else why not.
std::string judge(const std::string& name, const std::vector<std::vector<std::string>>& lines, double& value) {
  if (lines.empty()) return "measure " + name + " missing";
  if (lines.size() > 1) return "measure " + name + " echoed " + std::to_string(lines.size()) + " times";
  const auto& v = lines.front();
  if (v.empty()) return "measure " + name + " empty (its .measure failed)";
  if (v.size() > 1) return "measure " + name + " has more than one value";
  std::string lower(v[0]);
  std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
  if (lower == "failed") return "measure " + name + " failed";
  char* end = nullptr;
  double d = std::strtod(v[0].c_str(), &end);
  if (end == v[0].c_str() || *end != '\0' || !std::isfinite(d))
    return "measure " + name + " is not a finite number: '" + v[0] + "'";
  value = d;
  return "";
}

// A vector measure "name[N]": its base name and N; N = 0 for a plain name.
size_t vector_size(const std::string& name, std::string& base) {
  base = name;
  if (name.size() < 4 || name.back() != ']') return 0;
  const size_t open = name.rfind('[');
  if (open == std::string::npos || open == 0) return 0;
  const std::string digits = name.substr(open + 1, name.size() - open - 2);
  if (digits.empty() || digits.find_first_not_of("0123456789") != std::string::npos) return 0;
  base = name.substr(0, open);
  return std::stoul(digits);
}

// Empty when the one echo line of `name` holds exactly n finite numbers,
// stored as base.0 .. base.<n-1>; else why not.
std::string judge_vector(const std::string& name, const std::string& base, size_t n,
                         const std::vector<std::vector<std::string>>& lines, std::map<std::string, double>& values) {
  if (lines.empty()) return "measure " + name + " missing";
  if (lines.size() > 1) return "measure " + name + " echoed " + std::to_string(lines.size()) + " times";
  const auto& v = lines.front();
  if (v.size() != n) return "measure " + name + " has " + std::to_string(v.size()) + " values, not " + std::to_string(n);
  for (size_t k = 0; k < n; ++k) {
    char* end = nullptr;
    const double d = std::strtod(v[k].c_str(), &end);
    if (end == v[k].c_str() || *end != '\0' || !std::isfinite(d))
      return "measure " + name + " value " + std::to_string(k) + " is not a finite number: '" + v[k] + "'";
    values[base + "." + std::to_string(k)] = d;
  }
  return "";
}

}  // namespace

std::vector<PointOutcome> parse_points(const std::string& log, int exit_code, const std::vector<std::string>& ids,
                                       const std::vector<std::string>& names) {
  std::map<std::string, size_t> index;
  for (size_t i = 0; i < ids.size(); ++i) {
    const std::string& id = ids[i];
    if (id.empty() || words(id).size() != 1 || words(id)[0] != id || id == "begin" || id == "end")
      throw std::invalid_argument("parse_points: bad point id '" + id + "'");
    if (!index.emplace(id, i).second) throw std::invalid_argument("parse_points: repeated point id '" + id + "'");
  }

  std::vector<Point> points(ids.size());
  std::string header_trouble, tail_trouble, pending_trouble;
  bool any_begin = false;
  // The point between its begin and end, by name: a point of another id
  // still bounds the points around it, and its trouble is its own.
  std::string open;
  auto open_point = [&]() -> Point* {
    auto it = index.find(open);
    return open.empty() || it == index.end() ? nullptr : &points[it->second];
  };

  std::istringstream in(log);
  std::string text;
  int n = 0;
  while (std::getline(in, text)) {
    ++n;
    if (!text.empty() && text.back() == '\r') text.pop_back();
    auto w = words(text);
    if (!w.empty() && w[0] == kTag) {
      if (w.size() == 3 && w[1] == "begin") {
        any_begin = true;
        open = w[2];
        if (Point* p = open_point()) {
          if (p->begin >= 0) p->repeated_begin = true; else p->begin = n;
          if (p->trouble.empty()) p->trouble = pending_trouble;
        }
        pending_trouble.clear();
      } else if (w.size() == 3 && w[1] == "end") {
        auto it = index.find(w[2]);
        if (it != index.end()) {
          Point& p = points[it->second];
          if (p.end >= 0) p.repeated_end = true; else p.end = n;
        }
        if (open == w[2]) open.clear();
      } else if (w.size() >= 3 && w[1] == open) {
        // A measure line counts only inside its own point.
        if (Point* p = open_point()) p->raw[w[2]].emplace_back(w.begin() + 3, w.end());
      }
      continue;
    }
    if (!is_trouble(text)) continue;
    std::string ref = line_ref(n, text);
    if (!open.empty()) {
      Point* p = open_point();
      if (p && p->trouble.empty()) p->trouble = ref;
    } else if (!any_begin) {
      if (header_trouble.empty()) header_trouble = ref;
    } else if (pending_trouble.empty()) {
      pending_trouble = ref;
    }
  }
  // Trouble after the last end belongs to no point's stanza: the deck's
  // tail went wrong, and no point of it is trusted.
  if (!pending_trouble.empty()) tail_trouble = pending_trouble;

  std::vector<PointOutcome> out(ids.size());
  for (size_t i = 0; i < ids.size(); ++i) {
    PointOutcome& o = out[i];
    const Point& p = points[i];
    o.id = ids[i];
    if (exit_code != 0) {
      o.failure = "ngspice exited with status " + std::to_string(exit_code);
    } else if (!header_trouble.empty()) {
      o.failure = "error in the deck header, " + header_trouble;
    } else if (p.begin < 0) {
      o.failure = "no '@obra begin " + o.id + "' line";
    } else if (p.repeated_begin || p.repeated_end) {
      o.failure = "point " + o.id + " echoed twice";
    } else if (!p.trouble.empty()) {
      o.failure = p.trouble;
    } else if (p.end < 0) {
      o.failure = "no '@obra end " + o.id + "' line (the deck stopped inside the point)";
    } else if (!tail_trouble.empty()) {
      o.failure = "error after the last point, " + tail_trouble;
    } else {
      for (const std::string& name : names) {
        static const std::vector<std::vector<std::string>> kNone;
        std::string base;
        if (const size_t n = vector_size(name, base)) {
          auto it = p.raw.find(base);
          o.failure = judge_vector(name, base, n, it == p.raw.end() ? kNone : it->second, o.values);
          if (!o.failure.empty()) break;
          continue;
        }
        auto it = p.raw.find(name);
        double value = 0;
        std::string why = judge(name, it == p.raw.end() ? kNone : it->second, value);
        if (!why.empty()) {
          o.failure = why;
          break;
        }
        o.values[name] = value;
      }
    }
    if (!o.failure.empty()) o.values.clear();
  }
  return out;
}

std::string table_line(const std::string& line, const std::string& run_dir) {
  const auto w = words(line);
  if (w.size() != 5 || w[0] != kTag || w[1] == "begin" || w[1] == "end" || w[3] != "wrdata") return line;
  const std::string& file = w[4];
  auto error = [&](const std::string& why) { return "Error: wrdata table " + file + ": " + why; };
  if (file.find('/') != std::string::npos || file == "." || file == "..") return error("not a file of the run folder");

  namespace fs = std::filesystem;
  const fs::path path = fs::path(run_dir) / file;
  std::error_code ec;
  if (!fs::exists(path, ec)) return error("no such file");
  if (!fs::is_regular_file(path, ec)) return error("not a regular file");
  std::ifstream in(path, std::ios::binary);
  if (!in) return error("cannot be read");

  std::string out = w[0] + " " + w[1] + " " + w[2];
  std::string row;
  size_t number = 0, rows = 0;
  while (std::getline(in, row)) {
    ++number;
    const auto columns = words(row);
    if (columns.empty()) continue;
    if (columns.size() != 2)
      return error("row " + std::to_string(number) + ": " + std::to_string(columns.size()) +
                   (columns.size() == 1 ? " column" : " columns") + ", not 2");
    for (const std::string& c : columns) {
      char* end = nullptr;
      const double d = std::strtod(c.c_str(), &end);
      if (end == c.c_str() || *end != '\0' || !std::isfinite(d))
        return error("row " + std::to_string(number) + ": '" + c + "' is not a finite number");
    }
    out += " " + columns[1];
    ++rows;
  }
  if (in.bad()) return error("read failed after row " + std::to_string(number));
  if (rows == 0) return error("no rows");
  return out;
}

}  // namespace obra::spice

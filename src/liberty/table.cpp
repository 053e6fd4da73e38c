// NLDM table lookup. The interpolation is OpenSTA's (Table2::findValue):
// the cell is the interval of each axis holding the point, clamped to the
// first or last interval outside the grid, and the value bilinear in it.
#include "liberty/table.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace obra::liberty {

namespace {

std::string num(double x) {
  std::ostringstream s;
  s.precision(12);
  s << x;
  return s.str();
}

void check_axis(const std::vector<double>& axis, const char* name, const std::string& where) {
  if (axis.size() < 2)
    throw std::runtime_error(where + name + " has " + std::to_string(axis.size()) +
                             " point(s); a table needs at least 2 per axis");
  for (size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i]))
      throw std::runtime_error(where + name + "[" + std::to_string(i) + "] is not finite");
    if (i > 0 && !(axis[i] > axis[i - 1]))
      throw std::runtime_error(where + name + " is not strictly increasing: " + num(axis[i - 1]) +
                               " then " + num(axis[i]) + " (points " + std::to_string(i) +
                               " and " + std::to_string(i + 1) + ")");
  }
}

// The interval [axis[i], axis[i+1]] used for x, and x's fraction along it
// (below 0 or above 1 outside the grid).
void locate(const std::vector<double>& axis, double x, size_t& i, double& t) {
  size_t above = static_cast<size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin());
  i = above == 0 ? 0 : above - 1;
  if (i > axis.size() - 2) i = axis.size() - 2;
  t = (x - axis[i]) / (axis[i + 1] - axis[i]);
}

double beyond(const std::vector<double>& axis, double x) {
  if (x < axis.front()) return axis.front() - x;
  if (x > axis.back()) return x - axis.back();
  return 0.0;
}

}  // namespace

void Table::validate() const {
  const std::string where = source.empty() ? std::string("table: ") : source + ": ";
  check_axis(index_1, "index_1", where);
  if (one_dimensional()) {
    if (values.size() != 1)
      throw std::runtime_error(where + "a 1-D table (no index_2) needs one values row, not " + std::to_string(values.size()));
    if (values[0].size() != index_1.size())
      throw std::runtime_error(where + "values has " + std::to_string(values[0].size()) + " entries but index_1 has " +
                               std::to_string(index_1.size()) + " points");
    for (size_t i = 0; i < values[0].size(); ++i)
      if (!std::isfinite(values[0][i]))
        throw std::runtime_error(where + "values entry " + std::to_string(i + 1) + " is not finite");
    return;
  }
  check_axis(index_2, "index_2", where);
  if (values.size() != index_1.size())
    throw std::runtime_error(where + "values has " + std::to_string(values.size()) +
                             " rows but index_1 has " + std::to_string(index_1.size()) + " points");
  for (size_t i = 0; i < values.size(); ++i) {
    if (values[i].size() != index_2.size())
      throw std::runtime_error(where + "values row " + std::to_string(i + 1) + " has " +
                               std::to_string(values[i].size()) + " entries but index_2 has " +
                               std::to_string(index_2.size()) + " points");
    for (size_t j = 0; j < values[i].size(); ++j)
      if (!std::isfinite(values[i][j]))
        throw std::runtime_error(where + "values row " + std::to_string(i + 1) + " entry " +
                                 std::to_string(j + 1) + " is not finite");
  }
}

Table::Lookup Table::lookup(double x1, double x2) const {
  validate();
  if (!std::isfinite(x1) || (!one_dimensional() && !std::isfinite(x2)))
    throw std::runtime_error((source.empty() ? std::string("table") : source) +
                             ": lookup at a non-finite point (" + num(x1) + ", " + num(x2) + ")");
  size_t i = 0, j = 0;
  double t1 = 0, t2 = 0;
  locate(index_1, x1, i, t1);
  if (one_dimensional()) {
    const double v = (1 - t1) * values[0][i] + t1 * values[0][i + 1];
    const bool out = x1 < index_1.front() || x1 > index_1.back();
    const double d = beyond(index_1, x1);
    return {v, out, out ? "index_1" : "", d, d, 0.0};
  }
  locate(index_2, x2, j, t2);
  // Written so that t = 0 or 1 returns the grid value exactly.
  const double v = (1 - t1) * (1 - t2) * values[i][j] + (1 - t1) * t2 * values[i][j + 1] +
                   t1 * (1 - t2) * values[i + 1][j] + t1 * t2 * values[i + 1][j + 1];
  Lookup r{v, false, "", 0.0, beyond(index_1, x1), beyond(index_2, x2)};
  const bool out1 = x1 < index_1.front() || x1 > index_1.back();
  const bool out2 = x2 < index_2.front() || x2 > index_2.back();
  r.extrapolated = out1 || out2;
  if (out1 && out2) {
    r.axis = "index_1,index_2";
    r.distance = r.distance_1;
  } else if (out1) {
    r.axis = "index_1";
    r.distance = r.distance_1;
  } else if (out2) {
    r.axis = "index_2";
    r.distance = r.distance_2;
  }
  return r;
}

Table table_from_group(const Group& g) {
  const std::string where = g.where() + ": " + g.title();
  auto need = [&](const char* name) -> const Attribute& {
    const Attribute* a = g.attribute(name);
    if (!a) throw Error(g.file ? *g.file : std::string(), g.line,
                        g.title() + " has no " + name);
    if (!a->complex)
      throw Error(g.file ? *g.file : std::string(), a->line,
                  std::string(name) + " of " + g.title() + " must be written '" + name +
                      " (\"...\") ;'");
    return *a;
  };
  Table t;
  t.index_1 = numbers(need("index_1"));
  const bool constraint = g.type == "rise_constraint" || g.type == "fall_constraint";
  if (!constraint || g.attribute("index_2")) t.index_2 = numbers(need("index_2"));
  t.values = rows(need("values"));
  t.source = where;
  t.validate();
  return t;
}

}  // namespace obra::liberty

#include "steps/results.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <optional>
#include <stdexcept>

#include "jobs/point_runner.h"
#include "plan/branch_decks.h"
#include "plan/decks.h"
#include "plan/latch_decks.h"
#include "plan/models.h"
#include "plan/tsv.h"
#include "units/units.h"

namespace fs = std::filesystem;

namespace obra::steps {

using namespace plan;

const std::vector<std::string> kTables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

size_t Results::failed() const {
  size_t n = 0;
  for (const auto& p : points) n += !p.failure.empty();
  for (const auto& p : pincaps) n += !p.failure.empty();
  for (const auto& p : ivs) n += !p.failure.empty();
  for (const auto& p : branches) n += !p.failure.empty();
  for (const auto& p : capacitances) n += !p.failure.empty();
  for (const auto& p : constraints) n += !p.failure.empty();
  return n;
}

Results run_plan(const Plan& plan, const RunSettings& s) {
  std::string templates = fs::absolute(s.templates_dir).string();
  std::ifstream init_in(templates + "/spiceinit");
  if (!init_in) throw std::runtime_error(templates + "/spiceinit: cannot read the ngspice start-up file");
  std::string spiceinit((std::istreambuf_iterator<char>(init_in)), std::istreambuf_iterator<char>());
  check_families(plan);

  std::vector<ArcPoints> arcs;
  for (const auto& arc : plan.arcs) {
    ArcPoints ap{&arc, {}};
    for (const auto& p : plan.points)
      if (p.arc == arc.id()) ap.points.push_back(p);
    arcs.push_back(ap);
  }
  std::vector<jobs::DeckGroup> groups = delay_groups(plan, arcs, plan.pincaps, templates);
  for (const auto& st : plan.stages) groups.push_back(iv_group(plan, st, templates));
  for (const auto& b : plan.branches) groups.push_back(branch_group(plan, b, templates));
  for (const auto& b : plan.capacitances) groups.push_back(capacitance_group(plan, b, templates));
  for (const auto& c : plan.constraints) groups.push_back(constraint_group(plan, c, templates));

  jobs::RunOptions o;
  o.workers = s.workers;
  // A cell's points keep every worker busy.
  o.decks_per_group = std::max(2, s.workers);
  o.work_dir = fs::absolute(s.work).string();
  o.spiceinit_text = spiceinit;
  // Keys do not depend on where the kit, the work folder or the templates lie.
  o.aliases = {{pdk_root(), "$PDK_ROOT"}, {o.work_dir, "$WORK"}, {templates, "$TEMPLATES"}};
  o.progress = s.progress;
  std::vector<jobs::PointResult> out = jobs::run_points(groups, o);

  std::map<std::pair<std::string, std::string>, const jobs::PointResult*> by_id;
  for (const auto& r : out) by_id[{r.group, r.id}] = &r;
  auto u = units::LibraryUnits::from_header(plan.corner.time_unit, plan.corner.cap_scale, plan.corner.cap_unit, plan.corner.voltage_unit);

  Results res;
  for (const auto& p : plan.points) {
    auto it = by_id.find(arc_point_place(plan.arc(p.arc), p.id));
    if (it == by_id.end()) throw std::logic_error("run_points lost point " + p.arc + " " + p.id);
    const auto& r = *it->second;
    PointValues v{p.arc, p.id, p.index_1, p.index_2, {}, r.key, r.failure};
    if (v.failure.empty()) v.failure = unsettled(r.values, plan.corner.vdd);
    if (v.failure.empty() && plan.arc(p.arc).edge_triggered()) v.failure = guard_failure(r.values, plan.corner.vdd);
    if (v.failure.empty())
      for (const auto& t : kTables) {
        auto m = r.values.find(t);
        if (m == r.values.end()) { v.failure = "no " + t + " measure"; break; }
        v.values[t] = u.time_from_seconds(m->second);
      }
    if (!v.failure.empty()) v.values.clear();
    res.points.push_back(v);
  }
  for (const auto& pc : plan.pincaps) {
    auto it = by_id.find(pincap_place(pc));
    if (it == by_id.end()) throw std::logic_error("run_points lost the capacitance of " + pc.cell + " " + pc.pin);
    const auto& r = *it->second;
    PinCapValues v{pc.cell, pc.pin, 0, 0, r.key, r.failure};
    if (v.failure.empty()) {
      v.rise_capacitance = u.cap_from_farads(r.values.at("rise_capacitance"));
      v.fall_capacitance = u.cap_from_farads(r.values.at("fall_capacitance"));
      if (!(v.rise_capacitance > 0 && v.fall_capacitance > 0))
        v.failure = "non-positive input capacitance (" + format_number(v.rise_capacitance) + ", " + format_number(v.fall_capacitance) + " pF)";
    }
    res.pincaps.push_back(v);
  }
  for (const auto& st : plan.stages) {
    auto it = by_id.find({iv_group_name(st), st.id});
    if (it == by_id.end()) throw std::logic_error("run_points lost the DC sweep of " + st.arc + " " + st.id);
    const auto& r = *it->second;
    IvValues v{st.arc, st.id, st.vlow, st.vstep, st.count, {}, r.key, r.failure};
    size_t n = size_t(st.count) * size_t(st.count);
    if (v.failure.empty() && r.values.at("points") != double(n))
      v.failure = "the sweep gave " + format_number(r.values.at("points")) + " points, not " + std::to_string(n);
    if (v.failure.empty())
      for (size_t k = 0; k < n; ++k) v.current.push_back(r.values.at("i." + std::to_string(k)));
    res.ivs.push_back(v);
  }
  for (const auto& b : plan.branches) {
    auto it = by_id.find({branch_group_name(b), b.id});
    if (it == by_id.end()) throw std::logic_error("run_points lost the DC table " + b.id + " of " + b.arc);
    res.branches.push_back(branch_values(b, *it->second));
  }
  for (const auto& b : plan.capacitances) {
    auto it = by_id.find({capacitance_group_name(b), b.id});
    if (it == by_id.end()) throw std::logic_error("run_points lost the capacitance sweep " + b.id + " of " + b.arc);
    res.capacitances.push_back(capacitance_values(b, *it->second));
  }
  for (const auto& c : plan.constraints)
    for (const auto& run : constraint_runs(c)) {
      auto it = by_id.find({constraint_group_name(c), run.id()});
      if (it == by_id.end()) throw std::logic_error("run_points lost the " + run.id() + " run of " + c.id());
      res.constraints.push_back(constraint_values(c, run.data_rises, *it->second, u));
    }
  return res;
}

BranchValues branch_values(const BranchTable& b, const jobs::PointResult& r) {
  BranchValues v{b.arc, b.id, b.dims(), b.vlow, b.vstep, b.count, {}, r.key, r.failure};
  if (!v.failure.empty()) return v;
  const size_t n = size_t(b.count), rows = b.dims() == 3 ? n * n : n, per_row = n;
  v.current.reserve(rows * per_row);
  for (size_t row = 0; row < rows && v.failure.empty(); ++row)
    for (size_t k = 0; k < per_row; ++k) {
      auto m = r.values.find("i." + std::to_string(row * per_row + k));
      if (m == r.values.end()) {
        v.failure = "row " + std::to_string(row) + " lacks value " + std::to_string(k);
        break;
      }
      v.current.push_back(m->second);
    }
  if (!v.failure.empty()) v.current.clear();
  return v;
}

CapValues capacitance_values(const BranchTable& c, const jobs::PointResult& r) {
  CapValues v{c.arc, c.id, c.dims(), c.vlow, c.vstep, c.count, {}, r.key, r.failure};
  if (!v.failure.empty()) return v;
  const size_t n = size_t(c.dims());
  size_t points = 1;
  for (size_t d = 0; d < n; ++d) points *= size_t(c.count);
  v.capacitance.assign(points * n * n, 0.0);
  for (size_t p = 0; p < points && v.failure.empty(); ++p)
    for (size_t j = 0; j < n && v.failure.empty(); ++j)
      for (size_t i = 0; i < n; ++i) {
        const std::string name = "e" + std::to_string(j + 1) + "p" + std::to_string(p) + "." + std::to_string(i);
        auto m = r.values.find(name);
        if (m == r.values.end()) {
          v.failure = "no value " + name;
          break;
        }
        if (i == j && !(m->second > 0)) {
          v.failure = "the self capacitance of net " + std::to_string(i + 1) + " at point " + std::to_string(p) + " is " +
                      format_number(m->second) + " F, not positive";
          break;
        }
        v.capacitance[(p * n + i) * n + j] = m->second;
      }
  if (!v.failure.empty()) v.capacitance.clear();
  return v;
}

ConstraintValues constraint_values(const Constraint& c, bool data_rises, const jobs::PointResult& r, const units::LibraryUnits& u) {
  ConstraintValues v;
  v.constraint = c.id();
  v.data_rises = data_rises;
  v.key = r.key;
  v.failure = r.failure;
  if (!v.failure.empty()) return v;
  const size_t n1 = c.kit_index_1.size(), n2 = c.kit_index_2.empty() ? 1 : c.kit_index_2.size();
  v.values.assign(n1, std::vector<double>(n2, 0.0));
  v.unconstrained = v.values;
  for (size_t i = 0; i < n1 && v.failure.empty(); ++i)
    for (size_t j = 0; j < n2; ++j) {
      const std::string at = std::to_string(i) + "_" + std::to_string(j);
      auto value = r.values.find("v_" + at), d0 = r.values.find("d0_" + at);
      if (value == r.values.end() || d0 == r.values.end()) {
        v.failure = "no v_" + at + " or d0_" + at + " measure";
        break;
      }
      v.values[i][j] = u.time_from_seconds(value->second);
      v.unconstrained[i][j] = u.time_from_seconds(d0->second);
    }
  if (!v.failure.empty()) v.values.clear(), v.unconstrained.clear();
  return v;
}

const BranchValues& Results::branch(const std::string& arc, const std::string& id) const {
  for (const auto& v : branches)
    if (v.arc == arc && v.branch == id) return v;
  throw std::runtime_error("the results hold no DC table " + id + " of " + arc);
}

const CapValues& Results::capacitance(const std::string& arc, const std::string& id) const {
  for (const auto& v : capacitances)
    if (v.arc == arc && v.group == id) return v;
  throw std::runtime_error("the results hold no capacitance sweep " + id + " of " + arc);
}

const ConstraintValues& Results::constraint(const std::string& id, bool data_rises) const {
  for (const auto& v : constraints)
    if (v.constraint == id && v.data_rises == data_rises) return v;
  throw std::runtime_error("the results hold no " + std::string(data_rises ? "rise" : "fall") + " run of " + id);
}

const IvValues& Results::iv(const std::string& arc, const std::string& stage) const {
  for (const auto& v : ivs)
    if (v.arc == arc && v.stage == stage) return v;
  throw std::runtime_error("the results hold no DC sweep " + stage + " of " + arc);
}

namespace {
// The grid of a branch or capacitance row (dims, vlow, vstep, count, key,
// failure) and its data file, whose row count must be count^dims; no file
// for a failed run.
std::optional<Tsv> read_grid(const std::string& dir, const Tsv& t, const TsvRow& row, std::string& arc, int& dims, double& vlow,
                             double& vstep, int& count, std::string& key, std::string& failure) {
  arc = t.at(row, "arc");
  dims = int(t.number(row, "dims"));
  vlow = t.number(row, "vlow");
  vstep = t.number(row, "vstep");
  count = int(t.number(row, "count"));
  key = t.at(row, "key");
  failure = t.at(row, "failure") == "-" ? "" : t.at(row, "failure");
  if (dims != 2 && dims != 3) throw std::runtime_error(t.path() + ":" + std::to_string(row.line) + ": dims must be 2 or 3");
  if (!failure.empty()) return std::nullopt;
  Tsv data = Tsv::read(dir + "/" + t.at(row, "file"));
  size_t expect = 1;
  for (int d = 0; d < dims; ++d) expect *= size_t(count);
  if (data.rows().size() != expect)
    throw std::runtime_error(data.path() + ": " + std::to_string(data.rows().size()) + " rows, not " + std::to_string(expect));
  return data;
}

// A file name from an arc's name: letters, digits, '.', '-', '_' kept, the rest '_'.
std::string file_name(const std::string& s) {
  std::string out;
  for (char ch : s) out += (std::isalnum(static_cast<unsigned char>(ch)) || ch == '.' || ch == '-' || ch == '_') ? ch : '_';
  return out;
}
}  // namespace

void Results::write(const std::string& dir, const std::string& corner) const {
  std::vector<std::string> cols = {"arc", "point", "index_1", "index_2"};
  cols.insert(cols.end(), kTables.begin(), kTables.end());
  cols.insert(cols.end(), {"key", "failure"});
  Tsv t(cols);
  for (const auto& p : points) {
    std::vector<std::string> row = {p.arc, p.point, format_number(p.index_1), format_number(p.index_2)};
    for (const auto& name : kTables) row.push_back(p.failure.empty() ? format_number(p.values.at(name)) : "-");
    row.push_back(p.key.empty() ? "-" : p.key);
    row.push_back(p.failure.empty() ? "-" : p.failure);
    t.add(row);
  }
  t.write(dir + "/" + corner + ".tsv");
  Tsv c({"cell", "pin", "rise_capacitance", "fall_capacitance", "key", "failure"});
  for (const auto& p : pincaps)
    c.add({p.cell, p.pin, p.failure.empty() ? format_number(p.rise_capacitance) : "-",
           p.failure.empty() ? format_number(p.fall_capacitance) : "-", p.key.empty() ? "-" : p.key, p.failure.empty() ? "-" : p.failure});
  c.write(dir + "/" + corner + ".pincap.tsv");
  Tsv iv({"arc", "stage", "vlow", "vstep", "count", "file", "key", "failure"});
  for (const auto& v : ivs) {
    std::string file = corner + ".iv/" + file_name(v.arc + "." + v.stage) + ".tsv";
    iv.add({v.arc, v.stage, format_number(v.vlow), format_number(v.vstep), std::to_string(v.count), v.failure.empty() ? file : "-",
            v.key.empty() ? "-" : v.key, v.failure.empty() ? "-" : v.failure});
    if (!v.failure.empty()) continue;
    Tsv data({"v_input", "v_output", "current"});
    for (int i = 0; i < v.count; ++i)
      for (int j = 0; j < v.count; ++j)
        data.add({format_number(std::round((v.vlow + i * v.vstep) * 1e9) / 1e9), format_number(std::round((v.vlow + j * v.vstep) * 1e9) / 1e9),
                  format_number(v.current[size_t(i) * v.count + j])});
    data.write(dir + "/" + file);
  }
  iv.write(dir + "/" + corner + ".iv.tsv");

  Tsv br({"arc", "table", "dims", "vlow", "vstep", "count", "file", "key", "failure"});
  for (const auto& v : branches) {
    std::string file = corner + ".branch/" + file_name(v.arc + "." + v.branch) + ".tsv";
    br.add({v.arc, v.branch, std::to_string(v.dims), format_number(v.vlow), format_number(v.vstep), std::to_string(v.count),
            v.failure.empty() ? file : "-", v.key.empty() ? "-" : v.key, v.failure.empty() ? "-" : v.failure});
    if (!v.failure.empty()) continue;
    std::vector<std::string> cols = {"v_gate1"};
    if (v.dims == 3) cols.push_back("v_gate2");
    cols.insert(cols.end(), {"v_node", "current"});
    Tsv data(cols);
    const size_t n = size_t(v.count);
    auto volt = [&](size_t i) { return format_number(std::round((v.vlow + double(i) * v.vstep) * 1e9) / 1e9); };
    for (size_t k = 0; k < v.current.size(); ++k) {
      std::vector<std::string> row;
      if (v.dims == 3) row.push_back(volt(k / (n * n)));
      row.push_back(volt((k / n) % n));
      row.push_back(volt(k % n));
      row.push_back(format_number(v.current[k]));
      data.add(row);
    }
    data.write(dir + "/" + file);
  }
  br.write(dir + "/" + corner + ".branch.tsv");

  Tsv cap({"arc", "group", "dims", "vlow", "vstep", "count", "file", "key", "failure"});
  for (const auto& v : capacitances) {
    std::string file = corner + ".cap/" + file_name(v.arc + "." + v.group) + ".tsv";
    cap.add({v.arc, v.group, std::to_string(v.dims), format_number(v.vlow), format_number(v.vstep), std::to_string(v.count),
             v.failure.empty() ? file : "-", v.key.empty() ? "-" : v.key, v.failure.empty() ? "-" : v.failure});
    if (!v.failure.empty()) continue;
    const size_t n = size_t(v.dims), count = size_t(v.count);
    std::vector<std::string> cols;
    for (size_t a = 1; a <= n; ++a) cols.push_back("v_" + std::to_string(a));
    for (size_t i = 1; i <= n; ++i)
      for (size_t j = 1; j <= n; ++j) cols.push_back("c_" + std::to_string(i) + "_" + std::to_string(j));
    Tsv data(cols);
    const size_t points = v.capacitance.size() / (n * n);
    for (size_t p = 0; p < points; ++p) {
      std::vector<std::string> row;
      for (size_t a = 0; a < n; ++a) {
        size_t stride = 1;
        for (size_t b = a + 1; b < n; ++b) stride *= count;
        row.push_back(format_number(std::round((v.vlow + double((p / stride) % count) * v.vstep) * 1e9) / 1e9));
      }
      for (size_t k = 0; k < n * n; ++k) row.push_back(format_number(v.capacitance[p * n * n + k]));
      data.add(row);
    }
    data.write(dir + "/" + file);
  }
  cap.write(dir + "/" + corner + ".cap.tsv");

  Tsv con({"constraint", "run", "i", "j", "value", "unconstrained", "key", "failure"});
  for (const auto& v : constraints) {
    const std::string run = v.data_rises ? "rise" : "fall";
    if (!v.failure.empty()) {
      con.add({v.constraint, run, "-", "-", "-", "-", v.key.empty() ? "-" : v.key, v.failure});
      continue;
    }
    for (size_t i = 0; i < v.values.size(); ++i)
      for (size_t j = 0; j < v.values[i].size(); ++j)
        con.add({v.constraint, run, std::to_string(i), std::to_string(j), format_number(v.values[i][j]), format_number(v.unconstrained[i][j]),
                 v.key.empty() ? "-" : v.key, "-"});
  }
  con.write(dir + "/" + corner + ".constraint.tsv");
}

Results Results::read(const std::string& dir, const std::string& corner) {
  Results r;
  Tsv t = Tsv::read(dir + "/" + corner + ".tsv");
  for (const auto& row : t.rows()) {
    PointValues p;
    p.arc = t.at(row, "arc");
    p.point = t.at(row, "point");
    p.index_1 = t.number(row, "index_1");
    p.index_2 = t.number(row, "index_2");
    p.key = t.at(row, "key");
    p.failure = t.at(row, "failure") == "-" ? "" : t.at(row, "failure");
    if (p.failure.empty())
      for (const auto& name : kTables) p.values[name] = t.number(row, name);
    r.points.push_back(p);
  }
  Tsv c = Tsv::read(dir + "/" + corner + ".pincap.tsv");
  for (const auto& row : c.rows()) {
    PinCapValues p;
    p.cell = c.at(row, "cell");
    p.pin = c.at(row, "pin");
    p.key = c.at(row, "key");
    p.failure = c.at(row, "failure") == "-" ? "" : c.at(row, "failure");
    if (p.failure.empty()) {
      p.rise_capacitance = c.number(row, "rise_capacitance");
      p.fall_capacitance = c.number(row, "fall_capacitance");
    }
    r.pincaps.push_back(p);
  }
  Tsv iv = Tsv::read(dir + "/" + corner + ".iv.tsv");
  for (const auto& row : iv.rows()) {
    IvValues v;
    v.arc = iv.at(row, "arc");
    v.stage = iv.at(row, "stage");
    v.vlow = iv.number(row, "vlow");
    v.vstep = iv.number(row, "vstep");
    v.count = int(iv.number(row, "count"));
    v.key = iv.at(row, "key");
    v.failure = iv.at(row, "failure") == "-" ? "" : iv.at(row, "failure");
    if (v.failure.empty()) {
      Tsv data = Tsv::read(dir + "/" + iv.at(row, "file"));
      if (data.rows().size() != size_t(v.count) * size_t(v.count))
        throw std::runtime_error(data.path() + ": " + std::to_string(data.rows().size()) + " rows, not " + std::to_string(v.count * v.count));
      for (const auto& d : data.rows()) v.current.push_back(data.number(d, "current"));
    }
    r.ivs.push_back(v);
  }
  Tsv br = Tsv::read(dir + "/" + corner + ".branch.tsv");
  for (const auto& row : br.rows()) {
    BranchValues v;
    v.branch = br.at(row, "table");
    if (auto data = read_grid(dir, br, row, v.arc, v.dims, v.vlow, v.vstep, v.count, v.key, v.failure)) {
      v.current.reserve(data->rows().size());
      for (const auto& d : data->rows()) v.current.push_back(data->number(d, "current"));
    }
    r.branches.push_back(v);
  }
  Tsv cap = Tsv::read(dir + "/" + corner + ".cap.tsv");
  for (const auto& row : cap.rows()) {
    CapValues v;
    v.group = cap.at(row, "group");
    if (auto data = read_grid(dir, cap, row, v.arc, v.dims, v.vlow, v.vstep, v.count, v.key, v.failure)) {
      for (const auto& d : data->rows())
        for (int i = 1; i <= v.dims; ++i)
          for (int j = 1; j <= v.dims; ++j) v.capacitance.push_back(data->number(d, "c_" + std::to_string(i) + "_" + std::to_string(j)));
    }
    r.capacitances.push_back(v);
  }
  Tsv con = Tsv::read(dir + "/" + corner + ".constraint.tsv");
  for (const auto& row : con.rows()) {
    const std::string id = con.at(row, "constraint"), run = con.at(row, "run");
    if (run != "rise" && run != "fall") throw std::runtime_error(con.path() + ":" + std::to_string(row.line) + ": run is '" + run + "', not rise or fall");
    const bool rises = run == "rise";
    auto it = std::find_if(r.constraints.begin(), r.constraints.end(), [&](const ConstraintValues& c) { return c.constraint == id && c.data_rises == rises; });
    if (it == r.constraints.end()) {
      ConstraintValues c;
      c.constraint = id;
      c.data_rises = rises;
      c.key = con.at(row, "key");
      r.constraints.push_back(c);
      it = r.constraints.end() - 1;
    }
    if (con.at(row, "failure") != "-") {
      it->failure = con.at(row, "failure");
      continue;
    }
    const size_t i = size_t(con.number(row, "i")), j = size_t(con.number(row, "j"));
    // Rows come as written: i by i, each j from 0.
    if (j == 0) it->values.emplace_back(), it->unconstrained.emplace_back();
    if (i + 1 != it->values.size() || it->values.back().size() != j)
      throw std::runtime_error(con.path() + ":" + std::to_string(row.line) + ": grid point (" + std::to_string(i) + ", " + std::to_string(j) + ") out of order");
    it->values.back().push_back(con.number(row, "value"));
    it->unconstrained.back().push_back(con.number(row, "unconstrained"));
  }
  return r;
}

}  // namespace obra::steps

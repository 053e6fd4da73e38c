#include "plan/results.h"

#include <filesystem>
#include <fstream>
#include <stdexcept>

#include "jobs/point_runner.h"
#include "plan/decks.h"
#include "plan/tsv.h"
#include "units/units.h"

namespace fs = std::filesystem;

namespace obra::plan {

const std::vector<std::string> kTables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

size_t Results::failed() const {
  size_t n = 0;
  for (const auto& p : points) n += !p.failure.empty();
  for (const auto& p : pincaps) n += !p.failure.empty();
  return n;
}

Results run_plan(const Plan& plan, const RunSettings& s) {
  std::string templates = fs::absolute(s.templates_dir).string();
  std::ifstream init_in(templates + "/spiceinit");
  if (!init_in) throw std::runtime_error(templates + "/spiceinit: cannot read the ngspice start-up file");
  std::string spiceinit((std::istreambuf_iterator<char>(init_in)), std::istreambuf_iterator<char>());

  std::vector<jobs::DeckGroup> groups;
  for (const auto& arc : plan.arcs) {
    std::vector<Point> pts;
    for (const auto& p : plan.points)
      if (p.arc == arc.id()) pts.push_back(p);
    if (!pts.empty()) groups.push_back(arc_group(plan, arc, pts, templates));
  }
  for (const auto& pc : plan.pincaps) groups.push_back(pincap_group(plan, pc, templates));

  jobs::RunOptions o;
  o.workers = s.workers;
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
    auto it = by_id.find({p.arc, p.id});
    if (it == by_id.end()) throw std::logic_error("run_points lost point " + p.arc + " " + p.id);
    const auto& r = *it->second;
    PointValues v{p.arc, p.id, p.index_1, p.index_2, {}, r.key, r.failure};
    if (v.failure.empty()) v.failure = unsettled(r.values, plan.corner.vdd);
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
    auto it = by_id.find({pc.cell + ":" + pc.pin + ":capacitance", "c_" + pc.pin});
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
  return res;
}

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
  return r;
}

}  // namespace obra::plan

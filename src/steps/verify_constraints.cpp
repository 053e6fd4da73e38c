#include "steps/verify_constraints.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <set>

#include "liberty/parser.h"
#include "liberty/table.h"
#include "plan/latch_decks.h"
#include "plan/tsv.h"
#include "units/units.h"
#include "verify/checks.h"

namespace fs = std::filesystem;

namespace obra::steps {

using namespace plan;

namespace {

const liberty::Group* constraint_group_of(const liberty::Group& cell, const Constraint& c) {
  const liberty::Group* pin = cell.child("pin", c.pin);
  if (!pin) return nullptr;
  for (const auto* t : pin->children("timing"))
    if (t->simple("related_pin").value_or("") == c.related_pin && t->simple("timing_type").value_or("") == c.timing_type) return t;
  return nullptr;
}

const liberty::Group* cell_of(const liberty::Group& lib, const std::string& name) {
  return lib.type == "cell" ? (lib.args.empty() || lib.args[0] == name ? &lib : nullptr) : lib.child("cell", name);
}

// The table a run is written into: setup and hold by the data edge; a pulse
// width into the table of the enable's open level, whichever the data.
std::string table_of(const Constraint& c, bool data_rises) {
  if (c.timing_type == "min_pulse_width") return c.enable_high ? "rise_constraint" : "fall_constraint";
  return data_rises ? "rise_constraint" : "fall_constraint";
}

std::string pct(double x) { return verify::format_figure("%.2f", x); }

}  // namespace

ConstraintKit compare_with_kit(const std::string& cell, const std::string& constraint, const std::string& table,
                               const liberty::Table& ours, const liberty::Table& kit) {
  std::vector<double> diffs;
  for (size_t i = 0; i < kit.index_1.size(); ++i)
    for (size_t j = 0; j < std::max<size_t>(1, kit.index_2.size()); ++j) {
      auto o = ours.lookup(kit.index_1[i], kit.index_2.empty() ? 0.0 : kit.index_2[j]);
      if (o.extrapolated) continue;
      const double value = kit.index_2.empty() ? kit.values[0][i] : kit.values[i][j];  // a 1-D table is one row
      diffs.push_back(std::fabs(o.value - value));
    }
  if (diffs.empty()) throw std::runtime_error(cell + " " + constraint + " " + table + ": no grid point of the kit's table lies on ours");
  return {cell, constraint, table, diffs.size(), verify::median(diffs), *std::max_element(diffs.begin(), diffs.end())};
}

double constraint_margin_s(double written_s) { return std::max(0.05 * std::fabs(written_s), 2e-12); }

bool ConstraintCheck::held() const { return inside == "pass" && outside == "fail"; }

std::string constraint_verdict(const Constraint& c, const std::vector<ConstraintCheck>& checks) {
  if (checks.empty()) return c.pin + " " + c.timing_type + ": no trial was run";
  auto where = [](const ConstraintCheck& k) {
    return k.table + " " + verify::format_figure("%.4g", k.written) + " ns at " + verify::format_figure("%.4g", k.index_1) + " ns, " +
           verify::format_figure("%.4g", k.index_2) + " ns (data " + (k.data_rises ? "rise" : "fall") + "): inside " + k.inside + ", outside " +
           k.outside;
  };
  if (c.timing_type == "min_pulse_width") {
    // Per grid point: both data levels inside, one of them outside.
    std::map<int, bool> outside_fails;
    for (const auto& k : checks) {
      if (k.inside != "pass") return c.pin + " min_pulse_width " + where(k);
      outside_fails[k.i] = outside_fails[k.i] || k.outside == "fail";
    }
    for (const auto& k : checks)
      if (!outside_fails[k.i]) return c.pin + " min_pulse_width " + where(k) + ": no data level fails outside";
    return "";
  }
  for (const auto& k : checks)
    if (!k.held()) return c.pin + " " + c.timing_type + " " + where(k);
  return "";
}

ConstraintVerify verify_constraints(const Plan& plan, const std::vector<std::string>& written_cells, const std::string& lib_dir,
                                    const liberty::Group& kit_lib, const jobs::RunOptions& options, const std::string& templates_dir) {
  ConstraintVerify out;
  const Corner& corner = plan.corner;
  auto u = units::LibraryUnits::from_header(corner.time_unit, corner.cap_scale, corner.cap_unit, corner.voltage_unit);
  const std::set<std::string> written(written_cells.begin(), written_cells.end());

  std::vector<jobs::DeckGroup> groups;
  std::vector<size_t> first_check;  // per group, its first check's index
  for (const auto& c : plan.constraints) {
    if (!written.count(c.cell)) continue;
    const std::string path = lib_dir + "/cells/" + c.cell + ".lib";
    liberty::Group lib = liberty::parse_file(path);
    const liberty::Group* cell = cell_of(lib, c.cell);
    const liberty::Group* tg = cell ? constraint_group_of(*cell, c) : nullptr;
    if (!tg) {
      out.failed[c.cell] = "no " + c.timing_type + " group of " + c.pin + " in " + path;
      continue;
    }
    const liberty::Group* kc = kit_lib.child("cell", c.cell);
    const liberty::Group* ktg = kc ? constraint_group_of(*kc, c) : nullptr;
    std::set<std::string> tables;
    for (const auto& run : constraint_runs(c)) tables.insert(table_of(c, run.data_rises));
    std::map<std::string, liberty::Table> ours;
    for (const auto& name : tables) {
      auto found = tg->children(name);
      if (found.size() != 1) {
        out.failed[c.cell] = "not one " + name + " table in " + c.pin + "'s " + c.timing_type + " group of " + path;
        continue;
      }
      liberty::Table t = liberty::table_from_group(*found[0]);
      if (t.index_1.size() != c.kit_index_1.size() || t.index_2.size() != c.kit_index_2.size()) {
        out.failed[c.cell] = name + " of " + c.pin + "'s " + c.timing_type + " is not on the kit's grid";
        continue;
      }
      ours[name] = t;
      // Against the kit's table of the same group, at its grid points.
      auto kit_tables = ktg ? ktg->children(name) : std::vector<const liberty::Group*>{};
      if (kit_tables.empty()) continue;
      out.kit.push_back(compare_with_kit(c.cell, c.id(), name, t, liberty::table_from_group(*kit_tables[0])));
    }

    // One trial each side of every written value, a group per run.
    for (const auto& run : constraint_runs(c)) {
      auto it = ours.find(table_of(c, run.data_rises));
      if (it == ours.end()) continue;
      std::vector<CheckPoint> at;
      const size_t first = out.checks.size();
      for (size_t i = 0; i < c.kit_index_1.size(); ++i)
        for (size_t j = 0; j < std::max<size_t>(1, c.kit_index_2.size()); ++j) {
          ConstraintCheck k;
          k.cell = c.cell;
          k.constraint = c.id();
          k.table = it->first;
          k.data_rises = run.data_rises;
          k.i = int(i);
          k.j = int(j);
          k.index_1 = c.kit_index_1[i];
          k.index_2 = c.kit_index_2.empty() ? 0.0 : c.kit_index_2[j];
          k.written = c.kit_index_2.empty() ? it->second.values[0][i] : it->second.values[i][j];  // a 1-D table is one row
          const double written_s = k.written * u.time_s;
          k.margin = u.time_from_seconds(constraint_margin_s(written_s));
          at.push_back({int(i), int(j), written_s, constraint_margin_s(written_s)});
          out.checks.push_back(k);
        }
      groups.push_back(constraint_checks_group(plan, c, run.data_rises, at, templates_dir));
      first_check.push_back(first);
    }
  }

  if (!groups.empty()) {
    auto runs = jobs::run_points(groups, options);
    std::map<std::pair<std::string, std::string>, const jobs::PointResult*> by_id;
    for (const auto& r : runs) by_id[{r.group, r.id}] = &r;
    for (size_t g = 0; g < groups.size(); ++g) {
      const size_t end = g + 1 < groups.size() ? first_check[g + 1] : out.checks.size();
      for (size_t n = first_check[g]; n < end; ++n) {
        ConstraintCheck& k = out.checks[n];
        const std::string edge = k.data_rises ? "rise" : "fall";
        for (const char* side : {"inside", "outside"}) {
          auto it = by_id.find({groups[g].name, edge + "_" + side + "_" + std::to_string(k.i) + "_" + std::to_string(k.j)});
          std::string verdict;
          if (it == by_id.end()) verdict = "not run";
          else if (!it->second->failure.empty()) verdict = it->second->failure;
          else {
            auto p = it->second->values.find("pass");
            if (p == it->second->values.end()) verdict = "no pass measure";
            else if (p->second == 1) verdict = "pass";
            else if (p->second == 0) verdict = "fail";
            else verdict = "pass measure " + format_number(p->second) + " is neither 0 nor 1";
          }
          (std::string(side) == "inside" ? k.inside : k.outside) = verdict;
        }
      }
    }
  }

  // A pulse width's level that passes outside where the other fails there.
  for (auto& k : out.checks)
    for (const auto& o : out.checks)
      if (&o != &k && o.constraint == k.constraint && o.i == k.i && o.j == k.j && o.data_rises != k.data_rises &&
          plan.constraint(k.constraint).timing_type == "min_pulse_width" && o.outside == "fail")
        k.other_level_binds = true;

  std::map<std::string, std::vector<ConstraintCheck>> per_constraint;
  for (const auto& k : out.checks) per_constraint[k.constraint].push_back(k);
  for (const auto& [id, ks] : per_constraint) {
    const Constraint& c = plan.constraint(id);
    const std::string why = constraint_verdict(c, ks);
    if (!why.empty() && !out.failed.count(c.cell)) out.failed[c.cell] = "constraint check: " + why;
  }

  std::string r;
  if (!plan.constraints.empty()) {
    r += "## Constraints\n\n";
    r += "Setup, hold and pulse width are bisection results (templates/constraint.sp) and are not bisected again. Every written value "
         "gets one fresh trial on each side, moved by max(5%, 2 ps): inside must pass and outside must fail (a pulse width, written as the "
         "larger of its two data levels' widths: inside for both, outside for at least one).\n\n";
    r += "| cell | constraint | table | data | values | inside pass | outside fail | first that does not hold (a pulse width level passing outside where the other fails counts as holding) |\n";
    r += "|---|---|---|---|--:|--:|--:|---|\n";
    for (size_t a = 0; a < out.checks.size();) {
      size_t b = a;
      size_t inside = 0, outside = 0;
      std::string first;
      for (; b < out.checks.size() && out.checks[b].constraint == out.checks[a].constraint && out.checks[b].data_rises == out.checks[a].data_rises;
           ++b) {
        const auto& k = out.checks[b];
        inside += k.inside == "pass";
        outside += k.outside == "fail";
        if (first.empty() && !k.counts())
          first = verify::format_figure("%.5g", k.written) + " ns at " + verify::format_figure("%.4g", k.index_1) + ", " +
                  verify::format_figure("%.4g", k.index_2) + " ns: inside " + k.inside + ", outside " + k.outside;
      }
      const auto& k = out.checks[a];
      r += "| " + k.cell + " | " + verify::short_arc(k.cell, k.constraint) + " | " + k.table + " | " + (k.data_rises ? "rise" : "fall") + " | " +
           std::to_string(b - a) + " | " + std::to_string(inside) + " | " + std::to_string(outside) + " | " + (first.empty() ? "-" : first) + " |\n";
      a = b;
    }
    r += "\nAgainst the kit's table of the same corner at its grid points (absolute difference; the values lie near zero, where a relative "
         "error says little).\n\n";
    r += "| cell | constraint | table | entries | median ps | worst ps |\n|---|---|---|--:|--:|--:|\n";
    for (const auto& k : out.kit)
      r += "| " + k.cell + " | " + verify::short_arc(k.cell, k.constraint) + " | " + k.table + " | " + std::to_string(k.entries) + " | " +
           pct(1000 * k.median_abs) + " | " + pct(1000 * k.worst_abs) + " |\n";
    for (const auto& [cell, why] : out.failed) r += "\n" + cell + " left out: " + why + "\n";
  }
  out.report = r;
  return out;
}

}  // namespace obra::steps

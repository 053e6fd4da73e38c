#include "verify/report.h"

#include <cstdio>
#include <set>
#include <algorithm>
#include <sstream>
#include <stdexcept>

namespace obra::verify {

namespace {

std::string fmt(const char* f, double x) { return format_figure(f, x); }

// A Liberty when ("A&!B|C") may hold '|', which would split a table cell.
std::string cell_text(const std::string& s) {
  std::string out;
  for (char c : s) {
    if (c == '|') out += '\\';
    out += c;
  }
  return out;
}

std::string row(const std::vector<std::string>& fields) {
  std::string s = "|";
  for (const auto& f : fields) s += " " + cell_text(f) + " |";
  return s + "\n";
}

}  // namespace

long SimCount::saved() const { return static_cast<long>(kit_grid) - static_cast<long>(fit_points); }

std::string utc_date(std::time_t t) {
  std::tm tm{};
  gmtime_r(&t, &tm);
  char b[32];
  std::strftime(b, sizeof b, "%Y-%m-%d %H:%M UTC", &tm);
  return b;
}

std::string report_path(const std::string& view, const std::string& corner) {
  return "reports/verify_" + view + "_" + corner + ".md";
}

std::string report(const RunInfo& run, const std::vector<TableSummary>& tables, const KitMedians& kit,
                   const std::vector<SimCount>& counts, const Decision& decision, const std::vector<CellVerdict>& cells,
                   const Bound& bound) {
  const std::pair<const char*, const std::string*> named[] = {
      {"date", &run.date}, {"commit", &run.commit}, {"command", &run.command}, {"view", &run.view}, {"corner", &run.corner}};
  for (const auto& [what, value] : named)
    if (value->empty()) throw std::runtime_error(std::string("verify report: the run has no ") + what);

  const std::string limit = fmt("%g", bound.pct) + "% or " + fmt("%g", 1000.0 * bound.abs) + " ps";
  std::ostringstream o;
  o << "# verify: " << run.view << ", " << run.corner << "\n\n";
  o << "Run: " << run.date << ", commit " << run.commit << ", `" << run.command << "`\n\n";

  o << "## Unseen points\n\n";
  o << "Every written point but the fit's own, and every written cell's centre (the bilinear value STA reads), "
       "against its direct ngspice run; a miss is beyond "
    << limit << ", whichever is larger. Worst: the point nearest its limit.\n\n";
  o << "| cell | arc | table | unseen | misses | worst % | worst ps | where | median % |\n";
  o << "|---|---|---|--:|--:|--:|--:|---|--:|\n";
  for (const auto& t : tables) {
    bool any = t.unseen > 0;
    std::string where = any ? fmt("%g", t.worst.index_1) + " ns, " + fmt("%g", t.worst.index_2) + " pF (" + t.worst.kind + ")" : "-";
    o << row({t.cell, short_arc(t.cell, t.arc), t.table, std::to_string(t.unseen), std::to_string(t.misses),
              any ? fmt("%.2f", 100.0 * t.worst_rel) : "-", any ? fmt("%.2f", 1000.0 * t.worst_abs) : "-", where,
              any ? fmt("%.2f", 100.0 * t.median_rel) : "-"});
  }

  o << "\n## Against the kit\n\n";
  o << "Relative error `|ours - kit| / |kit|` at each kit grid point of the same corner, median over the arc's four tables. "
       "The median's gate is signoff's reference check.\n\n";
  if (kit.entries == 0) {
    // Say so rather than print a median of 0%: nothing was compared.
    o << "No kit entries were compared.\n";
  } else {
    o << "| arc | median % |\n|---|--:|\n";
    for (const auto& [arc, m] : kit.per_arc) o << row({arc, fmt("%.2f", 100.0 * m)});
    o << "\nLibrary median: " << fmt("%.2f", 100.0 * kit.library) << "% over " << kit.entries << " entries.\n";
    if (!kit.histograms.empty()) {
      o << "\nEntries per bin of the relative error, by arc class:\n\n";
      o << "| arc class | tables | < 5% | 5-10% | 10-15% | 15-25% | 25-50% | >= 50% |\n|---|---|--:|--:|--:|--:|--:|--:|\n";
      for (const auto& h : kit.histograms) {
        std::vector<std::string> cells = {h.arc_class, h.kind};
        for (size_t c : h.counts) cells.push_back(std::to_string(c));
        o << row(cells);
      }
    }
  }

  o << "\n## Simulation count per arc\n\n";
  o << "The method's cost, information only: saved = kit-grid brute force - fit points.\n\n";
  o << "| arc | fit points | DC sweeps | kit grid | saved |\n|---|--:|--:|--:|--:|\n";
  for (const auto& c : counts)
    o << row({c.arc, std::to_string(c.fit_points), std::to_string(c.dc_sweeps), std::to_string(c.kit_grid),
              std::to_string(c.saved())});
  o << "\nThe check's cost, not the method's: verify's direct runs.\n\n";
  o << "| arc | written points | centres | verify runs |\n|---|--:|--:|--:|\n";
  double seconds = 0;
  for (const auto& c : counts) {
    o << row({c.arc, std::to_string(c.written_points), std::to_string(c.centres), std::to_string(c.verify_runs)});
    seconds = std::max(seconds, c.verify_seconds);
  }
  // The arcs' points run together in one pool, so the wall time is the run's.
  if (!counts.empty()) o << "\nWall time of verify's direct runs, all arcs in one pool, cache hits included: " << fmt("%.1f", seconds) << " s.\n";

  o << "\n## Cells\n\n";
  o << decision.listed.size() << " listed in cells.list, " << decision.left_out.size() << " left out.\n\n";
  const std::set<std::string> listed(decision.listed.begin(), decision.listed.end());
  o << "| cell | cells.list | worst |\n|---|---|---|\n";
  for (const auto& c : cells) o << row({c.cell, listed.count(c.cell) ? "listed" : "left out", c.worst});
  if (!decision.problems.empty()) {
    o << "\nverify fails until signoff/pending agrees:\n\n";
    for (const auto& p : decision.problems) o << "- " << p << "\n";
  }
  return o.str();
}

}  // namespace obra::verify

#include "verify/kit_compare.h"

#include <algorithm>
#include <cmath>
#include <iterator>
#include <limits>
#include <map>
#include <stdexcept>

#include "verify/checks.h"

namespace obra::verify {

double KitEntry::relative() const {
  double e = std::fabs(ours - kit);
  if (kit == 0) return e == 0 ? 0.0 : std::numeric_limits<double>::infinity();
  return e / std::fabs(kit);
}

KitMedians kit_medians(const std::vector<KitEntry>& entries) {
  if (entries.empty()) throw std::runtime_error("verify: no kit entries to compare with (kit tables not read?)");
  std::vector<std::string> names;
  std::map<std::string, std::vector<double>> per_arc;
  std::vector<double> all;
  for (const KitEntry& e : entries) {
    std::string name = e.cell + ":" + short_arc(e.cell, e.arc);
    if (!std::isfinite(e.ours) || !std::isfinite(e.kit))
      throw std::runtime_error("verify: kit comparison " + name + " " + e.table + " at " + std::to_string(e.index_1) +
                               " ns, " + std::to_string(e.index_2) + " pF: ours or the kit's value is not a number");
    auto [it, fresh] = per_arc.try_emplace(name);
    if (fresh) names.push_back(name);
    it->second.push_back(e.relative());
    all.push_back(e.relative());
  }
  KitMedians m;
  for (const auto& n : names) m.per_arc.emplace_back(n, median(per_arc.at(n)));
  m.library = median(all);
  m.entries = all.size();
  for (const KitEntry& e : entries) {
    if (e.arc_class.empty()) continue;
    const std::string kind = e.table.rfind("cell_", 0) == 0 ? "delay" : "transition";
    auto it = std::find_if(m.histograms.begin(), m.histograms.end(),
                           [&](const KitHistogram& h) { return h.arc_class == e.arc_class && h.kind == kind; });
    if (it == m.histograms.end()) {
      m.histograms.push_back({e.arc_class, kind, {}});
      it = m.histograms.end() - 1;
    }
    const double pct = 100.0 * e.relative();
    size_t bin = 0;
    while (bin < std::size(kHistogramEdges) && !(pct < kHistogramEdges[bin])) ++bin;
    ++it->counts[bin];
  }
  return m;
}

}  // namespace obra::verify

#include "verify/kit_compare.h"

#include <cmath>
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
  return m;
}

}  // namespace obra::verify

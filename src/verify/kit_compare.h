// The written tables against the kit's of the same corner, at each kit grid
// point. Information for the report; the gate on the median (25% plain, 10%
// extracted) is signoff's reference check, not verify's.
#pragma once

#include <array>
#include <cstddef>
#include <string>
#include <utility>
#include <vector>

namespace obra::verify {

struct KitEntry {
  std::string cell, arc, table;  // table: cell_rise, cell_fall, rise_transition, fall_transition
  double index_1 = 0, index_2 = 0;  // ns, pF: a kit grid point
  double ours = 0, kit = 0;         // ns
  std::string arc_class;            // e.g. "combinational negative_unate": the histograms' rows
  double relative() const;          // |ours - kit| / |kit|; infinite when kit is 0 and ours is not
};

// per_arc: one median per (cell, arc) over its four tables' entries, in
// first-appearance order, named cell:arc (Arc::id()'s form; an arc that
// already starts with "cell:" is kept as it is). library: the median over
// all entries. No entries, or a non-finite ours or kit, throws naming it.
// Histogram bins of the relative error, in %: [0, 5), [5, 10), [10, 15),
// [15, 25), [25, 50), [50, inf).
constexpr double kHistogramEdges[] = {5, 10, 15, 25, 50};
struct KitHistogram {
  std::string arc_class, kind;  // kind: delay (cell_*) or transition (*_transition)
  std::array<size_t, 6> counts{};
};
struct KitMedians {
  std::vector<std::pair<std::string, double>> per_arc;
  double library = 0;
  size_t entries = 0;
  std::vector<KitHistogram> histograms;  // per arc class and kind, in first-appearance order
};
KitMedians kit_medians(const std::vector<KitEntry>& entries);

}  // namespace obra::verify

#include "liberty/query.h"

#include <stdexcept>

namespace obra::liberty {

Answer query(const Group& lib, const Query& q) {
  if (q.edge != "rise" && q.edge != "fall") throw std::runtime_error("query: the edge is rise or fall, not '" + q.edge + "'");
  const Group* cell = lib.child("cell", q.cell);
  if (!cell) throw std::runtime_error("query: the library has no cell " + q.cell);
  const Group* pin = cell->child("pin", q.output);
  if (!pin) throw std::runtime_error("query: cell " + q.cell + " has no pin " + q.output);
  const Group* timing = nullptr;
  int candidates = 0;
  for (const auto* t : pin->children("timing")) {
    if (t->simple("related_pin").value_or("") != q.related_pin) continue;
    ++candidates;
    if (t->simple("when").value_or("") == q.when) timing = t;
  }
  // One group for the related pin answers a query without when.
  if (!timing && q.when.empty() && candidates == 1)
    for (const auto* t : pin->children("timing"))
      if (t->simple("related_pin").value_or("") == q.related_pin) timing = t;
  if (!timing)
    throw std::runtime_error("query: " + q.cell + " has no timing group " + q.related_pin + "->" + q.output +
                             (q.when.empty() ? std::string() : " when " + q.when) +
                             (candidates > 1 ? " (it has " + std::to_string(candidates) + " with when: give --when)" : ""));
  auto table = [&](const std::string& type) {
    auto groups = timing->children(type);
    if (groups.size() != 1) throw std::runtime_error("query: " + q.cell + " " + q.related_pin + "->" + q.output + " has no single " + type);
    return table_from_group(*groups[0]);
  };
  Answer a;
  a.delay = table("cell_" + q.edge).lookup(q.slew, q.load);
  a.transition = table(q.edge + "_transition").lookup(q.slew, q.load);
  return a;
}

}  // namespace obra::liberty

// obra query: a delay and a transition read from a written library as STA
// reads them (bilinear in the cell's written table), with the seed's first
// pitfall guarded: a slew or load outside the characterised grid is reported
// as extrapolation with its axis and distance, never silently answered.
#pragma once
#include <string>

#include "liberty/ast.h"
#include "liberty/table.h"

namespace obra::liberty {

struct Query {
  std::string cell;         // full name
  std::string related_pin, output;
  std::string when;         // "" for the timing group without when (or the only one)
  std::string edge;         // rise or fall: the output's edge
  double slew = 0, load = 0;  // ns, pF
};

struct Answer {
  Table::Lookup delay, transition;   // cell_<edge>, <edge>_transition
  bool extrapolated() const { return delay.extrapolated || transition.extrapolated; }
};

// The library group (a merged library); errors name what is missing: the
// cell, the pin, the timing group, the table.
Answer query(const Group& library, const Query& q);

}  // namespace obra::liberty

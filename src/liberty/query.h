// obra query: a delay and a transition read from a written library as STA
// reads them (bilinear in the cell's written table), with the seed's first
// pitfall guarded: a slew or load outside the characterised grid is reported
// as extrapolation with its axis and distance, never silently answered.
#pragma once
#include <string>

#include "liberty/ast.h"

namespace obra::liberty {

struct Query {
  std::string cell;         // full name
  std::string related_pin, output;
  std::string when;         // "" for the timing group without when (or the only one)
  std::string edge;         // rise or fall: the output's edge
  double slew = 0, load = 0;  // ns, pF whatever the library's units
};

// Outside the grid there is no answer: delay and transition stay NaN.
struct Answer {
  double delay = 0, transition = 0;  // ns: cell_<edge>, <edge>_transition
  bool extrapolated = false;
  std::string axis;                  // "index_1", "index_2" or "index_1,index_2" when extrapolated
  double slew_past = 0;              // ns beyond the end of index_1, 0 inside
  double load_past = 0;              // pF beyond the end of index_2, 0 inside
};

// An edge other than rise or fall, or a slew or load that is not a positive
// number, is refused, naming the option (--slew, --load) and the value.
// Needs no library, so the command refuses them before reading one.
void check_query(const Query& q);

// The library group (a merged library). Its time_unit and
// capacitive_load_unit convert the query in and the answer out; a library
// without them, or with a unit outside Liberty's, is an error naming the
// attribute. Other errors name what is missing: the cell, the pin, the
// timing group, the table.
Answer query(const Group& library, const Query& q);

// "index_1 (slew 0.0001 ns past the grid)" and the like, for the refusal.
std::string extrapolation_text(const Answer& a);

}  // namespace obra::liberty

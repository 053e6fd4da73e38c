// Liberty writer for the syntax tree of ast.h.
//
// Layout: groups indented by 4 spaces per level, attributes before the
// groups of the same group (each in its own order), simple attributes as
// `name : value ;`, complex ones as `name ("a", 1.5) ;` with each value
// quoted as Value::quoted says, and a table's `values` of more than one row
// one quoted row per line joined by `\` continuations, as OpenSTA and Yosys
// read them. parse_text(print(g)) equals g (ast.h's operator==).
#pragma once

#include <string>

#include "liberty/ast.h"

namespace obra::liberty {

// Liberty text of g, indented by `indent` levels of 4 spaces. Text that
// Liberty cannot carry (a '"' or a line break in a string, a bare value that
// would not read back as one word) is an Error naming the group and item.
std::string print(const Group& g, int indent = 0);

}  // namespace obra::liberty

// Liberty reader: the grammar as the kit's sky130_fd_sc_hd libraries use it.
//
//   file       := group
//   group      := name '(' [item {',' item}] ')' '{' {statement} '}'
//   statement  := name ':' item ';'                       simple attribute
//               | name '(' [item {',' item}] ')' ';'      complex attribute
//               | group
//   item       := "quoted string" | bare word or number
//
// Comments are /* ... */ (may span lines) and // to end of line; a
// backslash before the end of a line joins it to the next, between tokens
// and inside strings. Every statement ends in ';': none of the kit's
// libraries omits one, so a missing ';' is an error, not a guess.
#pragma once

#include <string>

#include "liberty/ast.h"

namespace obra::liberty {

// A syntax error: what() is "file:line: message"; line 0 for a file that
// cannot be read.
struct ParseError : Error {
  ParseError(const std::string& file_, int line_, const std::string& message_)
      : Error(file_, line_, message_) {}
};

Group parse_file(const std::string& path);                           // missing file -> ParseError naming it (line 0)
Group parse_text(const std::string& text, const std::string& name);  // name used in messages

}  // namespace obra::liberty

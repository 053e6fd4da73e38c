#pragma once

#include <map>
#include <stdexcept>
#include <string>

namespace obra::spice {

// A template that cannot be read or rendered; the message names the
// template's path and line.
struct TemplateError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// A template is a SPICE file in templates/ that reads like a hand-written
// deck for one point, with {placeholders} for what changes.
// SPICE expressions in templates use single quotes ('tedge+tramp'), never
// braces, so every brace is a placeholder. The per-point part of the
// .control block stands between the comment lines `*@point` and
// `*@end point`; a batch deck repeats it once per point. A deck whose points
// are of several kinds names each kind's stanza (`*@point arc`, `*@point
// pincap`), one after another with nothing but blank lines between them.
struct DeckTemplate {
  std::string path;                  // for messages
  std::string head, stanza, tail;    // before the first *@point, the one unnamed stanza (markers excluded), after the last *@end point
  int stanza_line = 0, tail_line = 0;  // file line of the first line of stanza and tail, for messages
  std::map<std::string, std::string> named;  // named stanzas by name; empty when the stanza is unnamed
  std::map<std::string, int> named_line;

  // A missing file, or markers missing, repeated or out of order, throws;
  // so does an unnamed stanza beside others, a name given twice, or text
  // between two stanzas. Any other comment line starting "*@" is refused
  // too: a mistyped marker would otherwise silently become part of the head.
  static DeckTemplate read(const std::string& path);

  // The stanza of that name, and its first line; throws when there is none.
  const std::string& stanza_of(const std::string& name) const;
  int line_of(const std::string& name) const;
};

// Replaces each {name} (name: [a-z_][a-z0-9_]*). A placeholder with no
// value, a value that no placeholder uses, or an unbalanced brace throws,
// naming `where` and the line (counted from first_line).
std::string render(const std::string& text, const std::map<std::string, std::string>& vars,
                   const std::string& where, int first_line = 1);

// The three parts of a template rendered with one set of values. A value
// needs a placeholder in some part, not in each: the head takes the cell's
// values, the stanza the point's.
struct RenderedDeck {
  std::string head, stanza, tail;
};
RenderedDeck render(const DeckTemplate& deck, const std::map<std::string, std::string>& vars);

}  // namespace obra::spice

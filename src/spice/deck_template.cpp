#include "spice/deck_template.h"

#include <fstream>
#include <set>
#include <sstream>

namespace obra::spice {
namespace {

const char* const kPointMarker = "*@point";
const char* const kEndMarker = "*@end point";

std::string trim(const std::string& s) {
  size_t b = s.find_first_not_of(" \t\r");
  if (b == std::string::npos) return "";
  size_t e = s.find_last_not_of(" \t\r");
  return s.substr(b, e - b + 1);
}

bool name_start(char c) { return (c >= 'a' && c <= 'z') || c == '_'; }
bool name_char(char c) { return name_start(c) || (c >= '0' && c <= '9'); }

[[noreturn]] void fail(const std::string& where, int line, const std::string& what) {
  throw TemplateError(where + ":" + std::to_string(line) + ": " + what);
}

// Fills the placeholders of `text`; records which values were used so the
// caller can refuse values that reach no placeholder.
std::string fill(const std::string& text, const std::map<std::string, std::string>& vars,
                 const std::string& where, int first_line, std::set<std::string>& used) {
  std::string out;
  out.reserve(text.size());
  int line = first_line;
  for (size_t i = 0; i < text.size(); ++i) {
    char c = text[i];
    if (c == '\n') {
      ++line;
      out += c;
    } else if (c == '}') {
      fail(where, line, "'}' with no opening '{'");
    } else if (c == '{') {
      size_t close = text.find_first_of("}\n{", i + 1);
      if (close == std::string::npos || text[close] != '}')
        fail(where, line, "'{' with no closing '}' on its line");
      std::string name = text.substr(i + 1, close - i - 1);
      bool good = !name.empty() && name_start(name[0]);
      for (char n : name) good = good && name_char(n);
      if (!good)
        fail(where, line, "'{" + name + "}' is not a placeholder name ([a-z_][a-z0-9_]*); "
                          "SPICE expressions in templates use single quotes");
      auto it = vars.find(name);
      if (it == vars.end()) fail(where, line, "no value for placeholder {" + name + "}");
      used.insert(name);
      out += it->second;
      i = close;
    } else {
      out += c;
    }
  }
  return out;
}

void refuse_unused(const std::map<std::string, std::string>& vars, const std::set<std::string>& used,
                   const std::string& where) {
  for (const auto& [name, value] : vars)
    if (!used.count(name))
      throw TemplateError(where + ": value '" + name + "' is used by no placeholder");
}

}  // namespace

DeckTemplate DeckTemplate::read(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw TemplateError(path + ": cannot read deck template");
  DeckTemplate t;
  t.path = path;
  std::string line, name, between;
  int number = 0, point_line = 0, end_line = 0, stanzas = 0;
  bool unnamed = false;
  std::string* part = &t.head;
  while (std::getline(in, line)) {
    ++number;
    bool had_newline = !in.eof();
    std::string marker = trim(line);
    if (marker.rfind("*@", 0) == 0) {
      const std::string point(kPointMarker);
      if (marker == point || marker.rfind(point + " ", 0) == 0) {
        if (point_line > end_line) fail(path, number, "*@point inside the stanza opened at line " + std::to_string(point_line));
        if (between.find_first_not_of(" \t\r\n") != std::string::npos) fail(path, number, "text between two stanzas (after *@end point at line " + std::to_string(end_line) + ")");
        name = trim(marker.substr(point.size()));
        if (stanzas > 0 && (unnamed || name.empty())) fail(path, number, "a second stanza beside an unnamed one");
        if (!name.empty() && t.named.count(name)) fail(path, number, "second *@point " + name);
        unnamed = name.empty();
        ++stanzas;
        point_line = number;
        if (unnamed) {
          t.stanza_line = number + 1;
          part = &t.stanza;
        } else {
          t.named_line[name] = number + 1;
          part = &t.named[name];
        }
      } else if (marker == kEndMarker) {
        if (!point_line) fail(path, number, "*@end point before any *@point");
        if (end_line > point_line) fail(path, number, "second *@end point (first at line " + std::to_string(end_line) + ")");
        end_line = number;
        t.tail_line = number + 1;
        between.clear();
        part = &between;
      } else {
        fail(path, number, "unknown marker '" + marker + "' (markers are *@point [name] and *@end point)");
      }
      continue;
    }
    *part += line;
    if (had_newline) *part += '\n';
  }
  if (!point_line) throw TemplateError(path + ": no *@point line");
  if (end_line < point_line) throw TemplateError(path + ": no *@end point line (*@point at line " + std::to_string(point_line) + ")");
  t.tail = between;
  return t;
}

const std::string& DeckTemplate::stanza_of(const std::string& name) const {
  auto it = named.find(name);
  if (it == named.end()) throw TemplateError(path + ": no stanza *@point " + name);
  return it->second;
}

int DeckTemplate::line_of(const std::string& name) const {
  stanza_of(name);
  return named_line.at(name);
}

std::string render(const std::string& text, const std::map<std::string, std::string>& vars,
                   const std::string& where, int first_line) {
  std::set<std::string> used;
  std::string out = fill(text, vars, where, first_line, used);
  refuse_unused(vars, used, where);
  return out;
}

RenderedDeck render(const DeckTemplate& deck, const std::map<std::string, std::string>& vars) {
  std::set<std::string> used;
  RenderedDeck r;
  r.head = fill(deck.head, vars, deck.path, 1, used);
  r.stanza = fill(deck.stanza, vars, deck.path, deck.stanza_line, used);
  r.tail = fill(deck.tail, vars, deck.path, deck.tail_line, used);
  refuse_unused(vars, used, deck.path);
  return r;
}

}  // namespace obra::spice

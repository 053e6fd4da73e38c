// Liberty writer. Everything it prints reads back through parser.cpp to the
// same tree; what cannot is refused rather than written differently.
#include "liberty/printer.h"

namespace obra::liberty {

namespace {

const std::string& file_of(const Group& g) {
  static const std::string none;
  return g.file ? *g.file : none;
}

// A bare word reads back as one token only without Liberty's punctuation,
// blanks or comment starts. A backslash inside is safe: it joins lines only
// before an end of line, and the printer never puts one right after a word.
bool bare_ok(const std::string& s) {
  if (s.empty()) return false;
  for (size_t i = 0; i < s.size(); ++i) {
    unsigned char c = static_cast<unsigned char>(s[i]);
    if (c <= ' ' || c == 0x7f) return false;
    switch (c) {
      case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"':
        return false;
      case '/':
        if (i + 1 < s.size() && (s[i + 1] == '*' || s[i + 1] == '/')) return false;
        break;
      default:
        break;
    }
  }
  return true;
}

bool quoted_ok(const std::string& s) {
  for (char c : s)
    if (c == '"' || c == '\n') return false;
  return true;
}

std::string quote(const std::string& s, const Group& g, const std::string& item) {
  if (!quoted_ok(s))
    throw Error(file_of(g), g.line,
                "cannot write " + item + " of " + g.title() +
                    " as a Liberty string: it holds a '\"' or a line break");
  return "\"" + s + "\"";
}

std::string value_text(const Value& v, const Group& g, const std::string& item) {
  if (v.quoted) return quote(v.text, g, item);
  if (!bare_ok(v.text))
    throw Error(file_of(g), g.line,
                "cannot write " + item + " of " + g.title() + " bare: '" + v.text +
                    "' would not read back as one word");
  return v.text;
}

void name_check(const std::string& name, const Group& g, const std::string& what) {
  if (!bare_ok(name))
    throw Error(file_of(g), g.line, "cannot write " + what + " '" + name + "' in " + g.title());
}

void print_attribute(std::string& out, const Attribute& a, const Group& g, const std::string& pad) {
  name_check(a.name, g, "attribute name");
  const std::string item = "attribute '" + a.name + "'";
  if (!a.complex) {
    if (a.values.size() != 1)
      throw Error(file_of(g), a.line,
                  "simple " + item + " of " + g.title() + " holds " +
                      std::to_string(a.values.size()) + " values, not one");
    out += pad + a.name + " : " + value_text(a.values.front(), g, item) + " ;\n";
    return;
  }
  if (a.name == "values" && a.values.size() > 1) {
    out += pad + "values ( \\\n";
    for (size_t i = 0; i < a.values.size(); ++i)
      out += pad + "    " + value_text(a.values[i], g, item) +
             (i + 1 < a.values.size() ? ", \\\n" : " \\\n");
    out += pad + ") ;\n";
    return;
  }
  out += pad + a.name + " (";
  for (size_t i = 0; i < a.values.size(); ++i) {
    if (i) out += ", ";
    out += value_text(a.values[i], g, item);
  }
  out += ") ;\n";
}

void print_group(std::string& out, const Group& g, int level) {
  const std::string pad(4 * static_cast<size_t>(level), ' ');
  name_check(g.type, g, "group type");
  out += pad + g.type + " (";
  for (size_t i = 0; i < g.args.size(); ++i) {
    if (i) out += ", ";
    out += quote(g.args[i], g, "head argument " + std::to_string(i + 1));
  }
  out += ") {\n";
  const std::string inner = pad + "    ";
  for (const Attribute& a : g.attributes) print_attribute(out, a, g, inner);
  for (const Group& c : g.groups) print_group(out, c, level + 1);
  out += pad + "}\n";
}

}  // namespace

std::string print(const Group& g, int indent) {
  if (indent < 0) throw Error(file_of(g), g.line, "negative indent for " + g.title());
  std::string out;
  print_group(out, g, indent);
  return out;
}

}  // namespace obra::liberty

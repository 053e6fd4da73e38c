// The Liberty syntax tree: groups, simple and complex attributes, as read.
//
// The tree keeps Liberty's own structure and text; it does not interpret
// units or names. Every group and attribute remembers the file and line it
// came from, so that a caller that finds something wrong in it can say where.
#pragma once

#include <memory>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace obra::liberty {

// An error about Liberty text, located: what() is "file:line: message".
struct Error : std::runtime_error {
  std::string file;
  int line = 0;
  std::string message;
  Error(const std::string& file_, int line_, const std::string& message_);
};

struct Value {
  std::string text;
  bool quoted = false;
};

struct Attribute {
  std::string name;
  std::vector<Value> values;  // simple attribute: one value; complex: the list in ( )
  bool complex = false;       // name ( ... ) ;   versus   name : value ;
  int line = 0;
  std::shared_ptr<const std::string> file;  // shared by every node of one parse

  std::string where() const;  // "file:line" (or "line N" without a file)
};

struct Group {
  std::string type;                   // library, cell, pin, timing, cell_rise, pg_pin, ...
  std::vector<std::string> args;      // the ( ... ) of the group head, unquoted
  std::vector<Attribute> attributes;  // in file order
  std::vector<Group> groups;          // in file order
  int line = 0;
  std::shared_ptr<const std::string> file;

  const Attribute* attribute(const std::string& name) const;  // first, or nullptr
  // The text of the simple attribute `name`, or nullopt if the group has
  // none. An attribute of that name written in complex form is an error.
  std::optional<std::string> simple(const std::string& name) const;
  // As simple(), but a missing attribute is an Error naming the group, its
  // line and the attribute.
  std::string require(const std::string& name) const;
  std::vector<const Group*> children(const std::string& type) const;
  // The first child of `type` whose first head argument is `arg`, or nullptr.
  const Group* child(const std::string& type, const std::string& arg) const;

  std::string where() const;  // "file:line"
  std::string title() const;  // type ("arg", ...) as written in messages
};

// Structural equality: names, types, args, values (with their quoting) and
// nesting. Line numbers and file names are not compared, so a tree equals
// its printed and re-read copy.
bool operator==(const Value& a, const Value& b);
bool operator==(const Attribute& a, const Attribute& b);
bool operator==(const Group& a, const Group& b);
inline bool operator!=(const Value& a, const Value& b) { return !(a == b); }
inline bool operator!=(const Attribute& a, const Attribute& b) { return !(a == b); }
inline bool operator!=(const Group& a, const Group& b) { return !(a == b); }

// index_1("0.01, 0.02") and values("1, 2", "3, 4") -> numbers; a non-number
// (or an empty field, nan or inf) throws Error with the attribute's line.
std::vector<double> numbers(const Attribute& a);
std::vector<std::vector<double>> rows(const Attribute& a);  // one row per quoted string

}  // namespace obra::liberty

#include "plan/models.h"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "jobs/sha256.h"
#include "plan/plan.h"

namespace fs = std::filesystem;

namespace obra::plan {

namespace {

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

bool is_space(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

std::vector<std::string> read_lines(const std::string& path, const std::string& what) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error(what + ": cannot read " + path);
  std::vector<std::string> lines;
  for (std::string line; std::getline(in, line);) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

// A line without its end-of-line comment: ngspice's ';' anywhere, and '$'
// after white space.
std::string code_of(const std::string& line) {
  for (size_t i = 0; i < line.size(); ++i) {
    if (line[i] == ';') return line.substr(0, i);
    if (line[i] == '$' && (i == 0 || is_space(line[i - 1]))) return line.substr(0, i);
  }
  return line;
}

bool blank(const std::string& s) {
  return std::all_of(s.begin(), s.end(), is_space);
}

// STATEMENTS

// One statement: its first physical line, its last '+' continuation, and
// its code with the continuations joined, for reading names only. The
// lines themselves are copied as they are.
struct Statement {
  size_t first = 0, last = 0;
  std::string code;
};

// A '+' line continues the statement before it, across comment and blank
// lines (the kit's models_global.spice has comments between them).
std::vector<Statement> statements(const std::vector<std::string>& lines, const std::string& path) {
  std::vector<Statement> out;
  for (size_t i = 0; i < lines.size(); ++i) {
    const std::string& line = lines[i];
    const size_t start = line.find_first_not_of(" \t");
    if (start == std::string::npos || line[start] == '*') continue;
    if (line[start] == '+') {
      if (out.empty()) throw std::runtime_error(path + ":" + std::to_string(i + 1) + ": continuation line with no statement before it");
      out.back().last = i;
      out.back().code += " " + code_of(line.substr(start + 1));
      continue;
    }
    const std::string code = code_of(line);
    if (blank(code)) continue;
    out.push_back({i, i, code});
  }
  return out;
}

// Words of a statement; a quoted word loses its quotes.
std::vector<std::string> words_of(const std::string& code) {
  std::vector<std::string> words;
  size_t i = 0;
  while (i < code.size()) {
    while (i < code.size() && is_space(code[i])) ++i;
    if (i >= code.size()) break;
    if (code[i] == '"' || code[i] == '\'') {
      const size_t close = code.find(code[i], i + 1);
      const size_t end = close == std::string::npos ? code.size() : close;
      words.push_back(code.substr(i + 1, end - i - 1));
      i = end + 1;
      continue;
    }
    size_t e = i;
    while (e < code.size() && !is_space(code[e])) ++e;
    words.push_back(code.substr(i, e - i));
    i = e;
  }
  return words;
}

// ngspice reads any of .inc, .incl, ... .include.
bool is_include(const std::string& directive) {
  static const std::string include = ".include";
  return directive.size() >= 4 && include.compare(0, directive.size(), directive) == 0;
}

// The subcircuit an X line instantiates: the last word before the first
// key=value or "params:".
std::string x_family(const std::string& code, const std::string& where) {
  std::string joined;
  for (size_t i = 0; i < code.size(); ++i) {
    if (code[i] == '=') {
      while (!joined.empty() && is_space(joined.back())) joined.pop_back();
      joined += '=';
      while (i + 1 < code.size() && is_space(code[i + 1])) ++i;
      continue;
    }
    joined += code[i];
  }
  std::istringstream in(joined);
  std::vector<std::string> tokens;
  for (std::string t; in >> t;) {
    if (t.find('=') != std::string::npos || lower(t) == "params:") break;
    tokens.push_back(t);
  }
  if (tokens.size() < 2) throw std::runtime_error(where + ": instance " + (tokens.empty() ? std::string("?") : tokens[0]) + " names no subcircuit");
  return lower(tokens.back());
}

// Words that may name a .model: split at spaces, '=', brackets, quotes and commas.
void add_names(const std::string& code, std::set<std::string>& names) {
  std::string word;
  for (char c : code + " ") {
    if (is_space(c) || c == '=' || c == '(' || c == ')' || c == '{' || c == '}' || c == '\'' || c == '"' || c == ',') {
      if (!word.empty()) names.insert(lower(word));
      word.clear();
      continue;
    }
    word += c;
  }
}

// A binned card, nshort_model.12, answers to nshort_model.
std::string model_base(const std::string& name) {
  const size_t dot = name.rfind('.');
  if (dot == std::string::npos || dot + 1 == name.size()) return name;
  if (name.find_first_not_of("0123456789", dot + 1) != std::string::npos) return name;
  return name.substr(0, dot);
}

// What a netlist text defines and instantiates.
struct NetlistUse {
  std::set<std::string> defined;    // its own .subckt names
  std::set<std::string> instances;  // X lines' subcircuits
  std::set<std::string> names;      // every word, for .model cards
};

NetlistUse netlist_use(const std::string& text, const std::string& where) {
  const std::vector<std::string> lines = split_lines(text);
  NetlistUse use;
  for (const auto& st : statements(lines, where)) {
    const std::vector<std::string> words = words_of(st.code);
    const std::string head = lower(words[0]);
    if (head == ".subckt" && words.size() >= 2) use.defined.insert(lower(words[1]));
    if (head[0] == 'x') use.instances.insert(x_family(st.code, where + ":" + std::to_string(st.first + 1)));
    add_names(st.code, use.names);
  }
  return use;
}

// THE LIBRARY READ FLAT

struct Item {
  enum Kind { kStatement, kModel, kSubckt } kind = kStatement;
  std::string name;          // lower-case name of a .model or .subckt
  std::string spelled;       // as the kit writes it
  std::string where;         // file:line
  std::vector<std::string> lines;
  std::vector<std::string> instances;  // a block's X lines' subcircuits, less its own nested ones
  std::set<std::string> names;         // a block's words, for .model cards
};

class Library {
 public:
  std::vector<Item> items;
  std::set<std::string> files;

  void expand(const std::string& path, const std::string& section, const std::string& where) {
    if (std::find(open_.begin(), open_.end(), path) != open_.end())
      throw std::runtime_error(where + ": " + path + " includes itself");
    const std::vector<std::string> lines = read_lines(path, where);
    files.insert(path);
    open_.push_back(path);
    const std::vector<Statement> sts = statements(lines, path);
    const fs::path dir = fs::path(path).parent_path();
    const bool want = !section.empty();
    bool inside = !want, found = false, closed = false;
    std::string skipping;
    size_t skip_line = 0;
    for (size_t k = 0; k < sts.size(); ++k) {
      const Statement& st = sts[k];
      const std::string at = path + ":" + std::to_string(st.first + 1);
      const std::vector<std::string> words = words_of(st.code);
      const std::string head = lower(words[0]);
      if (!inside) {
        if (head == ".lib" && words.size() == 2 && lower(words[1]) == lower(section)) inside = found = true;
        continue;
      }
      if (!skipping.empty()) {
        if (head == ".endl") skipping.clear();
        continue;
      }
      if (head == ".endl") {
        if (!want) throw std::runtime_error(at + ": .endl with no .lib section open");
        closed = true;
        break;
      }
      if (head == ".lib") {
        // `.lib name` opens a section that only a reference reads;
        // `.lib file name` is such a reference.
        if (words.size() == 2) {
          skipping = words[1];
          skip_line = st.first + 1;
        } else if (words.size() >= 3) {
          expand(resolve(words[1], dir, at), words[2], at);
        } else {
          throw std::runtime_error(at + ": .lib names neither a section nor a file");
        }
        continue;
      }
      if (is_include(head)) {
        if (words.size() < 2) throw std::runtime_error(at + ": " + words[0] + " names no file");
        expand(resolve(words[1], dir, at), "", at);
        continue;
      }
      if (head == ".ends") throw std::runtime_error(at + ": .ends with no .subckt open");
      if (head == ".subckt") {
        k = block(lines, sts, k, path);
        continue;
      }
      Item item;
      item.where = at;
      item.lines.assign(lines.begin() + long(st.first), lines.begin() + long(st.last) + 1);
      if (head == ".model") {
        if (words.size() < 2) throw std::runtime_error(at + ": .model names no model");
        item.kind = Item::kModel;
        item.name = lower(words[1]);
        item.spelled = words[1];
      }
      items.push_back(std::move(item));
    }
    if (!skipping.empty())
      throw std::runtime_error(path + ":" + std::to_string(skip_line) + ": .lib " + skipping + " has no .endl");
    if (want && !found) throw std::runtime_error(where + ": " + path + " has no .lib section " + section);
    if (want && !closed) throw std::runtime_error(path + ": .lib section " + section + " has no .endl");
    open_.pop_back();
  }

 private:
  std::vector<std::string> open_;

  static std::string resolve(const std::string& written, const fs::path& dir, const std::string& at) {
    if (written.empty()) throw std::runtime_error(at + ": an empty file name");
    if (written[0] == '$' || written[0] == '~')
      throw std::runtime_error(at + ": '" + written + "' starts with an environment variable, which the model reduction does not expand");
    fs::path p(written);
    if (p.is_relative()) p = dir / p;
    return p.lexically_normal().string();
  }

  // The .subckt block from statement k to its .ends, nested blocks inside
  // it; returns the index of the .ends.
  size_t block(const std::vector<std::string>& lines, const std::vector<Statement>& sts, size_t k, const std::string& path) {
    const Statement& open = sts[k];
    const std::string at = path + ":" + std::to_string(open.first + 1);
    const std::vector<std::string> header = words_of(open.code);
    if (header.size() < 2) throw std::runtime_error(at + ": .subckt names no subcircuit");
    Item item;
    item.kind = Item::kSubckt;
    item.name = lower(header[1]);
    item.spelled = header[1];
    item.where = at;
    std::set<std::string> nested, used;
    int depth = 0;
    size_t end = k;
    for (; end < sts.size(); ++end) {
      const std::vector<std::string> words = words_of(sts[end].code);
      const std::string head = lower(words[0]);
      if (head == ".subckt") {
        ++depth;
        if (end != k && words.size() >= 2) nested.insert(lower(words[1]));
      } else if (head == ".ends") {
        if (--depth == 0) break;
      } else if (head[0] == 'x') {
        used.insert(x_family(sts[end].code, path + ":" + std::to_string(sts[end].first + 1)));
      }
      add_names(sts[end].code, item.names);
    }
    if (end == sts.size()) throw std::runtime_error(at + ": .subckt " + header[1] + " has no .ends");
    for (const auto& name : used)
      if (!nested.count(name)) item.instances.push_back(name);
    item.lines.assign(lines.begin() + long(open.first), lines.begin() + long(sts[end].last) + 1);
    items.push_back(std::move(item));
    return end;
  }
};

std::string under_root(const std::string& path, const std::string& root) {
  return fs::path(path).lexically_normal().lexically_relative(fs::path(root).lexically_normal()).generic_string();
}

}  // namespace

std::string model_file_name(const std::string& corner_name) { return "models_" + corner_name + ".spice"; }

std::vector<std::string> netlist_families(const std::string& text, const std::string& where) {
  const NetlistUse use = netlist_use(text, where);
  std::vector<std::string> out;
  for (const auto& name : use.instances)
    if (!use.defined.count(name)) out.push_back(name);
  return out;
}

ReducedModels reduce_models(const ModelRequest& request) {
  if (request.netlists.empty()) throw std::runtime_error("no netlists to reduce the model library for");
  if (request.kit_root.empty()) throw std::runtime_error("no kit folder to name the model files by");
  const std::string library = fs::path(request.library).lexically_normal().string();
  const std::string of_section = "section " + request.section + " of " + library;
  Library lib;
  lib.expand(library, request.section, "the model library");

  std::map<std::string, std::vector<size_t>> blocks;
  for (size_t i = 0; i < lib.items.size(); ++i)
    if (lib.items[i].kind == Item::kSubckt) blocks[lib.items[i].name].push_back(i);

  // Families the netlists instantiate
  std::set<std::string> kept, names;
  std::vector<std::string> queue;
  for (const auto& n : request.netlists) {
    const NetlistUse use = netlist_use(n.netlist, "the netlist of " + n.cell);
    names.insert(use.names.begin(), use.names.end());
    for (const auto& family : use.instances) {
      if (use.defined.count(family)) continue;
      if (!blocks.count(family))
        throw std::runtime_error(n.cell + ": device family " + family + " is not defined by " + of_section);
      if (kept.insert(family).second) queue.push_back(family);
    }
  }
  for (const auto& n : request.library_netlists) {
    const NetlistUse use = netlist_use(n.netlist, n.cell);
    names.insert(use.names.begin(), use.names.end());
    for (const auto& family : use.instances)
      if (!use.defined.count(family) && blocks.count(family) && kept.insert(family).second) queue.push_back(family);
  }

  // Subcircuits those instantiate in turn
  while (!queue.empty()) {
    const std::string name = queue.back();
    queue.pop_back();
    for (size_t i : blocks.at(name)) {
      const Item& item = lib.items[i];
      names.insert(item.names.begin(), item.names.end());
      for (const auto& used : item.instances) {
        if (!blocks.count(used))
          throw std::runtime_error(item.where + ": subcircuit " + item.spelled + " instantiates " + used + ", which " + of_section +
                                   " does not define");
        if (kept.insert(used).second) queue.push_back(used);
      }
    }
  }

  ReducedModels out;
  std::vector<std::pair<std::string, std::string>> read;
  for (const auto& f : lib.files) read.emplace_back(under_root(f, request.kit_root), f);
  std::sort(read.begin(), read.end());
  for (const auto& [relative, path] : read) out.files.push_back(path);
  std::map<std::string, std::string> spelled;
  for (const auto& name : kept) spelled.emplace(name, lib.items[blocks.at(name).front()].spelled);
  for (const auto& [name, as_written] : spelled) out.families.push_back(as_written);

  // Header
  std::ostringstream text;
  text << "* Reduced models of section " << request.section << " of $PDK_ROOT/" << under_root(library, request.kit_root) << ",\n"
       << "* generated by obra plan from the kit's library and section: every statement\n"
       << "* of the section outside a subcircuit, and the subcircuits of these families.\n"
       << "* families:";
  for (const auto& f : out.families) text << " " << f;
  text << "\n* kit files read (SHA-256, path under $PDK_ROOT):\n";
  for (const auto& [relative, path] : read) text << "* " << jobs::sha256_file(path) << "  " << relative << "\n";

  for (const Item& item : lib.items) {
    if (item.kind == Item::kSubckt && !kept.count(item.name)) continue;
    if (item.kind == Item::kModel && !names.count(item.name) && !names.count(model_base(item.name))) continue;
    for (const auto& line : item.lines) text << line << "\n";
  }
  out.text = text.str();
  return out;
}

void check_families(const std::string& model_file, const std::vector<CellNetlist>& netlist_files) {
  std::set<std::string> defined;
  for (const auto& st : statements(read_lines(model_file, "the model file"), model_file)) {
    const std::vector<std::string> words = words_of(st.code);
    if (lower(words[0]) == ".subckt" && words.size() >= 2) defined.insert(lower(words[1]));
  }
  for (const auto& n : netlist_files) {
    std::ifstream in(n.netlist, std::ios::binary);
    if (!in) throw std::runtime_error(n.cell + ": cannot read its netlist " + n.netlist);
    const std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    const NetlistUse use = netlist_use(text, n.netlist);
    if (use.defined.empty()) throw std::runtime_error(n.cell + ": " + n.netlist + " holds no .subckt");
    for (const auto& family : use.instances)
      if (!use.defined.count(family) && !defined.count(family))
        throw std::runtime_error(n.cell + ": device family " + family + ", used by " + n.netlist + ", is not defined by a .subckt of " +
                                 model_file);
  }
}

void check_families(const Plan& plan) {
  if (plan.corner.model_file.empty()) throw std::runtime_error("the plan names no model file: run obra plan");
  std::vector<CellNetlist> netlists;
  std::set<std::string> seen;
  auto add = [&](const std::string& cell, const std::string& path) {
    if (seen.insert(path).second) netlists.push_back({cell, path});
  };
  for (const auto& c : plan.cells) {
    add(c.name, c.netlist);
    add(c.name, c.sweep_netlist);
  }
  for (const auto* tables : {&plan.branches, &plan.capacitances})
    for (const auto& b : *tables) add(plan.arc(b.arc).cell, b.netlist);
  check_families(plan.corner.model_file, netlists);
}

}  // namespace obra::plan

// Liberty reader. A hand-written lexer and recursive descent over the whole
// file held in memory: the kit's tt library is 173k lines and must read in
// well under a second or two.
//
// This file also holds the small accessors and number readers declared in
// ast.h, so that the syntax tree and the text it came from live together.
#include "liberty/parser.h"

#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string_view>
#include <system_error>

namespace obra::liberty {

namespace {

std::string located(const std::string& file, int line, const std::string& message) {
  if (file.empty()) return "line " + std::to_string(line) + ": " + message;
  return file + ":" + std::to_string(line) + ": " + message;
}

std::string where_of(const std::shared_ptr<const std::string>& file, int line) {
  if (!file) return "line " + std::to_string(line);
  return *file + ":" + std::to_string(line);
}

const std::string& file_of(const std::shared_ptr<const std::string>& file) {
  static const std::string none;
  return file ? *file : none;
}

}  // namespace

// ---------------------------------------------------------------- ast.h

Error::Error(const std::string& file_, int line_, const std::string& message_)
    : std::runtime_error(located(file_, line_, message_)),
      file(file_),
      line(line_),
      message(message_) {}

std::string Attribute::where() const { return where_of(file, line); }
std::string Group::where() const { return where_of(file, line); }

std::string Group::title() const {
  std::string t = type + " (";
  for (size_t i = 0; i < args.size(); ++i) {
    if (i) t += ", ";
    t += "\"" + args[i] + "\"";
  }
  return t + ")";
}

const Attribute* Group::attribute(const std::string& name) const {
  for (const Attribute& a : attributes)
    if (a.name == name) return &a;
  return nullptr;
}

std::optional<std::string> Group::simple(const std::string& name) const {
  const Attribute* a = attribute(name);
  if (!a) return std::nullopt;
  if (a->complex || a->values.size() != 1)
    throw Error(file_of(a->file), a->line,
                "attribute '" + name + "' of " + title() +
                    " is written as 'name ( ... ) ;', expected 'name : value ;'");
  return a->values.front().text;
}

std::string Group::require(const std::string& name) const {
  std::optional<std::string> v = simple(name);
  if (!v)
    throw Error(file_of(file), line,
                title() + " (line " + std::to_string(line) + ") has no attribute '" + name + "'");
  return *v;
}

std::vector<const Group*> Group::children(const std::string& t) const {
  std::vector<const Group*> out;
  for (const Group& g : groups)
    if (g.type == t) out.push_back(&g);
  return out;
}

const Group* Group::child(const std::string& t, const std::string& arg) const {
  for (const Group& g : groups)
    if (g.type == t && !g.args.empty() && g.args.front() == arg) return &g;
  return nullptr;
}

bool operator==(const Value& a, const Value& b) {
  return a.quoted == b.quoted && a.text == b.text;
}

bool operator==(const Attribute& a, const Attribute& b) {
  return a.name == b.name && a.complex == b.complex && a.values == b.values;
}

bool operator==(const Group& a, const Group& b) {
  return a.type == b.type && a.args == b.args && a.attributes == b.attributes &&
         a.groups == b.groups;
}

namespace {

// Appends the comma-separated numbers of `text` to `out`.
void read_numbers(std::string_view text, const Attribute& a, std::vector<double>& out) {
  auto fail = [&](const std::string& why) {
    throw Error(file_of(a.file), a.line, "attribute '" + a.name + "': " + why);
  };
  size_t start = 0;
  while (true) {
    size_t comma = text.find(',', start);
    std::string_view field = text.substr(start, comma == std::string_view::npos
                                                    ? std::string_view::npos
                                                    : comma - start);
    size_t b = field.find_first_not_of(" \t\r\n");
    size_t e = field.find_last_not_of(" \t\r\n");
    if (b == std::string_view::npos)
      fail("empty number in \"" + std::string(text) + "\"");
    field = field.substr(b, e - b + 1);
    std::string_view digits = field;
    if (digits.front() == '+') digits.remove_prefix(1);  // from_chars takes no '+'
    double d = 0;
    auto [end, ec] = std::from_chars(digits.data(), digits.data() + digits.size(), d);
    if (ec != std::errc() || end != digits.data() + digits.size() || !std::isfinite(d))
      fail("'" + std::string(field) + "' is not a number");
    out.push_back(d);
    if (comma == std::string_view::npos) break;
    start = comma + 1;
  }
}

}  // namespace

std::vector<double> numbers(const Attribute& a) {
  std::vector<double> out;
  for (const Value& v : a.values) read_numbers(v.text, a, out);
  return out;
}

std::vector<std::vector<double>> rows(const Attribute& a) {
  std::vector<std::vector<double>> out;
  for (size_t i = 0; i < a.values.size(); ++i) {
    if (!a.values[i].quoted)
      throw Error(file_of(a.file), a.line,
                  "attribute '" + a.name + "': row " + std::to_string(i + 1) +
                      " is not a quoted string of numbers");
    out.emplace_back();
    read_numbers(a.values[i].text, a, out.back());
  }
  return out;
}

// ---------------------------------------------------------------- lexer

namespace {

enum class Tok { Word, String, LParen, RParen, LBrace, RBrace, Colon, Semi, Comma, End };

struct Token {
  Tok kind = Tok::End;
  std::string_view text;  // valid until the next token
  int line = 1;
  size_t pos = 0;  // offset of the token's first character
};

std::string describe(const Token& t) {
  switch (t.kind) {
    case Tok::Word: return "'" + std::string(t.text) + "'";
    case Tok::String: return "\"" + std::string(t.text) + "\"";
    case Tok::LParen: return "'('";
    case Tok::RParen: return "')'";
    case Tok::LBrace: return "'{'";
    case Tok::RBrace: return "'}'";
    case Tok::Colon: return "':'";
    case Tok::Semi: return "';'";
    case Tok::Comma: return "','";
    case Tok::End: return "end of file";
  }
  return "?";
}

bool is_space(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }

bool is_punct(char c) {
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',' ||
         c == '"';
}

class Lexer {
 public:
  Lexer(std::string_view src, const std::string& file) : src_(src), file_(file) {}

  Token next() {
    skip_space();
    Token t;
    t.line = line_;
    t.pos = pos_;
    if (pos_ >= src_.size()) return t;
    char c = src_[pos_];
    switch (c) {
      case '(': t.kind = Tok::LParen; break;
      case ')': t.kind = Tok::RParen; break;
      case '{': t.kind = Tok::LBrace; break;
      case '}': t.kind = Tok::RBrace; break;
      case ':': t.kind = Tok::Colon; break;
      case ';': t.kind = Tok::Semi; break;
      case ',': t.kind = Tok::Comma; break;
      case '"': return string(t);
      default: return word(t);
    }
    t.text = src_.substr(pos_, 1);
    ++pos_;
    return t;
  }

  // The leading white space of the line holding `pos`, and whether `pos` is
  // the first character on it after that white space.
  std::string_view indent_of(size_t pos, bool* first) const {
    size_t begin = src_.rfind('\n', pos == 0 ? 0 : pos - 1);
    begin = (begin == std::string_view::npos || pos == 0) ? 0 : begin + 1;
    size_t end = begin;
    while (end < src_.size() && (src_[end] == ' ' || src_[end] == '\t')) ++end;
    if (first) *first = end == pos;
    return src_.substr(begin, end - begin);
  }

 private:
  // A backslash, optional blanks, then the end of a line: a continuation.
  bool continuation_at(size_t p, size_t* after) const {
    if (src_[p] != '\\') return false;
    size_t q = p + 1;
    while (q < src_.size() && (src_[q] == ' ' || src_[q] == '\t' || src_[q] == '\r')) ++q;
    if (q < src_.size() && src_[q] == '\n') {
      if (after) *after = q + 1;
      return true;
    }
    return false;
  }

  void skip_space() {
    const size_t n = src_.size();
    while (pos_ < n) {
      char c = src_[pos_];
      size_t after = 0;
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (is_space(c)) {
        ++pos_;
      } else if (c == '/' && pos_ + 1 < n && src_[pos_ + 1] == '*') {
        const int opened = line_;
        size_t close = src_.find("*/", pos_ + 2);
        if (close == std::string_view::npos)
          throw ParseError(file_, opened, "comment '/*' is never closed by '*/'");
        for (size_t i = pos_; i < close; ++i)
          if (src_[i] == '\n') ++line_;
        pos_ = close + 2;
      } else if (c == '/' && pos_ + 1 < n && src_[pos_ + 1] == '/') {
        size_t eol = src_.find('\n', pos_);
        pos_ = eol == std::string_view::npos ? n : eol;
      } else if (continuation_at(pos_, &after)) {
        ++line_;
        pos_ = after;
      } else {
        break;
      }
    }
  }

  Token string(Token t) {
    const int opened = line_;
    const size_t begin = ++pos_;
    bool joined = false;  // a continuation inside: the text must be rebuilt
    while (true) {
      if (pos_ >= src_.size())
        throw ParseError(file_, opened, "string is never closed by '\"'");
      char c = src_[pos_];
      size_t after = 0;
      if (c == '"') break;
      if (c == '\n')
        throw ParseError(file_, opened, "string is not closed by '\"' before the end of the line");
      if (continuation_at(pos_, &after)) {
        joined = true;
        ++line_;
        pos_ = after;
        continue;
      }
      ++pos_;
    }
    t.kind = Tok::String;
    t.text = src_.substr(begin, pos_ - begin);
    ++pos_;  // the closing quote
    if (joined) {
      scratch_.clear();
      for (size_t i = 0; i < t.text.size(); ++i) {
        size_t after = 0;
        if (continuation_at(begin + i, &after)) {
          i = after - begin - 1;
          continue;
        }
        scratch_ += t.text[i];
      }
      t.text = scratch_;
    }
    return t;
  }

  Token word(Token t) {
    const size_t begin = pos_;
    const size_t n = src_.size();
    while (pos_ < n) {
      char c = src_[pos_];
      if (c == '\n' || is_space(c) || is_punct(c)) break;
      if (c == '/' && pos_ + 1 < n && (src_[pos_ + 1] == '*' || src_[pos_ + 1] == '/')) break;
      if (continuation_at(pos_, nullptr)) break;
      if (static_cast<unsigned char>(c) < 0x20 || c == 0x7f) {
        std::ostringstream msg;
        msg << "unexpected control character 0x" << std::hex
            << static_cast<int>(static_cast<unsigned char>(c));
        throw ParseError(file_, line_, msg.str());
      }
      ++pos_;
    }
    t.kind = Tok::Word;
    t.text = src_.substr(begin, pos_ - begin);
    return t;
  }

  std::string_view src_;
  const std::string& file_;
  size_t pos_ = 0;
  int line_ = 1;
  std::string scratch_;
};

// ---------------------------------------------------------------- parser

class Parser {
 public:
  Parser(std::string_view text, const std::string& name)
      : file_(std::make_shared<const std::string>(name)), lex_(text, *file_) {}

  Group parse() {
    advance();
    if (tok_.kind == Tok::End) fail(tok_.line, "no Liberty group in the text");
    if (tok_.kind == Tok::RBrace) fail(tok_.line, "'}' with no group open");
    if (tok_.kind != Tok::Word)
      fail(tok_.line, "expected a group such as 'library (name) {', found " + describe(tok_));
    Token name = tok_;
    advance();
    if (tok_.kind != Tok::LParen)
      fail(err_line(), "expected '(' after '" + std::string(name.text) +
                           "' at the start of the file, found " + describe(tok_));
    advance();
    std::vector<Value> head = list(name);
    if (tok_.kind != Tok::LBrace)
      fail(err_line(), "expected '{' after '" + std::string(name.text) +
                           " (...)': the file must hold one group, found " + describe(tok_));
    Group root = open_group(name, head);
    advance();
    body(root, 1, name.pos);
    if (tok_.kind == Tok::RBrace)
      fail(tok_.line, "'}' with no group open (" + root.title() + " of line " +
                          std::to_string(root.line) + " closed before it)");
    if (tok_.kind != Tok::End)
      fail(tok_.line, "unexpected " + describe(tok_) + " after the end of " + root.title() +
                          " (line " + std::to_string(root.line) + ")");
    return root;
  }

 private:
  static constexpr int kMaxDepth = 64;  // the kit nests 6 deep; more is garbage

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw ParseError(*file_, line, message);
  }

  void advance() {
    prev_ = tok_;
    tok_ = lex_.next();
  }

  // Where a missing ';', ')' or '{' belongs: on the line of the last good
  // token when the unexpected one has moved on to a later line.
  int err_line() const {
    return (tok_.kind == Tok::End || tok_.line > prev_.line) ? prev_.line : tok_.line;
  }

  Group open_group(const Token& name, const std::vector<Value>& head) {
    Group g;
    g.type = std::string(name.text);
    g.line = name.line;
    g.file = file_;
    g.args.reserve(head.size());
    for (const Value& v : head) g.args.push_back(v.text);
    return g;
  }

  // The items of '( ... )', the '(' already read; stops after ')'.
  std::vector<Value> list(const Token& name) {
    std::vector<Value> items;
    if (tok_.kind == Tok::RParen) {
      advance();
      return items;
    }
    while (true) {
      if (tok_.kind != Tok::Word && tok_.kind != Tok::String)
        fail(err_line(), "expected a value in '" + std::string(name.text) + " ( ... )', found " +
                             describe(tok_));
      items.push_back(Value{std::string(tok_.text), tok_.kind == Tok::String});
      advance();
      if (tok_.kind == Tok::Comma) {
        advance();
        continue;
      }
      if (tok_.kind == Tok::RParen) {
        advance();
        return items;
      }
      fail(err_line(), "expected ',' or ')' in '" + std::string(name.text) + " ( ... )', found " +
                           describe(tok_));
    }
  }

  // Statements up to and including the '}' that closes g; the '{' already
  // read. head_pos: where g's type name stands, for the indentation hint.
  void body(Group& g, int depth, size_t head_pos) {
    if (depth > kMaxDepth)
      fail(g.line, "groups nested more than " + std::to_string(kMaxDepth) + " deep");
    bool head_first = false;  // the head starts its line: its indent means something
    const std::string_view open_indent = lex_.indent_of(head_pos, &head_first);
    while (true) {
      switch (tok_.kind) {
        case Tok::RBrace: {
          if (head_first) note_indent(g, open_indent);
          advance();
          return;
        }
        case Tok::End: {
          std::string msg = g.title() + " opened here is never closed: end of file at line " +
                            std::to_string(tok_.line);
          if (!misfit_.empty()) msg += "; " + misfit_;
          fail(g.line, msg);
        }
        case Tok::Word:
          statement(g, depth);
          break;
        default:
          fail(tok_.line, "unexpected " + describe(tok_) + " in " + g.title() + " (line " +
                              std::to_string(g.line) + "): expected an attribute, a group or '}'");
      }
    }
  }

  // A '}' indented unlike the head of the group it closes is where a
  // missing '}' most likely is; remembered for the end-of-file message.
  void note_indent(const Group& g, std::string_view open_indent) {
    if (!misfit_.empty()) return;
    bool first = false;
    std::string_view close_indent = lex_.indent_of(tok_.pos, &first);
    if (first && close_indent != open_indent)
      misfit_ = "the '}' at line " + std::to_string(tok_.line) + " closes " + g.title() +
                " of line " + std::to_string(g.line) + " but is indented as for another group";
  }

  void statement(Group& g, int depth) {
    Token name = tok_;
    advance();
    if (tok_.kind == Tok::Colon) {
      advance();
      if (tok_.kind == Tok::Semi)
        fail(tok_.line, "attribute '" + std::string(name.text) + "' has no value");
      if (tok_.kind != Tok::Word && tok_.kind != Tok::String)
        fail(err_line(), "expected a value after '" + std::string(name.text) + " :', found " +
                             describe(tok_));
      Attribute a;
      a.name = std::string(name.text);
      a.values.push_back(Value{std::string(tok_.text), tok_.kind == Tok::String});
      a.line = name.line;
      a.file = file_;
      advance();
      if (tok_.kind != Tok::Semi)
        fail(err_line(), "expected ';' after '" + a.name + " : " + a.values.front().text +
                             "', found " + describe(tok_));
      advance();
      g.attributes.push_back(std::move(a));
      return;
    }
    if (tok_.kind != Tok::LParen)
      fail(err_line(), "expected ':' or '(' after '" + std::string(name.text) + "', found " +
                           describe(tok_));
    advance();
    std::vector<Value> items = list(name);
    if (tok_.kind == Tok::Semi) {
      Attribute a;
      a.name = std::string(name.text);
      a.values = std::move(items);
      a.complex = true;
      a.line = name.line;
      a.file = file_;
      advance();
      g.attributes.push_back(std::move(a));
      return;
    }
    if (tok_.kind == Tok::LBrace) {
      Group child = open_group(name, items);
      advance();
      body(child, depth + 1, name.pos);
      g.groups.push_back(std::move(child));
      return;
    }
    fail(err_line(), "expected ';' or '{' after '" + std::string(name.text) + " ( ... )', found " +
                         describe(tok_));
  }

  std::shared_ptr<const std::string> file_;
  Lexer lex_;
  Token tok_;
  Token prev_;
  std::string misfit_;
};

}  // namespace

Group parse_text(const std::string& text, const std::string& name) {
  return Parser(text, name).parse();
}

Group parse_file(const std::string& path) {
  std::error_code ec;
  if (std::filesystem::is_directory(path, ec))
    throw ParseError(path, 0, "is a folder, not a Liberty file");
  std::ifstream in(path, std::ios::binary);
  if (!in) throw ParseError(path, 0, "cannot open Liberty file");
  std::ostringstream buf;
  buf << in.rdbuf();
  if (in.bad()) throw ParseError(path, 0, "cannot read Liberty file");
  return parse_text(buf.str(), path);
}

}  // namespace obra::liberty

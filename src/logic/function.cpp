#include "logic/function.h"

#include <algorithm>
#include <cctype>

namespace obra::logic {

// Recursive descent over the Liberty grammar, one level per precedence:
//   or   := xor  (('|' | '+') xor)*
//   xor  := and  ('^' and)*
//   and  := not  (('&' | '*')? not)*      -- juxtaposition is AND
//   not  := '!' not | atom '\''*
//   atom := pin | '0' | '1' | '(' or ')'
class FunctionParser {
 public:
  explicit FunctionParser(Function& f) : f_(f), s_(f.text_) {}

  void run() {
    skip_space();
    if (pos_ == s_.size()) fail("empty function");
    f_.root_ = parse_or();
    skip_space();
    if (pos_ != s_.size()) {
      if (s_[pos_] == ')') fail("unmatched ')'");
      fail(std::string("unexpected character '") + s_[pos_] + "'");
    }
  }

 private:
  using Node = Function::Node;

  [[noreturn]] void fail(const std::string& what) const {
    throw LogicError("function \"" + s_ + "\": " + what + " at character " +
                     std::to_string(pos_ + 1));
  }

  void skip_space() {
    while (pos_ < s_.size() && std::isspace(static_cast<unsigned char>(s_[pos_]))) ++pos_;
  }

  static bool pin_start(char c) {
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
  }
  static bool pin_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }

  int add(Node n) {
    f_.nodes_.push_back(n);
    return static_cast<int>(f_.nodes_.size()) - 1;
  }
  int binary(Node::Kind k, int lhs, int rhs) {
    Node n{k};
    n.lhs = lhs;
    n.rhs = rhs;
    return add(n);
  }

  int parse_or() {
    int lhs = parse_xor();
    for (;;) {
      skip_space();
      if (pos_ < s_.size() && (s_[pos_] == '|' || s_[pos_] == '+')) {
        ++pos_;
        lhs = binary(Node::or_, lhs, parse_xor());
      } else {
        return lhs;
      }
    }
  }

  int parse_xor() {
    int lhs = parse_and();
    for (;;) {
      skip_space();
      if (pos_ < s_.size() && s_[pos_] == '^') {
        ++pos_;
        lhs = binary(Node::xor_, lhs, parse_and());
      } else {
        return lhs;
      }
    }
  }

  int parse_and() {
    int lhs = parse_not();
    for (;;) {
      skip_space();
      if (pos_ >= s_.size()) return lhs;
      char c = s_[pos_];
      if (c == '&' || c == '*') {
        ++pos_;
        lhs = binary(Node::and_, lhs, parse_not());
      } else if (pin_start(c) || c == '0' || c == '1' || c == '(' || c == '!') {
        lhs = binary(Node::and_, lhs, parse_not());  // "A B" is A & B
      } else {
        return lhs;
      }
    }
  }

  int parse_not() {
    skip_space();
    if (pos_ < s_.size() && s_[pos_] == '!') {
      ++pos_;
      Node n{Node::not_};
      n.lhs = parse_not();
      return add(n);
    }
    int atom = parse_atom();
    for (;;) {
      skip_space();
      if (pos_ < s_.size() && s_[pos_] == '\'') {
        ++pos_;
        Node n{Node::not_};
        n.lhs = atom;
        atom = add(n);
      } else {
        return atom;
      }
    }
  }

  int parse_atom() {
    skip_space();
    if (pos_ >= s_.size()) fail("expected a pin, constant, '(' or '!' but the text ends");
    char c = s_[pos_];
    if (c == '(') {
      ++pos_;
      int inner = parse_or();
      skip_space();
      if (pos_ >= s_.size()) fail("expected ')' but the text ends");
      if (s_[pos_] != ')') fail(std::string("expected ')' but found '") + s_[pos_] + "'");
      ++pos_;
      return inner;
    }
    if (c == '0' || c == '1') {
      ++pos_;
      if (pos_ < s_.size() && pin_char(s_[pos_])) fail("a pin name must not start with a digit");
      Node n{Node::constant};
      n.value = (c == '1');
      return add(n);
    }
    if (pin_start(c)) {
      size_t start = pos_;
      while (pos_ < s_.size() && pin_char(s_[pos_])) ++pos_;
      // Bus bit, e.g. D[3].
      if (pos_ < s_.size() && s_[pos_] == '[') {
        ++pos_;
        size_t digits = pos_;
        while (pos_ < s_.size() && std::isdigit(static_cast<unsigned char>(s_[pos_]))) ++pos_;
        if (pos_ == digits || pos_ >= s_.size() || s_[pos_] != ']') fail("malformed bus index");
        ++pos_;
      }
      std::string name = s_.substr(start, pos_ - start);
      auto& in = f_.inputs_;
      auto it = std::find(in.begin(), in.end(), name);
      Node n{Node::pin};
      n.input = static_cast<int>(it - in.begin());
      if (it == in.end()) in.push_back(name);
      return add(n);
    }
    fail(std::string("unexpected character '") + c + "'");
  }

  Function& f_;
  const std::string& s_;
  size_t pos_ = 0;
};

Function Function::parse(const std::string& text) {
  Function f;
  f.text_ = text;
  FunctionParser(f).run();
  return f;
}

bool Function::eval(const std::map<std::string, bool>& levels) const {
  if (root_ < 0) throw LogicError("function was never parsed (default-constructed)");
  // Every input is checked first, so a missing level fails whatever the other
  // levels are, not only when evaluation happens to reach it.
  std::vector<bool> pins(inputs_.size());
  for (size_t i = 0; i < inputs_.size(); ++i) {
    auto it = levels.find(inputs_[i]);
    if (it == levels.end())
      throw LogicError("function \"" + text_ + "\": no level given for input " + inputs_[i]);
    pins[i] = it->second;
  }
  return eval_node(root_, pins);
}

bool Function::eval_node(int node, const std::vector<bool>& pins) const {
  const Node& n = nodes_.at(node);
  switch (n.kind) {
    case Node::constant: return n.value;
    case Node::pin: return pins[n.input];
    case Node::not_: return !eval_node(n.lhs, pins);
    case Node::and_: return eval_node(n.lhs, pins) && eval_node(n.rhs, pins);
    case Node::or_: return eval_node(n.lhs, pins) || eval_node(n.rhs, pins);
    case Node::xor_: return eval_node(n.lhs, pins) != eval_node(n.rhs, pins);
  }
  throw LogicError("function \"" + text_ + "\": corrupt expression tree");
}

}  // namespace obra::logic

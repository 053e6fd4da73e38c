// A Liberty pin `function` as a Boolean expression over the cell's input pins.
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace obra::logic {

struct LogicError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

class Function {
 public:
  // Liberty syntax: `!` prefix and `'` postfix NOT; `&`, `*` and juxtaposition
  // (space) AND; `|` `+` OR; `^` XOR; parentheses; constants 0 and 1.
  // Precedence NOT > AND > XOR > OR. `text` is without its surrounding quotes.
  // Garbled text throws LogicError naming the text and the 1-based character.
  static Function parse(const std::string& text);

  // Pin names, in order of first appearance in the text.
  const std::vector<std::string>& inputs() const { return inputs_; }

  // Every pin of inputs() must be in `levels` (else LogicError naming it);
  // extra entries are ignored.
  bool eval(const std::map<std::string, bool>& levels) const;

  const std::string& text() const { return text_; }

 private:
  struct Node {
    enum Kind { constant, pin, not_, and_, or_, xor_ } kind;
    bool value = false;  // constant
    int input = -1;      // index into inputs_
    int lhs = -1, rhs = -1;
  };
  friend class FunctionParser;
  bool eval_node(int node, const std::vector<bool>& pins) const;

  std::string text_;
  std::vector<std::string> inputs_;
  std::vector<Node> nodes_;  // flat tree; children come before parents
  int root_ = -1;
};

}  // namespace obra::logic

#include "netlist/subckt.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

namespace obra::netlist {

namespace {

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

// One SPICE statement: its first physical line and its '+' continuations.
struct Statement {
  std::vector<std::string> tokens;
  int first = 0;  // 1-based physical lines
  int last = 0;
};

// Continuations joined, "w = 1" made "w=1", an inline " $ comment" dropped.
std::vector<std::string> tokenize(const std::string& text) {
  std::string s;
  for (size_t i = 0; i < text.size(); ++i) {
    char c = text[i];
    if (c == '$' && (i == 0 || std::isspace(static_cast<unsigned char>(text[i - 1])))) {
      // ngspice's inline comment runs to the end of the physical line only.
      while (i < text.size() && text[i] != '\n') ++i;
      s += ' ';
      continue;
    }
    if (c == '=') {
      while (!s.empty() && std::isspace(static_cast<unsigned char>(s.back()))) s.pop_back();
      s += '=';
      while (i + 1 < text.size() && std::isspace(static_cast<unsigned char>(text[i + 1]))) ++i;
      continue;
    }
    s += c;
  }
  std::istringstream in(s);
  std::vector<std::string> tokens;
  for (std::string t; in >> t;) tokens.push_back(t);
  return tokens;
}

std::string where(const std::string& path, int line) {
  return path + ":" + std::to_string(line);
}

Device parse_device(const Statement& st, const std::string& path) {
  const auto& t = st.tokens;
  Device d;
  d.name = t[0];
  d.line = st.first;
  const char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(d.name[0])));
  auto is_param = [](const std::string& tok) { return tok.find('=') != std::string::npos; };
  size_t first_param;
  if (kind == 'X' || kind == 'M') {
    first_param = std::find_if(t.begin() + 1, t.end(), is_param) - t.begin();
    if (first_param < 3)
      throw NetlistError(where(path, st.first) + ": device " + d.name +
                         " needs at least one node and a model before its parameters");
    d.nodes.assign(t.begin() + 1, t.begin() + static_cast<long>(first_param) - 1);
    d.model = t[first_param - 1];
  } else if (kind == 'R' || kind == 'C' || kind == 'L' || kind == 'D') {
    if (t.size() < 4 || is_param(t[1]) || is_param(t[2]))
      throw NetlistError(where(path, st.first) + ": device " + d.name +
                         " needs two nodes and a value or model");
    d.nodes = {t[1], t[2]};
    first_param = 3;
    if (!is_param(t[3])) {
      d.model = t[3];
      first_param = 4;
    }
  } else {
    throw NetlistError(where(path, st.first) + ": device " + d.name + ": element type '" +
                       std::string(1, kind) + "' is not expected in a cell subcircuit");
  }
  for (size_t i = first_param; i < t.size(); ++i) {
    const auto eq = t[i].find('=');
    if (eq == std::string::npos || eq == 0 || eq + 1 == t[i].size())
      throw NetlistError(where(path, st.first) + ": device " + d.name + ": \"" + t[i] +
                         "\" is not key=value");
    d.params[lower(t[i].substr(0, eq))] = t[i].substr(eq + 1);
  }
  return d;
}

bool model_is(const Device& d, const char* fet) {
  static const std::string prefix = "sky130_fd_pr__";
  const std::string m = lower(d.model);
  if (m.rfind(prefix, 0) != 0) return false;
  const std::string rest = m.substr(prefix.size());
  const std::string plain = std::string(fet) + "_";
  return rest.rfind(plain, 0) == 0 || rest.rfind("special_" + plain, 0) == 0;
}

}  // namespace

Subckt read_subckt(const std::string& path, const std::string& cell) {
  std::ifstream in(path);
  if (!in) throw NetlistError("cannot open netlist " + path + " (looking for " + cell + ")");

  std::vector<std::string> lines;
  for (std::string l; std::getline(in, l);) {
    if (!l.empty() && l.back() == '\r') l.pop_back();
    lines.push_back(l);
  }

  const std::string want = lower(cell);
  Subckt sub;
  bool inside = false;

  // Returns true when the cell's .ends has been read.
  auto take = [&](const Statement& st) -> bool {
    const std::string head = lower(st.tokens[0]);
    if (!inside) {
      if (head == ".subckt" && st.tokens.size() >= 2 && lower(st.tokens[1]) == want) {
        inside = true;
        sub.name = st.tokens[1];
        sub.line = st.first;
        for (size_t i = 2; i < st.tokens.size(); ++i) {
          // Ports end where subcircuit parameters begin.
          if (lower(st.tokens[i]) == "params:" || st.tokens[i].find('=') != std::string::npos)
            break;
          sub.ports.push_back(st.tokens[i]);
        }
      }
      return false;
    }
    if (head == ".ends") {
      std::string text;
      for (int i = sub.line; i <= st.last; ++i) text += lines[i - 1] + "\n";
      sub.text = std::move(text);
      return true;
    }
    if (head == ".subckt")
      throw NetlistError(where(path, sub.line) + ": .subckt " + sub.name +
                         " has no .ends before the .subckt at line " + std::to_string(st.first));
    if (head[0] == '.') return false;  // .param and the like: kept in text, not devices
    sub.devices.push_back(parse_device(st, path));
    return false;
  };

  Statement pending;
  std::string pending_text;
  bool have_pending = false;
  auto flush = [&]() -> bool {
    if (!have_pending) return false;
    have_pending = false;
    pending.tokens = tokenize(pending_text);
    return !pending.tokens.empty() && take(pending);
  };

  for (int n = 1; n <= static_cast<int>(lines.size()); ++n) {
    const std::string& l = lines[n - 1];
    const size_t start = l.find_first_not_of(" \t");
    if (start == std::string::npos || l[start] == '*') continue;  // blank or comment
    if (l[start] == '+') {
      if (!have_pending)
        throw NetlistError(where(path, n) + ": continuation line with no statement before it");
      pending_text += "\n" + l.substr(start + 1);
      pending.last = n;
      continue;
    }
    if (flush()) return sub;
    pending = Statement{};
    pending.first = pending.last = n;
    pending_text = l;
    have_pending = true;
  }
  if (flush()) return sub;
  if (inside)
    throw NetlistError(where(path, sub.line) + ": .subckt " + sub.name + " has no .ends");
  throw NetlistError("cell " + cell + " not found in " + path);
}

bool is_pfet(const Device& d) { return model_is(d, "pfet"); }
bool is_nfet(const Device& d) { return model_is(d, "nfet"); }

namespace {

// The supply reached through the channels of one kind of fet (pfets for the
// pull-up, nfets for the pull-down) from `net`.
std::string network_supply(const Subckt& s, const std::string& net, bool gate,
                           const std::set<std::string>& supplies, bool pull_up) {
  const std::string what = std::string(pull_up ? "pull-up" : "pull-down") + " of " + net + " in " + s.name;
  const char* kind = pull_up ? "pfet" : "nfet";
  std::vector<const Device*> pfets;  // the fets of this network's kind
  for (const auto& d : s.devices) {
    if (pull_up ? !is_pfet(d) : !is_nfet(d)) continue;
    if (d.nodes.size() < 3)
      throw NetlistError(what + ": " + kind + " " + d.name + " at line " + std::to_string(d.line) +
                         " has fewer than three nodes (d g s)");
    pfets.push_back(&d);
  }

  // Channel terminals next to the starting pfets.
  std::vector<std::string> frontier;
  for (const Device* p : pfets) {
    const auto& drain = p->nodes[0];
    const auto& g = p->nodes[1];
    const auto& source = p->nodes[2];
    if (gate) {
      if (g == net) frontier.insert(frontier.end(), {drain, source});
    } else {
      if (drain == net) frontier.push_back(source);
      if (source == net) frontier.push_back(drain);
    }
  }
  if (frontier.empty())
    throw NetlistError(what + ": no " + kind + " has its " +
                       (gate ? std::string("gate") : std::string("drain or source")) + " on " +
                       net);

  const std::set<std::string> ports(s.ports.begin(), s.ports.end());
  std::set<std::string> visited{net}, reached, stopped;
  while (!frontier.empty()) {
    const std::string node = frontier.back();
    frontier.pop_back();
    if (!visited.insert(node).second) continue;
    if (supplies.count(node)) {
      reached.insert(node);
      continue;
    }
    // The pull-up ends at the cell's boundary: another port (VGND, an output)
    // is not part of this net's network.
    if (ports.count(node)) {
      stopped.insert(node);
      continue;
    }
    for (const Device* p : pfets) {
      if (p->nodes[0] == node) frontier.push_back(p->nodes[2]);
      if (p->nodes[2] == node) frontier.push_back(p->nodes[0]);
    }
  }

  auto list = [](const std::set<std::string>& names) {
    std::string out;
    for (const auto& n : names) out += (out.empty() ? "" : ", ") + n;
    return out.empty() ? std::string("none") : out;
  };
  if (reached.size() == 1) return *reached.begin();
  if (reached.empty())
    throw NetlistError(what + ": reaches none of the supplies " + list(supplies) +
                       " (other ports reached: " + list(stopped) + ")");
  throw NetlistError(what + ": reaches several supplies: " + list(reached));
}

}  // namespace

std::string pullup_supply(const Subckt& s, const std::string& net, bool gate,
                          const std::set<std::string>& supplies) {
  return network_supply(s, net, gate, supplies, true);
}

std::string pulldown_supply(const Subckt& s, const std::string& net, bool gate,
                            const std::set<std::string>& grounds) {
  return network_supply(s, net, gate, grounds, false);
}

}  // namespace obra::netlist

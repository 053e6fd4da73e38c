// Small helpers shared by the unit tests: a scratch folder per test, a file's
// text, a SPICE number with its scale suffix, and the kit's tt Liberty.
#pragma once
#include <unistd.h>

#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "liberty/parser.h"

namespace obra::test {

// A fresh, empty folder under the system's temporary folder, named by the
// suite, the test and the process, so tests never share one, not even
// between two test runs at once.
inline std::filesystem::path scratch(const std::string& suite, const std::string& name) {
  std::filesystem::path d =
      std::filesystem::temp_directory_path() / ("obra_" + suite + "_" + name + "_" + std::to_string(::getpid()));
  std::filesystem::remove_all(d);
  std::filesystem::create_directories(d);
  return d;
}

// The whole text of a file; a missing file is an error naming it.
inline std::string slurp(const std::filesystem::path& p) {
  std::ifstream in(p, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + p.string());
  std::ostringstream s;
  s << in.rdbuf();
  return s.str();
}

// The SPICE scale suffixes (case-insensitive; "meg" before "m"); letters
// after the suffix are units and ignored, as ngspice does.
inline double spice_value(const std::string& text) {
  size_t used = 0;
  double v = std::stod(text, &used);
  std::string rest;
  for (size_t i = used; i < text.size(); ++i) rest += static_cast<char>(std::tolower(static_cast<unsigned char>(text[i])));
  if (rest.rfind("meg", 0) == 0) return v * 1e6;
  if (rest.empty()) return v;
  switch (rest[0]) {
    case 'f': return v * 1e-15;
    case 'p': return v * 1e-12;
    case 'n': return v * 1e-9;
    case 'u': return v * 1e-6;
    case 'm': return v * 1e-3;
    case 'k': return v * 1e3;
  }
  throw std::runtime_error("not a SPICE number: " + text);
}

// The kit's tt Liberty, parsed once per test binary.
inline const liberty::Group& kit_library() {
  static const liberty::Group lib = [] {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set: the kit's Liberty cannot be read");
    return liberty::parse_file((std::filesystem::path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" /
                                "sky130_fd_sc_hd__tt_025C_1v80.lib").string());
  }();
  return lib;
}

}  // namespace obra::test

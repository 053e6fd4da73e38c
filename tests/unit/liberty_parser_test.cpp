// Liberty reader and printer: the grammar, its errors, the round trip, and
// the kit's own tt library when the kit is installed.
#include <gtest/gtest.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <string>

#include "liberty/parser.h"
#include "liberty/printer.h"

namespace fs = std::filesystem;
using namespace obra::liberty;

namespace {

const fs::path kData = fs::path(__FILE__).parent_path() / "data" / "liberty";

// The ParseError that parsing `text` raises; fails the test if none.
ParseError error_of(const std::string& text) {
  try {
    parse_text(text, "garbled.lib");
  } catch (const ParseError& e) {
    return e;
  }
  ADD_FAILURE() << "no ParseError for:\n" << text;
  return ParseError("", -1, "none");
}

}  // namespace

TEST(LibertyParser, ReadsTheSmallLibrary) {
  Group lib = parse_file((kData / "small.lib").string());
  EXPECT_EQ(lib.type, "library");
  ASSERT_EQ(lib.args.size(), 1u);
  EXPECT_EQ(lib.args[0], "small_lib");
  EXPECT_EQ(lib.line, 3);  // after a two-line comment
  EXPECT_EQ(lib.require("delay_model"), "table_lookup");
  EXPECT_EQ(lib.require("default_wire_load_mode"), "top");
  EXPECT_FALSE(lib.attribute("default_wire_load_mode")->values[0].quoted);
  EXPECT_TRUE(lib.attribute("time_unit")->values[0].quoted);

  const Group* cell = lib.child("cell", "inv_1");
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(cell->require("area"), "3.75");
  EXPECT_EQ(cell->children("pin").size(), 2u);
  const Group* y = cell->child("pin", "Y");
  ASSERT_NE(y, nullptr);
  EXPECT_EQ(y->require("function"), "(!A)");
  ASSERT_EQ(y->children("timing").size(), 1u);
  const Group* timing = y->children("timing")[0];
  EXPECT_TRUE(timing->args.empty());  // timing () {
  EXPECT_EQ(timing->line, 33);
  const Group* rise = timing->child("cell_rise", "del_1_2_3");
  ASSERT_NE(rise, nullptr);
  EXPECT_EQ(rise->line, 36);
  EXPECT_EQ(lib.child("cell", "nand2_1"), nullptr);
  EXPECT_EQ(lib.attribute("no_such"), nullptr);
  EXPECT_FALSE(lib.simple("no_such").has_value());
}

TEST(LibertyParser, ComplexAttributesAndDefine) {
  Group lib = parse_file((kData / "small.lib").string());
  const Attribute* def = lib.attribute("define");
  ASSERT_NE(def, nullptr);
  EXPECT_TRUE(def->complex);
  ASSERT_EQ(def->values.size(), 3u);
  EXPECT_EQ(def->values[0].text, "def_sim_opt");
  EXPECT_EQ(def->values[1].text, "library");
  EXPECT_EQ(def->values[2].text, "string");
  EXPECT_FALSE(def->values[0].quoted);

  const Attribute* unit = lib.attribute("capacitive_load_unit");
  ASSERT_NE(unit, nullptr);
  ASSERT_EQ(unit->values.size(), 2u);
  EXPECT_EQ(unit->values[0].text, "1.0000000000");
  EXPECT_FALSE(unit->values[0].quoted);
  EXPECT_EQ(unit->values[1].text, "pf");
  EXPECT_TRUE(unit->values[1].quoted);

  int maps = 0;
  for (const Attribute& a : lib.attributes)
    if (a.name == "voltage_map") ++maps;
  EXPECT_EQ(maps, 2);
  // A complex attribute read as a simple one is an error, not a guess.
  EXPECT_THROW(lib.simple("capacitive_load_unit"), Error);
}

TEST(LibertyParser, ContinuationLinesAndComments) {
  Group lib = parse_file((kData / "small.lib").string());
  // nom_voltage \ <newline> : 1.8 ;
  EXPECT_EQ(lib.require("nom_voltage"), "1.8");
  EXPECT_EQ(lib.attribute("nom_voltage")->line, 12);
  // A line comment after a statement does not swallow the next one.
  EXPECT_EQ(lib.attribute("default_wire_load_mode")->line, 11);

  const Group* rise = lib.child("cell", "inv_1")->child("pin", "Y")->children("timing")[0]
                          ->child("cell_rise", "del_1_2_3");
  const Attribute* values = rise->attribute("values");
  ASSERT_NE(values, nullptr);
  EXPECT_EQ(values->values.size(), 2u);
  auto r = rows(*values);
  ASSERT_EQ(r.size(), 2u);
  EXPECT_EQ(r[1], (std::vector<double>{0.40, 0.44, 0.70}));

  // Continuation inside a string, comments between every token.
  Group g = parse_text(
      "g /* a */ ( /* b */ x ) // c\n"
      "{ s : \"ab\\\n"
      "cd\" ; /* multi\n"
      "line */ t : 1 ;\n"
      "}\n",
      "inline");
  EXPECT_EQ(g.args, std::vector<std::string>{"x"});
  EXPECT_EQ(g.require("s"), "abcd");
  EXPECT_EQ(g.attribute("t")->line, 4);
}

TEST(LibertyParser, NumbersAndRows) {
  Group g = parse_text(
      "t () {\n"
      "  index_1(\"0.01, +0.5, 1.5e+00\");\n"
      "  fanout_length( 1, 23.2746);\n"
      "  bad_1(\"0.01, x\");\n"
      "  bad_2(\"0.01,, 2\");\n"
      "  bad_3(\"nan\");\n"
      "  bare_values(1, 2);\n"
      "}\n",
      "numbers.lib");
  EXPECT_EQ(numbers(*g.attribute("index_1")), (std::vector<double>{0.01, 0.5, 1.5}));
  EXPECT_EQ(numbers(*g.attribute("fanout_length")), (std::vector<double>{1, 23.2746}));
  for (const char* bad : {"bad_1", "bad_2", "bad_3"}) {
    try {
      numbers(*g.attribute(bad));
      ADD_FAILURE() << bad << " read as numbers";
    } catch (const Error& e) {
      EXPECT_NE(std::string(e.what()).find("numbers.lib:"), std::string::npos) << e.what();
      EXPECT_NE(std::string(e.what()).find(bad), std::string::npos) << e.what();
    }
  }
  try {
    numbers(*g.attribute("bad_1"));
  } catch (const Error& e) {
    EXPECT_EQ(e.line, 4);
  }
  // A table row must be a quoted string.
  EXPECT_THROW(rows(*g.attribute("bare_values")), Error);
}

TEST(LibertyParser, RequireNamesGroupLineAndAttribute) {
  Group lib = parse_file((kData / "small.lib").string());
  const Group* pin = lib.child("cell", "inv_1")->child("pin", "A");
  try {
    pin->require("max_transition");
    FAIL() << "require of a missing attribute returned";
  } catch (const Error& e) {
    const std::string what = e.what();
    EXPECT_NE(what.find("small.lib:26:"), std::string::npos) << what;
    EXPECT_NE(what.find("pin (\"A\")"), std::string::npos) << what;
    EXPECT_NE(what.find("max_transition"), std::string::npos) << what;
    EXPECT_EQ(e.line, 26);
  }
}

TEST(LibertyParser, GarbledTextFailsAtItsLine) {
  struct Case {
    const char* text;
    int line;
    const char* says;
  };
  const Case cases[] = {
      // a missing '}': the unclosed group's head, and the misindented '}'
      {"library (x) {\n  cell (a) {\n    pin (A) {\n      direction : input ;\n  }\n}\n", 1,
       "never closed"},
      {"library (x) {\n  cell (a) {\n    pin (A) {\n      direction : input ;\n  }\n}\n", 1,
       "'}' at line 5"},
      // an unterminated string: the line it starts on
      {"library (x) {\n  a : 1 ;\n  b : \"open ;\n  c : 2 ;\n}\n", 3, "string"},
      {"library (x) {\n  a : 1 ;\n  b : \"open", 3, "string"},
      // an attribute without a value
      {"library (x) {\n  a : 1 ;\n  name : ;\n}\n", 3, "'name' has no value"},
      // a stray '}'
      {"library (x) {\n  a : 1 ;\n}\n}\n", 4, "'}' with no group open"},
      {"}\n", 1, "'}' with no group open"},
      // a token where ';' is needed: on the same line, and at the end of a line
      {"library (x) {\n  a : 1 2 ;\n}\n", 2, "expected ';'"},
      {"library (x) {\n  a : 1\n  b : 2 ;\n}\n", 2, "expected ';'"},
      // a token where ';' or '{' is needed after ( ... )
      {"library (x) {\n  index_1 (\"1, 2\")\n  b : 2 ;\n}\n", 2, "expected ';' or '{'"},
      {"library (x) {\n  cell (a) b\n}\n", 2, "expected ';' or '{'"},
      // an unterminated comment: the line it opens on
      {"library (x) {\n  a : 1 ;\n  /* never\n  closed\n}\n", 3, "comment"},
      // a bare expression where a value is needed
      {"library (x) {\n  function : (!A) ;\n}\n", 2, "expected a value"},
      // a missing ')' and a missing ','
      {"library (x) {\n  values (\"1\", \"2\" ;\n}\n", 2, "expected ',' or ')'"},
      {"library (x) {\n  values (\"1\" \"2\") ;\n}\n", 2, "expected ',' or ')'"},
      // text after the library, and an empty file
      {"library (x) {\n}\nlibrary (y) {\n}\n", 3, "after the end"},
      {"/* nothing */\n", 2, "no Liberty group"},
      {"library (x) {\n  a : 1 ;\n  \x01 : 2 ;\n}\n", 3, "control character"},
  };
  for (const Case& c : cases) {
    ParseError e = error_of(c.text);
    EXPECT_EQ(e.line, c.line) << c.text << "\n-> " << e.what();
    EXPECT_EQ(e.file, "garbled.lib");
    const std::string what = e.what();
    EXPECT_EQ(what.rfind("garbled.lib:" + std::to_string(c.line) + ": ", 0), 0u) << what;
    EXPECT_NE(what.find(c.says), std::string::npos) << what;
  }
}

TEST(LibertyParser, MissingFileFailsNamingIt) {
  const std::string path = (kData / "no_such_library.lib").string();
  try {
    parse_file(path);
    FAIL() << "a missing file parsed";
  } catch (const ParseError& e) {
    EXPECT_EQ(e.line, 0);
    EXPECT_EQ(e.file, path);
    EXPECT_NE(std::string(e.what()).find("no_such_library.lib"), std::string::npos);
  }
  EXPECT_THROW(parse_file(kData.string()), ParseError);  // a folder
}

TEST(LibertyPrinter, RoundTripsTheSmallLibrary) {
  Group lib = parse_file((kData / "small.lib").string());
  const std::string text = print(lib);
  Group again = parse_text(text, "printed");
  EXPECT_TRUE(again == lib) << text;
  EXPECT_EQ(print(again), text);  // and the printed form is stable
  // A changed value is seen by the comparison.
  again.groups[0].attributes[0].values[0].text = "1.9";
  EXPECT_FALSE(again == lib);
}

TEST(LibertyPrinter, WritesLibertysLayout) {
  Group g = parse_text(
      "cell_rise (\"del_1_2_2\") {\n"
      "  index_1(\"0.01, 1.5\");\n"
      "  index_2(\"0.0005, 0.1\");\n"
      "  values(\"1, 2\", \\\n  \"3, 4\");\n"
      "  unit(1.0, \"pf\");\n"
      "  mode : top;\n"
      "  pin(A) { direction : input; }\n"
      "}\n",
      "layout");
  EXPECT_EQ(print(g, 1),
            "    cell_rise (\"del_1_2_2\") {\n"
            "        index_1 (\"0.01, 1.5\") ;\n"
            "        index_2 (\"0.0005, 0.1\") ;\n"
            "        values ( \\\n"
            "            \"1, 2\", \\\n"
            "            \"3, 4\" \\\n"
            "        ) ;\n"
            "        unit (1.0, \"pf\") ;\n"
            "        mode : top ;\n"
            "        pin (\"A\") {\n"
            "            direction : input ;\n"
            "        }\n"
            "    }\n");
}

TEST(LibertyPrinter, RefusesTextLibertyCannotCarry) {
  Group g;
  g.type = "cell";
  g.args = {"a"};
  g.attributes.push_back(Attribute{"function", {Value{"say \"no\"", true}}, false, 0, nullptr});
  EXPECT_THROW(print(g), Error);
  g.attributes[0] = Attribute{"function", {Value{"A B", false}}, false, 0, nullptr};
  EXPECT_THROW(print(g), Error);
  g.attributes[0] = Attribute{"function", {}, false, 0, nullptr};
  EXPECT_THROW(print(g), Error);
  g.attributes[0] = Attribute{"function", {Value{"(A&B)", true}}, false, 0, nullptr};
  EXPECT_EQ(parse_text(print(g), "ok"), g);
}

// The kit's tt library: parsed in well under 5 s, its cells and tables
// readable, and printed back to an equal tree. Without PDK_ROOT there is no
// kit to read; with PDK_ROOT set the file must be there.
TEST(LibertyParser, ReadsTheKitTtLibrary) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set: the kit's Liberty cannot be read";
  const fs::path path = fs::path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" /
                        "sky130_fd_sc_hd__tt_025C_1v80.lib";
  ASSERT_TRUE(fs::exists(path)) << "PDK_ROOT is set but " << path << " is missing";

  auto t0 = std::chrono::steady_clock::now();
  Group lib = parse_file(path.string());
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  EXPECT_LT(seconds, 5.0);
  std::cout << "[ kit tt ] parsed in " << seconds << " s\n";

  EXPECT_EQ(lib.args, std::vector<std::string>{"sky130_fd_sc_hd__tt_025C_1v80"});
  EXPECT_EQ(lib.require("time_unit"), "1ns");
  EXPECT_GT(lib.children("cell").size(), 400u);
  const Group* cell = lib.child("cell", "sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
  ASSERT_NE(cell, nullptr);
  const Group* y = cell->child("pin", "Y");
  ASSERT_NE(y, nullptr);
  ASSERT_FALSE(y->children("timing").empty());
  const Group* rise = y->children("timing")[0]->children("cell_rise").at(0);
  EXPECT_EQ(numbers(*rise->attribute("index_1")).size(), 7u);
  EXPECT_EQ(rows(*rise->attribute("values")).size(), 7u);

  Group again = parse_text(print(lib), "printed kit");
  EXPECT_TRUE(again == lib);
}

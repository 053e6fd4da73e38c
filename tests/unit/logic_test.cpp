// Liberty functions, Boolean difference, timing senses and `when` strings.
#include <gtest/gtest.h>

#include "logic/arc_logic.h"
#include "logic/function.h"

using namespace obra::logic;

namespace {

ArcLogic arc(const std::string& function, const std::string& input) {
  return derive_arc(Function::parse(function), input);
}

// The thrown message, so a test can say what it must name.
template <class F>
std::string error_of(F&& f) {
  try {
    f();
  } catch (const LogicError& e) {
    return e.what();
  }
  ADD_FAILURE() << "no LogicError thrown";
  return "";
}

}  // namespace

TEST(Function, InputsInOrderOfFirstAppearance) {
  auto f = Function::parse("(!B&A) | (B&C) | A");
  EXPECT_EQ(f.inputs(), (std::vector<std::string>{"B", "A", "C"}));
  EXPECT_EQ(f.text(), "(!B&A) | (B&C) | A");
}

TEST(Function, EveryOperatorSpelling) {
  for (const char* and_text : {"A&B", "A*B", "A B", "(A)(B)"}) {
    auto f = Function::parse(and_text);
    EXPECT_TRUE(f.eval({{"A", true}, {"B", true}})) << and_text;
    EXPECT_FALSE(f.eval({{"A", true}, {"B", false}})) << and_text;
  }
  for (const char* or_text : {"A|B", "A+B"}) {
    auto f = Function::parse(or_text);
    EXPECT_TRUE(f.eval({{"A", false}, {"B", true}})) << or_text;
    EXPECT_FALSE(f.eval({{"A", false}, {"B", false}})) << or_text;
  }
  auto x = Function::parse("A^B");
  EXPECT_TRUE(x.eval({{"A", true}, {"B", false}}));
  EXPECT_FALSE(x.eval({{"A", true}, {"B", true}}));
  EXPECT_TRUE(Function::parse("(A|B)'").eval({{"A", false}, {"B", false}}));
  EXPECT_TRUE(Function::parse("!A'").eval({{"A", true}}));  // double negation
  EXPECT_TRUE(Function::parse("A'B").eval({{"A", false}, {"B", true}}));
  EXPECT_TRUE(Function::parse("1").eval({}));
  EXPECT_FALSE(Function::parse("0 | A&0").eval({{"A", true}}));
  EXPECT_TRUE(Function::parse("D[3] & SLEEP_B").eval({{"D[3]", true}, {"SLEEP_B", true}}));
}

TEST(Function, PrecedenceNotAndXorOr) {
  // "A | B & C" is A | (B & C); it differs from (A | B) & C at A=1, C=0 only.
  auto loose = Function::parse("A | B & C");
  auto tight = Function::parse("(A | B) & C");
  int differ = 0;
  for (int v = 0; v < 8; ++v) {
    std::map<std::string, bool> l{{"A", v & 4}, {"B", v & 2}, {"C", v & 1}};
    if (loose.eval(l) != tight.eval(l)) {
      ++differ;
      EXPECT_TRUE(l["A"] && !l["C"]);
      EXPECT_TRUE(loose.eval(l));
    }
  }
  EXPECT_EQ(differ, 2);  // B either way
  // AND above XOR: A ^ B & C is A ^ (B & C); at A=1 B=1 C=0 it is 1, (A^B)&C is 0.
  std::map<std::string, bool> l{{"A", true}, {"B", true}, {"C", false}};
  EXPECT_TRUE(Function::parse("A ^ B & C").eval(l));
  EXPECT_FALSE(Function::parse("(A ^ B) & C").eval(l));
  // XOR above OR: A | B ^ C is A | (B ^ C); at A=1 B=0 C=1 it is 1, (A|B)^C is 0.
  std::map<std::string, bool> m{{"A", true}, {"B", false}, {"C", true}};
  EXPECT_TRUE(Function::parse("A | B ^ C").eval(m));
  EXPECT_FALSE(Function::parse("(A | B) ^ C").eval(m));
  // NOT above AND: !A & B is (!A) & B.
  EXPECT_TRUE(Function::parse("!A & B").eval({{"A", false}, {"B", true}}));
  EXPECT_FALSE(Function::parse("!A & B").eval({{"A", true}, {"B", false}}));
}

TEST(Function, GarbledTextThrowsNamingTextAndPosition) {
  EXPECT_NE(error_of([] { Function::parse("A &"); }).find("\"A &\""), std::string::npos);
  EXPECT_NE(error_of([] { Function::parse("A &"); }).find("character 4"), std::string::npos);
  EXPECT_NE(error_of([] { Function::parse("(A"); }).find("expected ')'"), std::string::npos);
  EXPECT_NE(error_of([] { Function::parse("(A"); }).find("character 3"), std::string::npos);
  std::string dollar = error_of([] { Function::parse("A $ B"); });
  EXPECT_NE(dollar.find("'$'"), std::string::npos) << dollar;
  EXPECT_NE(dollar.find("character 3"), std::string::npos) << dollar;
  EXPECT_THROW(Function::parse(""), LogicError);
  EXPECT_THROW(Function::parse("A)"), LogicError);
  EXPECT_THROW(Function::parse("!"), LogicError);
  EXPECT_THROW(Function::parse("A | | B"), LogicError);
  EXPECT_THROW(Function::parse("1A"), LogicError);
  EXPECT_THROW(Function::parse("D[ ]"), LogicError);
}

TEST(Function, EvalWithMissingInputThrows) {
  auto f = Function::parse("A | B");
  std::string e = error_of([&] { f.eval({{"A", true}}); });  // A alone decides, still an error
  EXPECT_NE(e.find("B"), std::string::npos) << e;
  EXPECT_THROW(Function().eval({}), LogicError);
}

TEST(Sense, LibertyNamesRoundTrip) {
  for (Sense s : {Sense::positive_unate, Sense::negative_unate, Sense::non_unate})
    EXPECT_EQ(parse_sense(liberty_name(s)), s);
  EXPECT_THROW(parse_sense("positive"), LogicError);
  EXPECT_THROW(parse_sense(""), LogicError);
  EXPECT_THROW(parse_sense("Positive_Unate"), LogicError);
}

TEST(DeriveArc, Inverter) {
  for (const char* text : {"!A", "A'", "(!A)"}) {
    auto a = arc(text, "A");
    EXPECT_EQ(a.related_pin, "A");
    EXPECT_EQ(a.sense, Sense::negative_unate) << text;
    ASSERT_EQ(a.states.size(), 1u) << text;
    EXPECT_EQ(a.states[0].when(), "");
    EXPECT_TRUE(a.states[0].levels.empty());
  }
}

TEST(DeriveArc, Buffer) {
  auto a = arc("A", "A");
  EXPECT_EQ(a.sense, Sense::positive_unate);
  ASSERT_EQ(a.states.size(), 1u);
  EXPECT_EQ(a.states[0].when(), "");
}

TEST(DeriveArc, XorIsNonUnateWithTwoStates) {
  auto a = arc("A ^ B", "A");
  EXPECT_EQ(a.sense, Sense::non_unate);
  ASSERT_EQ(a.states.size(), 2u);
  EXPECT_EQ(a.states[0].when(), "!B");
  EXPECT_EQ(a.states[0].sense, Sense::positive_unate);
  EXPECT_EQ(a.states[1].when(), "B");
  EXPECT_EQ(a.states[1].sense, Sense::negative_unate);

  auto b = arc("A ^ B", "B");
  EXPECT_EQ(b.sense, Sense::non_unate);
  ASSERT_EQ(b.states.size(), 2u);
  EXPECT_EQ(b.states[0].when(), "!A");
  EXPECT_EQ(b.states[0].sense, Sense::positive_unate);
  EXPECT_EQ(b.states[1].when(), "A");
  EXPECT_EQ(b.states[1].sense, Sense::negative_unate);
}

TEST(DeriveArc, IsolationCells) {
  // isobufsrc: A passes while SLEEP is low.
  auto a = arc("A | SLEEP", "A");
  EXPECT_EQ(a.sense, Sense::positive_unate);
  ASSERT_EQ(a.states.size(), 1u);
  EXPECT_EQ(a.states[0].when(), "!SLEEP");

  auto sleep = arc("A & !SLEEP", "SLEEP");
  EXPECT_EQ(sleep.sense, Sense::negative_unate);
  ASSERT_EQ(sleep.states.size(), 1u);
  EXPECT_EQ(sleep.states[0].when(), "A");
  EXPECT_EQ(sleep.states[0].levels, (std::map<std::string, bool>{{"A", true}}));

  auto sleep_b = arc("SLEEP_B & A", "SLEEP_B");
  EXPECT_EQ(sleep_b.sense, Sense::positive_unate);
  ASSERT_EQ(sleep_b.states.size(), 1u);
  EXPECT_EQ(sleep_b.states[0].when(), "A");
  auto a2 = arc("SLEEP_B & A", "A");
  EXPECT_EQ(a2.sense, Sense::positive_unate);
  EXPECT_EQ(a2.states.at(0).when(), "SLEEP_B");
}

TEST(DeriveArc, UnequalInputsInBothOrdersSwapSenses) {
  auto ab = Function::parse("A & !B");
  auto ba = Function::parse("!A & B");
  EXPECT_EQ(derive_arc(ab, "A").sense, Sense::positive_unate);
  EXPECT_EQ(derive_arc(ab, "B").sense, Sense::negative_unate);
  EXPECT_EQ(derive_arc(ba, "A").sense, Sense::negative_unate);
  EXPECT_EQ(derive_arc(ba, "B").sense, Sense::positive_unate);
  EXPECT_EQ(derive_arc(ab, "A").states.at(0).when(), "!B");
  EXPECT_EQ(derive_arc(ab, "B").states.at(0).when(), "A");
  EXPECT_EQ(derive_arc(ba, "A").states.at(0).when(), "B");
  EXPECT_EQ(derive_arc(ba, "B").states.at(0).when(), "!A");
}

TEST(DeriveArc, StatesInBinaryCountingOrderAndWhenInFunctionOrder) {
  // Side inputs C then B (order of first appearance), not sorted by name.
  auto f = Function::parse("A ^ C ^ B");
  auto a = derive_arc(f, "A");
  ASSERT_EQ(a.states.size(), 4u);
  EXPECT_EQ(a.states[0].when(), "!C&!B");
  EXPECT_EQ(a.states[1].when(), "!C&B");
  EXPECT_EQ(a.states[2].when(), "C&!B");
  EXPECT_EQ(a.states[3].when(), "C&B");
  EXPECT_EQ(a.states[0].sense, Sense::positive_unate);
  EXPECT_EQ(a.states[1].sense, Sense::negative_unate);
  EXPECT_EQ(a.states[2].sense, Sense::negative_unate);
  EXPECT_EQ(a.states[3].sense, Sense::positive_unate);
}

TEST(DeriveArc, OnlySensitisingStatesAreKept) {
  // a21oi: Y = !((A1&A2) | B1); A1 matters only when A2=1 and B1=0.
  auto a = arc("(!A1&!B1) | (!A2&!B1)", "A1");
  EXPECT_EQ(a.sense, Sense::negative_unate);
  ASSERT_EQ(a.states.size(), 1u);
  EXPECT_EQ(a.states[0].when(), "!B1&A2");
}

TEST(DeriveArc, InputNotInFunctionOrNeverSensitisingThrows) {
  EXPECT_THROW(arc("A & B", "C"), LogicError);
  EXPECT_THROW(arc("A | !A | B", "A"), LogicError);  // constant 1
  EXPECT_THROW(arc("A & 0", "A"), LogicError);
}

TEST(SideState, WhenFromHandBuiltState) {
  SideState s;
  s.levels = {{"B", true}, {"C", false}};
  EXPECT_EQ(s.when(), "B&!C");
  s.side_inputs = {"C", "B"};
  EXPECT_EQ(s.when(), "!C&B");
  s.side_inputs = {"C", "D"};
  EXPECT_THROW(s.when(), LogicError);
}

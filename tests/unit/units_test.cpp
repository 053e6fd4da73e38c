// Library units to SPICE numbers and back. The deck's text is read back by an
// independent SPICE-number reader, so a wrong suffix shows as a wrong value in
// farads or seconds, not as a different string.
#include <gtest/gtest.h>

#include <cctype>
#include <cmath>
#include <limits>

#include "units/units.h"
#include "support.h"

using obra::units::LibraryUnits;
using obra::units::UnitError;

namespace {

LibraryUnits kit_units() { return LibraryUnits::from_header("1ns", 1.0, "pf", "1V"); }

}  // namespace

TEST(SpiceValue, ReaderItself) {
  EXPECT_DOUBLE_EQ(obra::test::spice_value("0.0005p"), 5e-16);
  EXPECT_DOUBLE_EQ(obra::test::spice_value("0.0005f"), 5e-19);
  EXPECT_DOUBLE_EQ(obra::test::spice_value("2meg"), 2e6);
  EXPECT_DOUBLE_EQ(obra::test::spice_value("3m"), 3e-3);
  EXPECT_DOUBLE_EQ(obra::test::spice_value("1.5n"), 1.5e-9);
  EXPECT_DOUBLE_EQ(obra::test::spice_value("4"), 4.0);
}

TEST(LibraryUnits, KitHeader) {
  auto u = kit_units();
  EXPECT_DOUBLE_EQ(u.time_s, 1e-9);
  EXPECT_DOUBLE_EQ(u.cap_f, 1e-12);
  EXPECT_DOUBLE_EQ(u.volt_v, 1.0);
}

TEST(LibraryUnits, LoadInPicofaradsReachesTheDeckInFarads) {
  auto u = kit_units();
  const std::string text = u.deck_cap(0.0005);
  EXPECT_EQ(text, "0.0005p");
  // The farads value is what matters: an 'f' where 'p' belongs is 1000x light.
  EXPECT_NEAR(obra::test::spice_value(text), 5e-16, 5e-16 * 1e-9);
  EXPECT_NEAR(obra::test::spice_value(u.deck_cap(0.3955)), 0.3955e-12, 0.3955e-12 * 1e-9);
  EXPECT_NEAR(obra::test::spice_value(u.deck_cap(1.1)), 1.1e-12, 1.1e-12 * 1e-9);
}

TEST(LibraryUnits, FemtofaradLibrary) {
  auto u = LibraryUnits::from_header("1ns", 1.0, "ff", "1V");
  EXPECT_DOUBLE_EQ(u.cap_f, 1e-15);
  EXPECT_EQ(u.deck_cap(0.5), "0.0005p");
  EXPECT_NEAR(obra::test::spice_value(u.deck_cap(0.5)), 5e-16, 5e-16 * 1e-9);
  EXPECT_NEAR(u.cap_from_farads(5.187e-15), 5.187, 1e-12);
  // A scaled unit: capacitive_load_unit(10, "ff").
  auto ten = LibraryUnits::from_header("1ns", 10.0, "ff", "1V");
  EXPECT_NEAR(obra::test::spice_value(ten.deck_cap(3)), 30e-15, 30e-15 * 1e-9);
}

TEST(LibraryUnits, TimeInNanosecondLibrary) {
  auto u = kit_units();
  EXPECT_EQ(u.deck_time(0.0531329), "0.0531329n");
  EXPECT_NEAR(obra::test::spice_value(u.deck_time(1.5)), 1.5e-9, 1.5e-9 * 1e-9);
  EXPECT_NEAR(u.time_from_seconds(1.2e-11), 0.012, 1e-15);
  EXPECT_NEAR(u.cap_from_farads(5.187e-15), 0.005187, 1e-15);
  // Negative times are legal (setup and hold go below zero).
  EXPECT_NEAR(obra::test::spice_value(u.deck_time(-0.34)), -0.34e-9, 1e-18);
}

TEST(LibraryUnits, TimeInPicosecondLibrary) {
  auto u = LibraryUnits::from_header("1ps", 1.0, "pf", "1V");
  EXPECT_DOUBLE_EQ(u.time_s, 1e-12);
  EXPECT_EQ(u.deck_time(12), "0.012n");
  EXPECT_NEAR(obra::test::spice_value(u.deck_time(12)), 12e-12, 12e-12 * 1e-9);
  EXPECT_NEAR(u.time_from_seconds(1.2e-11), 12.0, 1e-9);
  auto hundred = LibraryUnits::from_header("100ps", 1.0, "pf", "1V");
  EXPECT_NEAR(obra::test::spice_value(hundred.deck_time(3)), 300e-12, 300e-12 * 1e-9);
  EXPECT_NEAR(hundred.time_from_seconds(1.2e-11), 0.12, 1e-12);
}

TEST(LibraryUnits, VoltageUnits) {
  EXPECT_DOUBLE_EQ(LibraryUnits::from_header("1ns", 1, "pf", "1mV").volt_v, 1e-3);
  EXPECT_DOUBLE_EQ(LibraryUnits::from_header("1ns", 1, "pf", "100mV").volt_v, 0.1);
}

TEST(LibraryUnits, UnknownUnitsThrowNamingThem) {
  auto message = [](auto&& f) {
    try {
      f();
    } catch (const UnitError& e) {
      return std::string(e.what());
    }
    ADD_FAILURE() << "no UnitError";
    return std::string();
  };
  EXPECT_NE(message([] { LibraryUnits::from_header("1s", 1, "pf", "1V"); }).find("\"1s\""),
            std::string::npos);
  EXPECT_NE(message([] { LibraryUnits::from_header("2ns", 1, "pf", "1V"); }).find("\"2ns\""),
            std::string::npos);
  EXPECT_NE(message([] { LibraryUnits::from_header("1ns", 1, "nf", "1V"); }).find("\"nf\""),
            std::string::npos);
  EXPECT_NE(message([] { LibraryUnits::from_header("1ns", 1, "pf", "1kV"); }).find("\"1kV\""),
            std::string::npos);
  EXPECT_THROW(LibraryUnits::from_header("", 1, "pf", "1V"), UnitError);
  EXPECT_THROW(LibraryUnits::from_header("1ns", 0, "pf", "1V"), UnitError);
  EXPECT_THROW(LibraryUnits::from_header("1ns", -1, "pf", "1V"), UnitError);
  EXPECT_THROW(LibraryUnits::from_header("1ns", std::nan(""), "pf", "1V"), UnitError);
}

TEST(LibraryUnits, NonFiniteValuesThrow) {
  auto u = kit_units();
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();
  EXPECT_THROW(u.deck_cap(nan), UnitError);
  EXPECT_THROW(u.deck_time(inf), UnitError);
  EXPECT_THROW(u.time_from_seconds(nan), UnitError);
  EXPECT_THROW(u.cap_from_farads(inf), UnitError);
}

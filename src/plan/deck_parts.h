#pragma once
#include <map>
#include <string>
#include <vector>

#include "plan/plan.h"
#include "units/units.h"

namespace obra::plan::deck_parts {

units::LibraryUnits lib_units(const Corner& c);
std::string volts(double v);
// The corner's reduced model file that every deck includes; none is an error.
std::string model_file(const Corner& c);
// Supplies from voltage_map for every pg_pin; every other port must be a signal pin.
std::string supply_lines(const Plan& plan, const CellInfo& cell);
std::string side_lines(const std::map<std::string, bool>& side, double vdd);
std::string join(const std::vector<std::string>& v);

}  // namespace obra::plan::deck_parts

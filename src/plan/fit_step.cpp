#include "plan/fit_step.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include "plan/grid.h"
#include "plan/tsv.h"
#include "units/units.h"

namespace obra::plan {

fit::ArcSetup arc_setup(const Plan& plan, const Arc& arc, const Results& results) {
  const Corner& c = plan.corner;
  auto u = units::LibraryUnits::from_header(c.time_unit, c.cap_scale, c.cap_unit, c.voltage_unit);
  fit::ArcSetup s;
  for (const auto& st : plan.stages) {
    if (st.arc != arc.id()) continue;
    const IvValues& v = results.iv(arc.id(), st.id);
    if (!v.failure.empty()) throw std::runtime_error(arc.id() + ": DC sweep " + st.id + " failed: " + v.failure);
    fit::IvTable t;
    t.name = arc.id() + " " + st.id;
    t.vin0 = t.vout0 = v.vlow;
    t.dvin = t.dvout = v.vstep;
    t.nin = t.nout = v.count;
    t.current = v.current;
    t.validate();
    s.form.stages.push_back(t);
    s.theta0.push_back(std::log(st.cn0));
    s.theta0.push_back(std::log(st.cm0));
  }
  if (s.form.stages.empty()) throw std::runtime_error(arc.id() + ": no stage planned");
  s.form.th.vdd = c.vdd;
  s.form.th.in_rise = c.th.input_rise / 100;
  s.form.th.in_fall = c.th.input_fall / 100;
  s.form.th.out_rise = c.th.output_rise / 100;
  s.form.th.out_fall = c.th.output_fall / 100;
  s.form.th.slew_lower_rise = c.th.slew_lower_rise / 100;
  s.form.th.slew_upper_rise = c.th.slew_upper_rise / 100;
  s.form.th.slew_lower_fall = c.th.slew_lower_fall / 100;
  s.form.th.slew_upper_fall = c.th.slew_upper_fall / 100;
  s.form.th.slew_derate = c.th.slew_derate;
  s.positive_unate = arc.timing_sense == "positive_unate";
  // The deck's ramp: index_1 x derate is its slew_lower..upper time (both
  // edges share thresholds in the kit; the rising edge's are used).
  double span = (c.th.slew_upper_rise - c.th.slew_lower_rise) / 100;
  if (std::fabs(span - (c.th.slew_upper_fall - c.th.slew_lower_fall) / 100) > 1e-12)
    throw std::runtime_error("the surrogate's ramp assumes equal rise and fall slew thresholds");
  s.slew_to_tramp = u.time_s * c.th.slew_derate / span;
  s.time_s = u.time_s;
  s.cap_f = u.cap_f;
  auto w1 = written_axis(arc.kit_index_1), w2 = written_axis(arc.kit_index_2);
  s.s_range = {w1.front(), w1.back()};
  s.c_range = {w2.front(), w2.back()};
  s.floor_ns = u.time_from_seconds(2e-12);
  return s;
}

std::vector<fit::TrainingPoint> training_points(const Plan& plan, const Arc& arc, const Results& results) {
  std::vector<fit::TrainingPoint> pts;
  for (const auto& p : plan.points) {
    if (p.arc != arc.id() || p.role != "fit") continue;
    auto it = std::find_if(results.points.begin(), results.points.end(),
                           [&](const PointValues& v) { return v.arc == p.arc && v.point == p.id; });
    if (it == results.points.end()) throw std::runtime_error(arc.id() + " " + p.id + ": no result for this fit point");
    if (!it->failure.empty()) throw std::runtime_error(arc.id() + " " + p.id + ": the fit point failed: " + it->failure);
    fit::TrainingPoint t;
    t.slew_ns = p.index_1;
    t.load_pf = p.index_2;
    t.sim.q[fit::kCellRise] = it->values.at("cell_rise");
    t.sim.q[fit::kCellFall] = it->values.at("cell_fall");
    t.sim.q[fit::kRiseTransition] = it->values.at("rise_transition");
    t.sim.q[fit::kFallTransition] = it->values.at("fall_transition");
    pts.push_back(t);
  }
  if (pts.empty()) throw std::runtime_error(arc.id() + ": no fit points");
  return pts;
}

std::vector<ArcFit> fit_arcs(const Plan& plan, const Results& results) {
  std::vector<ArcFit> out;
  for (const auto& a : plan.arcs) {
    ArcFit f;
    f.arc = a.id();
    if (!a.unresolved.empty()) {
      f.failure = "stage path not resolved: " + a.unresolved;
      out.push_back(f);
      continue;
    }
    try {
      auto s = fit::Surrogate::fit(arc_setup(plan, a, results), training_points(plan, a, results));
      f.theta = s.theta();
    } catch (const std::exception& e) {
      f.failure = e.what();
    }
    out.push_back(f);
  }
  return out;
}

void write_fits(const std::string& path, const std::vector<ArcFit>& fits) {
  Tsv t({"arc", "theta", "failure"});
  for (const auto& f : fits) {
    std::string th;
    for (double v : f.theta) th += (th.empty() ? "" : ",") + format_number(v);
    std::string why = f.failure;
    for (auto& ch : why)
      if (ch == '\t' || ch == '\n') ch = ' ';
    t.add({f.arc, th.empty() ? "-" : th, why.empty() ? "-" : why});
  }
  t.write(path);
}

std::vector<ArcFit> read_fits(const std::string& path) {
  Tsv t = Tsv::read(path);
  std::vector<ArcFit> out;
  for (const auto& r : t.rows()) {
    ArcFit f;
    f.arc = t.at(r, "arc");
    f.failure = t.at(r, "failure") == "-" ? "" : t.at(r, "failure");
    if (t.at(r, "theta") != "-") {
      std::stringstream ss(t.at(r, "theta"));
      std::string item;
      while (std::getline(ss, item, ',')) {
        char* end = nullptr;
        double v = std::strtod(item.c_str(), &end);
        if (item.empty() || *end) throw std::runtime_error(path + ":" + std::to_string(r.line) + ": theta '" + item + "' is not a number");
        f.theta.push_back(v);
      }
    }
    if (f.failure.empty() && f.theta.empty()) throw std::runtime_error(path + ":" + std::to_string(r.line) + ": neither theta nor a failure");
    out.push_back(f);
  }
  return out;
}

fit::Surrogate rebuild(const Plan& plan, const Arc& arc, const Results& results, const ArcFit& f) {
  if (!f.failure.empty()) throw std::runtime_error(arc.id() + ": its fit failed: " + f.failure);
  return fit::Surrogate::rebuild(arc_setup(plan, arc, results), f.theta, training_points(plan, arc, results));
}

}  // namespace obra::plan

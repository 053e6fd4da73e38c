// obra verify --dense (architecture section 7): every written point and the
// centre of every written cell simulated directly through the same cache, each
// unseen one held to max(5%, 2 ps) against the written table (the bilinear
// value STA reads at a centre); cells.list of the cells whose every arc
// passed; the pending-row rule; the comparison with the kit's tables; the
// simulation count; <work>/reports/verify_<view>_<corner>.md and the dense results
// under <work>/verify/<view>/<corner>.tsv.
#pragma once
#include <ostream>
#include <string>
#include <vector>

#include "plan/plan.h"
#include "steps/results.h"

namespace obra::steps {

struct VerifySettings {
  int workers = 2;
  std::string work = "build/obra";
  std::string templates_dir = "templates";
  std::string lib_dir;                   // the folder write wrote: <root>/<view>/<corner>
  std::string pending;                   // the pending list; "" for none, so every left-out cell is a problem
  std::string config = "obra-plain";     // signoff configuration whose pending rows list left-out cells
  std::string signoff_corner = "tt";     // that configuration's corner name
  std::string report;                    // default <work>/reports/verify_<view>_<corner>.md
  std::string command = "obra verify --dense";
  std::ostream* out = nullptr;           // summary lines
  std::ostream* progress = nullptr;
};

struct VerifyOutcome {
  std::vector<std::string> listed, left_out, problems;
  std::string report;
  bool ok() const { return problems.empty(); }
};

VerifyOutcome verify_dense(const plan::Plan& plan, const Results& results, const VerifySettings& settings);

}  // namespace obra::steps

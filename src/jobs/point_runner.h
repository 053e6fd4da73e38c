// The heart of `obra run`: points through the cache, the misses through
// batch decks, the decks through the pool.
#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "jobs/cache.h"

namespace obra::jobs {

struct PointJob {
  std::string id;                  // one word, unique within its group
  std::string stanza;              // already rendered
  std::vector<std::string> names;  // the measures expected
};

// One arc (or one pin's capacitance): head and tail rendered; deck_dir
// resolves relative includes. name: file-name safe and unique; its decks are
// <name>.1.sp, <name>.2.sp.
struct DeckGroup {
  std::string name;
  std::string head, tail;
  std::string deck_dir;
  std::vector<PointJob> points;
};

struct PointResult {
  std::string group, id, key;
  std::map<std::string, double> values;
  std::string failure;
  bool from_cache = false;
};

struct RunOptions {
  int workers = 2;
  int decks_per_group = 2;
  std::string work_dir;  // runs/, cache/, failed/ below it
  std::string spiceinit_text;
  std::vector<PathAlias> aliases;
  std::string ngspice = "ngspice";
  std::ostream* progress = nullptr;
};

// For each group: keys; cache hits taken as they are; misses split into at
// most decks_per_group batch decks (head + their stanzas + tail),
// contiguous and balanced; all decks of all groups run through one pool;
// outcomes parsed; good points stored in the cache; a failed point gets no
// values, its reason in failure, and its deck is kept as
// work_dir/failed/<deck name> with its log beside it as <deck name>.log.
// Progress on *progress as "[run] 37/120 points, 2 failed", one line as each
// point ends (cache hits counted first, in one line), and one closing line
// when the decks' exits change the count. Results in the order of groups
// and their points.
std::vector<PointResult> run_points(const std::vector<DeckGroup>& groups, const RunOptions& options);

}  // namespace obra::jobs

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
  std::string label = "run";  // of the progress line
};

// For each group: keys; cache hits taken as they are; misses split into at
// most decks_per_group batch decks (head + their stanzas + tail),
// contiguous and balanced; all decks of all groups run through one pool.
//
// A point is stored in the cache as soon as its end line arrives and its
// measures are good on the deck's log so far, so a killed run keeps every
// point that ended. The deck's whole log and exit status have the last
// word: a point they fail gets no value and its reason in failure, an entry
// stored for it early is removed again, and its deck is kept as
// work_dir/failed/<deck name> with its log beside it as <deck name>.log.
// A DC table named by a wrdata line is read from the deck's run folder as
// that line arrives (spice::table_line), and both parses see its values in
// the line's place; the log under failed/ is kept as ngspice printed it.
//
// Old failed decks are removed by what they hold: a deck in failed/ named
// after one of these groups (<group>.<k>.sp) goes with its log once every
// point its "@obra begin" lines name is a point of that group that now
// holds a value, from the cache or from this run. A failed deck that names
// a point this call does not know (verify runs other points under the same
// group names) is kept, as is one that names a point that still fails.
//
// Progress on *progress as "[run] 37/120 points and sweeps, 2 failed, 12
// from the cache", one line as each point ends (cache hits counted first,
// in one line), and one closing line when the decks' exits change the
// count. Every result counts as a point, a DC sweep's too.
//
// After SIGINT or SIGTERM under an InterruptGuard, the decks the pool ended
// fail none of their points and leave nothing in failed/, every point
// stored so far stays in the cache, and Interrupted is thrown with the
// count of points that hold a value. Otherwise results come in the order
// of groups and their points.
std::vector<PointResult> run_points(const std::vector<DeckGroup>& groups, const RunOptions& options);

// The key of every point of each group as run_points gives it (the options'
// spiceinit text and aliases, and `ngspice_version`, the line of
// ngspice_version()); nothing is run.
std::vector<std::vector<std::string>> point_keys(const std::vector<DeckGroup>& groups, const RunOptions& options,
                                                const std::string& ngspice_version);

}  // namespace obra::jobs

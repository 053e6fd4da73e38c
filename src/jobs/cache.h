// The per-point cache: a point is the unit of caching, a deck the unit of
// running. A point's key covers everything its value depends on (the deck's
// fixed text, its stanza, every file the deck reads, the ngspice version),
// so a re-fit that adds points re-runs only those.
#pragma once

#include <map>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

namespace obra::jobs {

// Files a deck reads: every .include "f" and .lib "f" <section> (quoted or
// bare, case-insensitive; .inc as ngspice spells it too), followed
// recursively through every .include/.lib in those files (relative paths
// from the including file's folder; a leading $VAR, ${VAR} or ~ expanded as
// ngspice does), each file once, sorted. A .lib with one word is a section
// header, not a file. A file that does not exist throws naming the file and
// line that named it. Every section of a library is followed, not only the
// one the deck names: a key then also changes with the other corners'
// files, which costs a re-run, never a stale value.
std::vector<std::string> deck_inputs(const std::string& deck_text, const std::string& deck_dir);

// `text` with each relative .include/.lib path made absolute from `dir`:
// a deck runs in a worker's folder, not where its template lies.
std::string absolute_includes(const std::string& text, const std::string& dir);

// The line holding "ngspice-" from `ngspice -v`; throws when ngspice cannot run.
std::string ngspice_version(const std::string& ngspice = "ngspice");

struct PathAlias {
  std::string prefix;
  std::string alias;
};  // e.g. {"<kit folder>", "$PDK_ROOT"}, {"<abs work dir>", "$WORK"}

// `text` with every prefix that stands as a whole path start replaced by its
// alias, longest prefix first.
std::string apply_aliases(const std::string& text, const std::vector<PathAlias>& aliases);

// A deck's fixed text for point_key: head, the stanza markers, tail, so a
// line moved from head to tail is another deck; then the worker's
// .spiceinit, whose options (ngbehavior, ...) change values too.
std::string deck_fixed_text(const std::string& head, const std::string& tail, const std::string& spiceinit = "");

struct InputFile {
  std::string path;
  std::string sha256;
};
// Each file with its SHA-256, hashed once for all the points that read it.
std::vector<InputFile> hash_inputs(const std::vector<std::string>& files);

// Key of one point = SHA-256 of: the deck's fixed text and the point's
// stanza (aliases applied), each input file's aliased path and SHA-256 (in
// order of aliased path), and the ngspice version line; each part framed by
// its length, so keys do not depend on where the kit or the work folder lie.
std::string point_key(const std::string& fixed_text, const std::string& stanza,
                      const std::vector<std::string>& input_files, const std::string& ngspice_version,
                      const std::vector<PathAlias>& aliases);
std::string point_key(const std::string& fixed_text, const std::string& stanza, const std::vector<InputFile>& inputs,
                      const std::string& ngspice_version, const std::vector<PathAlias>& aliases);

class Cache {
 public:
  explicit Cache(std::string root);
  const std::string& root() const { return root_; }

  // nullopt when absent. A damaged entry (manifest missing, unparsable or
  // not matching a file's SHA-256, a file missing, a results line
  // unparsable) is removed, reported on `log` as
  // "cache: damaged entry <key>, re-running", and nullopt is returned: never reused.
  std::optional<std::map<std::string, double>> load(const std::string& key, std::ostream& log) const;

  // <root>/<key>/stanza.sp, results.tsv (header, then name<TAB>value with
  // %.17g, which reads back bit-equal), manifest.sha256 (sha256<2 spaces>file),
  // written in a temporary folder under root and renamed into place. An
  // entry already in place is kept: its key says it holds the same values.
  void store(const std::string& key, const std::string& stanza, const std::map<std::string, double>& values) const;

  // Removes the temporary folders of stores whose process no longer runs
  // (a run killed by SIGKILL in the middle of one); returns how many.
  size_t remove_leftovers() const;

  // Removes the entry of `key` when there is one. A point is stored as its
  // end line arrives, and its deck can still fail it afterwards.
  void remove(const std::string& key) const;

 private:
  std::string root_;
};

}  // namespace obra::jobs

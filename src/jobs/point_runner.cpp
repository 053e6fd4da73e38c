#include "jobs/point_runner.h"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "jobs/interrupt.h"
#include "jobs/pool.h"
#include "spice/measures.h"

namespace obra::jobs {
namespace fs = std::filesystem;

namespace {

// One batch deck: which results its points fill.
struct BatchDeck {
  size_t group = 0;
  std::vector<size_t> results;  // indices into the run's results, in stanza order
};

std::string read_text(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error(path.string() + ": cannot read");
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void write_file(const fs::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  out.close();
  if (!out) throw std::runtime_error(path.string() + ": cannot write");
}

std::string with_newline(std::string s) {
  if (!s.empty() && s.back() != '\n') s += '\n';
  return s;
}

// Outcomes of one deck's points; points that expect other measures are
// parsed apart, each with all the deck's ids so the regions stay bounded.
std::vector<spice::PointOutcome> parse_deck(const std::string& log, int exit_code,
                                            const std::vector<const PointJob*>& jobs) {
  std::vector<std::string> ids;
  for (const PointJob* j : jobs) ids.push_back(j->id);
  std::vector<spice::PointOutcome> out(jobs.size());
  std::map<std::vector<std::string>, std::vector<spice::PointOutcome>> by_names;
  for (size_t i = 0; i < jobs.size(); ++i) {
    auto it = by_names.find(jobs[i]->names);
    if (it == by_names.end()) it = by_names.emplace(jobs[i]->names, spice::parse_points(log, exit_code, ids, jobs[i]->names)).first;
    out[i] = it->second[i];
  }
  return out;
}

// A deck's log with the lines at the given numbers (0-based) replaced.
std::string with_tables(const std::string& log, const std::map<size_t, std::string>& tables) {
  if (tables.empty()) return log;
  std::string out;
  std::istringstream in(log);
  std::string line;
  for (size_t n = 0; std::getline(in, line); ++n) {
    auto it = tables.find(n);
    out += (it == tables.end() ? line : it->second) + "\n";
  }
  return out;
}

// The ids a deck's "@obra begin <id>" lines name, quoted or not.
std::set<std::string> begin_ids(const std::string& text) {
  const std::string marker = "@obra begin ";
  std::set<std::string> ids;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    size_t at = line.find(marker);
    if (at == std::string::npos) continue;
    at += marker.size();
    const size_t end = line.find_first_of(" \t\r\"'", at);
    std::string id = line.substr(at, end == std::string::npos ? std::string::npos : end - at);
    if (!id.empty()) ids.insert(id);
  }
  return ids;
}

// <group>.<k>.sp: the group's name, else empty.
std::string failed_deck_group(const std::string& file) {
  const std::string suffix = ".sp";
  if (file.size() <= suffix.size() || file.compare(file.size() - suffix.size(), suffix.size(), suffix) != 0) return "";
  const std::string stem = file.substr(0, file.size() - suffix.size());
  const size_t dot = stem.rfind('.');
  if (dot == std::string::npos || dot == 0 || dot + 1 == stem.size()) return "";
  for (size_t i = dot + 1; i < stem.size(); ++i)
    if (stem[i] < '0' || stem[i] > '9') return "";
  return stem.substr(0, dot);
}

class Progress {
 public:
  Progress(std::ostream* out, const std::string& label, size_t total, size_t hits)
      : out_(out), label_(label), total_(total), hits_(hits) {}
  void set(size_t done, size_t failed) {
    if (!out_ || (done == done_ && failed == failed_)) return;
    done_ = done;
    failed_ = failed;
    *out_ << "[" << label_ << "] " << done << "/" << total_ << " points and sweeps, " << failed << " failed, " << hits_
          << " from the cache\n"
          << std::flush;
  }

 private:
  std::ostream* out_;
  std::string label_;
  size_t total_, hits_, done_ = 0, failed_ = 0;
};

}  // namespace

std::vector<std::vector<std::string>> point_keys(const std::vector<DeckGroup>& groups, const RunOptions& options,
                                                const std::string& ngspice_version) {
  // Each input file is hashed once for all the groups.
  std::vector<std::vector<std::string>> keys;
  std::map<std::string, std::string> hashed;
  for (const DeckGroup& group : groups) {
    std::vector<InputFile> inputs;
    for (const std::string& f : deck_inputs(group.head + "\n" + group.tail, group.deck_dir)) {
      auto it = hashed.find(f);
      if (it == hashed.end()) it = hashed.emplace(f, hash_inputs({f}).front().sha256).first;
      inputs.push_back({f, it->second});
    }
    const std::string fixed = deck_fixed_text(group.head, group.tail, options.spiceinit_text);
    keys.emplace_back();
    for (const PointJob& p : group.points) keys.back().push_back(point_key(fixed, p.stanza, inputs, ngspice_version, options.aliases));
  }
  return keys;
}

std::vector<PointResult> run_points(const std::vector<DeckGroup>& groups, const RunOptions& options) {
  if (options.work_dir.empty()) throw std::invalid_argument("run_points: no work folder");
  if (options.decks_per_group < 1)
    throw std::invalid_argument("run_points: decks_per_group must be at least 1, not " +
                                std::to_string(options.decks_per_group));
  if (options.workers < 1)
    throw std::invalid_argument("run_points: workers must be at least 1, not " + std::to_string(options.workers));
  std::set<std::string> group_names;
  for (const DeckGroup& g : groups) {
    if (g.name.empty() || g.name.find('/') != std::string::npos || g.name[0] == '.')
      throw std::invalid_argument("run_points: group name '" + g.name + "' cannot name a deck file");
    if (!group_names.insert(g.name).second) throw std::invalid_argument("run_points: group " + g.name + " twice");
    std::set<std::string> ids;
    for (const PointJob& p : g.points)
      if (!ids.insert(p.id).second) throw std::invalid_argument("run_points: point " + p.id + " twice in group " + g.name);
  }

  // Before anything is read or run: a missing ngspice throws here.
  const std::string version = ngspice_version(options.ngspice);
  const fs::path work(options.work_dir);
  Cache cache((work / "cache").string());
  cache.remove_leftovers();
  std::ostream& log = options.progress ? *options.progress : std::cerr;

  // Keys and cache hits
  const std::vector<std::vector<std::string>> keys = point_keys(groups, options, version);
  std::vector<PointResult> results;
  std::vector<std::vector<size_t>> of_group(groups.size()), misses(groups.size());
  std::vector<const PointJob*> jobs;
  size_t hits = 0;
  for (size_t g = 0; g < groups.size(); ++g) {
    const DeckGroup& group = groups[g];
    for (size_t k = 0; k < group.points.size(); ++k) {
      const PointJob& p = group.points[k];
      PointResult r;
      r.group = group.name;
      r.id = p.id;
      r.key = keys[g][k];
      if (auto values = cache.load(r.key, log)) {
        r.values = *values;
        r.from_cache = true;
        ++hits;
      } else {
        misses[g].push_back(results.size());
      }
      of_group[g].push_back(results.size());
      results.push_back(r);
      jobs.push_back(&p);
    }
  }
  Progress progress(options.progress, options.label, results.size(), hits);
  progress.set(hits, 0);

  // Misses into at most decks_per_group contiguous decks per group, sizes
  // within one of each other, so the workers stay evenly busy.
  std::vector<Deck> decks;
  std::vector<BatchDeck> batches;
  for (size_t g = 0; g < groups.size(); ++g) {
    const size_t m = misses[g].size();
    if (m == 0) continue;
    const size_t count = std::min(m, static_cast<size_t>(options.decks_per_group));
    const std::string head = with_newline(absolute_includes(groups[g].head, groups[g].deck_dir));
    const std::string tail = absolute_includes(groups[g].tail, groups[g].deck_dir);
    size_t at = 0;
    for (size_t k = 0; k < count; ++k) {
      const size_t size = m / count + (k < m % count ? 1 : 0);
      BatchDeck b;
      b.group = g;
      std::string text = head;
      for (size_t i = at; i < at + size; ++i) {
        b.results.push_back(misses[g][i]);
        text += with_newline(jobs[misses[g][i]]->stanza);
      }
      at += size;
      decks.push_back({groups[g].name + "." + std::to_string(k + 1) + ".sp", text + tail});
      batches.push_back(b);
    }
  }

  // Each point counts as done when its end line arrives, judged on the
  // deck's log since the end line before it, and a good one is stored at
  // once; the deck's whole log and exit can still fail it afterwards.
  std::vector<std::string> logs(decks.size());
  // A DC table's file is read as its wrdata line arrives, because the worker
  // empties its run folder for the next deck long before the final parse.
  // The table lines are kept by line number for that parse.
  std::vector<size_t> line_count(decks.size(), 0);
  std::vector<size_t> parsed_to(decks.size(), 0), header_end(decks.size(), std::string::npos);
  std::vector<std::map<size_t, std::string>> tables(decks.size());
  std::vector<char> reported(results.size(), 0), stored(results.size(), 0);
  size_t done = hits, failed = 0;
  std::vector<std::map<std::string, size_t>> id_index(decks.size());
  for (size_t d = 0; d < batches.size(); ++d)
    for (size_t i = 0; i < batches[d].results.size(); ++i) id_index[d][results[batches[d].results[i]].id] = i;
  auto on_line = [&](size_t d, const std::string& run_dir, const std::string& raw) {
    const size_t number = line_count[d]++;
    const std::string line = spice::table_line(raw, run_dir);
    if (line != raw) tables[d][number] = line;
    std::istringstream in(line);
    std::string tag, what, id;
    const bool tagged = bool(in >> tag >> what >> id) && tag == "@obra";
    if (tagged && what == "begin" && header_end[d] == std::string::npos) header_end[d] = logs[d].size();
    logs[d] += line + "\n";
    if (!tagged || what != "end") return;
    // Each end line parses the deck's header and the log since the end
    // before it, so the early parse grows with the points, not with their
    // square, and trouble in the header still keeps every point out.
    const size_t header = std::min(header_end[d], logs[d].size());
    const std::string segment = logs[d].substr(0, header) + logs[d].substr(std::max(parsed_to[d], header));
    parsed_to[d] = logs[d].size();
    auto it = id_index[d].find(id);
    if (it == id_index[d].end()) return;
    const size_t r = batches[d].results[it->second];
    if (reported[r]) return;
    reported[r] = 1;
    ++done;
    const spice::PointOutcome outcome = parse_deck(segment, 0, {jobs[r]}).front();
    if (outcome.failure.empty()) {
      cache.store(results[r].key, jobs[r]->stanza, outcome.values);
      results[r].values = outcome.values;
      stored[r] = 1;
    } else {
      ++failed;
    }
    progress.set(done, failed);
  };
  std::vector<DeckRun> runs;
  if (!decks.empty())
    runs = run_decks(decks, options.workers, (work / "runs").string(), options.spiceinit_text, on_line,
                     options.ngspice);

  // The final word on each point: its deck's whole log and exit status. A
  // deck the pool ended keeps what it stored and fails nothing.
  size_t final_failed = 0;
  std::vector<size_t> failed_decks;
  std::set<std::string> unstore;
  for (size_t d = 0; d < batches.size(); ++d) {
    if (runs[d].interrupted) continue;
    std::vector<const PointJob*> deck_jobs;
    for (size_t x : batches[d].results) deck_jobs.push_back(jobs[x]);
    auto outcomes = parse_deck(with_tables(runs[d].log, tables[d]), runs[d].exit_code, deck_jobs);
    bool keep_log = false;
    for (size_t i = 0; i < outcomes.size(); ++i) {
      const size_t x = batches[d].results[i];
      PointResult& r = results[x];
      if (outcomes[i].failure.empty()) {
        r.values = outcomes[i].values;
        if (!stored[x]) cache.store(r.key, deck_jobs[i]->stanza, r.values);
        stored[x] = 1;
      } else {
        r.failure = outcomes[i].failure;
        r.values.clear();
        if (stored[x]) unstore.insert(r.key);
        stored[x] = 0;
        keep_log = true;
        ++final_failed;
      }
    }
    if (keep_log) failed_decks.push_back(d);
  }

  // An entry that a good point of the same key stored too stays.
  std::vector<char> valued(results.size(), 0);
  for (size_t x = 0; x < results.size(); ++x) {
    valued[x] = results[x].from_cache || stored[x];
    if (valued[x]) unstore.erase(results[x].key);
  }
  for (const std::string& key : unstore) cache.remove(key);

  // Old failed decks whose points all hold values now.
  const fs::path failed_dir = work / "failed";
  if (fs::is_directory(failed_dir)) {
    std::map<std::string, size_t> group_of;
    for (size_t g = 0; g < groups.size(); ++g) group_of[groups[g].name] = g;
    std::vector<fs::path> stale;
    for (const auto& entry : fs::directory_iterator(failed_dir)) {
      auto g = group_of.find(failed_deck_group(entry.path().filename().string()));
      if (g == group_of.end() || !entry.is_regular_file()) continue;
      std::set<std::string> now_valued;
      for (size_t x : of_group[g->second])
        if (valued[x]) now_valued.insert(results[x].id);
      const std::set<std::string> named = begin_ids(read_text(entry.path()));
      if (!named.empty() && std::includes(now_valued.begin(), now_valued.end(), named.begin(), named.end()))
        stale.push_back(entry.path());
    }
    for (const fs::path& deck : stale) {
      fs::remove(deck);
      fs::remove(deck.string() + ".log");
    }
  }

  for (size_t d : failed_decks) {
    fs::create_directories(failed_dir);
    write_file(failed_dir / decks[d].name, decks[d].text);
    write_file(failed_dir / (decks[d].name + ".log"), runs[d].log);
  }

  size_t kept = 0;
  for (char v : valued) kept += v;
  progress.set(kept + final_failed, final_failed);
  if (const int signal = interrupt_signal()) throw Interrupted(signal, kept, results.size());
  return results;
}

}  // namespace obra::jobs

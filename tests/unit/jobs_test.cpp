#include <gtest/gtest.h>

#include <signal.h>
#include <sys/prctl.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "jobs/cache.h"
#include "jobs/interrupt.h"
#include "jobs/point_runner.h"
#include "jobs/pool.h"
#include "jobs/sha256.h"
#include "spice/deck_template.h"
#include "support.h"

using namespace obra::jobs;
namespace fs = std::filesystem;

namespace {

// Fixtures lie beside this file; the tests run from the checkout's root.
const fs::path kData = fs::path(__FILE__).parent_path() / "data" / "jobs";

void spit(const fs::path& p, const std::string& text) {
  fs::create_directories(p.parent_path());
  std::ofstream(p, std::ios::binary) << text;
}

template <class F>
std::string error_of(F&& f) {
  try {
    f();
  } catch (const std::exception& e) {
    return e.what();
  }
  ADD_FAILURE() << "nothing thrown";
  return "";
}

size_t count_of(const std::string& text, const std::string& what) {
  size_t n = 0;
  for (size_t at = text.find(what); at != std::string::npos; at = text.find(what, at + 1)) ++n;
  return n;
}

struct RcPoint {
  std::string id, r, c;
};

// A scratch folder named for the running test, removed at the end: a copy
// of the RC fixtures (decks/), a work folder (work/), and an ngspice
// wrapper that keeps a copy of every deck it is given (seen/), so a test
// can count the decks run_points ran.
class Bench {
 public:
  Bench() {
    const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
    root_ = fs::temp_directory_path() / (std::string("obra_jobs_test_") + info->test_suite_name() + "_" + info->name());
    fs::remove_all(root_);
    fs::create_directories(root_);
    fs::copy(kData, decks(), fs::copy_options::recursive);
    fs::create_directories(seen());
    spit(wrapper(), "#!/bin/sh\n"
                    "for a; do last=\"$a\"; done\n"
                    "case \"$last\" in *.sp) cp \"$last\" \"" + seen().string() + "/\" ;; esac\n"
                    "echo \"OMP_NUM_THREADS=$OMP_NUM_THREADS\"\n"
                    "exec ngspice \"$@\"\n");
    fs::permissions(wrapper(), fs::perms::owner_all);
  }
  ~Bench() { fs::remove_all(root_); }

  fs::path root() const { return root_; }
  fs::path decks() const { return root_ / "decks"; }
  fs::path work() const { return root_ / "work"; }
  fs::path seen() const { return root_ / "seen"; }
  fs::path wrapper() const { return root_ / "ngspice_wrapper"; }

  // The deck files the wrapper was given, by name.
  std::vector<std::string> decks_run() const {
    std::vector<std::string> names;
    for (const auto& e : fs::directory_iterator(seen())) names.push_back(e.path().filename().string());
    std::sort(names.begin(), names.end());
    return names;
  }
  void forget_decks_run() const {
    fs::remove_all(seen());
    fs::create_directories(seen());
  }

  // One group of RC points rendered from the template in `dir`.
  obra::jobs::DeckGroup group(const std::string& name, const std::vector<RcPoint>& points,
                              const fs::path& dir = {}) const {
    fs::path from = dir.empty() ? decks() : dir;
    auto t = obra::spice::DeckTemplate::read((from / "rc_step.sp").string());
    obra::jobs::DeckGroup g;
    g.name = name;
    g.deck_dir = from.string();
    for (const RcPoint& p : points) {
      auto d = obra::spice::render(t, {{"models", from.string()}, {"id", p.id}, {"r", p.r}, {"c", p.c},
                                       {"tramp", "100p"}});
      g.head = d.head;
      g.tail = d.tail;
      g.points.push_back({p.id, d.stanza, {"tpd", "trise"}});
    }
    return g;
  }

  RunOptions options(int decks_per_group = 2) const {
    RunOptions o;
    o.workers = 2;
    o.decks_per_group = decks_per_group;
    o.work_dir = work().string();
    o.spiceinit_text = "set num_threads=1\n";
    o.aliases = {{decks().string(), "$DECKS"}};
    o.ngspice = wrapper().string();
    o.progress = &progress;
    return o;
  }

  mutable std::ostringstream progress;

 private:
  fs::path root_;
};

const std::vector<RcPoint> kThree = {{"p1", "1k", "100f"}, {"p2", "2k", "100f"}, {"p3", "1k", "200f"}};

const PointResult& find(const std::vector<PointResult>& rs, const std::string& group, const std::string& id) {
  for (const auto& r : rs)
    if (r.group == group && r.id == id) return r;
  throw std::runtime_error("no result " + group + "/" + id);
}

}  // namespace

// ---- sha256

TEST(Sha256, KnownDigests) {
  EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
}

TEST(Sha256, FileEqualsBytesAndMissingFileIsNamed) {
  Bench b;
  spit(b.root() / "abc.txt", "abc");
  EXPECT_EQ(sha256_file((b.root() / "abc.txt").string()), sha256_hex("abc"));
  std::string e = error_of([&] { sha256_file((b.root() / "nothing.txt").string()); });
  EXPECT_NE(e.find("nothing.txt"), std::string::npos) << e;
  EXPECT_THROW(sha256_file(b.root().string()), std::runtime_error);
}

// ---- deck_inputs

TEST(DeckInputs, FollowsNestedIncludesEachOnceSorted) {
  Bench b;
  std::string deck = "* deck\n.include \"rc_load.inc\"\n.INC 'wire/rc_wire.inc'\nR1 a b 1k\n";
  auto files = deck_inputs(deck, b.decks().string());
  EXPECT_EQ(files, (std::vector<std::string>{(b.decks() / "rc_load.inc").string(),
                                             (b.decks() / "wire" / "rc_wire.inc").string()}));
}

TEST(DeckInputs, LibWithSectionIsAFileLibAloneIsASection) {
  Bench b;
  spit(b.decks() / "models.lib", "* corners\n.lib tt\n.include \"wire/rc_wire.inc\"\n.endl tt\n");
  auto files = deck_inputs(".lib models.lib tt\n", b.decks().string());
  EXPECT_EQ(files, (std::vector<std::string>{(b.decks() / "models.lib").string(),
                                             (b.decks() / "wire" / "rc_wire.inc").string()}));
}

TEST(DeckInputs, MissingIncludeNamesFileAndLine) {
  Bench b;
  spit(b.decks() / "wire" / "rc_wire.inc", "* wire\n\n.include \"../no_such.inc\"\n");
  std::string e = error_of([&] { deck_inputs(".include \"rc_load.inc\"\n", b.decks().string()); });
  EXPECT_NE(e.find("rc_wire.inc:3"), std::string::npos) << e;
  EXPECT_NE(e.find("no_such.inc"), std::string::npos) << e;
  std::string top = error_of([&] { deck_inputs("* deck\n.include gone.inc\n", b.decks().string()); });
  EXPECT_NE(top.find(":2"), std::string::npos) << top;
  EXPECT_NE(top.find("gone.inc"), std::string::npos) << top;
}

TEST(DeckInputs, RelativeIncludesMadeAbsoluteForTheWorkerFolder) {
  std::string text = "* deck\n.include \"rc_load.inc\"\n.lib ../models.lib tt\n.include \"/abs/x.inc\"\n.lib tt\n";
  EXPECT_EQ(absolute_includes(text, "/some/dir"),
            "* deck\n.include \"/some/dir/rc_load.inc\"\n.lib \"/some/models.lib\" tt\n.include \"/abs/x.inc\"\n"
            ".lib tt\n");
}

// ---- keys

TEST(PointKey, ChangesWithAnIncludedFileAndWithTheStanza) {
  Bench b;
  auto g = b.group("rc", kThree);
  auto inputs = deck_inputs(g.head + g.tail, g.deck_dir);
  ASSERT_EQ(inputs.size(), 2u);
  const std::string fixed = deck_fixed_text(g.head, g.tail);
  const std::string key = point_key(fixed, g.points[0].stanza, inputs, "ngspice-45", {});
  EXPECT_EQ(key.size(), 64u);
  EXPECT_EQ(point_key(fixed, g.points[0].stanza, inputs, "ngspice-45", {}), key);
  EXPECT_NE(point_key(fixed, g.points[1].stanza, inputs, "ngspice-45", {}), key);
  EXPECT_NE(point_key(fixed, g.points[0].stanza, inputs, "ngspice-46", {}), key);
  EXPECT_NE(point_key(deck_fixed_text(g.head + "\n", g.tail), g.points[0].stanza, inputs, "ngspice-45", {}), key);
  // A line moved from the head to the tail makes another deck.
  EXPECT_NE(deck_fixed_text("a\nb\n", "c\n"), deck_fixed_text("a\n", "b\nc\n"));
  // The nested include, one line changed.
  spit(b.decks() / "wire" / "rc_wire.inc", "* The output wire's leakage\nRleak out 0 50meg\n");
  EXPECT_NE(point_key(fixed, g.points[0].stanza, inputs, "ngspice-45", {}), key);
}

TEST(PointKey, AliasesMakeTheKeyIndependentOfTheFolder) {
  Bench b;
  fs::path other = b.root() / "elsewhere" / "deeper" / "decks";
  fs::create_directories(other.parent_path());
  fs::copy(b.decks(), other, fs::copy_options::recursive);
  auto key_in = [&](const fs::path& dir, const std::vector<PathAlias>& aliases) {
    auto g = b.group("rc", kThree, dir);
    EXPECT_NE(g.head.find(dir.string()), std::string::npos);  // the text holds the folder, too
    return point_key(deck_fixed_text(g.head, g.tail), g.points[0].stanza, deck_inputs(g.head + g.tail, g.deck_dir),
                     "ngspice-45", aliases);
  };
  EXPECT_EQ(key_in(b.decks(), {{b.decks().string(), "$DECKS"}}), key_in(other, {{other.string() + "/", "$DECKS"}}));
  EXPECT_NE(key_in(b.decks(), {}), key_in(other, {}));
}

TEST(PointKey, AliasesReplaceWholePathStartsOnly) {
  std::vector<PathAlias> a = {{"/kits/pdk", "$PDK_ROOT"}, {"/kits/pdk/sky130A", "$KIT"}};
  EXPECT_EQ(apply_aliases(".lib \"/kits/pdk/sky130A/x.lib\" tt", a), ".lib \"$KIT/x.lib\" tt");
  EXPECT_EQ(apply_aliases("/kits/pdk/other /kits/pdkx /home/kits/pdk", a), "$PDK_ROOT/other /kits/pdkx /home/kits/pdk");
}

// ---- cache

TEST(Cache, LeftoversOfADeadStoreGoAndALiveOnesStay) {
  Bench b;
  Cache cache((b.work() / "cache").string());
  pid_t child = ::fork();
  if (child == 0) _exit(0);
  ASSERT_GT(child, 0);
  int status = 0;
  ASSERT_EQ(::waitpid(child, &status, 0), child);
  const std::string key = sha256_hex("left over");
  const fs::path dead = b.work() / "cache" / (".tmp." + key + "." + std::to_string(child) + ".0");
  const fs::path live = b.work() / "cache" / (".tmp." + key + "." + std::to_string(::getpid()) + ".0");
  const fs::path odd = b.work() / "cache" / ".tmp.no-pid";
  for (const auto& d : {dead, live, odd}) fs::create_directories(d);
  EXPECT_EQ(cache.remove_leftovers(), 1u);
  EXPECT_FALSE(fs::exists(dead));
  EXPECT_TRUE(fs::exists(live));
  EXPECT_TRUE(fs::exists(odd));
}

TEST(Cache, StoresAndLoadsBitEqual) {
  Bench b;
  Cache cache((b.work() / "cache").string());
  const std::string key = sha256_hex("one point");
  std::ostringstream log;
  EXPECT_FALSE(cache.load(key, log));
  std::map<std::string, double> values = {{"tpd", 1.0 / 3.0}, {"trise", 7.34478e-11}, {"tiny", 4.9e-324}};
  cache.store(key, "echo @obra begin p1\n", values);
  auto back = cache.load(key, log);
  ASSERT_TRUE(back);
  EXPECT_EQ(*back, values);
  EXPECT_EQ(log.str(), "");
  EXPECT_EQ(obra::test::slurp(b.work() / "cache" / key / "stanza.sp"), "echo @obra begin p1\n");
  EXPECT_THROW(cache.store(key, "", {{"bad", std::nan("")}}), std::invalid_argument);
  EXPECT_THROW(cache.load("../x", log), std::invalid_argument);
  cache.remove(key);
  EXPECT_FALSE(cache.load(key, log));
  EXPECT_FALSE(fs::exists(b.work() / "cache" / key));
  cache.remove(key);
  EXPECT_THROW(cache.remove("../x"), std::invalid_argument);
  EXPECT_EQ(log.str(), "");
}

// ---- pool

TEST(Pool, RunsDecksInOrderWithOneEnvironmentEach) {
  Bench b;
  std::string deck = "* echo\nR1 a 0 1k\n.control\necho @obra begin x\nlet y = nosuchvector\necho @obra end x\nquit\n.endc\n.end\n";
  std::vector<Deck> decks = {{"a.sp", deck}, {"b.sp", "* exits\n.control\nquit 3\n.endc\n.end\n"}, {"c.sp", deck}};
  std::vector<std::string> lines_of(3);
  std::vector<std::set<std::string>> dirs_of(3);
  auto runs = run_decks(decks, 2, (b.work() / "runs").string(), "echo spiceinit was read\n",
                        [&](size_t i, const std::string& dir, const std::string& line) {
                          lines_of.at(i) += line + "\n";
                          dirs_of.at(i).insert(dir);
                        },
                        b.wrapper().string());
  ASSERT_EQ(runs.size(), 3u);
  EXPECT_EQ(runs[0].exit_code, 0);
  EXPECT_EQ(runs[1].exit_code, 3);
  EXPECT_EQ(runs[0].log, lines_of[0]);
  EXPECT_NE(runs[0].log.find("OMP_NUM_THREADS=1"), std::string::npos);
  EXPECT_NE(runs[0].log.find("spiceinit was read"), std::string::npos) << runs[0].log;
  // The error stands between the lines echoed around it: stdout is not
  // held back behind stderr.
  size_t begin = runs[2].log.find("@obra begin x"), error = runs[2].log.find("Error"),
         end = runs[2].log.find("@obra end x");
  EXPECT_LT(begin, error) << runs[2].log;
  EXPECT_LT(error, end) << runs[2].log;
  EXPECT_TRUE(fs::is_regular_file(b.work() / "runs" / "w1" / ".spiceinit"));
  EXPECT_FALSE(fs::exists(b.work() / "runs" / "w3"));
  // Each deck's lines come with the absolute run folder of its worker.
  for (const auto& dirs : dirs_of) {
    ASSERT_EQ(dirs.size(), 1u);
    const fs::path dir = *dirs.begin();
    EXPECT_TRUE(dir.is_absolute()) << dir;
    EXPECT_EQ(dir.parent_path(), fs::absolute(b.work() / "runs")) << dir;
    EXPECT_TRUE(dir.filename() == "w1" || dir.filename() == "w2") << dir;
  }
}

TEST(Pool, MissingNgspiceThrowsBeforeAnyDeck) {
  Bench b;
  bool ran = false;
  EXPECT_THROW(run_decks({{"a.sp", "* a\n.end\n"}}, 2, (b.work() / "runs").string(), "",
                         [&](size_t, const std::string&, const std::string&) { ran = true; }, "no-such-ngspice"),
               std::runtime_error);
  EXPECT_FALSE(ran);
  EXPECT_FALSE(fs::exists(b.work() / "runs"));
  EXPECT_THROW(ngspice_version("no-such-ngspice"), std::runtime_error);
  EXPECT_NE(ngspice_version().find("ngspice-"), std::string::npos);
}

// ---- run_points

TEST(RunPoints, OnePointAloneEqualsItInABatchOfThree) {
  Bench b;
  auto alone = b.group("alone", {kThree[1]});
  auto batch = b.group("batch", kThree);
  auto rs = run_points({alone, batch}, b.options(1));
  EXPECT_EQ(b.decks_run(), (std::vector<std::string>{"alone.1.sp", "batch.1.sp"}));
  EXPECT_EQ(count_of(obra::test::slurp(b.seen() / "batch.1.sp"), "echo @obra begin"), 3u);
  const auto& a = find(rs, "alone", "p2");
  const auto& x = find(rs, "batch", "p2");
  EXPECT_EQ(a.failure, "");
  ASSERT_EQ(a.values.size(), 2u);
  EXPECT_EQ(a.values, x.values);  // bit-equal
  EXPECT_EQ(a.key, x.key);
  EXPECT_GT(a.values.at("tpd"), 0.0);
  EXPECT_NE(find(rs, "batch", "p1").values.at("tpd"), a.values.at("tpd"));
}

TEST(RunPoints, SecondRunIsAllCacheHitsAndRunsNoDeck) {
  Bench b;
  auto g = b.group("rc", kThree);
  auto first = run_points({g}, b.options());
  b.forget_decks_run();
  b.progress.str("");
  auto second = run_points({g}, b.options());
  EXPECT_TRUE(b.decks_run().empty());
  ASSERT_EQ(second.size(), 3u);
  for (size_t i = 0; i < 3; ++i) {
    EXPECT_TRUE(second[i].from_cache);
    EXPECT_FALSE(first[i].from_cache);
    EXPECT_EQ(second[i].values, first[i].values);
    EXPECT_EQ(second[i].key, first[i].key);
  }
  EXPECT_EQ(b.progress.str(), "[run] 3/3 points and sweeps, 0 failed, 3 from the cache\n");
}

TEST(RunPoints, DamagedEntryReRunsExactlyThatPoint) {
  Bench b;
  auto g = b.group("rc", kThree);
  auto first = run_points({g}, b.options());
  struct Damage {
    const char* what;
    std::function<void(const fs::path&)> apply;
  };
  std::vector<Damage> damages = {
      {"flipped byte in results.tsv",
       [](const fs::path& e) {
         std::string t = obra::test::slurp(e / "results.tsv");
         t[t.size() - 3] ^= 0x01;
         spit(e / "results.tsv", t);
       }},
      {"truncated manifest",
       [](const fs::path& e) {
         std::string t = obra::test::slurp(e / "manifest.sha256");
         spit(e / "manifest.sha256", t.substr(0, t.size() / 2));
       }},
      {"deleted stanza.sp", [](const fs::path& e) { fs::remove(e / "stanza.sp"); }},
  };
  for (size_t i = 0; i < damages.size(); ++i) {
    SCOPED_TRACE(damages[i].what);
    damages[i].apply(b.work() / "cache" / first[i].key);
    b.forget_decks_run();
    b.progress.str("");
    auto again = run_points({g}, b.options());
    EXPECT_NE(b.progress.str().find("cache: damaged entry " + first[i].key + ", re-running"), std::string::npos)
        << b.progress.str();
    EXPECT_EQ(count_of(b.progress.str(), "cache: damaged entry"), 1u);
    EXPECT_EQ(b.decks_run(), std::vector<std::string>{"rc.1.sp"});
    EXPECT_EQ(count_of(obra::test::slurp(b.seen() / "rc.1.sp"), "echo @obra begin"), 1u);
    for (size_t j = 0; j < 3; ++j) {
      EXPECT_EQ(again[j].from_cache, j != i) << j;
      EXPECT_EQ(again[j].values, first[j].values) << j;
    }
  }
}

TEST(RunPoints, ChangedIncludeOrStanzaMissesTheCache) {
  Bench b;
  auto first = run_points({b.group("rc", {kThree[0]})}, b.options());
  spit(b.decks() / "wire" / "rc_wire.inc", "* The output wire's leakage\nRleak out 0 10k\n");
  auto changed = run_points({b.group("rc", {kThree[0]})}, b.options());
  EXPECT_NE(changed[0].key, first[0].key);
  EXPECT_FALSE(changed[0].from_cache);
  // 10k to ground: the output settles lower and later.
  EXPECT_NE(changed[0].values.at("tpd"), first[0].values.at("tpd"));
  auto stanza = run_points({b.group("rc", {{"p1", "1.5k", "100f"}})}, b.options());
  EXPECT_NE(stanza[0].key, changed[0].key);
  EXPECT_FALSE(stanza[0].from_cache);
}

TEST(RunPoints, FailedMeasureFailsOnlyItsPointAndKeepsTheLog) {
  Bench b;
  // 100k into 100f: too slow for either measure within the 3 ns run.
  auto g = b.group("rc", {kThree[0], {"slow", "100k", "100f"}, kThree[2]});
  auto rs = run_points({g}, b.options(1));
  EXPECT_EQ(rs[0].failure, "");
  EXPECT_EQ(rs[2].failure, "");
  EXPECT_EQ(rs[0].values.size(), 2u);
  EXPECT_EQ(rs[2].values.size(), 2u);
  EXPECT_NE(rs[1].failure, "");
  EXPECT_TRUE(rs[1].values.empty());
  fs::path log = b.work() / "failed" / "rc.1.sp.log";
  ASSERT_TRUE(fs::is_regular_file(log));
  EXPECT_NE(obra::test::slurp(log).find("@obra begin slow"), std::string::npos);
  EXPECT_TRUE(fs::is_regular_file(b.work() / "failed" / "rc.1.sp"));
  EXPECT_EQ(b.progress.str(),
            "[run] 1/3 points and sweeps, 0 failed, 0 from the cache\n"
            "[run] 2/3 points and sweeps, 1 failed, 0 from the cache\n"
            "[run] 3/3 points and sweeps, 1 failed, 0 from the cache\n");
  // A failed point is never cached: the next run runs it alone.
  b.forget_decks_run();
  auto again = run_points({g}, b.options(1));
  EXPECT_TRUE(again[0].from_cache);
  EXPECT_FALSE(again[1].from_cache);
  EXPECT_TRUE(again[2].from_cache);
  EXPECT_EQ(count_of(obra::test::slurp(b.seen() / "rc.1.sp"), "echo @obra begin"), 1u);
}

TEST(RunPoints, AtMostDecksPerGroupContiguousAndBalanced) {
  Bench b;
  auto five = b.group("five", {{"p1", "1k", "100f"}, {"p2", "2k", "100f"}, {"p3", "3k", "100f"},
                               {"p4", "4k", "100f"}, {"p5", "5k", "100f"}});
  auto two = b.group("two", {kThree[1], kThree[2]});
  auto one = b.group("one", {kThree[0]});
  auto rs = run_points({five, two, one}, b.options(2));
  EXPECT_EQ(b.decks_run(), (std::vector<std::string>{"five.1.sp", "five.2.sp", "one.1.sp", "two.1.sp", "two.2.sp"}));
  EXPECT_EQ(count_of(obra::test::slurp(b.seen() / "two.1.sp"), "echo @obra begin"), 1u);
  EXPECT_EQ(count_of(obra::test::slurp(b.seen() / "two.2.sp"), "echo @obra begin"), 1u);
  std::string d1 = obra::test::slurp(b.seen() / "five.1.sp"), d2 = obra::test::slurp(b.seen() / "five.2.sp");
  EXPECT_EQ(count_of(d1, "echo @obra begin"), 3u);
  EXPECT_EQ(count_of(d2, "echo @obra begin"), 2u);
  EXPECT_LT(d1.find("begin p1"), d1.find("begin p2"));
  EXPECT_LT(d1.find("begin p2"), d1.find("begin p3"));
  EXPECT_LT(d2.find("begin p4"), d2.find("begin p5"));
  for (const auto& r : rs) EXPECT_EQ(r.failure, "") << r.group << "/" << r.id;
  // Slower RC, later delay: each value belongs to its point.
  EXPECT_LT(find(rs, "five", "p4").values.at("tpd"), find(rs, "five", "p5").values.at("tpd"));
  EXPECT_LT(find(rs, "five", "p3").values.at("tpd"), find(rs, "five", "p4").values.at("tpd"));
}

TEST(RunPoints, MissingNgspiceThrows) {
  Bench b;
  auto o = b.options();
  o.ngspice = "no-such-ngspice";
  std::string e = error_of([&] { run_points({b.group("rc", kThree)}, o); });
  EXPECT_NE(e.find("no-such-ngspice"), std::string::npos) << e;
  EXPECT_FALSE(fs::exists(b.work() / "cache"));
}

TEST(RunPoints, BadOptionsAndGroupsThrow) {
  Bench b;
  auto o = b.options();
  o.decks_per_group = 0;
  EXPECT_THROW(run_points({b.group("rc", kThree)}, o), std::invalid_argument);
  EXPECT_THROW(run_points({b.group("rc", kThree), b.group("rc", kThree)}, b.options()), std::invalid_argument);
  EXPECT_THROW(run_points({b.group("rc", {kThree[0], kThree[0]})}, b.options()), std::invalid_argument);
  EXPECT_THROW(run_points({b.group("a/b", kThree)}, b.options()), std::invalid_argument);
}

// ---- the stand-in ngspice: kills, early stores, old failed decks

namespace {

fs::path standin_dir(const Bench& b) {
  fs::path dir = b.root() / "standin";
  fs::create_directories(dir);
  return dir;
}

// Points p1..pn for the stand-in, each with one measure; `lines` go into
// the head, where the stand-in reads its *standin commands.
DeckGroup standin_group(const Bench& b, const std::string& name, size_t n, const std::string& lines = "") {
  DeckGroup g;
  g.name = name;
  g.head = "* stand-in deck\n*standin record " + standin_dir(b).string() + "\n" + lines;
  g.tail = "quit\n.end\n";
  g.deck_dir = b.decks().string();
  for (size_t i = 1; i <= n; ++i) {
    const std::string id = "p" + std::to_string(i);
    g.points.push_back({id,
                        "echo @obra begin " + id + "\necho @obra " + id + " tpd " + std::to_string(i) +
                            "e-12\necho @obra end " + id + "\n",
                        {"tpd"}});
  }
  return g;
}

RunOptions standin_options(const Bench& b) {
  RunOptions o = b.options(1);
  o.ngspice = (b.decks() / "standin_ngspice").string();
  return o;
}

size_t cache_entries(const Bench& b) {
  size_t n = 0;
  std::error_code ec;
  for (const auto& e : fs::directory_iterator(b.work() / "cache", ec)) {
    const std::string name = e.path().filename().string();
    n += name.size() == 64 && name.find_first_not_of("0123456789abcdef") == std::string::npos;
  }
  return n;
}

// Polls every 10 ms, at most `polls` times.
bool poll_until(const std::function<bool()>& done, int polls = 1000) {
  for (int i = 0; i < polls; ++i) {
    if (done()) return true;
    ::usleep(10000);
  }
  return done();
}

// run_points in a child process under an InterruptGuard, the stand-in
// stopping after `hang_after` points. The child's exit status: 128 + the
// signal when Interrupted came with `kept` points kept, else 2 to 4.
pid_t run_in_child(const std::vector<DeckGroup>& groups, const RunOptions& options, size_t hang_after, size_t kept) {
  const pid_t pid = ::fork();
  if (pid != 0) return pid;
  int status = 3;
  try {
    ::setenv("STANDIN_HANG_AFTER", std::to_string(hang_after).c_str(), 1);
    InterruptGuard guard;
    run_points(groups, options);
    status = 2;
  } catch (const Interrupted& e) {
    status = e.kept() == kept ? 128 + e.signal() : 4;
  } catch (...) {
  }
  ::_exit(status);
}

// The stand-in's process id once it is hanging, else 0.
pid_t hanging_standin(const Bench& b) {
  const fs::path file = standin_dir(b) / "pid";
  if (!fs::is_regular_file(file)) return 0;
  const std::string text = obra::test::slurp(file);
  return !text.empty() && text.back() == '\n' ? static_cast<pid_t>(std::stol(text)) : 0;
}

bool group_gone(pid_t group) { return ::kill(-group, 0) != 0 && errno == ESRCH; }

// The child's wait status once it has ended; a child still running after
// the polls is killed, and -1 returned.
int reap(pid_t child, int polls = 500) {
  int status = 0;
  if (poll_until([&] { return ::waitpid(child, &status, WNOHANG) == child; }, polls)) return status;
  ::kill(child, SIGKILL);
  ::waitpid(child, &status, 0);
  return -1;
}

}  // namespace

TEST(Interrupt, SigtermKeepsEveryEndedPointAndEndsTheGroup) {
  Bench b;
  const size_t n = 6, k = 4;
  auto g = standin_group(b, "g", n);
  const pid_t child = run_in_child({g}, standin_options(b), k, k);
  ASSERT_GT(child, 0);
  if (!poll_until([&] { return cache_entries(b) == k && hanging_standin(b) != 0; })) {
    reap(child, 0);
    FAIL() << "the cache never held " << k << " entries with the stand-in hanging";
  }
  const pid_t group = hanging_standin(b);
  ASSERT_EQ(::kill(child, SIGTERM), 0);
  const int status = reap(child);
  ASSERT_TRUE(status != -1 && WIFEXITED(status)) << status;
  EXPECT_EQ(WEXITSTATUS(status), 128 + SIGTERM);
  EXPECT_EQ(cache_entries(b), k);
  EXPECT_FALSE(fs::exists(b.work() / "failed"));
  EXPECT_TRUE(poll_until([&] { return group_gone(group); }, 100));

  // The rerun simulates only the points the kill cut off.
  fs::remove(standin_dir(b) / "decks");
  b.progress.str("");
  auto rs = run_points({g}, standin_options(b));
  EXPECT_EQ(count_of(obra::test::slurp(standin_dir(b) / "decks"), "echo @obra begin"), n - k);
  for (size_t i = 0; i < n; ++i) {
    EXPECT_EQ(rs[i].failure, "") << rs[i].id;
    EXPECT_EQ(rs[i].from_cache, i < k) << rs[i].id;
    EXPECT_EQ(rs[i].values.at("tpd"), (i + 1) * 1e-12) << rs[i].id;
  }
  EXPECT_EQ(b.progress.str(),
            "[run] 4/6 points and sweeps, 0 failed, 4 from the cache\n"
            "[run] 5/6 points and sweeps, 0 failed, 4 from the cache\n"
            "[run] 6/6 points and sweeps, 0 failed, 4 from the cache\n");
}

// An error in the deck's header fails every point, so a run killed after two
// points ended keeps neither of them.
TEST(Interrupt, AnErrorInTheHeaderKeepsEveryEndedPointOut) {
  Bench b;
  const size_t n = 4, k = 2;
  auto g = standin_group(b, "g", n, "echo Error: no such model in the header\n");
  const pid_t child = run_in_child({g}, standin_options(b), k, 0);
  ASSERT_GT(child, 0);
  if (!poll_until([&] { return hanging_standin(b) != 0; })) {
    reap(child, 0);
    FAIL() << "the stand-in never hung";
  }
  const pid_t group = hanging_standin(b);
  ASSERT_EQ(::kill(child, SIGTERM), 0);
  const int status = reap(child);
  ASSERT_TRUE(status != -1 && WIFEXITED(status)) << status;
  EXPECT_EQ(WEXITSTATUS(status), 128 + SIGTERM);
  EXPECT_EQ(cache_entries(b), 0u);
  EXPECT_TRUE(poll_until([&] { return group_gone(group); }, 100));
}

TEST(Interrupt, ASecondSignalKillsANgspiceThatOutlivesSigterm) {
  Bench b;
  const size_t n = 4, k = 2;
  ::setenv("STANDIN_IGNORE_TERM", "1", 1);
  const pid_t child = run_in_child({standin_group(b, "g", n)}, standin_options(b), k, k);
  ::unsetenv("STANDIN_IGNORE_TERM");
  ASSERT_GT(child, 0);
  if (!poll_until([&] { return cache_entries(b) == k && hanging_standin(b) != 0; })) {
    reap(child, 0);
    FAIL() << "the cache never held " << k << " entries with the stand-in hanging";
  }
  const pid_t group = hanging_standin(b);
  ASSERT_EQ(::kill(child, SIGTERM), 0);
  int status = 0;
  EXPECT_FALSE(poll_until([&] { return ::waitpid(child, &status, WNOHANG) == child; }, 20)) << "SIGTERM alone ended the hang";
  ASSERT_EQ(::kill(child, SIGINT), 0);
  status = reap(child);
  ASSERT_TRUE(status != -1 && WIFEXITED(status)) << status;
  EXPECT_EQ(WEXITSTATUS(status), 128 + SIGTERM);  // the first signal is the one reported
  EXPECT_TRUE(poll_until([&] { return group_gone(group); }, 100));
  EXPECT_EQ(cache_entries(b), k);
  EXPECT_FALSE(fs::exists(b.work() / "failed"));
}

TEST(Interrupt, KilledRunTakesItsNgspiceGroupAlong) {
  Bench b;
  const size_t n = 5, k = 2;
  // The orphaned stand-in comes to this process, which reaps it, so a
  // zombie cannot pass for a live group.
  struct Subreaper {
    Subreaper() { EXPECT_EQ(::prctl(PR_SET_CHILD_SUBREAPER, 1), 0); }
    ~Subreaper() { ::prctl(PR_SET_CHILD_SUBREAPER, 0); }
  } subreaper;
  const pid_t child = run_in_child({standin_group(b, "g", n)}, standin_options(b), k, k);
  ASSERT_GT(child, 0);
  if (!poll_until([&] { return cache_entries(b) == k && hanging_standin(b) != 0; })) {
    reap(child, 0);
    FAIL() << "the cache never held " << k << " entries with the stand-in hanging";
  }
  const pid_t group = hanging_standin(b);
  ASSERT_EQ(::kill(child, SIGKILL), 0);
  const int status = reap(child);
  EXPECT_TRUE(WIFSIGNALED(status) && WTERMSIG(status) == SIGKILL);
  int standin_status = 0;
  EXPECT_TRUE(poll_until([&] { return ::waitpid(group, &standin_status, WNOHANG) == group; }, 500));
  EXPECT_TRUE(WIFSIGNALED(standin_status) && WTERMSIG(standin_status) == SIGKILL);
  EXPECT_TRUE(group_gone(group));
  EXPECT_EQ(cache_entries(b), k);
}

TEST(Interrupt, GuardKeepsTheFirstSignalStartsNoDeckAndRestoresTheHandlers) {
  Bench b;
  struct sigaction before_int, before_term, after_int, after_term;
  ::sigaction(SIGINT, nullptr, &before_int);
  ::sigaction(SIGTERM, nullptr, &before_term);
  {
    InterruptGuard guard;
    EXPECT_EQ(interrupt_signal(), 0);
    ::raise(SIGINT);
    ::raise(SIGTERM);
    EXPECT_EQ(interrupt_signal(), SIGINT);
    std::string what;
    try {
      run_points({standin_group(b, "g", 3)}, standin_options(b));
      ADD_FAILURE() << "run_points returned";
    } catch (const Interrupted& e) {
      EXPECT_EQ(e.signal(), SIGINT);
      EXPECT_EQ(e.kept(), 0u);
      EXPECT_EQ(e.total(), 3u);
      what = e.what();
    }
    EXPECT_EQ(what, "interrupted by SIGINT; 0 of 3 points and sweeps kept in the cache");
    EXPECT_FALSE(fs::exists(standin_dir(b) / "decks"));
    EXPECT_FALSE(fs::exists(b.work() / "failed"));
  }
  EXPECT_EQ(interrupt_signal(), 0);
  ::sigaction(SIGINT, nullptr, &after_int);
  ::sigaction(SIGTERM, nullptr, &after_term);
  EXPECT_EQ(after_int.sa_handler, before_int.sa_handler);
  EXPECT_EQ(after_term.sa_handler, before_term.sa_handler);
  EXPECT_EQ(signal_name(SIGTERM), "SIGTERM");
  EXPECT_EQ(signal_name(SIGHUP), "signal " + std::to_string(SIGHUP));
}

TEST(RunPoints, PointStoredEarlyLeavesTheCacheWhenItsDeckFails) {
  Bench b;
  // The stand-in exits 1 only once the cache holds all three points.
  auto g = standin_group(b, "g", 3, "*standin exit 1\n*standin await-cache " + (b.work() / "cache").string() + " 3\n");
  auto rs = run_points({g}, standin_options(b));
  for (const auto& r : rs) {
    EXPECT_NE(r.failure, "") << r.id;
    EXPECT_TRUE(r.values.empty()) << r.id;
  }
  EXPECT_NE(obra::test::slurp(b.work() / "failed" / "g.1.sp.log").find("the cache holds 3 entries"), std::string::npos);
  EXPECT_EQ(cache_entries(b), 0u);
  EXPECT_EQ(count_of(b.progress.str(), "\n"), 4u) << b.progress.str();
  EXPECT_NE(b.progress.str().find("[run] 3/3 points and sweeps, 3 failed, 0 from the cache\n"), std::string::npos);
}

// ---- DC tables written by wrdata

namespace {

// A point whose stanza writes a table of `rows` rows to <id>.dc (none when
// rows is negative) and names it, expecting i[3].
PointJob table_point(const std::string& id, int rows) {
  std::string stanza = "echo @obra begin " + id + "\n";
  if (rows >= 0) stanza += "*standin table " + id + ".dc " + std::to_string(rows) + "\n";
  stanza += "echo @obra " + id + " i wrdata " + id + ".dc\necho @obra end " + id + "\n";
  return {id, stanza, {"i[3]"}};
}

DeckGroup table_group(const std::string& name, const std::vector<PointJob>& points) {
  DeckGroup g;
  g.name = name;
  g.head = "* stand-in deck\n";
  g.tail = "quit\n.end\n";
  g.points = points;
  return g;
}

}  // namespace

TEST(RunPoints, TableIsReadFromItsFileAndAShortOrMissingOneFailsItsPoint) {
  Bench b;
  auto g = table_group("tables", {table_point("good", 3), table_point("short", 2), table_point("missing", -1)});
  auto rs = run_points({g}, standin_options(b));
  ASSERT_EQ(rs.size(), 3u);
  EXPECT_EQ(rs[0].failure, "");
  ASSERT_EQ(rs[0].values.size(), 3u);
  EXPECT_EQ(rs[0].values.at("i.0"), 1.25e-6);
  EXPECT_EQ(rs[0].values.at("i.1"), 2.25e-6);
  EXPECT_EQ(rs[0].values.at("i.2"), 3.25e-6);
  EXPECT_NE(rs[1].failure.find("measure i[3] has 2 values, not 3"), std::string::npos) << rs[1].failure;
  EXPECT_TRUE(rs[1].values.empty());
  EXPECT_NE(rs[2].failure.find("Error: wrdata table missing.dc: no such file"), std::string::npos) << rs[2].failure;

  // The good point alone is stored, with every value.
  EXPECT_EQ(cache_entries(b), 1u);
  std::ostringstream log;
  Cache cache((b.work() / "cache").string());
  EXPECT_EQ(cache.load(rs[0].key, log), rs[0].values);
  EXPECT_FALSE(cache.load(rs[1].key, log));

  // The log under failed/ is the one ngspice printed.
  const std::string kept = obra::test::slurp(b.work() / "failed" / "tables.1.sp.log");
  EXPECT_NE(kept.find("@obra short i wrdata short.dc\n"), std::string::npos) << kept;
  EXPECT_EQ(kept.find("wrdata table"), std::string::npos) << kept;

  auto again = run_points({g}, standin_options(b));
  EXPECT_TRUE(again[0].from_cache);
  EXPECT_EQ(again[0].values, rs[0].values);
  EXPECT_NE(again[1].failure, "");
}

// One worker, two decks: the first deck's run folder is emptied for the
// second long before the final parse, which must not need its file again.
TEST(RunPoints, TableOutlivesItsRunFolder) {
  Bench b;
  RunOptions o = standin_options(b);
  o.workers = 1;
  o.decks_per_group = 2;
  auto rs = run_points({table_group("tables", {table_point("t1", 3), table_point("t2", 3)})}, o);
  ASSERT_EQ(rs.size(), 2u);
  for (const auto& r : rs) {
    EXPECT_EQ(r.failure, "") << r.id;
    EXPECT_EQ(r.values.size(), 3u) << r.id;
  }
  EXPECT_FALSE(fs::exists(b.work() / "runs" / "w1" / "t1.dc"));
  EXPECT_TRUE(fs::exists(b.work() / "runs" / "w1" / "t2.dc"));
  EXPECT_EQ(cache_entries(b), 2u);
}

TEST(RunPoints, OldFailedDeckGoesOnceEveryPointItNamesHoldsAValue) {
  Bench b;
  auto once = standin_group(b, "once", 2, "*standin fail-once " + (b.root() / "failed_once").string() + "\n");
  auto always = standin_group(b, "always", 1, "*standin exit 1\n");
  run_points({once, always}, standin_options(b));
  const fs::path failed = b.work() / "failed";
  ASSERT_TRUE(fs::is_regular_file(failed / "once.1.sp"));
  ASSERT_TRUE(fs::is_regular_file(failed / "once.1.sp.log"));
  ASSERT_TRUE(fs::is_regular_file(failed / "always.1.sp"));
  // An older split's deck of p2 alone, and a deck of a point outside the group.
  spit(failed / "once.2.sp", "* old\necho \"@obra begin p2\"\n");
  spit(failed / "once.2.sp.log", "old log\n");
  spit(failed / "once.3.sp", "* verify's\necho \"@obra begin p2\"\necho \"@obra begin centre\"\n");

  auto again = run_points({once, always}, standin_options(b));
  EXPECT_EQ(again[0].failure, "");
  EXPECT_EQ(again[1].failure, "");
  EXPECT_NE(again[2].failure, "");
  EXPECT_FALSE(fs::exists(failed / "once.1.sp"));
  EXPECT_FALSE(fs::exists(failed / "once.1.sp.log"));
  EXPECT_FALSE(fs::exists(failed / "once.2.sp"));
  EXPECT_FALSE(fs::exists(failed / "once.2.sp.log"));
  EXPECT_TRUE(fs::exists(failed / "once.3.sp"));
  EXPECT_TRUE(fs::is_regular_file(failed / "always.1.sp"));
  EXPECT_TRUE(fs::is_regular_file(failed / "always.1.sp.log"));
}

TEST(Pool, ProgramThatCannotStartIsAnError) {
  Bench b;
  spit(b.root() / "bad_interpreter", "#!/no/such/shell\n");
  fs::permissions(b.root() / "bad_interpreter", fs::perms::owner_all);
  std::string e = error_of([&] { run_command({(b.root() / "bad_interpreter").string()}); });
  EXPECT_NE(e.find("cannot run"), std::string::npos) << e;
  EXPECT_NE(e.find("bad_interpreter"), std::string::npos) << e;
}

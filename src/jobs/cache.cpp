#include "jobs/cache.h"

#include <signal.h>
#include <unistd.h>

#include <cerrno>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "jobs/pool.h"
#include "jobs/sha256.h"

namespace obra::jobs {
namespace fs = std::filesystem;

namespace {

const char* const kStanzaFile = "stanza.sp";
const char* const kResultsFile = "results.tsv";
const char* const kManifestFile = "manifest.sha256";
const char* const kResultsHeader = "name\tvalue";

// One .include/.lib line that names a file: where the file word stands in
// the line (quotes included) and the path as written.
struct IncludeRef {
  size_t begin = 0, end = 0;
  std::string path;
};

std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

bool is_space(char c) { return c == ' ' || c == '\t' || c == '\r'; }

std::optional<IncludeRef> parse_include(const std::string& line) {
  size_t i = 0;
  while (i < line.size() && is_space(line[i])) ++i;
  size_t d = i;
  while (i < line.size() && !is_space(line[i])) ++i;
  std::string directive = lower(line.substr(d, i - d));
  // ngspice takes any of .inc .. .include
  const std::string include = ".include";
  bool is_include = directive.size() >= 4 && include.compare(0, directive.size(), directive) == 0;
  bool is_lib = directive == ".lib";
  if (!is_include && !is_lib) return std::nullopt;
  while (i < line.size() && is_space(line[i])) ++i;
  if (i >= line.size()) return std::nullopt;
  IncludeRef ref;
  ref.begin = i;
  if (line[i] == '"' || line[i] == '\'') {
    size_t close = line.find(line[i], i + 1);
    if (close == std::string::npos) close = line.size();
    ref.path = line.substr(i + 1, close - i - 1);
    ref.end = std::min(close + 1, line.size());
  } else {
    size_t e = i;
    while (e < line.size() && !is_space(line[e])) ++e;
    ref.path = line.substr(i, e - i);
    ref.end = e;
  }
  if (is_lib) {
    // `.lib tt` opens a section of a library file; `.lib "file" tt` reads one.
    size_t j = ref.end;
    while (j < line.size() && is_space(line[j])) ++j;
    if (j >= line.size() || line[j] == ';' || line[j] == '$') return std::nullopt;
  }
  if (ref.path.empty()) return std::nullopt;
  return ref;
}

// A leading $VAR, ${VAR} or ~ expanded from the environment, as ngspice
// does; an unset variable throws.
std::string expand(const std::string& path, const std::string& where) {
  if (path.size() >= 2 && path[0] == '~' && path[1] == '/') {
    const char* home = std::getenv("HOME");
    if (!home) throw std::runtime_error(where + ": '" + path + "' needs HOME, which is not set");
    return home + path.substr(1);
  }
  if (path.empty() || path[0] != '$') return path;
  size_t b = 1, e;
  bool braced = path.size() > 1 && path[1] == '{';
  if (braced) {
    b = 2;
    e = path.find('}', b);
    if (e == std::string::npos) throw std::runtime_error(where + ": unclosed ${ in '" + path + "'");
  } else {
    e = b;
    while (e < path.size() && (std::isalnum(static_cast<unsigned char>(path[e])) || path[e] == '_')) ++e;
  }
  std::string name = path.substr(b, e - b);
  const char* value = std::getenv(name.c_str());
  if (name.empty() || !value)
    throw std::runtime_error(where + ": '" + path + "' names environment variable " + name + ", which is not set");
  return value + path.substr(braced ? e + 1 : e);
}

std::string resolve(const std::string& written, const fs::path& dir, const std::string& where) {
  fs::path p(expand(written, where));
  if (p.is_relative()) p = dir / p;
  return p.lexically_normal().string();
}

std::string read_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error(path + ": cannot read");
  std::ostringstream s;
  s << in.rdbuf();
  return s.str();
}

void scan(const std::string& text, const fs::path& dir, const std::string& label, std::set<std::string>& seen) {
  std::istringstream in(text);
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    auto ref = parse_include(line);
    if (!ref) continue;
    std::string where = label + ":" + std::to_string(n);
    std::string path = resolve(ref->path, dir, where);
    if (!fs::is_regular_file(path))
      throw std::runtime_error(where + ": included file '" + ref->path + "' does not exist (" + path + ")");
    if (!seen.insert(path).second) continue;
    scan(read_text(path), fs::path(path).parent_path(), path, seen);
  }
}

std::string frame(const std::string& part) { return std::to_string(part.size()) + ":" + part; }

bool path_char(char c) {
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.' || c == '-' || c == '/' || c == '~' ||
         c == '$' || c == '+';
}

std::string trim_slash(std::string s) {
  while (s.size() > 1 && s.back() == '/') s.pop_back();
  return s;
}

std::vector<PathAlias> longest_first(std::vector<PathAlias> aliases) {
  for (auto& a : aliases) a.prefix = trim_slash(a.prefix);
  aliases.erase(std::remove_if(aliases.begin(), aliases.end(), [](const PathAlias& a) { return a.prefix.empty(); }),
                aliases.end());
  std::stable_sort(aliases.begin(), aliases.end(),
                   [](const PathAlias& a, const PathAlias& b) { return a.prefix.size() > b.prefix.size(); });
  return aliases;
}

bool is_key(const std::string& key) {
  return key.size() == 64 && std::all_of(key.begin(), key.end(), [](char c) {
           return (c >= '0' && c <= '9') || (c >= 'a' && c <= 'f');
         });
}

void write_file(const fs::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  out.close();
  if (!out) throw std::runtime_error(path.string() + ": cannot write");
}

// Empty when the entry at `dir` is whole, with its values in `values`;
// else what is wrong with it.
std::string check_entry(const fs::path& dir, std::map<std::string, double>& values) {
  fs::path manifest = dir / kManifestFile;
  if (!fs::is_regular_file(manifest)) return "no manifest";
  std::istringstream in(read_text(manifest.string()));
  std::string line;
  std::set<std::string> listed;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    // sha256sum's format: 64 hex digits, two spaces, the file's name.
    if (line.size() < 67 || line.compare(64, 2, "  ") != 0 || !is_key(line.substr(0, 64)))
      return "manifest line " + std::to_string(n) + " unparsable";
    std::string name = line.substr(66);
    if (name.find('/') != std::string::npos || name == "." || name == "..")
      return "manifest line " + std::to_string(n) + " names a path";
    if (!fs::is_regular_file(dir / name)) return name + " missing";
    if (sha256_file((dir / name).string()) != line.substr(0, 64)) return name + " does not match its SHA-256";
    listed.insert(name);
  }
  for (const char* needed : {kStanzaFile, kResultsFile})
    if (!listed.count(needed)) return std::string(needed) + " not in the manifest";

  std::istringstream results(read_text((dir / kResultsFile).string()));
  n = 0;
  values.clear();
  while (std::getline(results, line)) {
    ++n;
    if (n == 1) {
      if (line != kResultsHeader) return "results header unparsable";
      continue;
    }
    size_t tab = line.find('\t');
    if (tab == 0 || tab == std::string::npos || line.find('\t', tab + 1) != std::string::npos)
      return "results line " + std::to_string(n) + " unparsable";
    std::string text = line.substr(tab + 1);
    char* end = nullptr;
    double v = std::strtod(text.c_str(), &end);
    // Not errno: strtod flags a denormal, which %.17g wrote and reads back exactly.
    if (text.empty() || *end != '\0' || !std::isfinite(v))
      return "results line " + std::to_string(n) + " unparsable";
    if (!values.emplace(line.substr(0, tab), v).second) return "results line " + std::to_string(n) + " repeats a name";
  }
  if (n == 0) return "results header unparsable";
  return "";
}

}  // namespace

std::vector<std::string> deck_inputs(const std::string& deck_text, const std::string& deck_dir) {
  std::set<std::string> seen;
  scan(deck_text, fs::path(deck_dir), "deck in " + deck_dir, seen);
  return {seen.begin(), seen.end()};
}

std::string absolute_includes(const std::string& text, const std::string& dir) {
  std::string out;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    auto ref = parse_include(line);
    if (ref && ref->path[0] != '/' && ref->path[0] != '$' && ref->path[0] != '~') {
      std::string path = (fs::path(dir) / ref->path).lexically_normal().string();
      line = line.substr(0, ref->begin) + '"' + path + '"' + line.substr(ref->end);
    }
    out += line;
    if (!in.eof()) out += '\n';
  }
  return out;
}

std::string ngspice_version(const std::string& ngspice) {
  CommandRun run = run_command({ngspice, "-v"});
  std::istringstream in(run.output);
  std::string line;
  while (std::getline(in, line)) {
    if (line.find("ngspice-") == std::string::npos) continue;
    size_t b = line.find_first_not_of(" \t*");
    size_t e = line.find_last_not_of(" \t\r");
    return line.substr(b, e - b + 1);
  }
  throw std::runtime_error("'" + ngspice + " -v' printed no line with 'ngspice-' (exit status " +
                           std::to_string(run.exit_code) + ")");
}

std::string apply_aliases(const std::string& text, const std::vector<PathAlias>& aliases) {
  std::vector<PathAlias> sorted = longest_first(aliases);
  std::string out;
  out.reserve(text.size());
  for (size_t i = 0; i < text.size();) {
    bool replaced = false;
    if (i == 0 || !path_char(text[i - 1])) {
      for (const PathAlias& a : sorted) {
        size_t e = i + a.prefix.size();
        if (text.compare(i, a.prefix.size(), a.prefix) == 0 &&
            (e == text.size() || text[e] == '/' || !path_char(text[e]))) {
          out += a.alias;
          i = e;
          replaced = true;
          break;
        }
      }
    }
    if (!replaced) out += text[i++];
  }
  return out;
}

std::string deck_fixed_text(const std::string& head, const std::string& tail, const std::string& spiceinit) {
  // Not framed by length: point_key applies the aliases afterwards, and an
  // alias changes a part's length. The template's own markers cannot stand
  // in a head or tail (DeckTemplate refuses such lines).
  auto line_end = [](const std::string& s) { return s.empty() || s.back() == '\n' ? s : s + "\n"; };
  return line_end(head) + "*@point\n*@end point\n" + line_end(tail) + "*@spiceinit\n" + spiceinit;
}

std::vector<InputFile> hash_inputs(const std::vector<std::string>& files) {
  std::vector<InputFile> out;
  out.reserve(files.size());
  for (const std::string& f : files) out.push_back({f, sha256_file(f)});
  return out;
}

std::string point_key(const std::string& fixed_text, const std::string& stanza,
                      const std::vector<std::string>& input_files, const std::string& ngspice_version,
                      const std::vector<PathAlias>& aliases) {
  return point_key(fixed_text, stanza, hash_inputs(input_files), ngspice_version, aliases);
}

std::string point_key(const std::string& fixed_text, const std::string& stanza, const std::vector<InputFile>& inputs,
                      const std::string& ngspice_version, const std::vector<PathAlias>& aliases) {
  std::vector<std::pair<std::string, std::string>> files;
  for (const InputFile& f : inputs) files.emplace_back(apply_aliases(f.path, aliases), f.sha256);
  // Sorted by the aliased path: the order must not depend on where the
  // work folder lies relative to the kit.
  std::sort(files.begin(), files.end());
  std::string data = frame("obra point key 1");
  data += frame(apply_aliases(fixed_text, aliases));
  data += frame(apply_aliases(stanza, aliases));
  data += frame(std::to_string(files.size()));
  for (const auto& [path, sha] : files) data += frame(path) + frame(sha);
  data += frame(ngspice_version);
  return sha256_hex(data);
}

Cache::Cache(std::string root) : root_(std::move(root)) {}

std::optional<std::map<std::string, double>> Cache::load(const std::string& key, std::ostream& log) const {
  if (!is_key(key)) throw std::invalid_argument("cache: '" + key + "' is not a point key");
  fs::path dir = fs::path(root_) / key;
  std::error_code ec;
  if (!fs::exists(dir, ec)) return std::nullopt;
  std::map<std::string, double> values;
  std::string why = fs::is_directory(dir) ? check_entry(dir, values) : "not a folder";
  if (why.empty()) return values;
  fs::remove_all(dir);
  log << "cache: damaged entry " << key << ", re-running (" << why << ")\n";
  return std::nullopt;
}

void Cache::store(const std::string& key, const std::string& stanza,
                  const std::map<std::string, double>& values) const {
  if (!is_key(key)) throw std::invalid_argument("cache: '" + key + "' is not a point key");
  std::string results = std::string(kResultsHeader) + "\n";
  for (const auto& [name, value] : values) {
    if (name.empty() || name.find_first_of("\t\n\r") != std::string::npos)
      throw std::invalid_argument("cache: measure name '" + name + "' cannot be stored");
    if (!std::isfinite(value)) throw std::invalid_argument("cache: measure " + name + " is not finite");
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.17g", value);
    results += name + "\t" + buf + "\n";
  }
  fs::create_directories(root_);
  static std::atomic<unsigned> counter{0};
  fs::path tmp = fs::path(root_) / (".tmp." + key + "." + std::to_string(getpid()) + "." + std::to_string(counter++));
  fs::remove_all(tmp);
  fs::create_directory(tmp);
  write_file(tmp / kStanzaFile, stanza);
  write_file(tmp / kResultsFile, results);
  write_file(tmp / kManifestFile, sha256_hex(stanza) + "  " + kStanzaFile + "\n" + sha256_hex(results) + "  " +
                                      kResultsFile + "\n");
  std::error_code ec;
  fs::rename(tmp, fs::path(root_) / key, ec);
  if (ec) {
    // Another run stored the same key first; its entry holds the same values.
    fs::remove_all(tmp);
    if (!fs::is_directory(fs::path(root_) / key))
      throw std::runtime_error("cache: cannot store entry " + key + " under " + root_ + ": " + ec.message());
  }
}

void Cache::remove(const std::string& key) const {
  if (!is_key(key)) throw std::invalid_argument("cache: '" + key + "' is not a point key");
  std::error_code ec;
  fs::remove_all(fs::path(root_) / key, ec);
  if (ec) throw std::runtime_error("cache: cannot remove entry " + key + " under " + root_ + ": " + ec.message());
}

size_t Cache::remove_leftovers() const {
  size_t removed = 0;
  std::error_code ec;
  if (!fs::is_directory(root_, ec)) return 0;
  for (const auto& e : fs::directory_iterator(root_)) {
    // .tmp.<key>.<pid>.<count>
    const std::string name = e.path().filename().string();
    if (name.rfind(".tmp.", 0) != 0) continue;
    const size_t last = name.rfind('.'), pid_at = last == std::string::npos ? last : name.rfind('.', last - 1);
    if (pid_at == std::string::npos || pid_at < 5) continue;
    const std::string pid_text = name.substr(pid_at + 1, last - pid_at - 1);
    if (pid_text.empty() || pid_text.find_first_not_of("0123456789") != std::string::npos) continue;
    const pid_t pid = pid_t(std::stol(pid_text));
    if (pid == ::getpid() || ::kill(pid, 0) == 0 || errno != ESRCH) continue;
    fs::remove_all(e.path());
    ++removed;
  }
  return removed;
}

}  // namespace obra::jobs

#include "steps/checkout.h"

#include <filesystem>

#include "jobs/pool.h"

namespace obra::steps {
namespace fs = std::filesystem;

std::string binary_commit() {
  std::error_code ec;
  fs::path exe = fs::read_symlink("/proc/self/exe", ec);
  if (ec) return "unknown (no binary path)";
  const std::string root = fs::weakly_canonical(exe.parent_path() / "..").string();
  auto git = [&](std::vector<std::string> args, std::string& out) {
    args.insert(args.begin(), {"git", "-C", root});
    try {
      jobs::CommandRun r = jobs::run_command(args);
      out = r.output;
      while (!out.empty() && (out.back() == '\n' || out.back() == ' ')) out.pop_back();
      return r.exit_code;
    } catch (const std::exception&) {
      return -1;
    }
  };
  std::string top, commit, ignored;
  if (git({"rev-parse", "--show-toplevel"}, top) != 0 || fs::weakly_canonical(top, ec).string() != root)
    return "unknown (obra was not built in a git checkout)";
  if (git({"rev-parse", "--short", "HEAD"}, commit) != 0 || commit.empty()) return "unknown (no commit)";
  // A run on a changed work tree says so: its figures are not the commit's alone.
  int dirty = git({"diff", "--quiet", "HEAD", "--", ".", ":(exclude)reports", ":(exclude)samples", ":(exclude)tests/study"}, ignored);
  return dirty == 0 ? commit : commit + " with uncommitted changes";
}

}  // namespace obra::steps

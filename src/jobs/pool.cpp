#include "jobs/pool.h"

#include <fcntl.h>
#include <spawn.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <thread>

extern char** environ;

namespace obra::jobs {
namespace fs = std::filesystem;

namespace {

bool executable(const std::string& path) {
  struct stat st;
  return ::stat(path.c_str(), &st) == 0 && S_ISREG(st.st_mode) && ::access(path.c_str(), X_OK) == 0;
}

// The environment of this process with `overrides` (NAME=value) in place.
std::vector<std::string> environment(const std::vector<std::string>& overrides) {
  std::vector<std::string> env;
  for (char** e = environ; e && *e; ++e) {
    std::string entry(*e);
    std::string name = entry.substr(0, entry.find('='));
    bool replaced = false;
    for (const std::string& o : overrides) replaced = replaced || o.compare(0, name.size() + 1, name + "=") == 0;
    if (!replaced) env.push_back(entry);
  }
  env.insert(env.end(), overrides.begin(), overrides.end());
  return env;
}

std::vector<char*> c_strings(std::vector<std::string>& v) {
  std::vector<char*> out;
  for (auto& s : v) out.push_back(s.data());
  out.push_back(nullptr);
  return out;
}

struct FileActions {
  posix_spawn_file_actions_t fa;
  FileActions() { posix_spawn_file_actions_init(&fa); }
  ~FileActions() { posix_spawn_file_actions_destroy(&fa); }
};

// Spawns argv[0] (a full path) with stdin from /dev/null and stdout and
// stderr into one pipe, in `cwd` when given; reads the pipe to its end line
// by line and waits. Returns the exit status (128 + signal when killed).
int spawn_and_read(std::vector<std::string> argv, const std::string& cwd, std::vector<std::string> env,
                   const std::function<void(const std::string&)>& on_line, std::string& output) {
  int fds[2];
  // Close-on-exec: a child spawned by another worker must not hold this
  // pipe's write end, or this reader would wait for that child too.
  if (::pipe2(fds, O_CLOEXEC) != 0) throw std::runtime_error(std::string("pipe2: ") + std::strerror(errno));
  FileActions actions;
  posix_spawn_file_actions_addopen(&actions.fa, 0, "/dev/null", O_RDONLY, 0);
  posix_spawn_file_actions_adddup2(&actions.fa, fds[1], 1);
  posix_spawn_file_actions_adddup2(&actions.fa, fds[1], 2);
  if (!cwd.empty()) posix_spawn_file_actions_addchdir_np(&actions.fa, cwd.c_str());
  auto args = c_strings(argv);
  auto envp = c_strings(env);
  pid_t pid = 0;
  int err = ::posix_spawn(&pid, argv[0].c_str(), &actions.fa, nullptr, args.data(), envp.data());
  ::close(fds[1]);
  if (err != 0) {
    ::close(fds[0]);
    throw std::runtime_error("cannot run " + argv[0] + ": " + std::strerror(err));
  }
  std::string pending;
  char buf[8192];
  for (;;) {
    ssize_t got = ::read(fds[0], buf, sizeof buf);
    if (got < 0 && errno == EINTR) continue;
    if (got <= 0) break;
    output.append(buf, static_cast<size_t>(got));
    pending.append(buf, static_cast<size_t>(got));
    size_t nl;
    while ((nl = pending.find('\n')) != std::string::npos) {
      std::string line = pending.substr(0, nl);
      if (!line.empty() && line.back() == '\r') line.pop_back();
      pending.erase(0, nl + 1);
      if (on_line) on_line(line);
    }
  }
  ::close(fds[0]);
  if (!pending.empty() && on_line) on_line(pending);
  int status = 0;
  while (::waitpid(pid, &status, 0) < 0)
    if (errno != EINTR) throw std::runtime_error("waitpid for " + argv[0] + ": " + std::strerror(errno));
  if (WIFEXITED(status)) return WEXITSTATUS(status);
  if (WIFSIGNALED(status)) return 128 + WTERMSIG(status);
  return -1;
}

void write_file(const fs::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  out.close();
  if (!out) throw std::runtime_error(path.string() + ": cannot write");
}

}  // namespace

std::string find_program(const std::string& name) {
  if (name.empty()) throw std::runtime_error("no program named");
  if (name.find('/') != std::string::npos) {
    if (executable(name)) return name;
    throw std::runtime_error("program " + name + " is missing or not executable");
  }
  const char* path = std::getenv("PATH");
  std::istringstream dirs(path ? path : "");
  std::string dir;
  while (std::getline(dirs, dir, ':')) {
    std::string full = (dir.empty() ? std::string(".") : dir) + "/" + name;
    if (executable(full)) return full;
  }
  throw std::runtime_error("program " + name + " not found in PATH");
}

CommandRun run_command(const std::vector<std::string>& argv) {
  if (argv.empty()) throw std::invalid_argument("run_command: empty command");
  std::vector<std::string> args = argv;
  args[0] = find_program(argv[0]);
  CommandRun run;
  run.exit_code = spawn_and_read(args, "", environment({}), nullptr, run.output);
  return run;
}

std::vector<DeckRun> run_decks(const std::vector<Deck>& decks, int workers, const std::string& runs_dir,
                               const std::string& spiceinit_text,
                               const std::function<void(size_t, const std::string&)>& on_line,
                               const std::string& ngspice) {
  if (workers < 1) throw std::invalid_argument("run_decks: workers must be at least 1, not " + std::to_string(workers));
  for (const Deck& d : decks)
    if (d.name.empty() || d.name.find('/') != std::string::npos || d.name[0] == '.')
      throw std::invalid_argument("run_decks: '" + d.name + "' is not a deck file name");
  const std::string ngspice_path = find_program(ngspice);
  const std::string stdbuf_path = find_program("stdbuf");
  const std::vector<std::string> env = environment({"OMP_NUM_THREADS=1"});

  std::vector<DeckRun> runs(decks.size());
  std::atomic<size_t> next{0};
  std::atomic<bool> stop{false};
  std::mutex line_mutex, error_mutex;
  std::exception_ptr error;

  auto work = [&](int w) {
    try {
      fs::path dir = fs::absolute(fs::path(runs_dir) / ("w" + std::to_string(w)));
      while (!stop) {
        const size_t i = next++;
        if (i >= decks.size()) break;
        fs::remove_all(dir);
        fs::create_directories(dir);
        write_file(dir / ".spiceinit", spiceinit_text);
        write_file(dir / decks[i].name, decks[i].text);
        auto forward = [&](const std::string& line) {
          if (!on_line) return;
          std::lock_guard<std::mutex> lock(line_mutex);
          on_line(i, line);
        };
        runs[i].exit_code = spawn_and_read({stdbuf_path, "-oL", ngspice_path, "-b", decks[i].name}, dir.string(),
                                           env, forward, runs[i].log);
      }
    } catch (...) {
      std::lock_guard<std::mutex> lock(error_mutex);
      if (!error) error = std::current_exception();
      stop = true;
    }
  };

  size_t count = std::min(decks.size(), static_cast<size_t>(workers));
  std::vector<std::thread> threads;
  for (size_t w = 1; w <= count; ++w) threads.emplace_back(work, static_cast<int>(w));
  for (auto& t : threads) t.join();
  if (error) std::rethrow_exception(error);
  return runs;
}

}  // namespace obra::jobs

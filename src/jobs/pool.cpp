#include "jobs/pool.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/prctl.h>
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

#include "jobs/interrupt.h"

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

[[noreturn]] void child_failed(int status_fd) {
  const int error = errno;
  ssize_t ignored = ::write(status_fd, &error, sizeof error);
  (void)ignored;
  ::_exit(127);
}

// The child's side of the fork: async-signal-safe calls only, everything
// it needs built before the fork. Any failure reports errno on status_fd.
[[noreturn]] void exec_child(const char* path, char* const* args, char* const* envp, const char* cwd, int out_fd,
                             int status_fd, pid_t parent) {
  auto fail = [status_fd]() { child_failed(status_fd); };
  ::setpgid(0, 0);
  // The signal comes when the thread that forked exits, not the process.
  // A pool worker lives until it has reaped its child, so this holds.
  if (::prctl(PR_SET_PDEATHSIG, SIGKILL) != 0) fail();
  if (::getppid() != parent) ::_exit(127);

  struct sigaction fallback;
  std::memset(&fallback, 0, sizeof fallback);
  fallback.sa_handler = SIG_DFL;
  ::sigaction(SIGINT, &fallback, nullptr);
  ::sigaction(SIGTERM, &fallback, nullptr);
  sigset_t none;
  sigemptyset(&none);
  ::sigprocmask(SIG_SETMASK, &none, nullptr);

  // dup2 onto itself would keep close-on-exec, so the pipe is moved above 2 first.
  if (out_fd < 3 && (out_fd = ::fcntl(out_fd, F_DUPFD_CLOEXEC, 3)) < 0) fail();
  const int null_fd = ::open("/dev/null", O_RDONLY);
  if (null_fd < 0 || ::dup2(null_fd, 0) < 0 || ::dup2(out_fd, 1) < 0 || ::dup2(out_fd, 2) < 0) fail();
  if (cwd && ::chdir(cwd) != 0) fail();
  ::execve(path, args, envp);
  child_failed(status_fd);
}

void close_pair(int fds[2]) {
  ::close(fds[0]);
  ::close(fds[1]);
}

// Exit status of a reaped child: 128 + signal when it was killed.
int exit_status(int status) {
  if (WIFEXITED(status)) return WEXITSTATUS(status);
  if (WIFSIGNALED(status)) return 128 + WTERMSIG(status);
  return -1;
}

// Starts argv[0] (a full path) in a process group of its own, with stdin
// from /dev/null and stdout and stderr into one pipe, in `cwd` when given;
// reads the pipe to its end line by line and reaps the leader. The pipe
// ends only when every process of the group that holds it has closed it.
// A caught signal ends the group only when `interruptible`.
int spawn_and_read(std::vector<std::string> argv, const std::string& cwd, std::vector<std::string> env,
                   const std::function<void(const std::string&)>& on_line, std::string& output,
                   bool interruptible) {
  auto args = c_strings(argv);
  auto envp = c_strings(env);
  const pid_t parent = ::getpid();

  // Close-on-exec: a child started by another worker must not hold this
  // pipe's write end, or this reader would wait for that child too.
  int out[2], status[2];
  if (::pipe2(out, O_CLOEXEC) != 0) throw std::runtime_error(std::string("pipe2: ") + std::strerror(errno));
  if (::pipe2(status, O_CLOEXEC) != 0) {
    const int error = errno;
    close_pair(out);
    throw std::runtime_error(std::string("pipe2: ") + std::strerror(error));
  }
  int slot = -1;
  try {
    if (interruptible) slot = reserve_group_slot();
  } catch (...) {
    close_pair(out);
    close_pair(status);
    throw;
  }
  const pid_t pid = ::fork();
  if (pid == 0) exec_child(argv[0].c_str(), args.data(), envp.data(), cwd.empty() ? nullptr : cwd.c_str(), out[1],
                           status[1], parent);
  if (pid < 0) {
    const int error = errno;
    close_pair(out);
    close_pair(status);
    if (slot >= 0) release_group_slot(slot);
    throw std::runtime_error("fork for " + argv[0] + ": " + std::strerror(error));
  }
  ::close(out[1]);
  ::close(status[1]);
  // Both sides set the group, so it exists whichever runs first.
  ::setpgid(pid, pid);
  if (slot >= 0) hold_group(slot, pid);

  auto reap = [&]() {
    // Wait without reaping, then free the slot: until the leader is reaped
    // its id cannot be reused, so the handler never signals a stranger.
    siginfo_t info;
    while (::waitid(P_PID, static_cast<id_t>(pid), &info, WEXITED | WNOWAIT) != 0 && errno == EINTR) {
    }
    if (slot >= 0) release_group_slot(slot);
    int wait_status = 0;
    while (::waitpid(pid, &wait_status, 0) < 0)
      if (errno != EINTR) throw std::runtime_error("waitpid for " + argv[0] + ": " + std::strerror(errno));
    return exit_status(wait_status);
  };

  int exec_error = 0;
  ssize_t got_status;
  while ((got_status = ::read(status[0], &exec_error, sizeof exec_error)) < 0 && errno == EINTR) {
  }
  ::close(status[0]);
  if (got_status > 0) {
    ::close(out[0]);
    reap();
    throw std::runtime_error("cannot run " + argv[0] + ": " + std::strerror(exec_error));
  }

  try {
    std::string pending;
    char buf[8192];
    for (;;) {
      ssize_t got = ::read(out[0], buf, sizeof buf);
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
    if (!pending.empty() && on_line) on_line(pending);
  } catch (...) {
    ::kill(-pid, SIGKILL);
    ::close(out[0]);
    reap();
    throw;
  }
  ::close(out[0]);
  return reap();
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
  // Not ended by a caught signal: `ngspice -v` is short, and run_points
  // needs the version to count the points it keeps.
  run.exit_code = spawn_and_read(args, "", environment({}), nullptr, run.output, false);
  return run;
}

std::vector<DeckRun> run_decks(const std::vector<Deck>& decks, int workers, const std::string& runs_dir,
                               const std::string& spiceinit_text,
                               const std::function<void(size_t, const std::string&, const std::string&)>& on_line,
                               const std::string& ngspice) {
  if (workers < 1) throw std::invalid_argument("run_decks: workers must be at least 1, not " + std::to_string(workers));
  for (const Deck& d : decks)
    if (d.name.empty() || d.name.find('/') != std::string::npos || d.name[0] == '.')
      throw std::invalid_argument("run_decks: '" + d.name + "' is not a deck file name");
  const std::string ngspice_path = find_program(ngspice);
  const std::string stdbuf_path = find_program("stdbuf");
  const std::vector<std::string> env = environment({"OMP_NUM_THREADS=1"});

  std::vector<DeckRun> runs(decks.size());
  std::vector<char> started(decks.size(), 0);
  std::atomic<size_t> next{0};
  std::atomic<bool> stop{false};
  std::mutex line_mutex, error_mutex;
  std::exception_ptr error;

  auto work = [&](int w) {
    try {
      fs::path dir = fs::absolute(fs::path(runs_dir) / ("w" + std::to_string(w)));
      while (!stop && !interrupt_signal()) {
        const size_t i = next++;
        if (i >= decks.size()) break;
        started[i] = 1;
        fs::remove_all(dir);
        fs::create_directories(dir);
        write_file(dir / ".spiceinit", spiceinit_text);
        write_file(dir / decks[i].name, decks[i].text);
        const std::string run_dir = dir.string();
        auto forward = [&](const std::string& line) {
          if (!on_line) return;
          std::lock_guard<std::mutex> lock(line_mutex);
          on_line(i, run_dir, line);
        };
        runs[i].exit_code = spawn_and_read({stdbuf_path, "-oL", ngspice_path, "-b", decks[i].name}, dir.string(),
                                           env, forward, runs[i].log, true);
        // Only a deck ended by the handler's SIGTERM (SIGKILL on a second
        // signal) counts as interrupted; one that ended of its own accord
        // keeps its exit status and log.
        runs[i].interrupted =
            interrupt_signal() != 0 && (runs[i].exit_code == 128 + SIGTERM || runs[i].exit_code == 128 + SIGKILL);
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
  for (size_t i = 0; i < runs.size(); ++i)
    if (!started[i]) runs[i].interrupted = true;
  return runs;
}

}  // namespace obra::jobs

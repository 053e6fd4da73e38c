#pragma once

#include <cstddef>
#include <functional>
#include <string>
#include <vector>

namespace obra::jobs {

struct Deck {
  std::string name;  // the deck's file name, e.g. "lpflow_clkinvkapwr_2.A.Y.1.sp"
  std::string text;
};
struct DeckRun {
  int exit_code = -1;        // 128 + signal when ngspice was killed
  std::string log;           // stdout and stderr, in the order ngspice printed them
  bool interrupted = false;  // ended by the pool after a caught SIGINT or SIGTERM, or never started
};

// Runs each deck as `ngspice -b <name>`, `workers` at a time, worker N in
// runs_dir/w<N>/ (N from 1; emptied before each deck; .spiceinit written
// there from spiceinit_text; the deck written there), OMP_NUM_THREADS=1 in
// its environment. Each ngspice leads a process group of its own, which a
// signal caught under an InterruptGuard ends, and is killed when the worker
// that started it dies (PR_SET_PDEATHSIG). After a caught signal no further
// deck starts. stdout and stderr come through one pipe, read line by line;
// on_line(deck_index, run_dir, line) is called, serialised by a mutex, with
// the deck's run folder (absolute), which holds the files the deck writes
// until its worker takes the next deck; when it throws, that deck's group is
// killed and the error is rethrown once every worker has ended. Results in input order. ngspice (or stdbuf) missing
// throws before any deck runs. No limit by seconds.
//
// ngspice runs under `stdbuf -oL`: its stdout into a pipe is otherwise
// block-buffered while stderr is not, and an "Error:" line would reach the
// log ahead of the @obra lines printed before it, outside its point.
std::vector<DeckRun> run_decks(const std::vector<Deck>& decks, int workers, const std::string& runs_dir,
                               const std::string& spiceinit_text,
                               const std::function<void(size_t, const std::string&, const std::string&)>& on_line,
                               const std::string& ngspice = "ngspice");

// The program a command name runs: a name holding '/' as given, else the
// first executable of that name in PATH; throws when there is none.
std::string find_program(const std::string& name);

struct CommandRun {
  int exit_code = -1;
  std::string output;  // stdout and stderr together
};
// Runs argv to its end (argv[0] through find_program), stdin from /dev/null,
// in a process group of its own that dies with the calling thread. A signal
// caught under an InterruptGuard does not end it.
CommandRun run_command(const std::vector<std::string>& argv);

}  // namespace obra::jobs

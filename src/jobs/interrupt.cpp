#include "jobs/interrupt.h"

#include <signal.h>

#include <atomic>
#include <cerrno>
#include <cstring>

namespace obra::jobs {

namespace {

static_assert(std::atomic<int>::is_always_lock_free, "the signal handler needs a lock-free int");
static_assert(std::atomic<pid_t>::is_always_lock_free, "the signal handler needs a lock-free pid_t");

constexpr pid_t kReserved = -1;  // a slot taken before its fork

std::atomic<int> caught{0};
std::atomic<int> signals{0};
std::atomic<pid_t> groups[kGroupSlots];

// Async-signal-safe only: atomics and kill. A second signal kills outright,
// for an ngspice that does not end on SIGTERM.
void on_signal(int signal) {
  const int saved_errno = errno;
  int none = 0;
  caught.compare_exchange_strong(none, signal);
  const int kill_with = ++signals > 1 ? SIGKILL : SIGTERM;
  for (auto& group : groups) {
    const pid_t pgid = group.load();
    if (pgid > 0) ::kill(-pgid, kill_with);
  }
  errno = saved_errno;
}

}  // namespace

Interrupted::Interrupted(int signal, size_t kept, size_t total)
    : std::runtime_error("interrupted by " + signal_name(signal) + "; " + std::to_string(kept) + " of " +
                         std::to_string(total) + " points and sweeps kept in the cache"),
      signal_(signal),
      kept_(kept),
      total_(total) {}

InterruptGuard::InterruptGuard() {
  caught = 0;
  signals = 0;
  struct sigaction action;
  std::memset(&action, 0, sizeof action);
  action.sa_handler = on_signal;
  sigemptyset(&action.sa_mask);
  action.sa_flags = SA_RESTART;
  if (::sigaction(SIGINT, &action, &old_int_) != 0 || ::sigaction(SIGTERM, &action, &old_term_) != 0)
    throw std::runtime_error(std::string("sigaction: ") + std::strerror(errno));
}

InterruptGuard::~InterruptGuard() {
  ::sigaction(SIGINT, &old_int_, nullptr);
  ::sigaction(SIGTERM, &old_term_, nullptr);
  caught = 0;
  signals = 0;
}

int interrupt_signal() { return caught.load(); }

std::string signal_name(int signal) {
  if (signal == SIGINT) return "SIGINT";
  if (signal == SIGTERM) return "SIGTERM";
  return "signal " + std::to_string(signal);
}

int reserve_group_slot() {
  for (int slot = 0; slot < kGroupSlots; ++slot) {
    pid_t free = 0;
    if (groups[slot].compare_exchange_strong(free, kReserved)) return slot;
  }
  throw std::runtime_error("more than " + std::to_string(kGroupSlots) + " ngspice processes at once");
}

void hold_group(int slot, pid_t group) {
  groups[slot] = group;
  // A signal caught between the fork and the line above missed this group.
  if (caught.load() != 0) ::kill(-group, SIGTERM);
}

void release_group_slot(int slot) { groups[slot] = 0; }

}  // namespace obra::jobs

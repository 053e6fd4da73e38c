// SIGINT and SIGTERM during a run: every ngspice group ended, every point
// already stored kept.
#pragma once

#include <sys/types.h>

#include <signal.h>
#include <cstddef>
#include <stdexcept>
#include <string>

namespace obra::jobs {

// Thrown by run_points when SIGINT or SIGTERM arrived under an InterruptGuard.
class Interrupted : public std::runtime_error {
 public:
  Interrupted(int signal, size_t kept, size_t total);
  int signal() const { return signal_; }
  size_t kept() const { return kept_; }  // points that hold a value in the cache
  size_t total() const { return total_; }

 private:
  int signal_;
  size_t kept_, total_;
};

// While a guard lives, SIGINT and SIGTERM are caught: the handler sends
// SIGTERM to every live ngspice process group and notes the signal, so
// run_decks starts no further deck and run_points throws Interrupted once
// its decks have ended. The old handlers are put back on destruction.
// One guard at a time.
class InterruptGuard {
 public:
  InterruptGuard();
  ~InterruptGuard();
  InterruptGuard(const InterruptGuard&) = delete;
  InterruptGuard& operator=(const InterruptGuard&) = delete;

 private:
  struct sigaction old_int_, old_term_;
};

// The signal caught under the guard, 0 when none was.
int interrupt_signal();

// "SIGINT", "SIGTERM", else "signal <n>".
std::string signal_name(int signal);

// POOL SIDE
// The groups a caught signal ends, one slot each. reserve_group_slot takes
// a free slot before the fork (throws when all are taken); hold_group puts
// the child's group in it and ends the group at once when a signal was
// already caught; release_group_slot frees it before the leader is reaped.
constexpr int kGroupSlots = 256;
int reserve_group_slot();
void hold_group(int slot, pid_t group);
void release_group_slot(int slot);

}  // namespace obra::jobs

// One command per work folder: an exclusive flock on <work>/obra.lock, held
// until the command ends (the kernel drops it when the process dies, so a
// killed command leaves no stale lock). A second command fails at once and
// names the holder.
#pragma once
#include <string>

namespace obra::jobs {

class WorkLock {
 public:
  // Takes the lock or throws "<work> is in use by obra run (process 1234)".
  // The folder must exist; `command` is written into the lock file for the
  // next one to name.
  WorkLock(const std::string& work, const std::string& command);
  ~WorkLock();
  WorkLock(const WorkLock&) = delete;
  WorkLock& operator=(const WorkLock&) = delete;

 private:
  int fd_ = -1;
};

}  // namespace obra::jobs

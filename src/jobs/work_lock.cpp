#include "jobs/work_lock.h"

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>
#include <filesystem>
#include <stdexcept>

namespace obra::jobs {

WorkLock::WorkLock(const std::string& work, const std::string& command) {
  if (!std::filesystem::is_directory(work)) throw std::runtime_error("no work folder " + work + " (obra plan makes it): run obra plan");
  const std::string path = work + "/obra.lock";
  fd_ = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
  if (fd_ < 0) throw std::runtime_error(path + ": cannot open: " + std::strerror(errno));
  if (::flock(fd_, LOCK_EX | LOCK_NB) != 0) {
    int err = errno;
    char buf[256] = {0};
    ssize_t got = ::pread(fd_, buf, sizeof buf - 1, 0);
    std::string holder = got > 0 ? std::string(buf, size_t(got)) : std::string();
    while (!holder.empty() && (holder.back() == '\n' || holder.back() == ' ')) holder.pop_back();
    ::close(fd_);
    fd_ = -1;
    if (err != EWOULDBLOCK) throw std::runtime_error(path + ": cannot lock: " + std::strerror(err));
    throw std::runtime_error(work + " is in use by " + (holder.empty() ? std::string("another command") : holder) +
                             "; wait for it to end or give another --work");
  }

  // The holder, for the next command's message.
  std::string text = command + " (process " + std::to_string(::getpid()) + ")\n";
  if (::ftruncate(fd_, 0) != 0 || ::pwrite(fd_, text.data(), text.size(), 0) != ssize_t(text.size())) {
    int err = errno;
    ::close(fd_);
    fd_ = -1;
    throw std::runtime_error(path + ": cannot write: " + std::strerror(err));
  }
}

WorkLock::~WorkLock() {
  if (fd_ >= 0) ::close(fd_);
}

}  // namespace obra::jobs

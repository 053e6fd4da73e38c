#include "steps/templates_dir.h"

#include <filesystem>
#include <stdexcept>

namespace obra::steps {
namespace fs = std::filesystem;

std::string templates_beside(const std::string& executable) {
  fs::path bin = fs::absolute(executable).parent_path();
  const fs::path candidates[] = {(bin / ".." / "templates").lexically_normal(),
                                 (bin / ".." / "share" / "obra" / "templates").lexically_normal()};
  for (const auto& c : candidates)
    if (fs::is_regular_file(c / "spiceinit")) return c.string();
  throw std::runtime_error("no deck templates beside " + executable + " (neither " + candidates[0].string() + " nor " +
                           candidates[1].string() + " holds spiceinit): give --templates");
}

std::string default_templates() {
  std::error_code ec;
  fs::path exe = fs::read_symlink("/proc/self/exe", ec);
  if (ec) throw std::runtime_error("cannot find obra's own binary (/proc/self/exe): " + ec.message() + ": give --templates");
  return templates_beside(exe.string());
}

}  // namespace obra::steps

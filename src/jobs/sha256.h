// SHA-256 (OpenSSL libcrypto), as lower-case hex: the cache's keys and its
// manifests.
#pragma once

#include <string>

namespace obra::jobs {

std::string sha256_hex(const std::string& bytes);
// A file that cannot be read throws, naming it.
std::string sha256_file(const std::string& path);

}  // namespace obra::jobs

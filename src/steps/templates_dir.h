// Where obra finds its deck templates when --templates is not given: next to
// its own binary, as the checkout (bin/../templates) or make install
// (<prefix>/bin/../share/obra/templates) lays them out.
#pragma once
#include <string>

namespace obra::steps {

// The first of <exe dir>/../templates and <exe dir>/../share/obra/templates
// that holds spiceinit; an error naming both when neither does.
std::string templates_beside(const std::string& executable);

// templates_beside() of this process's own binary (/proc/self/exe).
std::string default_templates();

}  // namespace obra::steps

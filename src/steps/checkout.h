#pragma once
#include <string>

namespace obra::steps {

// The commit of the checkout that built this binary (bin/..), for a report's
// run line; not of the folder the command runs in, which may be another
// project's repository. "<commit> with uncommitted changes" for a changed
// work tree (reports/, samples/ and tests/study/ aside, which runs write).
std::string binary_commit();

}  // namespace obra::steps

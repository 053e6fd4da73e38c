// Each step's manifest: the SHA-256 of every file it read and wrote, kept
// beside its tables. A later step checks the manifests of the steps before
// it, so a table changed by hand or left behind by an older plan is refused
// and the step to run again is named.
#pragma once
#include <string>
#include <vector>

namespace obra::steps {

// The steps in the order they run.
extern const std::vector<std::string> kSteps;  // plan, run, fit, write, verify

struct FileHash {
  std::string path;    // relative to the work folder when inside it, else absolute
  std::string sha256;
};

struct Manifest {
  std::string step;
  std::vector<FileHash> inputs, outputs;
  std::string library;  // write: the folder it wrote (absolute)
};

// plan/plan.manifest, results/<view>/<corner>.manifest, fit/..., write/...,
// verify/... under the work folder.
std::string manifest_path(const std::string& work, const std::string& step, const std::string& view, const std::string& corner);

// Every file a step leaves in the work folder: plan/ and netlists/ whole; results/<view>/
// and its subfolders, the files of this corner; the fit table; verify's
// dense table. Write's files lie in the library and are named by write.
std::vector<std::string> work_outputs(const std::string& work, const std::string& step, const std::string& view,
                                      const std::string& corner);

// Hashes the files now and writes the manifest (temporary name, renamed).
void record(const std::string& work, const std::string& step, const std::string& view, const std::string& corner,
            const std::vector<std::string>& inputs, const std::vector<std::string>& outputs, const std::string& library = "");

// A step's manifest, or an error naming the step that makes it. Every
// recorded output must be on disk as the step wrote it, every file the step
// leaves must be recorded, and every recorded input must be as the step
// read it; the first that is not throws, naming the file
// and the step to run again ("results/plain/tt_025C_1v80.tsv is older than
// plan/points.tsv: run obra run").
Manifest check(const std::string& work, const std::string& step, const std::string& view, const std::string& corner);

// check() on every step before `reader`, in order, so the earliest stale
// step is the one named. Returns the manifests, plan first.
std::vector<Manifest> check_before(const std::string& work, const std::string& reader, const std::string& view,
                                   const std::string& corner);

// The plan's own manifest, for a reader that does not yet know the view
// and corner (plan/plan.manifest does not depend on them).
Manifest check_plan(const std::string& work);

Manifest read_manifest(const std::string& path);

// A recorded path as a path to open: one inside the work folder is relative to it.
std::string on_disk(const std::string& work, const std::string& recorded);

}  // namespace obra::steps

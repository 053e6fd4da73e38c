#include "steps/provenance.h"

#include <algorithm>
#include <filesystem>
#include <set>
#include <stdexcept>

#include "jobs/sha256.h"
#include "plan/tsv.h"

namespace obra::steps {
namespace fs = std::filesystem;

const std::vector<std::string> kSteps = {"plan", "run", "fit", "write", "verify"};

namespace {

const std::string kPlanManifest = "plan/plan.manifest";

size_t step_index(const std::string& step) {
  auto it = std::find(kSteps.begin(), kSteps.end(), step);
  if (it == kSteps.end()) throw std::invalid_argument("no step '" + step + "'");
  return size_t(it - kSteps.begin());
}

// Inside the work folder a path is kept relative to it, so the folder can move.
std::string recorded_path(const fs::path& work, const std::string& file) {
  fs::path abs = fs::absolute(file).lexically_normal();
  fs::path rel = abs.lexically_relative(fs::absolute(work).lexically_normal());
  if (!rel.empty() && *rel.begin() != "..") return rel.generic_string();
  return abs.generic_string();
}

std::vector<std::string> files_under(const fs::path& dir, const std::string& prefix, const std::string& skip) {
  std::vector<std::string> out;
  if (!fs::is_directory(dir)) return out;
  for (const auto& e : fs::recursive_directory_iterator(dir)) {
    if (!e.is_regular_file()) continue;
    std::string rel = e.path().lexically_relative(dir).generic_string();
    if (rel.rfind(prefix, 0) != 0 || rel == skip) continue;
    out.push_back(e.path().string());
  }
  std::sort(out.begin(), out.end());
  return out;
}

}  // namespace

std::string manifest_path(const std::string& work, const std::string& step, const std::string& view, const std::string& corner) {
  step_index(step);
  if (step == "plan") return work + "/" + kPlanManifest;
  std::string dir = step == "run" ? "results" : step;
  return work + "/" + dir + "/" + view + "/" + corner + ".manifest";
}

std::vector<std::string> work_outputs(const std::string& work, const std::string& step, const std::string& view,
                                      const std::string& corner) {
  if (step == "plan") {
    auto files = files_under(fs::path(work) / "plan", "", "plan.manifest");
    for (const auto& f : files_under(fs::path(work) / "netlists", "", "")) files.push_back(f);
    return files;
  }
  if (step == "run") {
    // The points table first: messages name a step's first output.
    auto files = files_under(fs::path(work) / "results" / view, corner + ".", corner + ".manifest");
    std::string main = (fs::path(work) / "results" / view / (corner + ".tsv")).string();
    auto it = std::find(files.begin(), files.end(), main);
    if (it != files.end()) std::rotate(files.begin(), it, it + 1);
    return files;
  }
  if (step == "fit") return {work + "/fit/" + view + "/" + corner + ".tsv"};
  if (step == "verify") return {work + "/verify/" + view + "/" + corner + ".tsv"};
  step_index(step);
  return {};
}

void record(const std::string& work, const std::string& step, const std::string& view, const std::string& corner,
            const std::vector<std::string>& inputs, const std::vector<std::string>& outputs, const std::string& library) {
  plan::Tsv t({"role", "sha256", "path"});
  t.add({"step", "-", step});
  if (!library.empty()) t.add({"library", "-", fs::absolute(library).lexically_normal().generic_string()});
  for (const auto& f : inputs) t.add({"input", jobs::sha256_file(f), recorded_path(work, f)});
  for (const auto& f : outputs) t.add({"output", jobs::sha256_file(f), recorded_path(work, f)});
  std::string path = manifest_path(work, step, view, corner);
  fs::create_directories(fs::path(path).parent_path());
  t.write(path);
}

Manifest read_manifest(const std::string& path) {
  plan::Tsv t = plan::Tsv::read(path);
  Manifest m;
  for (const auto& r : t.rows()) {
    const std::string& role = t.at(r, "role");
    const std::string& sha = t.at(r, "sha256");
    const std::string& file = t.at(r, "path");
    auto where = path + ":" + std::to_string(r.line);
    if (file.empty()) throw std::runtime_error(where + ": no path");
    if (role == "step") {
      if (!m.step.empty()) throw std::runtime_error(where + ": a second step row");
      step_index(file);
      m.step = file;
      continue;
    }
    if (role == "library") {
      m.library = file;
      continue;
    }
    if (sha.size() != 64 || sha.find_first_not_of("0123456789abcdef") != std::string::npos)
      throw std::runtime_error(where + ": '" + sha + "' is not a SHA-256");
    if (role == "input") m.inputs.push_back({file, sha});
    else if (role == "output") m.outputs.push_back({file, sha});
    else throw std::runtime_error(where + ": role '" + role + "' is not step, library, input or output");
  }
  if (m.step.empty()) throw std::runtime_error(path + ": no step row");
  return m;
}

Manifest check(const std::string& work, const std::string& step, const std::string& view, const std::string& corner) {
  const std::string path = manifest_path(work, step, view, corner);
  const std::string again = "run obra " + step;
  if (!fs::exists(path)) throw std::runtime_error(path + " is missing (obra " + step + " writes it): " + again);
  Manifest m = read_manifest(path);
  if (m.step != step) throw std::runtime_error(path + ": the manifest of obra " + m.step + ", not of obra " + step);
  if (m.outputs.empty()) throw std::runtime_error(path + ": no output recorded: " + again);

  for (const auto& f : m.outputs) {
    std::string file = on_disk(work, f.path);
    if (!fs::exists(file)) throw std::runtime_error(f.path + " is missing (obra " + step + " wrote it): " + again);
    if (jobs::sha256_file(file) != f.sha256)
      throw std::runtime_error(f.path + " was changed after obra " + step + " wrote it: " + again);
  }
  // A file the step leaves that its manifest does not hold was put there
  // since, or its row was taken out.
  std::set<std::string> recorded;
  for (const auto& f : m.outputs) recorded.insert(f.path);
  std::vector<std::string> now = work_outputs(work, step, view, corner);
  if (step == "write" && !m.library.empty()) now = files_under(fs::path(m.library), "cells/", "");
  for (const auto& f : now) {
    std::string path = recorded_path(work, f);
    if (!recorded.count(path)) throw std::runtime_error(path + " is not in the manifest of obra " + step + ": " + again);
  }

  const std::string& first = m.outputs.front().path;
  for (const auto& f : m.inputs) {
    std::string file = on_disk(work, f.path);
    if (!fs::exists(file)) throw std::runtime_error(f.path + ", read by obra " + step + ", is missing: " + again);
    if (jobs::sha256_file(file) == f.sha256) continue;
    const bool planned = f.path.rfind("plan/", 0) == 0 || f.path.rfind("netlists/", 0) == 0;
    throw std::runtime_error(first + " is older than " + (planned ? "the plan (" + f.path + ")" : f.path) + ": " + again);
  }
  return m;
}

std::vector<Manifest> check_before(const std::string& work, const std::string& reader, const std::string& view,
                                   const std::string& corner) {
  std::vector<Manifest> out;
  for (size_t i = 0; i < step_index(reader); ++i) out.push_back(check(work, kSteps[i], view, corner));
  return out;
}

Manifest check_plan(const std::string& work) { return check(work, "plan", "", ""); }

std::string on_disk(const std::string& work, const std::string& recorded) {
  return fs::path(recorded).is_absolute() ? recorded : (fs::path(work) / recorded).string();
}

}  // namespace obra::steps

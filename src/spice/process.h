#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace zeflop::spice {

namespace fs = std::filesystem;

// An executable found through PATH, or nullopt
std::optional<fs::path> find_on_path(const std::string& name);

struct ProcessResult {
  int exit_code = -1;
  std::string status;   // "exit code 1", "signal 11"
  std::string output;   // captured output, when asked for
};

// Runs argv[0] (a full path) with stdin from /dev/null. With log set, stdout and stderr go
// to that file; otherwise stdout is captured and stderr is inherited.
ProcessResult run_process(const std::vector<std::string>& argv, const fs::path& working_dir,
                          const std::map<std::string, std::string>& env_overrides,
                          const std::optional<fs::path>& log);

}  // namespace zeflop::spice

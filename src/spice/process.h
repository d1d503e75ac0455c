#pragma once

#include <signal.h>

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
  std::string status;        // "exit code 1", "signal 11"
  std::string output;        // captured output, when asked for
  double cpu_seconds = 0.0;  // user plus system time of the child, from wait4
};

// Runs argv[0] (a full path) with stdin from /dev/null, in a process group of its own. With log set,
// stdout and stderr go to that file; otherwise stdout is captured and stderr is inherited.
// SIGINT, SIGTERM or SIGHUP ends every child still running, with its group, and then zeflop. The
// child is sent SIGKILL when the calling thread ends, so a SIGKILL of zeflop ends it too.
ProcessResult run_process(const std::vector<std::string>& argv, const fs::path& working_dir,
                          const std::map<std::string, std::string>& env_overrides,
                          const std::optional<fs::path>& log);

// INTERRUPTS

// Installs the SIGINT, SIGTERM and SIGHUP handlers once; a signal the process inherited as ignored
// stays so
void install_interrupt_handlers();

// Holds SIGINT, SIGTERM and SIGHUP off in this thread while a child is started and registered or a
// cache entry is written, so that the handler never sees half of either. Throws once zeflop is
// interrupted.
class InterruptGuard {
 public:
  InterruptGuard();
  ~InterruptGuard();
  InterruptGuard(const InterruptGuard&) = delete;
  InterruptGuard& operator=(const InterruptGuard&) = delete;
  const sigset_t& saved_mask() const { return saved_; }

 private:
  sigset_t saved_;
};

// Children the handler ends; false when every slot is taken
bool register_child(pid_t pid);
void release_child(pid_t pid);

}  // namespace zeflop::spice

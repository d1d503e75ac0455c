#include "spice/process.h"

#include <fcntl.h>
#include <spawn.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <stdexcept>

extern char** environ;

namespace zeflop::spice {

namespace {

std::runtime_error system_error(const std::string& what, int code) {
  return std::runtime_error(what + ": " + std::strerror(code));
}

class FileActions {
 public:
  FileActions() { posix_spawn_file_actions_init(&actions_); }
  ~FileActions() { posix_spawn_file_actions_destroy(&actions_); }
  FileActions(const FileActions&) = delete;
  FileActions& operator=(const FileActions&) = delete;
  posix_spawn_file_actions_t* get() { return &actions_; }

 private:
  posix_spawn_file_actions_t actions_;
};

}  // namespace

std::optional<fs::path> find_on_path(const std::string& name) {
  const char* path = std::getenv("PATH");
  if (path == nullptr) return std::nullopt;
  std::string list = path;
  std::size_t pos = 0;
  while (pos <= list.size()) {
    std::size_t colon = list.find(':', pos);
    if (colon == std::string::npos) colon = list.size();
    std::string dir = list.substr(pos, colon - pos);
    if (dir.empty()) dir = ".";
    fs::path candidate = fs::path(dir) / name;
    std::error_code error;
    if (fs::is_regular_file(candidate, error) && ::access(candidate.c_str(), X_OK) == 0) {
      return fs::absolute(candidate, error);
    }
    pos = colon + 1;
  }
  return std::nullopt;
}

ProcessResult run_process(const std::vector<std::string>& argv, const fs::path& working_dir,
                          const std::map<std::string, std::string>& env_overrides,
                          const std::optional<fs::path>& log) {
  // ARGUMENTS AND ENVIRONMENT
  std::vector<char*> args;
  for (const std::string& arg : argv) args.push_back(const_cast<char*>(arg.c_str()));
  args.push_back(nullptr);

  std::vector<std::string> env_strings;
  for (char** entry = environ; *entry != nullptr; ++entry) {
    std::string item = *entry;
    std::string name = item.substr(0, item.find('='));
    if (env_overrides.count(name) == 0) env_strings.push_back(item);
  }
  for (const auto& [name, value] : env_overrides) env_strings.push_back(name + "=" + value);
  std::vector<char*> env;
  for (const std::string& item : env_strings) env.push_back(const_cast<char*>(item.c_str()));
  env.push_back(nullptr);

  // REDIRECTIONS
  FileActions actions;
  int pipe_fds[2] = {-1, -1};
  int code = posix_spawn_file_actions_addopen(actions.get(), 0, "/dev/null", O_RDONLY, 0);
  if (log) {
    fs::path log_path = fs::absolute(*log);
    if (code == 0) {
      code = posix_spawn_file_actions_addopen(actions.get(), 1, log_path.c_str(),
                                              O_WRONLY | O_CREAT | O_TRUNC, 0644);
    }
    if (code == 0) code = posix_spawn_file_actions_adddup2(actions.get(), 1, 2);
  } else {
    // The pipe is close-on-exec so that children spawned by other threads do not hold it open.
    if (::pipe2(pipe_fds, O_CLOEXEC) != 0) throw system_error("pipe", errno);
    if (code == 0) code = posix_spawn_file_actions_adddup2(actions.get(), pipe_fds[1], 1);
  }
  if (code == 0 && !working_dir.empty()) {
    code = posix_spawn_file_actions_addchdir_np(actions.get(), working_dir.c_str());
  }
  if (code != 0) {
    if (pipe_fds[0] >= 0) {
      ::close(pipe_fds[0]);
      ::close(pipe_fds[1]);
    }
    throw system_error("posix_spawn_file_actions", code);
  }

  // SPAWN
  // The child leads a process group of its own, so that an interrupt ends whatever it starts
  install_interrupt_handlers();
  pid_t pid = 0;
  {
    InterruptGuard guard;
    posix_spawnattr_t attributes;
    posix_spawnattr_init(&attributes);
    code = posix_spawnattr_setflags(&attributes, POSIX_SPAWN_SETPGROUP | POSIX_SPAWN_SETSIGMASK);
    if (code == 0) code = posix_spawnattr_setpgroup(&attributes, 0);
    if (code == 0) code = posix_spawnattr_setsigmask(&attributes, &guard.saved_mask());
    if (code == 0) code = posix_spawn(&pid, argv[0].c_str(), actions.get(), &attributes, args.data(), env.data());
    posix_spawnattr_destroy(&attributes);
    if (pipe_fds[1] >= 0) ::close(pipe_fds[1]);
    if (code != 0) {
      if (pipe_fds[0] >= 0) ::close(pipe_fds[0]);
      throw system_error("cannot start " + argv[0], code);
    }
    if (!register_child(pid)) {
      ::kill(-pid, SIGKILL);
      ::kill(pid, SIGKILL);
      ::waitpid(pid, nullptr, 0);
      if (pipe_fds[0] >= 0) ::close(pipe_fds[0]);
      throw std::runtime_error("too many child processes to start " + argv[0]);
    }
  }

  ProcessResult result;
  if (pipe_fds[0] >= 0) {
    char buffer[4096];
    while (true) {
      ssize_t count = ::read(pipe_fds[0], buffer, sizeof buffer);
      if (count > 0) {
        result.output.append(buffer, std::size_t(count));
      } else if (count == 0 || errno != EINTR) {
        break;
      }
    }
    ::close(pipe_fds[0]);
  }

  // WAIT
  // The child is released only once it has ended and before it is reaped, so that the handler
  // never signals a process number that was given to another process
  siginfo_t info{};
  while (::waitid(P_PID, id_t(pid), &info, WEXITED | WNOWAIT) < 0) {
    if (errno != EINTR) {
      release_child(pid);
      throw system_error("waitid", errno);
    }
  }
  release_child(pid);
  int status = 0;
  rusage usage{};
  while (::wait4(pid, &status, 0, &usage) < 0) {
    if (errno != EINTR) throw system_error("wait4", errno);
  }
  result.cpu_seconds = double(usage.ru_utime.tv_sec) + double(usage.ru_stime.tv_sec) +
                       1e-6 * double(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
  if (WIFEXITED(status)) {
    result.exit_code = WEXITSTATUS(status);
    result.status = "exit code " + std::to_string(result.exit_code);
  } else if (WIFSIGNALED(status)) {
    result.exit_code = 128 + WTERMSIG(status);
    result.status = "signal " + std::to_string(WTERMSIG(status));
  } else {
    result.status = "unknown wait status";
  }
  return result;
}

}  // namespace zeflop::spice

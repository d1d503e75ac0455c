#include "spice/process.h"

#include <fcntl.h>
#include <sys/prctl.h>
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

// Everything the child needs, made ready before fork: between fork and exec the child of a
// threaded process may make async-signal-safe calls only
struct ChildPlan {
  const char* program;
  char** args;
  char** env;
  const char* log;          // stdout and stderr, or nullptr
  int output = -1;          // stdout when there is no log
  const char* working_dir;  // or nullptr
  int report = -1;          // close-on-exec pipe that takes the errno of a failed step
  pid_t parent;
  const sigset_t* mask;
};

int redirect(const char* path, int flags, int target) {
  int fd = ::open(path, flags, 0644);
  if (fd < 0) return errno;
  if (fd != target) {
    if (::dup2(fd, target) < 0) return errno;
    ::close(fd);
  }
  return 0;
}

[[noreturn]] void child_failed(int report, int code) {
  ssize_t ignored = ::write(report, &code, sizeof code);
  (void)ignored;
  ::_exit(127);
}

[[noreturn]] void start_child(const ChildPlan& plan) {
  auto fail = [&plan](int code) { child_failed(plan.report, code); };

  // PARENT-DEATH SIGNAL
  // The kernel sends it when the thread that forked ends, and that thread waits for the child.
  // A parent that died before prctl would leave the child running, so its number is checked after.
  if (::prctl(PR_SET_PDEATHSIG, SIGKILL) != 0) fail(errno);
  if (::getppid() != plan.parent) ::_exit(127);

  // PROCESS GROUP AND SIGNALS
  // The handlers go back to their defaults before the mask is restored, so that an interrupt
  // pending until exec ends the child instead of running zeflop's handler in it
  if (::setpgid(0, 0) != 0) fail(errno);
  for (int signal_number : {SIGINT, SIGTERM, SIGHUP}) {
    struct sigaction old {};
    if (::sigaction(signal_number, nullptr, &old) != 0 || old.sa_handler == SIG_IGN) continue;
    struct sigaction action {};
    action.sa_handler = SIG_DFL;
    sigemptyset(&action.sa_mask);
    ::sigaction(signal_number, &action, nullptr);
  }

  // REDIRECTIONS
  int code = redirect("/dev/null", O_RDONLY, 0);
  if (code != 0) fail(code);
  if (plan.log != nullptr) {
    code = redirect(plan.log, O_WRONLY | O_CREAT | O_TRUNC, 1);
    if (code != 0) fail(code);
    if (::dup2(1, 2) < 0) fail(errno);
  } else if (::dup2(plan.output, 1) < 0) {
    fail(errno);
  }
  if (plan.working_dir != nullptr && ::chdir(plan.working_dir) != 0) fail(errno);

  ::sigprocmask(SIG_SETMASK, plan.mask, nullptr);
  ::execve(plan.program, plan.args, plan.env);
  child_failed(plan.report, errno);
}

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

  // PIPES
  // Both are close-on-exec, so that children started by other threads do not hold them open
  std::string log_path = log ? fs::absolute(*log).string() : std::string();
  int pipe_fds[2] = {-1, -1};
  int report_fds[2] = {-1, -1};
  if (!log && ::pipe2(pipe_fds, O_CLOEXEC) != 0) throw system_error("pipe", errno);
  if (::pipe2(report_fds, O_CLOEXEC) != 0) {
    int code = errno;
    if (pipe_fds[0] >= 0) {
      ::close(pipe_fds[0]);
      ::close(pipe_fds[1]);
    }
    throw system_error("pipe", code);
  }

  // START
  // The child leads a process group of its own, so that an interrupt ends whatever it starts
  install_interrupt_handlers();
  pid_t pid = 0;
  {
    InterruptGuard guard;
    ChildPlan plan{argv[0].c_str(), args.data(), env.data(), log ? log_path.c_str() : nullptr, pipe_fds[1],
                   working_dir.empty() ? nullptr : working_dir.c_str(), report_fds[1], ::getpid(),
                   &guard.saved_mask()};
    pid = ::fork();
    if (pid == 0) start_child(plan);
    int fork_error = errno;
    ::close(report_fds[1]);
    if (pipe_fds[1] >= 0) ::close(pipe_fds[1]);
    if (pid < 0) {
      ::close(report_fds[0]);
      if (pipe_fds[0] >= 0) ::close(pipe_fds[0]);
      throw system_error("cannot start " + argv[0], fork_error);
    }

    // The report pipe closes at exec; an errno on it means the child never got there
    int child_error = 0;
    ssize_t count = 0;
    while ((count = ::read(report_fds[0], &child_error, sizeof child_error)) < 0 && errno == EINTR) {
    }
    ::close(report_fds[0]);
    if (count != 0) {
      while (::waitpid(pid, nullptr, 0) < 0 && errno == EINTR) {
      }
      if (pipe_fds[0] >= 0) ::close(pipe_fds[0]);
      throw system_error("cannot start " + argv[0], count == ssize_t(sizeof child_error) ? child_error : EIO);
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

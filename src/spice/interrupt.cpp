#include <pthread.h>
#include <signal.h>
#include <sys/wait.h>
#include <time.h>
#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <cstring>
#include <mutex>
#include <stdexcept>

#include "spice/process.h"

namespace zeflop::spice {

namespace {

constexpr std::size_t child_slots = 1024;

std::atomic<pid_t> children[child_slots];
std::atomic<int> guarded{0};         // threads inside an InterruptGuard
std::atomic<bool> interrupted{false};
std::once_flag handlers_installed;

void say(const char* text) {
  ssize_t ignored = ::write(STDERR_FILENO, text, std::strlen(text));
  (void)ignored;
}

// Only async-signal-safe calls from here on
void end_children(int signal_number) {
  interrupted.store(true);
  while (guarded.load() > 0) {
    timespec pause{0, 1000000};
    ::nanosleep(&pause, nullptr);
  }

  // KILL THE GROUPS
  for (auto& slot : children) {
    pid_t pid = slot.load();
    if (pid <= 0) continue;
    ::kill(-pid, SIGKILL);
    ::kill(pid, SIGKILL);
  }

  // WAIT UNTIL EACH HAS ENDED
  // WNOWAIT leaves the reaping to the thread that started the child
  for (auto& slot : children) {
    pid_t pid = slot.load();
    if (pid <= 0) continue;
    siginfo_t info;
    while (::waitid(P_PID, id_t(pid), &info, WEXITED | WNOWAIT) < 0 && errno == EINTR) {
    }
  }
  if (signal_number == SIGINT) {
    say("zeflop: interrupted (SIGINT), child processes ended\n");
  } else if (signal_number == SIGHUP) {
    say("zeflop: hung up (SIGHUP), child processes ended\n");
  } else {
    say("zeflop: terminated (SIGTERM), child processes ended\n");
  }

  // Die of the same signal, so that the calling shell sees it
  struct sigaction action {};
  action.sa_handler = SIG_DFL;
  sigemptyset(&action.sa_mask);
  ::sigaction(signal_number, &action, nullptr);
  sigset_t set;
  sigemptyset(&set);
  sigaddset(&set, signal_number);
  ::pthread_sigmask(SIG_UNBLOCK, &set, nullptr);
  ::raise(signal_number);
  ::_exit(128 + signal_number);
}

void interrupt_signals(sigset_t& set) {
  sigemptyset(&set);
  sigaddset(&set, SIGINT);
  sigaddset(&set, SIGTERM);
  sigaddset(&set, SIGHUP);
}

}  // namespace

void install_interrupt_handlers() {
  std::call_once(handlers_installed, [] {
    for (int signal_number : {SIGINT, SIGTERM, SIGHUP}) {
      struct sigaction old {};
      if (::sigaction(signal_number, nullptr, &old) != 0) continue;
      if (old.sa_handler == SIG_IGN) continue;
      struct sigaction action {};
      action.sa_handler = end_children;
      interrupt_signals(action.sa_mask);
      action.sa_flags = SA_RESTART;
      ::sigaction(signal_number, &action, nullptr);
    }
  });
}

InterruptGuard::InterruptGuard() {
  sigset_t set;
  interrupt_signals(set);
  ::pthread_sigmask(SIG_BLOCK, &set, &saved_);
  guarded.fetch_add(1);
  if (interrupted.load()) {
    guarded.fetch_sub(1);
    ::pthread_sigmask(SIG_SETMASK, &saved_, nullptr);
    throw std::runtime_error("zeflop is being interrupted");
  }
}

InterruptGuard::~InterruptGuard() {
  guarded.fetch_sub(1);
  ::pthread_sigmask(SIG_SETMASK, &saved_, nullptr);
}

bool register_child(pid_t pid) {
  for (auto& slot : children) {
    pid_t free = 0;
    if (slot.compare_exchange_strong(free, pid)) return true;
  }
  return false;
}

void release_child(pid_t pid) {
  for (auto& slot : children) {
    pid_t expected = pid;
    if (slot.compare_exchange_strong(expected, 0)) return;
  }
}

}  // namespace zeflop::spice

#include <fcntl.h>
#include <sched.h>
#include <signal.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <thread>

#include <gtest/gtest.h>

#include "report/report.h"
#include "spice/engine.h"
#include "support.h"

namespace fs = std::filesystem;

extern char** environ;

namespace {

fs::path scratch(const std::string& name) { return support::scratch("engine", name); }
std::string read_file(const fs::path& path) { return support::read_text(path); }

// A passed test's folder goes, with the process's scratch folder once it is empty
void discard(const fs::path& dir) {
  std::error_code ignored;
  fs::remove_all(dir, ignored);
  fs::remove(dir.parent_path(), ignored);
}

// Starts the engine driver in a folder, both streams to a file; the shell execs the driver, so
// the process number is the driver's own. The driver runs tables of 9, 5 and 2 points of
// tests/cases/engine_rc.sp through the engine under the folder's build/ and writes their values to
// --out.
pid_t start_driver(const fs::path& folder, const std::string& arguments, const fs::path& log) {
  const char* binary = std::getenv("ENGINE_DRIVER");
  if (!binary) throw std::runtime_error("ENGINE_DRIVER is not set; run the tests through ctest");
  std::string command = "cd '" + folder.string() + "' && exec '" + binary + "' " + arguments + " > '" +
                        log.string() + "' 2>&1";
  std::vector<char*> argv = {const_cast<char*>("/bin/sh"), const_cast<char*>("-c"), command.data(), nullptr};

  // The driver takes the default action of every signal sent to it, even where the tests run with
  // one of them ignored
  posix_spawnattr_t attributes;
  posix_spawnattr_init(&attributes);
  sigset_t defaults;
  sigemptyset(&defaults);
  for (int signal_number : {SIGINT, SIGTERM, SIGHUP}) sigaddset(&defaults, signal_number);
  posix_spawnattr_setsigdefault(&attributes, &defaults);
  posix_spawnattr_setflags(&attributes, POSIX_SPAWN_SETSIGDEF);
  pid_t pid = 0;
  int code = posix_spawn(&pid, "/bin/sh", nullptr, &attributes, argv.data(), environ);
  posix_spawnattr_destroy(&attributes);
  if (code != 0) throw std::runtime_error("cannot start " + std::string(binary));
  return pid;
}

int wait_status(pid_t pid) {
  int status = 0;
  while (::waitpid(pid, &status, 0) < 0) {
    if (errno != EINTR) throw std::runtime_error("waitpid failed");
  }
  return status;
}

// Sessions of the driver's tables
std::size_t driver_sessions() {
  std::size_t sessions = 0;
  for (std::size_t points : {9, 5, 2}) sessions += (points + zeflop::spice::session_points - 1) / zeflop::spice::session_points;
  return sessions;
}

std::vector<pid_t> ngspice_children(pid_t parent) {
  std::vector<pid_t> found;
  for (const auto& entry : fs::directory_iterator("/proc")) {
    std::string name = entry.path().filename();
    if (name.find_first_not_of("0123456789") != std::string::npos) continue;
    std::string stat = read_file(entry.path() / "stat");
    std::size_t close = stat.rfind(')');
    if (close == std::string::npos || stat.find("(ngspice)") == std::string::npos) continue;
    std::istringstream fields(stat.substr(close + 2));
    char state = 0;
    pid_t ppid = 0;
    fields >> state >> ppid;
    if (ppid == parent) found.push_back(pid_t(std::stol(name)));
  }
  return found;
}

// Ended: gone, a zombie, or a number given to another program
bool still_running(pid_t pid) {
  fs::path proc = fs::path("/proc") / std::to_string(pid);
  std::string stat = read_file(proc / "stat");
  if (stat.empty()) return false;
  std::size_t close = stat.rfind(')');
  if (stat.find("(ngspice)") == std::string::npos || close == std::string::npos) return false;
  return stat[close + 2] != 'Z' && stat[close + 2] != 'X';
}

// Every cache entry left is whole: its header, the digest of its key and values, and nothing beside
// the entries
void expect_whole_cache(const fs::path& cache) {
  if (!fs::exists(cache)) return;
  for (const auto& entry : fs::directory_iterator(cache)) {
    std::string name = entry.path().filename();
    ASSERT_EQ(entry.path().extension(), ".txt") << "left in the cache: " << name;
    std::string text = read_file(entry.path());
    std::smatch match;
    ASSERT_TRUE(std::regex_search(text, match, std::regex(R"(^points ([0-9]+)\nsha256 ([0-9a-f]{64})\n)"))) << name;
    std::string key = entry.path().stem();
    EXPECT_EQ(zeflop::spice::sha256_hex(key + "\n" + text.substr(std::size_t(match.length(0)))), match[2].str()) << name;
  }
}

std::set<fs::path> cache_entries(const fs::path& cache) {
  std::set<fs::path> entries;
  for (const auto& entry : fs::directory_iterator(cache)) entries.insert(entry.path());
  return entries;
}

std::string progress_of(const std::string& output) {
  std::string last;
  std::istringstream in(output);
  std::string line;
  while (std::getline(in, line)) {
    std::size_t at = line.rfind("sessions ");
    if (at != std::string::npos) last = line.substr(at);
  }
  return last;
}

std::string progress_line(std::size_t hits) {
  std::size_t sessions = driver_sessions();
  return "sessions " + std::to_string(sessions) + "/" + std::to_string(sessions) + " done, " + std::to_string(hits) +
         " cache hits";
}

// Starts the driver on slow points, polls for its two ngspice children (up to 12000 polls) and, a
// second after both run, sends the signal; the status is the driver's, or -1 when the children
// never ran
struct Interrupted {
  int status = -1;
  std::vector<pid_t> children;
};

Interrupted interrupt_two_sessions(const fs::path& dir, int signal_number) {
  // A 20 fs step makes a point about 2 CPU s, so both sessions run for several seconds after the
  // signal is sent
  pid_t driver = start_driver(dir, "--jobs 2 --step 20f --out out.txt", dir / "driver.out");
  Interrupted run;
  for (int poll = 0; poll < 12000 && run.children.size() < 2; ++poll) {
    std::this_thread::sleep_for(std::chrono::milliseconds(50));
    run.children = ngspice_children(driver);
  }
  if (run.children.size() != 2) {
    ::kill(driver, SIGKILL);
    wait_status(driver);
    return run;
  }
  std::this_thread::sleep_for(std::chrono::seconds(1));
  if (::kill(driver, signal_number) != 0) return run;
  run.status = wait_status(driver);
  return run;
}

std::string signal_name(int signal_number) {
  switch (signal_number) {
    case SIGINT: return "sigint";
    case SIGTERM: return "sigterm";
    case SIGHUP: return "sighup";
    case SIGKILL: return "sigkill";
  }
  return "signal_" + std::to_string(signal_number);
}

}  // namespace

// SIGINT, SIGTERM and SIGHUP while ngspice runs: every child ends with the process, which exits on
// the signal, and no product, cache entry or temporary file is left
TEST(Interrupt, EndsEveryNgspiceChild) {
  for (int signal_number : {SIGINT, SIGTERM, SIGHUP}) {
    auto dir = scratch(signal_name(signal_number));
    auto [status, children] = interrupt_two_sessions(dir, signal_number);
    ASSERT_EQ(children.size(), 2u) << read_file(dir / "driver.out");

    std::string output = read_file(dir / "driver.out");
    EXPECT_TRUE(WIFSIGNALED(status) && WTERMSIG(status) == signal_number) << "status " << status << "\n" << output;
    for (pid_t child : children) {
      EXPECT_FALSE(still_running(child)) << "ngspice " << child << " outlived the driver";
      if (still_running(child)) ::kill(child, SIGKILL);
    }
    EXPECT_NE(output.find("child processes ended"), std::string::npos) << output;
    EXPECT_FALSE(fs::exists(dir / "out.txt"));
    EXPECT_TRUE(!fs::exists(dir / "build" / "cache") || fs::is_empty(dir / "build" / "cache"));
    for (const auto& entry : fs::directory_iterator(dir)) {
      EXPECT_EQ(entry.path().filename().string().find("out.txt"), std::string::npos) << entry.path();
    }
    if (!HasFailure()) discard(dir);
  }
}

// After a signal the pool starts no queued session: the two sessions that were running keep their
// folders, and no other session has one
TEST(Interrupt, NoRunFolderForAQueuedSession) {
  for (int signal_number : {SIGINT, SIGTERM, SIGHUP}) {
    auto dir = scratch("queued_" + signal_name(signal_number));
    auto run = interrupt_two_sessions(dir, signal_number);
    ASSERT_EQ(run.children.size(), 2u) << read_file(dir / "driver.out");
    ASSERT_NE(run.status, -1) << read_file(dir / "driver.out");

    std::vector<std::string> folders;
    for (const auto& entry : fs::directory_iterator(dir / "build" / "runs")) folders.push_back(entry.path().filename());
    EXPECT_EQ(folders.size(), 2u) << testing::PrintToString(folders) << "\n" << read_file(dir / "driver.out");
    if (!HasFailure()) discard(dir);
  }
}

// SIGKILL while ngspice runs: the driver cannot end its children, and each must die with it through
// its parent-death signal; a child still running after 200 polls 10 ms apart has outlived the driver
TEST(Interrupt, KilledDriverLeavesNoNgspiceChild) {
  auto dir = scratch("sigkill");
  auto run = interrupt_two_sessions(dir, SIGKILL);
  ASSERT_EQ(run.children.size(), 2u) << read_file(dir / "driver.out");
  EXPECT_TRUE(WIFSIGNALED(run.status) && WTERMSIG(run.status) == SIGKILL) << "status " << run.status;

  std::vector<pid_t> running = run.children;
  for (int poll = 0; poll < 200 && !running.empty(); ++poll) {
    std::this_thread::sleep_for(std::chrono::milliseconds(10));
    running.erase(std::remove_if(running.begin(), running.end(), [](pid_t pid) { return !still_running(pid); }),
                  running.end());
  }
  for (pid_t child : running) {
    ADD_FAILURE() << "ngspice " << child << " outlived the killed driver";
    ::kill(child, SIGKILL);
  }
  if (!HasFailure()) discard(dir);
}

// --jobs 0 under an affinity of two cores runs two sessions at once. The driver's six sessions run
// about 2 CPU s a point, so a pool of one worker a core of the machine starts all six at once; the
// driver is polled up to 40 times after two children are first seen, and then ended.
TEST(Sessions, DefaultPoolFollowsTheAffinity) {
  auto dir = scratch("affinity");
  cpu_set_t own;
  ASSERT_EQ(::sched_getaffinity(0, sizeof own, &own), 0);
  ASSERT_GE(CPU_COUNT(&own), 2) << "the test needs an affinity of two cores or more";
  cpu_set_t two;
  CPU_ZERO(&two);
  for (int cpu = 0; cpu < CPU_SETSIZE && CPU_COUNT(&two) < 2; ++cpu) {
    if (CPU_ISSET(cpu, &own)) CPU_SET(cpu, &two);
  }

  // The driver takes the affinity of the thread that starts it
  ASSERT_EQ(::sched_setaffinity(0, sizeof two, &two), 0);
  pid_t driver = start_driver(dir, "--jobs 0 --step 20f --out out.txt", dir / "driver.out");
  ASSERT_EQ(::sched_setaffinity(0, sizeof own, &own), 0);

  std::size_t most = 0;
  int polls_after_two = 0;
  for (int poll = 0; poll < 12000 && polls_after_two < 40; ++poll) {
    std::this_thread::sleep_for(std::chrono::milliseconds(50));
    most = std::max(most, ngspice_children(driver).size());
    if (most >= 2) ++polls_after_two;
  }
  ::kill(driver, SIGTERM);
  int status = wait_status(driver);
  std::string output = read_file(dir / "driver.out");
  EXPECT_EQ(most, 2u) << output;
  EXPECT_TRUE(WIFSIGNALED(status) && WTERMSIG(status) == SIGTERM) << "status " << status << "\n" << output;
  if (!HasFailure()) discard(dir);
}

// A cache filled with --jobs 2 serves --jobs 3 whole: nothing is simulated and the values are the same
TEST(Sessions, CacheFilledWithTwoJobsServesThree) {
  auto dir = scratch("jobs");

  int status = wait_status(start_driver(dir, "--jobs 2 --out two.txt", dir / "two.out"));
  std::string output = read_file(dir / "two.out");
  ASSERT_EQ(status, 0) << output;
  EXPECT_EQ(progress_of(output), progress_line(0)) << output;
  std::set<fs::path> entries = cache_entries(dir / "build" / "cache");
  EXPECT_EQ(entries.size(), driver_sessions());
  expect_whole_cache(dir / "build" / "cache");

  status = wait_status(start_driver(dir, "--jobs 3 --out three.txt", dir / "three.out"));
  output = read_file(dir / "three.out");
  ASSERT_EQ(status, 0) << output;
  EXPECT_EQ(progress_of(output), progress_line(driver_sessions())) << output;
  EXPECT_EQ(cache_entries(dir / "build" / "cache"), entries);
  EXPECT_TRUE(fs::is_empty(dir / "build" / "runs"));
  std::string values = read_file(dir / "two.txt");
  EXPECT_NE(values.find("nine 8 tau "), std::string::npos) << values;
  EXPECT_EQ(read_file(dir / "three.txt"), values);
  if (!HasFailure()) discard(dir);
}

// Two commands at once in one build folder, --jobs 1 each: both succeed and write the same values,
// and their entries then serve a third command whole
TEST(Sessions, TwoCommandsInOneBuildFolder) {
  auto dir = scratch("two_commands");

  pid_t first = start_driver(dir, "--jobs 1 --out first.txt", dir / "first.out");
  pid_t second = start_driver(dir, "--jobs 1 --out second.txt", dir / "second.out");
  int first_status = wait_status(first);
  int second_status = wait_status(second);
  ASSERT_EQ(first_status, 0) << read_file(dir / "first.out");
  ASSERT_EQ(second_status, 0) << read_file(dir / "second.out");
  std::string values = read_file(dir / "first.txt");
  EXPECT_NE(values.find("nine 8 tau "), std::string::npos) << values;
  EXPECT_EQ(read_file(dir / "second.txt"), values);
  EXPECT_TRUE(fs::is_empty(dir / "build" / "runs"));
  expect_whole_cache(dir / "build" / "cache");

  int status = wait_status(start_driver(dir, "--jobs 3 --out third.txt", dir / "third.out"));
  std::string output = read_file(dir / "third.out");
  ASSERT_EQ(status, 0) << output;
  EXPECT_EQ(progress_of(output), progress_line(driver_sessions())) << output;
  EXPECT_EQ(read_file(dir / "third.txt"), values);
  if (!HasFailure()) discard(dir);
}

// RUN FIGURES

TEST(RunFigures, SavedAndLoadedWithCpuSeconds) {
  auto dir = scratch("stats");
  zeflop::report::RunStats stats;
  stats.run.tables = 10;
  stats.run.sessions = 18;
  stats.run.cache_hits = 0;
  stats.run.transients = 72;
  stats.run.cpu_seconds = 321.5;
  stats.run.wall_seconds = 170.25;
  stats.jobs = 2;
  zeflop::report::save_stats(dir / "run.toml", stats);
  auto loaded = zeflop::report::load_stats(dir / "run.toml");
  EXPECT_EQ(loaded.run.tables, 10u);
  EXPECT_EQ(loaded.run.sessions, 18u);
  EXPECT_EQ(loaded.run.transients, 72u);
  EXPECT_DOUBLE_EQ(loaded.run.cpu_seconds, 321.5);
  EXPECT_DOUBLE_EQ(loaded.run.wall_seconds, 170.25);
  EXPECT_EQ(loaded.jobs, 2);

  std::string table = zeflop::report::benchmark_table(loaded.run, loaded.jobs);
  EXPECT_NE(table.find("| ngspice CPU time, user plus system (s) | 321.5 |"), std::string::npos) << table;
  EXPECT_NE(table.find("| CPU time over wall time | 1.89 |"), std::string::npos) << table;
  EXPECT_NE(table.find("| ngspice sessions | 18 |"), std::string::npos) << table;
  EXPECT_EQ(table.find("analysis"), std::string::npos) << table;

  // figures saved before the change carry ngspice's analysis time and no CPU time
  std::ofstream(dir / "old.toml") << "tables = 10\ncache_hits = 0\ntransients = 72\nanalysis_seconds = 245.4\n"
                                     "wall_seconds = 174.9\njobs = 2\n";
  EXPECT_THROW(zeflop::report::load_stats(dir / "old.toml"), std::runtime_error);
  std::ofstream(dir / "negative.toml") << "tables = 10\nsessions = 18\ncache_hits = 0\ntransients = 72\n"
                                          "ngspice_cpu_seconds = -1.0\nwall_seconds = 174.9\njobs = 2\n";
  EXPECT_THROW(zeflop::report::load_stats(dir / "negative.toml"), std::runtime_error);
  if (!HasFailure()) discard(dir);
}

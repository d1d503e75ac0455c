#include <fcntl.h>
#include <signal.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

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

namespace fs = std::filesystem;

extern char** environ;

namespace {

fs::path scratch(const std::string& name) {
  auto dir = fs::temp_directory_path() / ("zeflop_engine_" + std::to_string(::getpid())) / name;
  fs::remove_all(dir);
  fs::create_directories(dir);
  return fs::absolute(dir);
}

// A passed test's folder goes, with the process's scratch folder once it is empty
void discard(const fs::path& dir) {
  std::error_code ignored;
  fs::remove_all(dir, ignored);
  fs::remove(dir.parent_path(), ignored);
}

std::string read_file(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// Starts the zeflop binary in a folder, both streams to a file; the shell execs zeflop, so the
// process number is zeflop's own
pid_t start_zeflop(const fs::path& folder, const std::string& arguments, const fs::path& log,
                   const std::string& environment = "") {
  const char* binary = std::getenv("ZEFLOP_BINARY");
  if (!binary) throw std::runtime_error("ZEFLOP_BINARY is not set; run the tests through ctest");
  std::string command = "cd '" + folder.string() + "' && " + environment + " exec '" + binary + "' " + arguments +
                        " > '" + log.string() + "' 2>&1";
  std::vector<char*> argv = {const_cast<char*>("/bin/sh"), const_cast<char*>("-c"), command.data(), nullptr};
  pid_t pid = 0;
  int code = posix_spawn(&pid, "/bin/sh", nullptr, nullptr, argv.data(), environ);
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

// A working folder with the project's cells and decks and the extracted netlist
fs::path project_copy(const std::string& name) {
  auto dir = scratch(name);
  fs::copy("cells", dir / "cells", fs::copy_options::recursive);
  fs::copy("decks", dir / "decks", fs::copy_options::recursive);
  fs::create_directories(dir / "build/netlists/extracted");
  fs::copy_file("build/netlists/extracted/sky130_fd_sc_hd__dfxtp_1.spice",
                dir / "build/netlists/extracted/sky130_fd_sc_hd__dfxtp_1.spice");
  return dir;
}

// A kit whose tt Liberty gives dfxtp_1 a cut grid of one slew and five loads (the kit's own
// values), so that a whole zeflop lib runs six sessions: the arc table's 4 and 1 points, the
// leakage table's 4 and 4 states and the capacitance table's 4 and 4 points. At this slew the
// largest output transition stays inside the grid, so no slew is added. Everything else links to
// the real kit.
fs::path cut_kit(const fs::path& dir) {
  const char* root = std::getenv("PDK_ROOT");
  if (root == nullptr) throw std::runtime_error("PDK_ROOT is not set");
  auto kit = dir / "pdk" / "sky130A";
  auto real = fs::path(root) / "sky130A";
  fs::create_directories(kit / "libs.ref" / "sky130_fd_sc_hd" / "lib");
  fs::create_directory_symlink(real / "libs.tech", kit / "libs.tech");
  for (const auto& entry : fs::directory_iterator(real / "libs.ref"))
    if (entry.path().filename() != "sky130_fd_sc_hd") fs::create_directory_symlink(entry.path(), kit / "libs.ref" / entry.path().filename());
  for (const auto& entry : fs::directory_iterator(real / "libs.ref" / "sky130_fd_sc_hd"))
    if (entry.path().filename() != "lib")
      fs::create_directory_symlink(entry.path(), kit / "libs.ref" / "sky130_fd_sc_hd" / entry.path().filename());

  std::ifstream in(real / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
  std::ofstream out(kit / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
  std::string line;
  bool in_cell = false, replaced = false, skipping = false;
  while (std::getline(in, line)) {
    if (line.find("cell (\"sky130_fd_sc_hd__dfxtp_1\")") != std::string::npos) in_cell = true;
    if (in_cell && !replaced && line.find("cell_rise (") != std::string::npos) {
      out << line << "\n"
          << "                    index_1(\"0.2823110000\");\n"
          << "                    index_2(\"0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000\");\n"
          << "                    values(\"0.3588843000, 0.3656163000, 0.3810043000, 0.4176165000, 0.5115445000\");\n";
      replaced = skipping = true;
      continue;
    }
    if (skipping) {
      if (line.find('}') == std::string::npos) continue;
      skipping = false;
    }
    out << line << "\n";
  }
  out.close();
  if (!replaced || !out) throw std::runtime_error("cannot write the cut kit Liberty");
  return dir / "pdk";
}

std::string without_command_line(const std::string& liberty) {
  return std::regex_replace(liberty, std::regex(R"(/\* Generated by zeflop: [^\n]*\*/\n)"), "");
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

// Every cache entry left is whole: its header, its digest and nothing beside the entries
void expect_whole_cache(const fs::path& cache) {
  if (!fs::exists(cache)) return;
  for (const auto& entry : fs::directory_iterator(cache)) {
    std::string name = entry.path().filename();
    ASSERT_EQ(entry.path().extension(), ".txt") << "left in the cache: " << name;
    std::string text = read_file(entry.path());
    std::smatch match;
    ASSERT_TRUE(std::regex_search(text, match, std::regex(R"(^points ([0-9]+)\nsha256 ([0-9a-f]{64})\n)"))) << name;
    EXPECT_EQ(zeflop::spice::sha256_hex(text.substr(std::size_t(match.length(0)))), match[2].str()) << name;
  }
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

const std::string lib_args = "lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80";

}  // namespace

// SIGINT and SIGTERM while ngspice runs: every child ends with zeflop, which exits on the signal,
// and no Liberty, cache entry or temporary file is left
TEST(Interrupt, EndsEveryNgspiceChild) {
  for (int signal_number : {SIGINT, SIGTERM}) {
    auto dir = project_copy(signal_number == SIGINT ? "sigint" : "sigterm");
    pid_t zeflop = start_zeflop(dir, lib_args + " --jobs 2 --out out.lib", dir / "zeflop.out");

    std::vector<pid_t> children;
    for (int poll = 0; poll < 1200 && children.size() < 2; ++poll) {
      std::this_thread::sleep_for(std::chrono::milliseconds(50));
      children = ngspice_children(zeflop);
    }
    ASSERT_EQ(children.size(), 2u) << read_file(dir / "zeflop.out");
    std::this_thread::sleep_for(std::chrono::seconds(1));
    ASSERT_EQ(::kill(zeflop, signal_number), 0);
    int status = wait_status(zeflop);

    std::string output = read_file(dir / "zeflop.out");
    EXPECT_TRUE(WIFSIGNALED(status) && WTERMSIG(status) == signal_number) << "status " << status << "\n" << output;
    for (pid_t child : children) {
      EXPECT_FALSE(still_running(child)) << "ngspice " << child << " outlived zeflop";
      if (still_running(child)) ::kill(child, SIGKILL);
    }
    EXPECT_NE(output.find("child processes ended"), std::string::npos) << output;
    EXPECT_FALSE(fs::exists(dir / "out.lib"));
    expect_whole_cache(dir / "build" / "cache");
    for (const auto& entry : fs::directory_iterator(dir)) {
      EXPECT_EQ(entry.path().filename().string().find("out.lib"), std::string::npos) << entry.path();
    }
    if (!HasFailure()) discard(dir);
  }
}

// A cache filled with --jobs 2 serves --jobs 3 whole: nothing is simulated and the Liberty is the same
TEST(Sessions, CacheFilledWithTwoJobsServesThree) {
  auto dir = project_copy("jobs");
  const std::string kit = "PDK_ROOT='" + cut_kit(dir).string() + "'";

  int status = wait_status(start_zeflop(dir, lib_args + " --jobs 2 --out two.lib", dir / "two.out", kit));
  std::string output = read_file(dir / "two.out");
  ASSERT_EQ(status, 0) << output;
  EXPECT_EQ(progress_of(output), "sessions 6/6 done, 0 cache hits") << output;
  std::set<fs::path> entries;
  for (const auto& entry : fs::directory_iterator(dir / "build" / "cache")) entries.insert(entry.path());
  EXPECT_EQ(entries.size(), 6u);

  status = wait_status(start_zeflop(dir, lib_args + " --jobs 3 --out three.lib", dir / "three.out", kit));
  output = read_file(dir / "three.out");
  ASSERT_EQ(status, 0) << output;
  EXPECT_EQ(progress_of(output), "sessions 6/6 done, 6 cache hits") << output;
  std::set<fs::path> after;
  for (const auto& entry : fs::directory_iterator(dir / "build" / "cache")) after.insert(entry.path());
  EXPECT_EQ(after, entries);
  EXPECT_TRUE(fs::is_empty(dir / "build" / "runs"));
  EXPECT_EQ(without_command_line(read_file(dir / "three.lib")), without_command_line(read_file(dir / "two.lib")));
  if (!HasFailure()) discard(dir);
}

// Two zeflop lib commands at once in one build folder, --jobs 1 each, on the cut grid: both
// succeed and write the same Liberty, and their entries then serve a third command whole
TEST(Sessions, TwoCommandsInOneBuildFolder) {
  auto dir = project_copy("two_commands");
  const std::string kit = "PDK_ROOT='" + cut_kit(dir).string() + "'";

  pid_t first = start_zeflop(dir, lib_args + " --jobs 1 --out first.lib", dir / "first.out", kit);
  pid_t second = start_zeflop(dir, lib_args + " --jobs 1 --out second.lib", dir / "second.out", kit);
  int first_status = wait_status(first);
  int second_status = wait_status(second);
  ASSERT_EQ(first_status, 0) << read_file(dir / "first.out");
  ASSERT_EQ(second_status, 0) << read_file(dir / "second.out");
  std::string liberty = without_command_line(read_file(dir / "first.lib"));
  EXPECT_NE(liberty.find("cell (\"sky130_fd_sc_hd__dfxtp_1\")"), std::string::npos);
  EXPECT_EQ(without_command_line(read_file(dir / "second.lib")), liberty);
  EXPECT_TRUE(fs::is_empty(dir / "build" / "runs"));
  expect_whole_cache(dir / "build" / "cache");

  int status = wait_status(start_zeflop(dir, lib_args + " --jobs 3 --out third.lib", dir / "third.out", kit));
  std::string output = read_file(dir / "third.out");
  ASSERT_EQ(status, 0) << output;
  EXPECT_EQ(progress_of(output), "sessions 6/6 done, 6 cache hits") << output;
  EXPECT_EQ(without_command_line(read_file(dir / "third.lib")), liberty);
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

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <regex>
#include <sstream>
#include <utility>
#include <vector>

#include <gtest/gtest.h>
#include <unistd.h>

namespace fs = std::filesystem;

namespace {

const char* written_lib = "build/liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib";
const char* sample_lib = "liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib";
const char* flop = "sky130_fd_sc_hd__dfxtp_1";

struct Run {
  int status = 0;
  std::string output;
};

std::string read_text(const fs::path& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

fs::path scratch(const std::string& name) {
  auto dir = fs::temp_directory_path() / ("zeflop_mapping_" + std::to_string(::getpid())) / name;
  fs::remove_all(dir);
  fs::create_directories(dir);
  return fs::absolute(dir);
}

fs::path kit_liberty(const std::string& kit = "sky130A") {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  return fs::path(root) / kit / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

// Runs a shell command with both streams captured in a file of the folder
Run shell(const fs::path& folder, const std::string& command) {
  auto log = folder / "console.out";
  Run run;
  run.status = std::system((command + " > '" + log.string() + "' 2>&1").c_str());
  run.output = read_text(log);
  return run;
}

// The mapping script, with TMPDIR at /tmp because abc can hang under a long one
Run map(const fs::path& liberty, const fs::path& folder, const fs::path& kit = kit_liberty()) {
  return shell(folder, "TMPDIR=/tmp yosys -q -l '" + (folder / "yosys.log").string() + "' -p 'tcl yosys/mapping.tcl " +
                           liberty.string() + " " + kit.string() + " " + folder.string() + "'");
}

// The written Liberty with each change made where its text occurs exactly once
fs::path variant(const fs::path& folder, const std::vector<std::pair<std::string, std::string>>& changes) {
  auto text = read_text(written_lib);
  for (const auto& [from, to] : changes) {
    auto at = text.find(from);
    if (at == std::string::npos || text.find(from, at + 1) != std::string::npos)
      throw std::runtime_error("'" + from + "' does not occur exactly once in " + written_lib);
    text.replace(at, from.size(), to);
  }
  auto path = folder / "variant.lib";
  std::ofstream(path) << text;
  return path;
}

std::size_t line_of(const std::string& text, const std::string& needle) {
  auto at = text.find(needle);
  if (at == std::string::npos) throw std::runtime_error("'" + needle + "' not found");
  return 1 + std::count(text.begin(), text.begin() + at, '\n');
}

std::size_t instances(const std::string& netlist, const std::string& type) {
  std::regex pattern("^\\s*\\\\?" + type + "\\s+\\S+\\s*\\(", std::regex::multiline);
  return std::distance(std::sregex_iterator(netlist.begin(), netlist.end(), pattern), std::sregex_iterator());
}

void expect_mapped(const fs::path& liberty, const std::string& name) {
  auto dir = scratch(name);
  auto run = map(liberty, dir);
  ASSERT_EQ(run.status, 0) << run.output;

  auto netlist = read_text(dir / "counter_register.v");
  ASSERT_FALSE(netlist.empty()) << "no mapped netlist in " << dir;
  EXPECT_EQ(instances(netlist, flop), 8u) << netlist;
  EXPECT_EQ(netlist.find("$_"), std::string::npos) << netlist;
  EXPECT_NE(read_text(dir / "yosys.log").find("mapped 8 $_DFF_P_ cells to \\" + std::string(flop)), std::string::npos);
}

void expect_refused(const Run& run, const std::string& message) {
  EXPECT_NE(run.status, 0) << run.output;
  EXPECT_NE(run.output.find("ERROR: "), std::string::npos) << run.output;
  EXPECT_NE(run.output.find(message), std::string::npos) << run.output;
}

}  // namespace

TEST(Mapping, YosysIsOnPath) {
  auto dir = scratch("version");
  auto run = shell(dir, "yosys -V");
  ASSERT_EQ(run.status, 0) << run.output;
  EXPECT_NE(run.output.find("Yosys "), std::string::npos) << run.output;
}

TEST(Mapping, WrittenLibertyMapsEveryFlop) {
  expect_mapped(written_lib, "written");
}

TEST(Mapping, CommittedSampleMapsEveryFlop) {
  expect_mapped(sample_lib, "sample");
}

TEST(Mapping, LibertyWithoutFlopFails) {
  auto dir = scratch("no_flop");
  expect_refused(map("tests/cases/mapping_no_flop.lib", dir),
                 "(type $_DFF_P_) cannot be legalized: D flip-flops are not supported");
}

TEST(Mapping, MissingLibertyFails) {
  auto dir = scratch("missing");
  expect_refused(map("tests/cases/mapping_missing.lib", dir), "ERROR: File `tests/cases/mapping_missing.lib' not found");
}

TEST(Mapping, MissingKitLibertyFails) {
  auto dir = scratch("nokit");
  auto kit = kit_liberty("nokit");
  expect_refused(map(written_lib, dir, kit), "ERROR: ABC: cannot stat liberty file: " + kit.string());
}

TEST(Mapping, GarbledLineFails) {
  auto dir = scratch("garbled");
  auto path = variant(dir, {{"next_state : \"D\";", "next_state \"D\";"}});
  auto line = line_of(read_text(path), "next_state \"D\";");
  expect_refused(map(path, dir), "ERROR: Syntax error in liberty file on line " + std::to_string(line) + ".");
}

TEST(Mapping, FlopUnderAnotherNameFails) {
  auto dir = scratch("renamed");
  auto path = variant(dir, {{"cell (\"sky130_fd_sc_hd__dfxtp_1\")", "cell (\"mapping_dff\")"}});
  expect_refused(map(path, dir), "ERROR: Assertion failed: selection contains 0 elements instead of the asserted 8: t:sky130_fd_sc_hd__dfxtp_1");
}

TEST(Mapping, FallingClockFails) {
  auto dir = scratch("falling_clock");
  auto path = variant(dir, {{"clocked_on : \"CLK\";", "clocked_on : \"!CLK\";"}});
  expect_refused(map(path, dir), "ERROR: Assertion failed: selection contains 0 elements instead of the asserted 8: w:clk %x:+[CLK]");
}

TEST(Mapping, InvertedOutputFails) {
  auto dir = scratch("inverted_output");
  auto path = variant(dir, {{"function : \"IQ\";", "function : \"IQ_N\";"}});
  expect_refused(map(path, dir), "ERROR: Assertion failed: selection contains 0 elements instead of the asserted 8: w:q w:count %u %x:+[Q]");
}

TEST(Mapping, RenamedDataPinFails) {
  auto dir = scratch("data_pin");
  auto path = variant(dir, {{"next_state : \"D\";", "next_state : \"DATA\";"}, {"pin (\"D\")", "pin (\"DATA\")"}});
  expect_refused(map(path, dir), "ERROR: Assertion failed: selection contains 0 elements instead of the asserted 4: w:d %x:+[D]");
}

TEST(Mapping, WrongArgumentCountFails) {
  auto dir = scratch("arguments");
  auto run = shell(dir, "TMPDIR=/tmp yosys -q -p 'tcl yosys/mapping.tcl " + std::string(written_lib) + "'");
  EXPECT_NE(run.status, 0) << run.output;
  EXPECT_NE(run.output.find("usage: yosys"), std::string::npos) << run.output;
}

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <iomanip>
#include <regex>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>
#include <unistd.h>

namespace fs = std::filesystem;

namespace {

const char* written_lib = "build/liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib";
const char* sample_lib = "liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib";
const char* written_lib_4 = "build/liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_4.lib";
const char* sample_lib_4 = "liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_4.lib";
const char* flop = "sky130_fd_sc_hd__dfxtp_1";
const char* flop_4 = "sky130_fd_sc_hd__dfxtp_4";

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

// A written Liberty with each change made where its text occurs exactly once
fs::path variant(const fs::path& folder, const std::vector<std::pair<std::string, std::string>>& changes,
                 const fs::path& from_file = written_lib, const std::string& name = "variant.lib") {
  auto text = read_text(from_file);
  for (const auto& [from, to] : changes) {
    auto at = text.find(from);
    if (at == std::string::npos || text.find(from, at + 1) != std::string::npos)
      throw std::runtime_error("'" + from + "' does not occur exactly once in " + from_file.string());
    text.replace(at, from.size(), to);
  }
  auto path = folder / name;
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

// CHOICE BETWEEN CELLS
std::string joined(const fs::path& first, const fs::path& second) { return first.string() + "," + second.string(); }

// The one area statement of a one-cell Liberty file, as written and as a number
std::pair<std::string, double> area_of(const fs::path& liberty) {
  auto text = read_text(liberty);
  std::regex statement(R"(area : ([0-9]+\.[0-9]+);)");
  std::smatch found;
  if (!std::regex_search(text, found, statement) || std::regex_search(found.suffix().first, text.cend(), statement))
    throw std::runtime_error(liberty.string() + " does not hold exactly one area statement");
  return {found.str(0), std::stod(found.str(1))};
}

// dfxtp_4's written Liberty with its area set to the given figure
fs::path dfxtp_4_with_area(const fs::path& folder, double area) {
  std::ostringstream statement;
  statement << "area : " << std::fixed << std::setprecision(10) << area << ";";
  return variant(folder, {{area_of(written_lib_4).first, statement.str()}}, written_lib_4, std::string(flop_4) + ".lib");
}

// dfflibmap's choice for $_DFF_P_ as its log states it: the direct match with its pin count, and
// the mapping with its count. Each line of either kind must parse, and each kind occurs once.
struct Choice {
  std::string cell;
  int pins = 0;
  int mapped = 0;
};
Choice dfflibmap_choice(const fs::path& log) {
  if (!fs::is_regular_file(log)) throw std::runtime_error("Yosys log " + log.string() + " is missing");
  std::ifstream in(log);
  const std::regex match(R"(^  cell (\S+) \(noninv, pins=([0-9]+), area=[0-9]+\.[0-9]+\) is a direct match for cell type \$_DFF_P_\.$)");
  const std::regex mapped(R"(^  mapped ([0-9]+) \$_DFF_P_ cells to \\(\S+) cells\.$)");
  std::vector<std::smatch> matches, mappings;
  std::vector<std::string> lines;
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  for (const auto& line : lines) {
    std::smatch found;
    if (line.find("direct match for cell type $_DFF_P_") != std::string::npos) {
      if (!std::regex_match(line, found, match)) throw std::runtime_error(log.string() + ": garbled line " + line);
      matches.push_back(found);
    }
    if (line.find(" $_DFF_P_ cells to ") != std::string::npos) {
      if (!std::regex_match(line, found, mapped)) throw std::runtime_error(log.string() + ": garbled line " + line);
      mappings.push_back(found);
    }
  }
  if (matches.size() != 1 || mappings.size() != 1)
    throw std::runtime_error(log.string() + ": " + std::to_string(matches.size()) + " direct matches and " +
                             std::to_string(mappings.size()) + " mappings for $_DFF_P_, not one of each");
  if (matches[0].str(1) != mappings[0].str(2))
    throw std::runtime_error(log.string() + ": the direct match " + matches[0].str(1) + " is not the cell mapped, " +
                             mappings[0].str(2));
  return {matches[0].str(1), std::stoi(matches[0].str(2)), std::stoi(mappings[0].str(1))};
}

// Maps onto both files at once and checks the cell that the script prints and the log names
Run map_together(const fs::path& first, const fs::path& second, const fs::path& dir, const std::string& chosen) {
  auto run = map(joined(first, second), dir);
  EXPECT_NE(run.output.find("dfflibmap chose " + chosen + " for 8 flops\n"), std::string::npos) << run.output;
  auto choice = dfflibmap_choice(dir / "yosys.log");
  EXPECT_EQ(choice.cell, chosen);
  EXPECT_EQ(choice.pins, 3);
  EXPECT_EQ(choice.mapped, 8);
  return run;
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

// Both cells have the pins CLK, D and Q and a non-inverting output, so dfflibmap keeps the one of
// least area: dfxtp_1 (20.0192 um2 against dfxtp_4's 23.7728, as the kit's LEF gives them)
TEST(MappingTogether, BothCellsChooseTheSmallerDfxtp1) {
  EXPECT_LT(area_of(written_lib).second, area_of(written_lib_4).second);
  for (bool dfxtp_1_first : {true, false}) {
    SCOPED_TRACE(dfxtp_1_first ? "dfxtp_1 named first" : "dfxtp_4 named first");
    auto dir = scratch(dfxtp_1_first ? "together_1_4" : "together_4_1");
    auto run = dfxtp_1_first ? map_together(written_lib, written_lib_4, dir, flop)
                             : map_together(written_lib_4, written_lib, dir, flop);
    ASSERT_EQ(run.status, 0) << run.output;
    auto netlist = read_text(dir / "counter_register.v");
    EXPECT_EQ(instances(netlist, flop), 8u) << netlist;
    EXPECT_EQ(instances(netlist, flop_4), 0u) << netlist;
  }
}

TEST(MappingTogether, CommittedSamplesChooseDfxtp1) {
  auto dir = scratch("together_samples");
  auto run = map_together(sample_lib, sample_lib_4, dir, flop);
  EXPECT_EQ(run.status, 0) << run.output;
}

// dfxtp_4 at just under dfxtp_1's area is chosen, whichever file comes first, and the check, which
// wants dfxtp_1, fails; just over it, dfxtp_1 is kept
TEST(MappingTogether, AreaJustUnderOrOverDfxtp1Decides) {
  const double area_1 = area_of(written_lib).second;
  for (bool under : {true, false}) {
    for (bool dfxtp_1_first : {true, false}) {
      SCOPED_TRACE(std::string(under ? "under" : "over") + (dfxtp_1_first ? ", dfxtp_1 first" : ", dfxtp_4 first"));
      auto dir = scratch(std::string(under ? "under" : "over") + (dfxtp_1_first ? "_1_4" : "_4_1"));
      auto changed = dfxtp_4_with_area(dir, area_1 + (under ? -1e-4 : 1e-4));
      auto chosen = under ? flop_4 : flop;
      auto run = dfxtp_1_first ? map_together(written_lib, changed, dir, chosen) : map_together(changed, written_lib, dir, chosen);
      if (under)
        expect_refused(run, "ERROR: Assertion failed: selection contains 0 elements instead of the asserted 8: t:sky130_fd_sc_hd__dfxtp_1");
      else
        EXPECT_EQ(run.status, 0) << run.output;
    }
  }
}

// At equal areas Yosys 0.69 keeps the cell of the file named first (measured)
TEST(MappingTogether, EqualAreasKeepTheFileNamedFirst) {
  auto dir = scratch("equal");
  auto changed = dfxtp_4_with_area(dir, area_of(written_lib).second);
  map_together(written_lib, changed, scratch("equal_1_4"), flop);
  map_together(changed, written_lib, scratch("equal_4_1"), flop_4);
}

TEST(MappingTogether, MissingSecondLibertyFails) {
  auto dir = scratch("together_missing");
  expect_refused(map(joined(written_lib, "tests/cases/mapping_missing.lib"), dir),
                 "ERROR: File `tests/cases/mapping_missing.lib' not found");
}

TEST(MappingTogether, MissingYosysLogFails) {
  EXPECT_THROW(dfflibmap_choice(scratch("no_log") / "yosys.log"), std::runtime_error);
}

// A real log of the pair with its direct match garbled, dropped or doubled, and with the mapped
// cell unlike the match
TEST(MappingTogether, GarbledYosysLogFails) {
  auto dir = scratch("garbled_log");
  ASSERT_EQ(map(joined(written_lib, written_lib_4), dir).status, 0);
  auto text = read_text(dir / "yosys.log");
  ASSERT_EQ(dfflibmap_choice(dir / "yosys.log").cell, flop);
  const std::string line = "  cell sky130_fd_sc_hd__dfxtp_1 (noninv, pins=3, area=20.02) is a direct match for cell type $_DFF_P_.\n";
  ASSERT_NE(text.find(line), std::string::npos) << text;

  auto edited = [&](const std::string& name, const std::string& from, const std::string& to) {
    auto copy = text;
    copy.replace(copy.find(from), from.size(), to);
    auto path = dir / name;
    std::ofstream(path) << copy;
    return path;
  };
  EXPECT_THROW(dfflibmap_choice(edited("pins.log", "pins=3", "pins=three")), std::runtime_error);
  EXPECT_THROW(dfflibmap_choice(edited("dropped.log", line, "")), std::runtime_error);
  EXPECT_THROW(dfflibmap_choice(edited("doubled.log", line, line + line)), std::runtime_error);
  EXPECT_THROW(dfflibmap_choice(edited("other.log", "cells to \\sky130_fd_sc_hd__dfxtp_1", "cells to \\sky130_fd_sc_hd__dfxtp_4")),
               std::runtime_error);
}

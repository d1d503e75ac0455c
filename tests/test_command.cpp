#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <vector>

#include <gtest/gtest.h>
#include <unistd.h>

#include "support.h"

namespace fs = std::filesystem;

namespace {

using support::read_text;
using support::Run;

fs::path scratch(const std::string& name) { return support::scratch("command", name); }
fs::path project_copy(const std::string& name) { return support::project_copy("command", name); }
Run zeflop(const fs::path& folder, const std::string& arguments, const std::string& environment = "") {
  return support::run_zeflop(folder, arguments, environment);
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Environment in which ngspice answers --version like the real one and fails any simulation, so a
// case that reaches a simulation fails at once with a line that says so
std::string without_simulation(const fs::path& dir) {
  fs::path real;
  std::stringstream path(std::getenv("PATH") ? std::getenv("PATH") : "");
  for (std::string folder; real.empty() && std::getline(path, folder, ':');)
    if (!folder.empty() && ::access((fs::path(folder) / "ngspice").c_str(), X_OK) == 0)
      real = fs::path(folder) / "ngspice";
  if (real.empty()) throw std::runtime_error("ngspice is not on PATH");
  auto bin = dir.parent_path() / (dir.filename().string() + "_bin");
  fs::create_directories(bin);
  std::ofstream(bin / "ngspice") << "#!/bin/sh\nif [ \"$1\" = --version ]; then exec '" << real.string()
                                 << "' --version; fi\necho 'ngspice: a simulation was started' >&2\nexit 3\n";
  fs::permissions(bin / "ngspice", fs::perms::owner_all);
  return "PATH='" + bin.string() + "':\"$PATH\"";
}

// The tables of make lib (build/cache and its run figures), so that lib, thesis and register runs are
// all cache hits
void copy_cache(const fs::path& dir) {
  if (!fs::is_directory("build/cache")) throw std::runtime_error("build/cache is missing; run make lib first");
  fs::copy("build/cache", dir / "build/cache", fs::copy_options::recursive);
  fs::create_directories(dir / "build/netlists/extracted");
}

std::string git_here() { return "GIT_DIR='" + fs::absolute(".git").string() + "'"; }

// Every file and folder under a folder, with the text of each file
std::map<std::string, std::string> snapshot(const fs::path& dir) {
  std::map<std::string, std::string> entries;
  for (const auto& entry : fs::recursive_directory_iterator(dir)) {
    auto name = fs::relative(entry.path(), dir).string();
    entries[name] = entry.is_regular_file() ? read_text(entry.path()) : std::string("folder");
  }
  return entries;
}

// Names of the entries that a run added, removed or changed
std::string changes(const std::map<std::string, std::string>& before, const std::map<std::string, std::string>& after) {
  std::string list;
  for (const auto& [name, text] : after) {
    auto it = before.find(name);
    if (it == before.end()) list += "new " + name + "\n";
    else if (it->second != text) list += "changed " + name + "\n";
  }
  for (const auto& [name, text] : before)
    if (!after.count(name)) list += "removed " + name + "\n";
  return list;
}

const std::string cell = "sky130_fd_sc_hd__dfxtp_1";
const std::string lib_args = "lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80 --jobs 1 --out out.lib";
const std::string old_library = "/* an older library */\n";

// A failing run: nonzero, its message names the bad input, and the folder is as it was
void expect_refused(const fs::path& dir, const std::string& arguments, const std::string& named,
                    const std::string& environment = "") {
  auto before = snapshot(dir);
  auto run = zeflop(dir, arguments, without_simulation(dir) + " " + environment);
  EXPECT_NE(run.status, 0) << arguments << "\n" << run.output;
  EXPECT_TRUE(contains(run.output, named))
      << arguments << ": the message does not name " << named << "\n" << run.output;
  EXPECT_FALSE(contains(run.output, "a simulation was started")) << arguments << "\n" << run.output;
  EXPECT_EQ(changes(before, snapshot(dir)), "") << arguments;
}

}  // namespace

// OUTPUTS
TEST(Outputs, ReportInAFolderThatCannotBeMadeKeepsTheOlderLiberty) {
  auto dir = project_copy("report_folder_is_a_file");
  std::ofstream(dir / "out.lib") << old_library;
  std::ofstream(dir / "blocker") << "a file where the report's folder would go\n";
  expect_refused(dir, lib_args + " --report blocker/report.md", "blocker", git_here());
  EXPECT_TRUE(read_text(dir / "out.lib") == old_library) << "out.lib is no longer the older library";
}

TEST(Outputs, ReportWhoseSignoffOutputIsMissingKeepsTheOlderLiberty) {
  auto dir = project_copy("signoff_missing");
  std::ofstream(dir / "out.lib") << old_library;
  expect_refused(dir, lib_args + " --report report.md --signoff nosignoff.out", "nosignoff.out", git_here());
  EXPECT_TRUE(read_text(dir / "out.lib") == old_library) << "out.lib is no longer the older library";
}

TEST(Outputs, ReportOutsideGitKeepsTheOlderLiberty) {
  auto dir = project_copy("report_outside_git");
  std::ofstream(dir / "out.lib") << old_library;
  expect_refused(dir, lib_args + " --report report.md", "--report",
                 "GIT_DIR='" + (dir.parent_path() / "nogit").string() + "'");
  EXPECT_TRUE(read_text(dir / "out.lib") == old_library) << "out.lib is no longer the older library";
}

// Every table is a cache hit, and the report fails after characterisation on its missing run figures
TEST(Outputs, ReportFailingAfterCharacterisationKeepsTheOlderLiberty) {
  auto dir = project_copy("report_after_characterisation");
  copy_cache(dir);
  std::ofstream(dir / "out.lib") << old_library;
  expect_refused(dir, lib_args + " --report report.md", "build/stats/sky130_fd_sc_hd__dfxtp_1.extracted.tt_025C_1v80.toml",
                 git_here());
  EXPECT_TRUE(read_text(dir / "out.lib") == old_library) << "out.lib is no longer the older library";
}

TEST(Outputs, NoFolderIsMadeBeforeEveryProductIsReady) {
  auto dir = project_copy("made_folders");
  copy_cache(dir);
  expect_refused(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --jobs 1 --out new/lib/out.lib --report new/report.md",
                 "build/stats/", git_here());
  EXPECT_FALSE(fs::exists(dir / "new"));
}

// The shell limits the size of a file that zeflop may write, so the Liberty fails in the middle of
// being written; its temporary and the folders made for it must go, and the older report stay
TEST(Outputs, ProductThatFailsWhileBeingWritten) {
  auto dir = project_copy("write_fails");
  copy_cache(dir);
  fs::create_directories(dir / "build/stats");
  const std::string stats = "build/stats/sky130_fd_sc_hd__dfxtp_1.extracted.tt_025C_1v80.toml";
  ASSERT_TRUE(fs::exists(stats)) << stats << " is missing; run make lib first";
  fs::copy_file(stats, dir / stats);
  std::ofstream(dir / "report.md") << old_library;
  auto before = snapshot(dir);
  auto run = zeflop(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --jobs 1 --out new/lib/out.lib --report report.md",
                    "trap '' XFSZ; ulimit -f 4; " + without_simulation(dir) + " " + git_here());
  EXPECT_NE(run.status, 0) << run.output;
  EXPECT_TRUE(contains(run.output, "cannot write")) << run.output;
  EXPECT_TRUE(contains(run.output, "out.lib")) << run.output;
  EXPECT_FALSE(contains(run.output, "a simulation was started")) << run.output;
  EXPECT_EQ(changes(before, snapshot(dir)), "");
}

TEST(Outputs, OutputPathThatIsAFolder) {
  auto dir = project_copy("out_is_a_folder");
  fs::create_directories(dir / "libraries");
  expect_refused(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --jobs 1 --out libraries", "--out libraries is a folder");
  expect_refused(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --jobs 1 --out libraries/", "--out libraries/ is a folder");
  EXPECT_TRUE(fs::is_empty(dir / "libraries"));
}

TEST(Outputs, ReportPathThatIsAFolder) {
  auto dir = project_copy("report_is_a_folder");
  std::ofstream(dir / "out.lib") << old_library;
  fs::create_directories(dir / "reports");
  expect_refused(dir, lib_args + " --report reports", "--report reports is a folder", git_here());
  EXPECT_TRUE(read_text(dir / "out.lib") == old_library) << "out.lib is no longer the older library";
}

TEST(Outputs, CommandThatWouldEndTheLibertyComment) {
  auto dir = project_copy("comment_end");
  expect_refused(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --jobs 1 --out 'odd*/out.lib'", "the command holds */");
}

TEST(Outputs, ArgumentWithAControlCharacter) {
  auto dir = project_copy("control_character");
  expect_refused(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --jobs 1 --out 'two\nlines.lib'",
                 "argument 'two\\x0alines.lib' holds a control character");
}

TEST(Outputs, OneFileForTwoOutputs) {
  auto dir = project_copy("same_file");
  std::ofstream(dir / "out.lib") << old_library;
  expect_refused(dir, lib_args + " --report ./out.lib", "--report ./out.lib is also given to --out", git_here());
  expect_refused(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --jobs 1 --out new/out.lib --report new/out.lib/report.md",
                 "--report new/out.lib/report.md and the path of --out", git_here());
}

TEST(Outputs, ThesisOutputsAreCheckedBeforeSimulation) {
  auto dir = project_copy("thesis_outputs");
  fs::create_directories(dir / "results");
  std::ofstream(dir / "plots") << "a file where the plots folder would go\n";
  const std::string thesis = "thesis --cell sky130_fd_sc_hd__dfxtp_1 --supplies 1.8 --clock 2e9@1.8 --jobs 1";
  expect_refused(dir, thesis + " --csv results", "--csv results is a folder");
  expect_refused(dir, thesis + " --csv results/t.csv --report t.md --plots plots", "--plots plots", git_here());
  expect_refused(dir, thesis + " --csv results/t.csv --plots results", "--report");
}

TEST(Outputs, RegisterReportThatIsAFolder) {
  auto dir = project_copy("register_report_folder");
  fs::create_directories(dir / "reports");
  std::ofstream(dir / "written.lib") << old_library;
  expect_refused(dir, "register --lib written.lib --jobs 1 --report reports", "--report reports is a folder", git_here());
}

// A whole run from the cache: every product in place, no temporary left, and each names the command
TEST(Outputs, LibertyAndReportNameTheWholeCommand) {
  auto dir = project_copy("whole_command");
  copy_cache(dir);
  fs::create_directories(dir / "build/stats");
  const std::string stats = "build/stats/sky130_fd_sc_hd__dfxtp_1.extracted.tt_025C_1v80.toml";
  ASSERT_TRUE(fs::exists(stats)) << stats << " is missing; run make lib first";
  fs::copy_file(stats, dir / stats);
  std::ofstream(dir / "old.lib") << old_library;

  const std::string arguments = "--kit sky130A lib --cell sky130_fd_sc_hd__dfxtp_1 --jobs 1 --out 'new libs/x.lib' "
                                "--report new/report.md --build build";
  const std::string typed = "zeflop --kit sky130A lib --cell sky130_fd_sc_hd__dfxtp_1 --jobs 1 --out 'new libs/x.lib' "
                            "--report new/report.md --build build";
  auto run = zeflop(dir, arguments, without_simulation(dir) + " " + git_here());
  ASSERT_EQ(run.status, 0) << run.output;
  std::string liberty = read_text(dir / "new libs/x.lib");
  EXPECT_EQ(liberty.substr(0, liberty.find('\n')), "/* Generated by zeflop: " + typed + " */");
  EXPECT_TRUE(contains(read_text(dir / "new/report.md"), "Made by `" + typed + "`"));
  for (const auto& folder : {dir / "new libs", dir / "new"})
    for (const auto& entry : fs::directory_iterator(folder))
      EXPECT_NE(entry.path().filename().string()[0], '.') << entry.path() << " is left behind";
  EXPECT_EQ(read_text(dir / "old.lib"), old_library);
}

TEST(Outputs, RegisterReportNamesTheWholeCommand) {
  auto dir = project_copy("register_command");
  copy_cache(dir);
  fs::create_directories(dir / "build/stats");
  const std::string stats = "build/stats/register.tt_025C_1v80.toml";
  ASSERT_TRUE(fs::exists(stats)) << stats << " is missing; run make lib first";
  fs::copy_file(stats, dir / stats);
  fs::copy_file("build/liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib", dir / "written.lib");

  const std::string arguments =
      "register --kit sky130A --lib written.lib --jobs 1 --report reports/register.md --build build";
  auto run = zeflop(dir, arguments, without_simulation(dir) + " " + git_here());
  ASSERT_EQ(run.status, 0) << run.output;
  EXPECT_TRUE(contains(read_text(dir / "reports/register.md"), "Made by `zeflop " + arguments + "`"));
}

TEST(Outputs, ThesisProductsNameTheWholeCommand) {
  auto dir = project_copy("thesis_command");
  copy_cache(dir);
  const std::string arguments = "--build build thesis --cell sky130_fd_sc_hd__dfxtp_1 --supplies 1.8 --clock 2e9@1.8 "
                                "--jobs 1 --csv out/t.csv --report out/t.md --plots out/plots --kit sky130A";
  auto run = zeflop(dir, arguments, without_simulation(dir) + " " + git_here());
  ASSERT_EQ(run.status, 0) << run.output;
  EXPECT_TRUE(contains(read_text(dir / "out/t.md"), "Made by `zeflop " + arguments + "`"));
  for (const char* plot : {"out/plots/t_power.gp", "out/plots/t_fmax.gp"})
    EXPECT_EQ(read_text(dir / plot).rfind("# Generated by zeflop: zeflop " + arguments + "\n", 0), 0u) << plot;
  EXPECT_TRUE(fs::exists(dir / "out/t.csv"));
}

// A device that the kit lacks, or a corner that is not one, stops the device command before any
// netlist, simulation or product is written
TEST(Outputs, DevicesThatTheKitLacksWriteNothing) {
  auto dir = project_copy("devices_nofet");
  expect_refused(dir, "devices --device nofet --jobs 1 --report r.md --plots plots", "have no device nofet", git_here());
  expect_refused(dir, "devices --device nfet_01v8 --device nofet --jobs 1", "have no device nofet");
  expect_refused(dir, "devices --corner tt_25 --jobs 1", "device corner 'tt_25' not understood");
}

// A corner that does not parse, or one whose device fits were never made, stops the scaling command
// before any simulation
TEST(Outputs, ScalingWithoutDeviceFitsWritesNothing) {
  auto dir = project_copy("scaling_no_fits");
  expect_refused(dir, "scaling --corner ss_100C_1v60 --jobs 1 --report r.md --plots plots", "no device fits at ss_100C",
                 git_here());
  expect_refused(dir, "scaling --corner tt_25 --jobs 1", "corner name not understood: tt_25");
}

// OWN INPUTS
// An output option that names one of the command's own inputs, under any alias, is refused before
// anything runs; every table is a cache hit, so a run that is not refused writes its products
TEST(OwnInputs, CellDescriptionAsTheLiberty) {
  auto dir = project_copy("out_is_description");
  copy_cache(dir);
  const std::string description = "cells/sky130_fd_sc_hd__dfxtp_1.toml";
  const std::string text = read_text(dir / description);
  for (const auto& out : {description, "./cells/../" + description})
    expect_refused(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --jobs 1 --out " + out, "cell description");
  EXPECT_EQ(read_text(dir / description), text);
}

TEST(OwnInputs, CellDescriptionThroughASymlink) {
  auto dir = project_copy("out_is_description_link");
  copy_cache(dir);
  const std::string description = "cells/sky130_fd_sc_hd__dfxtp_1.toml";
  const std::string text = read_text(dir / description);
  fs::create_symlink(fs::path("cells") / "sky130_fd_sc_hd__dfxtp_1.toml", dir / "alias.lib");
  fs::create_directory_symlink("cells", dir / "linked");
  expect_refused(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --jobs 1 --out alias.lib", "cell description");
  expect_refused(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --jobs 1 --out linked/sky130_fd_sc_hd__dfxtp_1.toml",
                 "cell description");
  EXPECT_EQ(read_text(dir / description), text);
  EXPECT_TRUE(fs::is_symlink(dir / "alias.lib"));
}

TEST(OwnInputs, NetlistLibertyAndSignoffOutput) {
  auto dir = project_copy("out_is_input");
  const std::string netlist = "build/netlists/extracted/sky130_fd_sc_hd__dfxtp_1.spice";
  std::ofstream(dir / "written.lib") << old_library;
  std::ofstream(dir / "signoff.out") << "SIGNOFF PASS\n";
  expect_refused(dir, lib_args + " --report " + netlist, "netlist", git_here());
  expect_refused(dir, lib_args + " --report signoff.out --signoff signoff.out", "signoff output", git_here());
  expect_refused(dir, "register --lib written.lib --jobs 1 --report ./written.lib", "--lib", git_here());
  expect_refused(dir, "thesis --cell sky130_fd_sc_hd__dfxtp_1 --supplies 1.8 --jobs 1 --csv "
                      "build/netlists/extracted/sky130_fd_sc_hd__inv_1.spice", "netlist");
  expect_refused(dir, "scaling --jobs 1 --report cells/sky130_fd_sc_hd__dfxtp_1.toml", "cell description", git_here());
  expect_refused(dir, "devices --jobs 1 --report build/netlists/plain/sky130_fd_sc_hd__dfrtp_2.spice", "netlist",
                 git_here());
  expect_refused(dir, lib_args + " --report decks/arc.sp", "deck template decks/arc.sp", git_here());
  expect_refused(dir, "register --lib written.lib --jobs 1 --report sta/register_read.tcl", "OpenSTA script", git_here());
}

// DEVICE FITS
// A run for one device keeps the other's fits in fits.toml; the device tables are all cache hits
TEST(DeviceFits, OneDeviceRunKeepsTheOther) {
  auto dir = project_copy("fits_one_device");
  copy_cache(dir);
  const fs::path fits = dir / "build/devices/tt_025C/fits.toml";
  fs::create_directories(fits.parent_path());
  fs::copy_file("tests/cases/fits/whole/tt_025C/fits.toml", fits);
  const std::string before = read_text(fits);
  const std::string kept = before.substr(before.find("[pfet_01v8_hvt]"), before.find("\n# sha256") - before.find("[pfet_01v8_hvt]"));

  auto run = zeflop(dir, "devices --device nfet_01v8 --jobs 1", without_simulation(dir));
  ASSERT_EQ(run.status, 0) << run.output;
  const std::string after = read_text(fits);
  EXPECT_TRUE(contains(after, kept)) << after;
  EXPECT_TRUE(contains(after, "[nfet_01v8]\ncommand = \"zeflop devices --device nfet_01v8 --jobs 1\"")) << after;
}

// The earlier file is read only by a run that keeps some of it: a cut file stops a one-device run before
// any session, and a run of both devices writes the file anew
TEST(DeviceFits, CutFileStopsAOneDeviceRun) {
  auto dir = project_copy("fits_cut");
  copy_cache(dir);
  const fs::path fits = dir / "build/devices/tt_025C/fits.toml";
  fs::create_directories(fits.parent_path());
  fs::copy_file("tests/cases/fits/cut_number/tt_025C/fits.toml", fits);
  expect_refused(dir, "devices --device nfet_01v8 --jobs 1", "build/devices/tt_025C/fits.toml does not end with its sha256 line");

  auto run = zeflop(dir, "devices --jobs 1", without_simulation(dir));
  ASSERT_EQ(run.status, 0) << run.output;
  const std::string written = read_text(fits);
  for (const char* device : {"nfet_01v8", "pfet_01v8_hvt"})
    EXPECT_TRUE(contains(written, std::string("[") + device + "]\ncommand = \"zeflop devices --jobs 1\"\n")) << written;
  EXPECT_EQ(written.rfind("\n# sha256 "), written.size() - 75) << written;
}

// MESSAGES
// An input that exists but is a folder or cannot be read is never called missing
TEST(Messages, FolderOrUnreadableInputs) {
  auto dir = project_copy("inputs_of_the_wrong_kind");
  fs::create_directories(dir / "cells/sky130_fd_sc_hd__dfxtp_9.toml");
  fs::create_symlink("/proc/self/mem", dir / "cells/sky130_fd_sc_hd__dfxtp_8.toml");
  expect_refused(dir, "lib --cell sky130_fd_sc_hd__dfxtp_9 --jobs 1 --out out.lib",
                 "cell description cells/sky130_fd_sc_hd__dfxtp_9.toml is a folder");
  expect_refused(dir, "lib --cell sky130_fd_sc_hd__dfxtp_8 --jobs 1 --out out.lib",
                 "cell description cells/sky130_fd_sc_hd__dfxtp_8.toml cannot be read");

  const fs::path netlist = dir / "build/netlists/extracted/sky130_fd_sc_hd__dfxtp_1.spice";
  const fs::path inverter = dir / "build/netlists/extracted/sky130_fd_sc_hd__inv_1.spice";
  fs::rename(inverter, dir / "inv_1.spice");
  fs::create_directories(inverter);
  expect_refused(dir, "thesis --cell sky130_fd_sc_hd__dfxtp_1 --supplies 1.8 --jobs 1 --csv t.csv",
                 "build/netlists/extracted/sky130_fd_sc_hd__inv_1.spice is a folder");
  fs::rename(netlist, dir / "dfxtp_1.spice");
  fs::create_directories(netlist);
  expect_refused(dir, lib_args, "netlist build/netlists/extracted/sky130_fd_sc_hd__dfxtp_1.spice is a folder");

  fs::remove(netlist);
  fs::rename(dir / "dfxtp_1.spice", netlist);
  fs::create_directories(dir / "build/devices/tt_025C/fits.toml");
  expect_refused(dir, "scaling --jobs 1", "build/devices/tt_025C/fits.toml is a folder");
}

// A project in a folder whose name holds a space: the deck's netlist path is printed whole
TEST(Messages, ProjectInAFolderWithASpace) {
  auto dir = project_copy("space in the path");
  expect_refused(dir, lib_args, (dir / "build/netlists/extracted/sky130_fd_sc_hd__dfxtp_1.spice").string());
}

// CORNER LIMITS
// A corner past the kit's span stops every command that takes one before any session, and writes
// nothing
TEST(CornerLimits, LibAboveTheHighestSupplyWritesNothing) {
  auto dir = project_copy("corner_supply");
  expect_refused(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v96 --jobs 1 --out out.lib", "1.95 V");
  expect_refused(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_3v30 --jobs 1 --out out.lib", "1.95 V");
  EXPECT_FALSE(fs::exists(dir / "out.lib"));
}

TEST(CornerLimits, EveryCommandThatTakesACorner) {
  auto dir = project_copy("corner_commands");
  std::ofstream(dir / "written.lib") << old_library;
  expect_refused(dir, "register --lib written.lib --corner tt_101C_1v80 --jobs 1", "100 C");
  expect_refused(dir, "devices --corner tt_n41C --jobs 1", "-40 C");
  expect_refused(dir, "devices --corner tt_101C --jobs 1", "100 C");
  expect_refused(dir, "scaling --corner tt_025C_1v96 --jobs 1", "1.95 V");
  expect_refused(dir, "scaling --corner tt_n41C_1v80 --jobs 1", "-40 C");
  const std::string thesis = "thesis --cell sky130_fd_sc_hd__dfxtp_1 --jobs 1 --csv t.csv";
  expect_refused(dir, thesis + " --supplies 1.8,1.96 --clock 2e9@1.8", "1.95 V");
  expect_refused(dir, thesis + " --supplies 1.8 --clock 2e9@1.96", "1.95 V");
}

// At the limits themselves the commands go on to their first session
TEST(CornerLimits, AtTheLimitsTheRunStarts) {
  auto dir = project_copy("corner_at_limits");
  for (const std::string arguments : {"lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v95 --jobs 1 --out out.lib",
                                      "lib --cell sky130_fd_sc_hd__dfxtp_1 --corner ss_100C_1v60 --jobs 1 --out out.lib",
                                      "lib --cell sky130_fd_sc_hd__dfxtp_1 --corner ss_n40C_1v60 --jobs 1 --out out.lib",
                                      "thesis --cell sky130_fd_sc_hd__dfxtp_1 --jobs 1 --csv t.csv --supplies 1.95 --clock 2e9@1.95"}) {
    auto run = zeflop(dir, arguments, without_simulation(dir));
    EXPECT_NE(run.status, 0) << arguments;
    EXPECT_TRUE(contains(run.output, "a simulation was started")) << arguments << "\n" << run.output;
  }
  EXPECT_FALSE(fs::exists(dir / "out.lib"));
  EXPECT_FALSE(fs::exists(dir / "t.csv"));
}

// COMMAND LINE
TEST(CommandLine, NegativeOrEmptyJobs) {
  auto dir = project_copy("jobs");
  const char* thesis = "thesis --cell sky130_fd_sc_hd__dfxtp_1 --supplies 1.8 --clock 2e9@1.8 --csv t.csv --jobs";
  for (const std::string command : {"lib --cell sky130_fd_sc_hd__dfxtp_1 --out out.lib --jobs", thesis,
                                    "register --lib out.lib --jobs"}) {
    expect_refused(dir, command + " -3", "'-3' is not a count of sessions");
    expect_refused(dir, command + " ''", "'' is not a count of sessions");
    expect_refused(dir, command + " 2x", "'2x' is not a count of sessions");
  }
}

// --jobs 0 passes the command line and the run fails on the next input, the made-up kit
TEST(CommandLine, ZeroJobsIsTheNumberOfCores) {
  auto dir = project_copy("jobs_zero");
  expect_refused(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --out out.lib --jobs 0 --kit nokit", "nokit");
  for (const char* command : {"lib", "thesis", "register"}) {
    auto run = zeflop(dir, std::string(command) + " --help");
    EXPECT_TRUE(contains(run.output, "0 or left out: the number of cores")) << run.output;
  }
}

TEST(CommandLine, ClockPointParsedStrictly) {
  auto dir = project_copy("clock");
  const std::string thesis = "thesis --cell sky130_fd_sc_hd__dfxtp_1 --supplies 1.8 --jobs 1 --csv t.csv --clock ";
  for (const std::string bad : {"2e9@1.8x", "2e9x@1.8", "abc@1.8", "2e9@", "@1.8", "0x1p31@1.8", "2e9@nan"})
    expect_refused(dir, thesis + "'" + bad + "'", "'" + bad + "'");
  for (const std::string bad : {"-2e9@1.8", "2e9@0", "2e9@-1.8", "1e999@1.8", "2e9@1e400"})
    expect_refused(dir, thesis + "'" + bad + "'", "is not positive and finite");
  expect_refused(dir, thesis + "2e9", "'2e9' is not FREQUENCY@VDD");
  expect_refused(dir, thesis + "2e9@1.8@1.4", "'2e9@1.8@1.4' is not FREQUENCY@VDD");
  expect_refused(dir, thesis + "' 2e9@1.8'", "' 2e9'");
}

TEST(CommandLine, SuppliesParsedStrictly) {
  auto dir = project_copy("supplies");
  const std::string thesis = "thesis --cell sky130_fd_sc_hd__dfxtp_1 --clock 2e9@1.8 --jobs 1 --csv t.csv --supplies ";
  expect_refused(dir, thesis + "1.8,1.4x", "'1.4x'");
  expect_refused(dir, thesis + "1.8,-1.4", "'-1.4'");
  expect_refused(dir, thesis + "1.8,0", "'0'");
  expect_refused(dir, thesis + "1.8,,1.4", "--supplies '1.8,,1.4': '' is not a number");
  expect_refused(dir, thesis + "1.8,", "--supplies '1.8,': '' is not a number");
}

// Another cell's thesis CSV is read before any session: a missing file, a supply it lacks, a value
// that is not CELL=FILE, the --csv output naming it, and the option without --report
TEST(CommandLine, ThesisAgainstRefusedBeforeAnySession) {
  auto dir = project_copy("thesis_against");
  std::ofstream(dir / "other.csv") << "vdd_v,frequency_hz,p_toggle_w,p_clk_w,p_direct_w,settled_hz,p_toggle_settled_w,"
                                      "p_clk_settled_w,ck_rise_s,ck_fall_s,ck_rise_held_s,ck_fall_held_s,d_rise_s,d_fall_s,"
                                      "q_load_f\n"
                                   << "1.8000,2e+09,0.000161,7.9e-05,9.0e-05,1e+09,8.5e-05,4.2e-05,3.4e-11,1.9e-11,"
                                      "3.4e-11,1.9e-11,3.6e-11,1.9e-11,2.4e-15\n";
  const std::string thesis = "thesis --cell sky130_fd_sc_hd__dfxtp_1 --clock 2e9@1.8 --jobs 1 --report t.md ";
  const std::string against = " --against sky130_fd_sc_hd__dfxtp_1=";
  expect_refused(dir, thesis + "--supplies 1.8 --csv t.csv" + against + "missing.csv", "missing.csv", git_here());
  expect_refused(dir, thesis + "--supplies 1.8,1.6 --csv t.csv" + against + "other.csv", "hold no row at 1.6 V", git_here());
  expect_refused(dir, thesis + "--supplies 1.8 --csv t.csv --against other.csv", "is not CELL=FILE", git_here());
  expect_refused(dir, thesis + "--supplies 1.8 --csv other.csv" + against + "other.csv",
                 "is the thesis results of --against other.csv, an input of the command", git_here());
  expect_refused(dir,
                 "thesis --cell sky130_fd_sc_hd__dfxtp_1 --clock 2e9@1.8 --jobs 1 --supplies 1.8 --csv t.csv" + against +
                     "other.csv",
                 "--against requires --report", git_here());
}

// A folder is refused; an empty list is the release state and passes with no rows
TEST(CommandLine, PendingListThatIsAFolder) {
  auto dir = scratch("pending");
  fs::create_directories(dir / "lists");
  std::ofstream(dir / "empty");
  std::ofstream(dir / "blank") << "\n   \n\t\n";
  expect_refused(dir, "pending lists", "pending list lists is a folder");
  for (const char* list : {"empty", "blank"}) {
    auto run = zeflop(dir, std::string("pending ") + list);
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("0 pending rows, 0 of them accuracy gates"), std::string::npos) << run.output;
  }
}

TEST(CommandLine, DescriptionPinThatTheNetlistLacks) {
  auto dir = project_copy("pin_not_in_netlist");
  fs::copy_file("tests/cases/command_clock_not_in_netlist.toml", dir / "cells" / (cell + ".toml"),
                fs::copy_options::overwrite_existing);
  expect_refused(dir, lib_args, "cells/sky130_fd_sc_hd__dfxtp_1.toml: pin CK is not a port");
  expect_refused(dir, "thesis --cell sky130_fd_sc_hd__dfxtp_1 --supplies 1.8 --clock 2e9@1.8 --jobs 1 --csv t.csv",
                 "cells/sky130_fd_sc_hd__dfxtp_1.toml: pin CK is not a port");
}

TEST(CommandLine, NetlistPortThatTheDescriptionLacks) {
  auto dir = project_copy("port_not_described");
  fs::copy_file("tests/cases/command_port_not_described.toml", dir / "cells" / (cell + ".toml"),
                fs::copy_options::overwrite_existing);
  expect_refused(dir, lib_args, "cells/sky130_fd_sc_hd__dfxtp_1.toml: port VNB of netlist");
}

// A kit whose tt Liberty holds the header and a dfxtp_1 whose arcs start at CLKX; the rest links to
// the real kit
TEST(CommandLine, KitLibertyWithoutTheDescribedArc) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
  auto dir = project_copy("kit_arc");
  auto kit = dir.parent_path() / "kit_arc_pdk" / "sky130A";
  auto real = fs::path(root) / "sky130A";
  fs::remove_all(kit.parent_path());
  fs::create_directories(kit / "libs.ref/sky130_fd_sc_hd/lib");
  fs::create_directory_symlink(real / "libs.tech", kit / "libs.tech");
  for (const char* part : {"lef", "mag", "spice"})
    fs::create_directory_symlink(real / "libs.ref/sky130_fd_sc_hd" / part, kit / "libs.ref/sky130_fd_sc_hd" / part);

  std::ifstream in(real / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
  std::ofstream out(kit / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
  bool header = true, inside = false;
  for (std::string line; std::getline(in, line);) {
    bool opens = line.rfind("    cell (", 0) == 0;
    if (opens) header = false;
    if (opens) inside = contains(line, "\"sky130_fd_sc_hd__dfxtp_1\"");
    auto at = line.find("related_pin : \"CLK\"");
    if (inside && at != std::string::npos) line.replace(at, 20, "related_pin : \"CLKX\"");
    if (header || inside) out << line << "\n";
  }
  out << "}\n";
  out.close();

  expect_refused(dir, lib_args, "has no cell_rise table of Q from CLK, which cells/sky130_fd_sc_hd__dfxtp_1.toml names",
                 "PDK_ROOT='" + kit.parent_path().string() + "'");
}

TEST(CommandLine, DescriptionThatNamesAnotherCell) {
  auto dir = project_copy("other_cell");
  fs::copy_file("tests/cases/edfxtp_1.toml", dir / "cells" / (cell + ".toml"), fs::copy_options::overwrite_existing);
  expect_refused(dir, lib_args, "cells/sky130_fd_sc_hd__dfxtp_1.toml: describes");
}

TEST(CommandLine, CellWithoutADescription) {
  auto dir = project_copy("no_description");
  expect_refused(dir, "lib --cell sky130_fd_sc_hd__nocell_1 --jobs 1 --out out.lib",
                 "cell description cells/sky130_fd_sc_hd__nocell_1.toml is missing");
}

// Each entry of each help page: name at column 2, help at column 30 or on the next line
TEST(CommandLine, EveryOptionHasHelp) {
  auto dir = scratch("help");
  for (const std::string page : {"", "extract", "lib", "thesis", "pending", "register"}) {
    auto run = zeflop(dir, page + " --help");
    ASSERT_EQ(run.status, 0) << run.output;
    std::vector<std::string> lines;
    std::stringstream text(run.output);
    for (std::string line; std::getline(text, line);) lines.push_back(line);
    std::map<std::string, std::string> entries;
    bool listing = false;
    for (std::size_t n = 0; n < lines.size(); ++n) {
      const auto& line = lines[n];
      if (line == "Options:" || line == "Positionals:") listing = true;
      if (line == "Subcommands:") listing = false;
      if (!listing || line.size() < 3 || line.compare(0, 2, "  ") != 0 || line[2] == ' ') continue;
      std::string name = line.substr(2, line.find(' ', 2) - 2);
      std::string help;
      if (n + 1 < lines.size() && lines[n + 1].compare(0, 30, std::string(30, ' ')) == 0)
        help = lines[n + 1].substr(30);
      else if (line.size() > 30 && line.compare(28, 2, "  ") == 0)
        help = line.substr(30);
      entries[name] = help;
    }
    for (const char* common : {"--kit", "--build"}) EXPECT_TRUE(entries.count(common)) << page << "\n" << run.output;
    for (const auto& [name, help] : entries)
      EXPECT_NE(help.find_first_not_of(' '), std::string::npos) << "zeflop " << page << " " << name << " has no help";
  }
}

TEST(CommandLine, KitAndBuildAfterTheSubcommand) {
  auto dir = project_copy("after_subcommand");
  expect_refused(dir, lib_args + " --kit nokit", "nokit");
  expect_refused(dir, lib_args + " --build nobuild", "nobuild/netlists/extracted/sky130_fd_sc_hd__dfxtp_1.spice");
  expect_refused(dir, "--build nobuild " + lib_args, "nobuild/netlists/extracted/sky130_fd_sc_hd__dfxtp_1.spice");
  expect_refused(dir, "--kit sky130A " + lib_args + " --kit nokit", "--kit is given more than once");
}

TEST(CommandLine, OutsideTheProjectRoot) {
  auto dir = scratch("outside");
  for (const std::string command :
       {lib_args.c_str(), "thesis --cell sky130_fd_sc_hd__dfxtp_1 --supplies 1.8 --clock 2e9@1.8 --csv t.csv",
        "register --lib out.lib", "extract sky130_fd_sc_hd__dfxtp_1", "pending"}) {
    expect_refused(dir, command, "run zeflop from the project root (the folder that holds cells/ and decks/)");
    auto run = zeflop(dir, command);
    EXPECT_FALSE(contains(run.output, ".toml:0")) << run.output;
  }
  EXPECT_TRUE(fs::is_empty(dir));
}

TEST(CommandLine, RegisterLibertyThatIsAFolder) {
  auto dir = project_copy("register_liberty_folder");
  expect_refused(dir, "register --lib cells --jobs 1", "--lib cells is a folder");
}

// BAD INPUT
TEST(BadInput, KitNameThatDoesNotExist) {
  auto dir = project_copy("nokit");
  auto run = zeflop(dir, "--kit nokit " + lib_args);
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("nokit"), std::string::npos) << run.output;
  EXPECT_FALSE(fs::exists(dir / "out.lib"));
}

TEST(BadInput, MissingNetlist) {
  auto dir = project_copy("no_netlist");
  fs::remove_all(dir / "build/netlists");
  auto run = zeflop(dir, lib_args);
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("build/netlists/extracted/sky130_fd_sc_hd__dfxtp_1.spice"), std::string::npos) << run.output;
  EXPECT_FALSE(fs::exists(dir / "out.lib"));
}

// A corner with no kit Liberty of its own takes the grid of the nearest kit corner, but every
// library takes its header from tt_025C_1v80: a kit without that file fails and names it, and a
// kit with no Liberty at all fails for want of a grid
TEST(BadInput, MissingKitLiberty) {
  auto dir = project_copy("no_liberty");
  auto [kit, real] = support::kit_without_liberty(dir);
  const std::string env = "PDK_ROOT='" + (dir / "pdk").string() + "'";

  auto run = zeflop(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v23 --jobs 1 --out out.lib", env);
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("no kit corner to take the index grids of tt_025C_1v23 from"), std::string::npos) << run.output;
  EXPECT_FALSE(fs::exists(dir / "out.lib"));

  fs::create_symlink(real / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib",
                     kit / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib");
  run = zeflop(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v23 --jobs 1 --out out.lib", env);
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("sky130_fd_sc_hd__tt_025C_1v80.lib"), std::string::npos) << run.output;
  EXPECT_FALSE(fs::exists(dir / "out.lib"));
}

// A kit whose tt Liberty has a garbled line; everything else links to the real kit
TEST(BadInput, GarbledKitLiberty) {
  auto dir = project_copy("garbled");
  auto [kit, real] = support::kit_without_liberty(dir);

  std::ifstream in(real / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
  std::ofstream out(kit / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
  std::string line;
  for (int n = 1; std::getline(in, line) && n < 200; ++n) out << (n == 20 ? "    leakage_power_unit : \"1nW\" ; {{\n" : line + "\n");
  out.close();

  auto run = zeflop(dir, lib_args, "PDK_ROOT='" + (dir / "pdk").string() + "'");
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("sky130_fd_sc_hd__tt_025C_1v80.lib:"), std::string::npos) << run.output;
  EXPECT_FALSE(fs::exists(dir / "out.lib"));
}

TEST(BadInput, DeckThatMakesNgspiceFail) {
  auto dir = project_copy("bad_deck");
  fs::copy_file("tests/cases/broken_decks/arc.sp", dir / "decks" / "arc.sp", fs::copy_options::overwrite_existing);
  auto run = zeflop(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80 --jobs 2 --out out.lib");
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("deck.sp"), std::string::npos) << run.output;
  EXPECT_FALSE(fs::exists(dir / "out.lib"));
  // only sessions of the leakage and capacitance tables, whose decks are sound, may be cached
  if (fs::exists(dir / "build" / "cache"))
    for (const auto& entry : fs::directory_iterator(dir / "build" / "cache")) {
      std::ifstream in(entry.path());
      std::stringstream text;
      text << in.rdbuf();
      EXPECT_EQ(text.str().find(" cell_rise "), std::string::npos) << entry.path() << ": a failed arc session was cached";
    }
}

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <gtest/gtest.h>
#include <unistd.h>

namespace fs = std::filesystem;

namespace {

struct Run {
  int status = 0;
  std::string output;
};

fs::path scratch(const std::string& name) {
  auto dir = fs::temp_directory_path() / ("zeflop_command_" + std::to_string(::getpid())) / name;
  fs::remove_all(dir);
  fs::create_directories(dir);
  return fs::absolute(dir);
}

// Runs the zeflop binary in a folder with extra environment, capturing both streams
Run zeflop(const fs::path& folder, const std::string& arguments, const std::string& environment = "") {
  const char* binary = std::getenv("ZEFLOP_BINARY");
  if (!binary) throw std::runtime_error("ZEFLOP_BINARY is not set; run the tests through ctest");
  auto log = folder / "zeflop.out";
  std::string command = "cd '" + folder.string() + "' && " + environment + " '" + binary + "' " + arguments + " > '" +
                        log.string() + "' 2>&1";
  Run run;
  run.status = std::system(command.c_str());
  std::ifstream in(log);
  std::stringstream text;
  text << in.rdbuf();
  run.output = text.str();
  return run;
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

const std::string lib_args = "lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80 --jobs 1 --out out.lib";

}  // namespace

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

TEST(BadInput, MissingKitLiberty) {
  auto dir = project_copy("no_liberty");
  auto run = zeflop(dir, "lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v23 --jobs 1 --out out.lib");
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("sky130_fd_sc_hd__tt_025C_1v23.lib"), std::string::npos) << run.output;
  EXPECT_FALSE(fs::exists(dir / "out.lib"));
}

// A kit whose tt Liberty has a garbled line; everything else links to the real kit
TEST(BadInput, GarbledKitLiberty) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
  auto dir = project_copy("garbled");
  auto kit = dir / "pdk" / "sky130A";
  auto real = fs::path(root) / "sky130A";
  fs::create_directories(kit / "libs.ref" / "sky130_fd_sc_hd" / "lib");
  fs::create_directory_symlink(real / "libs.tech", kit / "libs.tech");
  for (const char* part : {"lef", "mag", "spice"})
    fs::create_directory_symlink(real / "libs.ref" / "sky130_fd_sc_hd" / part, kit / "libs.ref" / "sky130_fd_sc_hd" / part);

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
  // only the leakage and capacitance tables, whose decks are sound, may be cached
  std::size_t entries = 0;
  if (fs::exists(dir / "build" / "cache"))
    for (const auto& entry : fs::directory_iterator(dir / "build" / "cache")) entries += entry.path().extension() == ".txt";
  EXPECT_LE(entries, 2u) << "a failed table must not be cached";
}

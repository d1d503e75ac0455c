#pragma once

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>

namespace support {

namespace fs = std::filesystem;

// The message of what an action throws, empty when it throws nothing
inline std::string failure(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

inline bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

inline std::string read_text(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// An emptied folder of the test process's own under the system's temporary folder
inline fs::path scratch(const std::string& suite, const std::string& name) {
  auto dir = fs::temp_directory_path() / ("zeflop_" + suite + "_" + std::to_string(::getpid())) / name;
  fs::remove_all(dir);
  fs::create_directories(dir);
  return fs::absolute(dir);
}

struct Run {
  int status = 0;
  std::string output;
};

// Runs the zeflop binary in a folder with extra environment; both streams go to a file beside the
// folder, so that the folder holds only what zeflop wrote
inline Run run_zeflop(const fs::path& folder, const std::string& arguments, const std::string& environment = "") {
  const char* binary = std::getenv("ZEFLOP_BINARY");
  if (!binary) throw std::runtime_error("ZEFLOP_BINARY is not set; run the tests through ctest");
  auto log = folder.parent_path() / (folder.filename().string() + ".out");
  std::string command = "cd '" + folder.string() + "' && " + environment + " '" + binary + "' " + arguments + " > '" +
                        log.string() + "' 2>&1";
  Run run;
  run.status = std::system(command.c_str());
  run.output = read_text(log);
  return run;
}

// A working folder with the project's cells, decks and sta scripts and both extracted netlists
inline fs::path project_copy(const std::string& suite, const std::string& name) {
  auto dir = scratch(suite, name);
  for (const char* folder : {"cells", "decks", "sta"}) fs::copy(folder, dir / folder, fs::copy_options::recursive);
  fs::create_directories(dir / "build/netlists/extracted");
  for (const char* cell : {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1"})
    fs::copy_file(fs::path("build/netlists/extracted") / (std::string(cell) + ".spice"),
                  dir / "build/netlists/extracted" / (std::string(cell) + ".spice"));
  return dir;
}

}  // namespace support

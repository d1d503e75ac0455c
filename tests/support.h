#pragma once

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>

namespace support {

namespace fs = std::filesystem;

// The message of the error of the given type that an action throws, empty when it throws nothing;
// an error of another type goes on to the test
template <class Error = std::exception>
std::string failure(const std::function<void()>& action) {
  try {
    action();
  } catch (const Error& e) {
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
// A kit under dir/pdk whose sky130_fd_sc_hd Liberty folder is empty; everything else links to the
// real kit under PDK_ROOT. Returns the kit's root and the real one's.
inline std::pair<fs::path, fs::path> kit_without_liberty(const fs::path& dir) {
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
  return {kit, real};
}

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

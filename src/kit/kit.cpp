#include "kit/kit.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <optional>
#include <sstream>

#include <fmt/format.h>

namespace zeflop::kit {

namespace {

const char* const library_name = "sky130_fd_sc_hd";

fs::path cells(const Kit& kit) { return kit.root / "libs.ref" / library_name; }

}  // namespace

// CORNER LIMITS
void check_supply(double vdd, const std::string& name) {
  if (!(vdd > 0)) throw KitError(fmt::format("{}: the supply {:g} V is not positive", name, vdd));
  if (vdd > highest_supply)
    throw KitError(fmt::format("{}: the supply {:g} V is above {:g} V, the highest of the kit's corners for the 1.8 V "
                               "devices", name, vdd, highest_supply));
}

void check_temperature(double temp, const std::string& name) {
  if (temp < lowest_temperature)
    throw KitError(fmt::format("{}: the temperature {:g} C is below {:g} C, the lowest of the kit's corners", name, temp,
                               lowest_temperature));
  if (temp > highest_temperature)
    throw KitError(fmt::format("{}: the temperature {:g} C is above {:g} C, the highest of the kit's corners", name,
                               temp, highest_temperature));
}

// INPUT FILES
std::string read_input(const fs::path& path, const std::string& what) {
  const std::string name = what + " " + path.string();
  std::error_code error;
  if (!fs::exists(path, error)) throw KitError(name + " is missing");
  if (fs::is_directory(path, error)) throw KitError(name + " is a folder, not a file");
  std::FILE* file = std::fopen(path.c_str(), "rb");
  if (!file) throw KitError(name + " cannot be read: " + std::strerror(errno));
  std::string text;
  char buffer[65536];
  for (std::size_t count; (count = std::fread(buffer, 1, sizeof buffer, file)) > 0;) text.append(buffer, count);
  const int failed = std::ferror(file) ? errno : 0;
  std::fclose(file);
  if (failed) throw KitError(name + " cannot be read: " + std::strerror(failed));
  return text;
}

// KIT PATHS
fs::path Kit::models() const { return root / "libs.tech" / "combined" / "sky130.lib.spice"; }

// FET MODELS
// A session that loads the whole tt section spends about 8 s of CPU reading the bipolar, diode,
// resistor, capacitor, RF and legacy discrete models, which the cells' netlists never name. The
// section's parameters, its continuous global and FET models and the special FETs of its legacy
// corner file are kept; a device outside them fails the run as an unknown subcircuit.
namespace {

std::string lower_text(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::vector<std::string> words_of(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> words;
  for (std::string word; in >> word;) words.push_back(word);
  return words;
}

// The file an .include or .inc line names, relative to the including file's folder
std::optional<fs::path> included(const std::vector<std::string>& words, const fs::path& folder) {
  if (words.size() < 2) return std::nullopt;
  const std::string keyword = lower_text(words[0]);
  if (keyword != ".include" && keyword != ".inc") return std::nullopt;
  std::string name = words[1];
  if (name.size() >= 2 && (name.front() == '"' || name.front() == '\'')) name = name.substr(1, name.size() - 2);
  return (folder / name).lexically_normal();
}

std::vector<std::string> file_lines(const fs::path& path) {
  std::istringstream in(read_input(path, "model file"));
  std::vector<std::string> lines;
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  return lines;
}

}  // namespace

std::string Kit::fet_models(const std::string& process) const {
  const fs::path library = models();
  const fs::path folder = library.parent_path();
  std::string text;
  bool inside = false, found = false, fet = false;
  for (const std::string& line : file_lines(library)) {
    auto words = words_of(line);
    if (words.empty() || words[0][0] == '*') continue;
    const std::string keyword = lower_text(words[0]);
    if (!inside) {
      inside = found = keyword == ".lib" && words.size() == 2 && words[1] == process;
      continue;
    }
    if (keyword == ".endl") break;
    if (keyword == ".param") {
      text += line + "\n";
      continue;
    }
    auto path = included(words, folder);
    if (!path)
      throw KitError(library.string() + ": a line of section .lib " + process + " is neither .param nor .include: " + line);
    const std::string name = path->filename().string();
    const std::string parent = path->parent_path().filename().string();
    if (parent == "continuous" && (name.rfind("parameters_", 0) == 0 || name == "models_global.spice" || name == "models_fet.spice")) {
      fet = fet || name == "models_fet.spice";
      text += ".include " + path->string() + "\n";
    } else if (parent == "corners" && name == process + ".spice") {
      for (const std::string& inner : file_lines(*path)) {
        auto special = included(words_of(inner), path->parent_path());
        if (special && special->filename().string().rfind("sky130_fd_pr__special_", 0) == 0)
          text += ".include " + special->string() + "\n";
      }
    }
  }
  if (!found) throw KitError(library.string() + " has no section .lib " + process);
  if (!fet) throw KitError(library.string() + ": section .lib " + process + " includes no continuous/models_fet.spice");
  return text;
}

fs::path Kit::liberty(const std::string& corner) const {
  return cells(*this) / "lib" / (std::string(library_name) + "__" + corner + ".lib");
}

std::vector<std::string> Kit::liberty_corners() const {
  const fs::path folder = cells(*this) / "lib";
  const std::string prefix = std::string(library_name) + "__";
  std::vector<std::string> corners;
  std::error_code error;
  for (const auto& entry : fs::directory_iterator(folder, error)) {
    const std::string file = entry.path().filename().string();
    if (entry.path().extension() != ".lib" || file.compare(0, prefix.size(), prefix) != 0) continue;
    std::string corner = file.substr(prefix.size(), file.size() - prefix.size() - 4);
    if (corner.find("ccsnoise") != std::string::npos) continue;
    corners.push_back(corner);
  }
  if (error) throw KitError(folder.string() + ": cannot list the kit's Liberty files: " + error.message());
  std::sort(corners.begin(), corners.end());
  return corners;
}

fs::path Kit::spice() const { return cells(*this) / "spice" / (std::string(library_name) + ".spice"); }

fs::path Kit::mag(const std::string& cell) const { return cells(*this) / "mag" / (cell + ".mag"); }

// The extra cells (sky130_ef_sc_hd__decap_12 and the wide fills) have their own LEF beside the main one
fs::path Kit::lef(const std::string& cell) const {
  const std::string extra = "sky130_ef_sc_hd__";
  std::string file = cell.compare(0, extra.size(), extra) == 0 ? "sky130_ef_sc_hd.lef" : "sky130_fd_sc_hd.lef";
  return cells(*this) / "lef" / file;
}

fs::path Kit::magicrc() const { return root / "libs.tech" / "magic" / (name + ".magicrc"); }

Kit open_kit(const std::string& name) {
  const char* pdk_root = std::getenv("PDK_ROOT");
  if (!pdk_root || !*pdk_root) throw KitError("PDK_ROOT is not set, so kit '" + name + "' cannot be found");
  if (name.empty() || name.find('/') != std::string::npos) throw KitError("bad kit name '" + name + "'");

  Kit kit{name, fs::path(pdk_root) / name};
  if (!fs::is_directory(kit.root)) throw KitError(kit.root.string() + ": kit '" + name + "' not found");
  for (const fs::path& p : {kit.models(), kit.spice(), kit.magicrc(), kit.root / "libs.ref" / library_name / "lib",
                            kit.root / "libs.ref" / library_name / "mag"})
    if (!fs::exists(p)) throw KitError(p.string() + ": missing from kit '" + name + "'");
  return kit;
}

// LEF
Size read_lef_size(const fs::path& lef, const std::string& macro) {
  std::istringstream in(read_input(lef, "LEF file"));
  auto fail = [&](int line, const std::string& what) {
    throw KitError(lef.string() + ":" + std::to_string(line) + ": " + what);
  };

  int line = 0, macro_line = 0;
  for (std::string text; std::getline(in, text);) {
    ++line;
    std::istringstream words(text.substr(0, text.find('#')));
    std::vector<std::string> w;
    for (std::string s; words >> s;) w.push_back(s);
    if (w.empty()) continue;
    if (!macro_line) {
      if (w[0] == "MACRO" && w.size() == 2 && w[1] == macro) macro_line = line;
      continue;
    }
    if (w[0] == "END" && w.size() == 2 && w[1] == macro) fail(macro_line, "MACRO '" + macro + "' has no SIZE");
    if (w[0] != "SIZE") continue;

    Size size;
    bool ok = w.size() == 5 && w[2] == "BY" && w[4] == ";";
    for (int i : {1, 3}) {
      if (!ok) break;
      char* end = nullptr;
      errno = 0;
      double v = std::strtod(w[i].c_str(), &end);
      ok = *end == '\0' && errno == 0 && std::isfinite(v) && v > 0;
      (i == 1 ? size.width : size.height) = v;
    }
    if (!ok) fail(line, "bad SIZE line '" + text + "'");
    return size;
  }
  if (macro_line) fail(macro_line, "MACRO '" + macro + "' is not closed");
  throw KitError(lef.string() + ": no MACRO '" + macro + "'");
}

}  // namespace zeflop::kit

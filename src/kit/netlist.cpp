#include "kit/kit.h"

#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <deque>
#include <fstream>
#include <sstream>

namespace zeflop::kit {

namespace {

std::vector<std::string> words(const std::string& text) {
  std::istringstream in(text);
  std::vector<std::string> out;
  for (std::string s; in >> s;) out.push_back(s);
  return out;
}

std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

// The lines of one .subckt block, from its header to its .ends
std::vector<std::string> subckt_block(const fs::path& spice, const std::string& cell) {
  std::ifstream in(spice);
  if (!in) throw KitError(spice.string() + ": cannot open SPICE file");
  std::vector<std::string> block;
  int line = 0, start = 0;
  for (std::string text; std::getline(in, text);) {
    ++line;
    std::vector<std::string> w = words(text);
    if (!start) {
      if (w.size() >= 2 && lower(w[0]) == ".subckt" && w[1] == cell) start = line;
      else continue;
    }
    block.push_back(text);
    if (!w.empty() && lower(w[0]) == ".ends") return block;
  }
  if (start) throw KitError(spice.string() + ":" + std::to_string(start) + ": .subckt '" + cell + "' has no .ends");
  throw KitError(spice.string() + ": no .subckt '" + cell + "'");
}

// Port names of the header line and its '+' continuations
std::vector<std::string> ports(const std::vector<std::string>& block) {
  std::vector<std::string> out;
  for (size_t i = 0; i < block.size(); ++i) {
    std::vector<std::string> w = words(block[i]);
    if (i > 0 && (w.empty() || w[0].front() != '+')) break;
    if (i > 0 && w[0] == "+") w.erase(w.begin());
    else if (i > 0) w[0].erase(0, 1);
    for (size_t k = i == 0 ? 2 : 0; k < w.size(); ++k)
      if (w[k].find('=') == std::string::npos) out.push_back(w[k]);
  }
  return out;
}

std::string join(const std::vector<std::string>& items) {
  std::string out;
  for (const auto& s : items) out += (out.empty() ? "" : " ") + s;
  return out;
}

std::string quote(const std::string& s) {
  std::string out = "'";
  for (char c : s) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return out + "'";
}

bool on_path(const std::string& program) {
  const char* path = std::getenv("PATH");
  if (!path) return false;
  std::stringstream dirs(path);
  for (std::string dir; std::getline(dirs, dir, ':');) {
    fs::path candidate = fs::path(dir.empty() ? "." : dir) / program;
    if (fs::is_regular_file(candidate) && access(candidate.c_str(), X_OK) == 0) return true;
  }
  return false;
}

std::string tail(const fs::path& log, size_t count) {
  std::ifstream in(log);
  if (!in) return "(no log at " + log.string() + ")";
  std::deque<std::string> lines;
  for (std::string text; std::getline(in, text);) {
    lines.push_back(text);
    if (lines.size() > count) lines.pop_front();
  }
  std::string out;
  for (const auto& s : lines) out += "\n  " + s;
  return out;
}

fs::path normal_directory(const fs::path& dir) {
  fs::path out = fs::absolute(dir).lexically_normal();
  return out.filename().empty() ? out.parent_path() : out;
}

void write_file(const fs::path& target, const std::vector<std::string>& lines) {
  fs::path temporary = target;
  temporary += ".tmp";
  {
    std::ofstream out(temporary);
    for (const auto& s : lines) out << s << '\n';
    out.close();
    if (!out) throw KitError(temporary.string() + ": cannot write");
  }
  fs::rename(temporary, target);
}

fs::path plain(const Kit& kit, const std::string& cell, const fs::path& out_dir) {
  std::vector<std::string> block = subckt_block(kit.spice(), cell);
  fs::create_directories(out_dir);
  fs::path target = out_dir / (cell + ".spice");
  write_file(target, block);
  return target;
}

// Magic writes its .ext files beside the loaded cell, so the layout is copied to a scratch folder and loaded from there
fs::path extract(const Kit& kit, const std::string& cell, const fs::path& out_dir) {
  if (!on_path("magic")) throw KitError("magic is not on PATH, so " + cell + " cannot be extracted");
  fs::path layout = kit.mag(cell);
  if (!fs::is_regular_file(layout)) throw KitError(layout.string() + ": no layout for '" + cell + "'");
  if (!fs::is_regular_file(kit.magicrc())) throw KitError(kit.magicrc().string() + ": no Magic rc file");
  std::vector<std::string> kit_ports = ports(subckt_block(kit.spice(), cell));

  fs::path out = normal_directory(out_dir);
  fs::path work = out.parent_path() / ("work_" + cell);
  fs::create_directories(out);
  fs::create_directories(work);
  fs::path netlist = work / (cell + ".spice");
  fs::path log = work / "magic.log";
  for (const fs::path& stale : {netlist, work / (cell + ".ext"), log}) fs::remove(stale);
  fs::copy_file(layout, work / (cell + ".mag"), fs::copy_options::overwrite_existing);

  fs::path script = work / "extract.tcl";
  {
    std::ofstream tcl(script);
    tcl << "load " << cell << "\n"
        << "extract all\n"
        << "ext2spice lvs\n"
        << "ext2spice cthresh 0\n"
        << "ext2spice -o " << cell << ".spice\n"
        << "quit -noprompt\n";
    tcl.close();
    if (!tcl) throw KitError(script.string() + ": cannot write");
  }

  std::string command = "cd " + quote(work.string()) + " && magic -dnull -noconsole -rcfile " +
                        quote(kit.magicrc().string()) + " extract.tcl > magic.log 2>&1 < /dev/null";
  int status = std::system(command.c_str());
  if (status != 0)
    throw KitError(log.string() + ": magic exited with status " + std::to_string(status) + tail(log, 20));
  if (!fs::is_regular_file(netlist))
    throw KitError(netlist.string() + ": magic wrote no netlist" + tail(log, 20));

  std::vector<std::string> block;
  try {
    block = subckt_block(netlist, cell);
  } catch (const KitError& e) {
    throw KitError(std::string(e.what()) + tail(log, 20));
  }
  std::vector<std::string> extracted_ports = ports(block);
  if (extracted_ports != kit_ports)
    throw KitError(netlist.string() + ": ports '" + join(extracted_ports) + "' differ from the kit's '" +
                   join(kit_ports) + "'");

  fs::path target = out / (cell + ".spice");
  fs::rename(netlist, target);
  return target;
}

}  // namespace

// NETLISTS
fs::path plain_netlist(const Kit& kit, const std::string& cell, const fs::path& out_dir) {
  try {
    return plain(kit, cell, out_dir);
  } catch (const fs::filesystem_error& e) {
    throw KitError(e.what());
  }
}

fs::path extract_netlist(const Kit& kit, const std::string& cell, const fs::path& out_dir) {
  try {
    return extract(kit, cell, out_dir);
  } catch (const fs::filesystem_error& e) {
    throw KitError(e.what());
  }
}

}  // namespace zeflop::kit

#include "kit/netlist.h"

#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <deque>
#include <fstream>
#include <regex>
#include <set>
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

std::optional<double> number(const std::string& text) {
  static const std::regex form(R"(([+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?)([A-Za-z]*))");
  static const std::map<std::string, double> scales = {{"", 1},     {"t", 1e12},  {"g", 1e9},   {"meg", 1e6},
                                                       {"k", 1e3},  {"m", 1e-3},  {"u", 1e-6},  {"n", 1e-9},
                                                       {"p", 1e-12}, {"f", 1e-15}};
  std::smatch match;
  if (!std::regex_match(text, match, form)) return std::nullopt;
  const auto scale = scales.find(lower(match[4].str()));
  const double value = std::strtod(match[1].str().c_str(), nullptr) * (scale == scales.end() ? 0.0 : scale->second);
  if (scale == scales.end() || !std::isfinite(value)) return std::nullopt;
  return value;
}

bool is_parameter(const std::string& word) { return word.find('=') != std::string::npos || lower(word) == "params:"; }

// Nets an element names, from its first letter; a subcircuit instance names all but its last word
std::size_t net_count(char kind, std::size_t positional) {
  if (kind == 'x') return positional - 1;
  if (kind == 'm' || kind == 'e' || kind == 'g' || kind == 's') return 4;
  if (kind == 'j' || kind == 'z') return 3;
  if (std::string("rcldvibfhw").find(kind) != std::string::npos) return 2;
  return 0;
}

Instance element(const std::vector<std::string>& items, int line, const std::string& where) {
  Instance instance;
  instance.name = items.front();
  instance.line = line;
  const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(instance.name.front())));
  if (std::string("xmegsjzrcldvibfhwk").find(kind) == std::string::npos)
    throw KitError(where + ": element kind '" + std::string(1, instance.name.front()) + "' not read");

  std::vector<std::string> positional;
  bool named = false;
  for (std::size_t k = 1; k < items.size(); ++k) {
    const std::string& word = items[k];
    if (lower(word) == "params:") {
      named = true;
      continue;
    }
    const auto equals = word.find('=');
    if (equals == std::string::npos) {
      if (named) throw KitError(where + ": " + instance.name + " has '" + word + "' after its parameters");
      positional.push_back(word);
      continue;
    }
    named = true;
    const std::string key = lower(word.substr(0, equals));
    if (key.empty()) throw KitError(where + ": " + instance.name + " has a parameter without a name ('" + word + "')");
    const auto value = number(word.substr(equals + 1));
    if (!value)
      throw KitError(where + ": value '" + word.substr(equals + 1) + "' not understood (" + key + "= of " + instance.name + ")");
    if (!instance.parameters.emplace(key, *value).second)
      throw KitError(where + ": " + instance.name + " gives " + key + "= twice");
  }

  if (kind == 'x' && positional.size() < 2) throw KitError(where + ": subcircuit instance " + instance.name + " without nets");
  const std::size_t count = net_count(kind, positional.size());
  if (positional.size() < count + 1)
    throw KitError(where + ": " + instance.name + " has " + std::to_string(positional.size()) + " words before its parameters, " +
                   "too few for " + std::to_string(count) + " nets and a model or value");
  instance.nets.assign(positional.begin(), positional.begin() + static_cast<std::ptrdiff_t>(count));
  instance.model = positional[count];
  instance.arguments.assign(positional.begin() + static_cast<std::ptrdiff_t>(count) + 1, positional.end());
  if (kind == 'm' && !instance.arguments.empty())
    throw KitError(where + ": " + instance.name + " has '" + instance.arguments.front() + "' after its model");
  return instance;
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
  const Subckt block = Netlist(kit.spice(), "kit SPICE file").subckt(cell);
  fs::create_directories(out_dir);
  fs::path target = out_dir / (cell + ".spice");
  write_file(target, block.text);
  return target;
}

// Magic writes its .ext files beside the loaded cell, so the layout is copied to a scratch folder and loaded from there
fs::path extract(const Kit& kit, const std::string& cell, const fs::path& out_dir) {
  if (!on_path("magic")) throw KitError("magic is not on PATH, so " + cell + " cannot be extracted");
  fs::path layout = kit.mag(cell);
  if (!fs::is_regular_file(layout)) throw KitError(layout.string() + ": no layout for '" + cell + "'");
  if (!fs::is_regular_file(kit.magicrc())) throw KitError(kit.magicrc().string() + ": no Magic rc file");
  const std::vector<std::string> kit_ports = Netlist(kit.spice(), "kit SPICE file").subckt(cell).ports;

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

  std::vector<std::string> extracted_ports;
  try {
    extracted_ports = read_subckt(netlist, cell).ports;
  } catch (const KitError& e) {
    throw KitError(std::string(e.what()) + tail(log, 20));
  }
  if (extracted_ports != kit_ports)
    throw KitError(netlist.string() + ": ports '" + join(extracted_ports) + "' differ from the kit's '" +
                   join(kit_ports) + "'");

  fs::path target = out / (cell + ".spice");
  fs::rename(netlist, target);
  return target;
}

}  // namespace

// NUMBERS
double spice_number(const std::string& text, const std::string& where) {
  if (auto value = number(text)) return *value;
  throw KitError(where + ": value '" + text + "' not understood");
}

// READER
std::optional<double> Instance::parameter(const std::string& key) const {
  auto found = parameters.find(lower(key));
  if (found == parameters.end()) return std::nullopt;
  return found->second;
}

std::string Subckt::where(int line) const { return file.string() + ":" + std::to_string(line); }

std::vector<std::string> Subckt::internal_nets() const {
  std::set<std::string> seen = {"0", "gnd"};
  for (const auto& port : ports) seen.insert(lower(port));
  std::vector<std::string> nets;
  for (const auto& instance : instances)
    for (const auto& net : instance.nets)
      if (seen.insert(lower(net)).second) nets.push_back(net);
  return nets;
}

Netlist::Netlist(const fs::path& file, const std::string& what) : file_(file) {
  std::istringstream in(read_input(file, what));
  for (std::string line; std::getline(in, line);) lines_.push_back(line);

  for (std::size_t k = 0; k < lines_.size(); ++k) {
    const int line_number = static_cast<int>(k) + 1;
    std::string line = lines_[k];
    if (!line.empty() && line.back() == '\r') line.pop_back();
    for (const char* mark : {";", "//", " $", "\t$"}) {
      auto at = line.find(mark);
      if (at != std::string::npos) line.erase(at);
    }
    auto first = line.find_first_not_of(" \t");
    if (first == std::string::npos || line[first] == '*') continue;
    if (line[first] == '+') {
      if (statements_.empty()) throw KitError(file.string() + ":" + std::to_string(line_number) + ": continuation of nothing");
      statements_.back().text += " " + line.substr(first + 1);
      continue;
    }
    statements_.push_back({line_number, line.substr(first)});
  }
}

std::vector<std::string> Netlist::subckt_names() const {
  std::vector<std::string> names;
  for (const auto& statement : statements_) {
    if (statement.text.front() != '.') continue;
    auto items = words(statement.text);
    if (lower(items.front()) != ".subckt") continue;
    if (items.size() < 2) throw KitError(file_.string() + ":" + std::to_string(statement.line) + ": .subckt without a name");
    names.push_back(items[1]);
  }
  return names;
}

Subckt Netlist::subckt(const std::string& name) const {
  std::size_t found = statements_.size();
  for (std::size_t k = 0; k < statements_.size(); ++k) {
    if (statements_[k].text.front() != '.') continue;
    auto items = words(statements_[k].text);
    if (items.size() < 2 || lower(items[0]) != ".subckt" || lower(items[1]) != lower(name)) continue;
    if (found < statements_.size())
      throw KitError(file_.string() + ":" + std::to_string(statements_[k].line) + ": .subckt '" + name +
                     "' again (first at line " + std::to_string(statements_[found].line) + ")");
    found = k;
  }
  if (found == statements_.size()) throw KitError(file_.string() + ": no .subckt '" + name + "'");
  return parse(found);
}

std::vector<Subckt> Netlist::subckts() const {
  std::vector<Subckt> blocks;
  for (const auto& name : subckt_names()) blocks.push_back(subckt(name));
  return blocks;
}

Subckt Netlist::parse(std::size_t header) const {
  const auto head = words(statements_[header].text);
  Subckt block;
  block.file = file_;
  block.name = head[1];
  block.first_line = statements_[header].line;
  for (std::size_t k = 2; k < head.size() && !is_parameter(head[k]); ++k) block.ports.push_back(head[k]);

  for (std::size_t k = header + 1; k < statements_.size(); ++k) {
    const Statement& statement = statements_[k];
    const std::string where = block.where(statement.line);
    const auto items = words(statement.text);
    const std::string keyword = lower(items.front());
    if (keyword == ".ends") {
      block.last_line = statement.line;
      block.text.assign(lines_.begin() + block.first_line - 1, lines_.begin() + block.last_line);
      return block;
    }
    if (keyword == ".subckt" || keyword == ".include" || keyword == ".inc" || keyword == ".lib")
      throw KitError(where + ": " + keyword + " inside .subckt '" + block.name + "' is not read");
    if (keyword.front() == '.') continue;
    block.instances.push_back(element(items, statement.line, where));
  }
  throw KitError(block.where(block.first_line) + ": .subckt '" + block.name + "' has no .ends");
}

Subckt read_subckt(const fs::path& file, const std::string& name) { return Netlist(file).subckt(name); }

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

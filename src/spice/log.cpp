#include <cctype>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <sstream>

#include "spice/engine.h"

namespace zeflop::spice {

namespace {

std::string trim(const std::string& text) {
  const char* space = " \t\r\n";
  std::size_t first = text.find_first_not_of(space);
  if (first == std::string::npos) return "";
  std::size_t last = text.find_last_not_of(space);
  return text.substr(first, last - first + 1);
}

bool parse_double(const std::string& text, double& value) {
  if (text.empty()) return false;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end == text.c_str() + text.size() && std::isfinite(value);
}

// "Unusual leading characters" is the warning of a netlist line that ngspice turned into a comment,
// and a missing model, subcircuit or vector may come as a warning with no "Error:" line
bool is_error_line(const std::string& line) {
  std::string low = line;
  for (char& c : low) c = char(std::tolower(static_cast<unsigned char>(c)));
  for (const char* mark : {"error", "failed", "timestep too small", "singular matrix", "out of interval",
                           "unusual leading characters", "can't find model", "unknown subckt", "no such vector",
                           "not available or has zero length", "fatal", "aborted"}) {
    if (low.find(mark) != std::string::npos) return true;
  }
  return false;
}

}  // namespace

ParsedLog parse_log(const std::string& log_text, std::size_t npoints, const std::string& key) {
  static const std::regex point_line(R"(^zeflop_point\s+([0-9]+)$)");
  static const std::regex key_line(R"(^zeflop_key(\s+(\S+))?$)");
  // ngspice follows a measured value with targ=, trig=, from= or to= fields, and rusage with units
  static const std::regex value_line(R"(^([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S*).*$)");

  ParsedLog log;
  log.points.resize(npoints);
  log.point_errors.resize(npoints);
  std::vector<bool> opened(npoints, false);
  std::size_t current = npoints;   // no point open yet
  bool keyed = false;
  bool early = false;   // point output came before the key line

  // ngspice indents the lines that go on with a message before the points (the netlist line a
  // warning names), so up to three of them join it
  std::size_t continued = 0;
  bool open_message = false;

  auto point_error = [&](const std::string& message) {
    if (current == npoints) {
      log.global_errors.push_back(message);
      open_message = true;
      continued = 0;
    } else if (log.point_errors[current].empty()) {
      log.point_errors[current] = message;
    }
  };

  std::istringstream in(log_text);
  std::string raw;
  std::smatch match;
  while (std::getline(in, raw)) {
    std::string line = trim(raw);
    if (line.empty()) continue;
    bool indented = raw[0] == ' ' || raw[0] == '\t';
    if (open_message && indented && continued < 3 && current == npoints) {
      log.global_errors.back() += " / " + line;
      ++continued;
      continue;
    }
    open_message = false;

    // CACHE KEY
    if (std::regex_match(line, match, key_line)) {
      if (keyed) {
        log.global_errors.push_back("a second cache key line: " + line);
      } else if (match[2] != key) {
        log.global_errors.push_back("the log is that of cache key " + std::string(match[2]) + ", not of this deck's " +
                                    key);
      }
      keyed = true;
      continue;
    }

    // POINT MARKERS
    if (std::regex_match(line, match, point_line)) {
      if (!keyed && !early) log.global_errors.push_back("point output before the cache key line: " + line);
      early = early || !keyed;
      std::size_t index = npoints;
      std::string digits = match[1];
      if (digits.size() < 10) index = std::stoul(digits);
      if (index >= npoints) {
        log.global_errors.push_back("point out of range: " + line);
        current = npoints;
        continue;
      }
      current = index;
      if (opened[index]) point_error("point opened twice: " + line);
      opened[index] = true;
      continue;
    }

    // ERRORS AND VALUES
    if (is_error_line(line)) {
      point_error(line);
      continue;
    }
    if (current == npoints || !std::regex_match(line, match, value_line)) continue;
    double value = 0.0;
    if (!parse_double(match[2], value)) {
      point_error("not a number: " + line);
      continue;
    }
    log.points[current][match[1]] = value;
  }

  if (!keyed) log.global_errors.push_back("the log prints no cache key (this deck's is " + key + ")");
  for (std::size_t index = 0; index < npoints; ++index) {
    if (!opened[index] && log.point_errors[index].empty()) log.point_errors[index] = "no output";
  }
  return log;
}

}  // namespace zeflop::spice

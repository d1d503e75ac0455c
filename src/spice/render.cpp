#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "kit/kit.h"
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

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

std::string join_lines(const std::vector<std::string>& lines, std::size_t first, std::size_t last) {
  std::string out;
  for (std::size_t i = first; i < last; ++i) {
    out += lines[i];
    out += '\n';
  }
  return out;
}

std::string lower(std::string text) {
  for (char& c : text) c = char(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::vector<std::string> words(const std::string& line) {
  std::vector<std::string> out;
  std::istringstream in(line);
  std::string word;
  while (in >> word) out.push_back(word);
  return out;
}

// A SPICE number with an optional scale factor and unit letters (216n, 2.16e-07, 10ns, 1meg)
bool spice_number(const std::string& text, double& value) {
  if (text.empty()) return false;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || !std::isfinite(value)) return false;
  std::string rest = lower(std::string(end));
  for (char c : rest) {
    if (!std::isalpha(static_cast<unsigned char>(c))) return false;
  }
  if (rest.rfind("meg", 0) == 0) return value *= 1e6, true;
  if (rest.rfind("mil", 0) == 0) return value *= 25.4e-6, true;
  if (rest.empty()) return true;
  switch (rest[0]) {
    case 't': value *= 1e12; break;
    case 'g': value *= 1e9; break;
    case 'k': value *= 1e3; break;
    case 'm': value *= 1e-3; break;
    case 'u': value *= 1e-6; break;
    case 'n': value *= 1e-9; break;
    case 'p': value *= 1e-12; break;
    case 'f': value *= 1e-15; break;
    case 'a': value *= 1e-18; break;
    default: break;
  }
  return true;
}

// ngspice clips a measure window at the end of the transient without a word, so a window that
// reaches past the stop time of the tran before it fails the render
void check_windows(const std::string& block, const std::string& where) {
  static const std::regex spaced_equals(R"(\s*=\s*)");
  bool have_tran = false;
  double stop = 0.0;
  for (const std::string& raw : split_lines(block)) {
    std::string line = trim(raw);
    std::vector<std::string> fields = words(std::regex_replace(lower(line), spaced_equals, "="));
    if (fields.empty()) continue;

    if (fields[0] == "tran") {
      if (fields.size() < 3 || !spice_number(fields[2], stop)) {
        throw std::runtime_error(where + ": cannot read the stop time of '" + line + "'");
      }
      have_tran = true;
      continue;
    }
    if ((fields[0] != "meas" && fields[0] != "measure") || fields.size() < 2 || fields[1] != "tran") continue;
    if (!have_tran) throw std::runtime_error(where + ": no tran before '" + line + "'");
    for (std::size_t i = 2; i < fields.size(); ++i) {
      std::size_t equals = fields[i].find('=');
      if (equals == std::string::npos) continue;
      std::string name = fields[i].substr(0, equals);
      if (name != "at" && name != "to" && name != "from" && name != "td") continue;
      double time = 0.0;
      if (!spice_number(fields[i].substr(equals + 1), time)) {
        throw std::runtime_error(where + ": cannot read " + name + "= of '" + line + "'");
      }
      // One time written two ways (216n, 2.16e-07) may parse a few ulps apart
      if (time > stop && time - stop > 1e-12 * std::fabs(stop)) {
        char limit[32];
        std::snprintf(limit, sizeof limit, "%.6g", stop);
        throw std::runtime_error(where + ": " + name + "= of '" + line + "' is past the stop time " + limit +
                                 " s of the tran before it");
      }
    }
  }
}

}  // namespace

std::string render(const std::string& text, const std::map<std::string, std::string>& vars) {
  std::string out;
  out.reserve(text.size());
  std::size_t pos = 0;
  while (true) {
    std::size_t open = text.find("{{", pos);
    if (open == std::string::npos) {
      out.append(text, pos, std::string::npos);
      return out;
    }
    out.append(text, pos, open - pos);

    std::size_t close = text.find("}}", open + 2);
    std::size_t line_end = text.find('\n', open);
    if (close == std::string::npos || close > line_end) {
      std::string rest = text.substr(open, std::min<std::size_t>(line_end, text.size()) - open);
      throw std::runtime_error("unclosed placeholder: " + rest);
    }
    std::string key = trim(text.substr(open + 2, close - open - 2));
    auto found = vars.find(key);
    if (found == vars.end()) throw std::runtime_error("unknown placeholder {{" + key + "}}");
    out += found->second;
    pos = close + 2;
  }
}

std::string render_table(const Table& table) {
  std::string text = kit::read_input(table.deck_template, "deck template");
  std::vector<std::string> lines = split_lines(text);

  // PER-POINT BLOCK
  std::size_t begin = lines.size(), end = lines.size();
  for (std::size_t i = 0; i < lines.size(); ++i) {
    std::string line = trim(lines[i]);
    if (line == "* POINT") {
      if (begin != lines.size()) throw std::runtime_error(table.deck_template.string() + ": second * POINT line");
      begin = i;
    } else if (line == "* END POINT") {
      if (begin == lines.size() || end != lines.size()) {
        throw std::runtime_error(table.deck_template.string() + ": misplaced * END POINT line");
      }
      end = i;
    }
  }
  if (begin == lines.size() || end == lines.size()) {
    throw std::runtime_error(table.deck_template.string() + ": no * POINT ... * END POINT block");
  }
  if (begin == 0) throw std::runtime_error(table.deck_template.string() + ": the first line must be the title");

  bool in_control = false;
  for (std::size_t i = 1; i < begin; ++i) {
    std::string line = trim(lines[i]);
    for (char& c : line) c = char(std::tolower(static_cast<unsigned char>(c)));
    if (line.rfind(".control", 0) == 0) in_control = true;
    if (line.rfind(".endc", 0) == 0) in_control = false;
  }
  if (!in_control) throw std::runtime_error(table.deck_template.string() + ": * POINT block outside .control");

  auto render_part = [&](std::size_t first, std::size_t last, const std::map<std::string, std::string>& vars,
                         const std::string& where) {
    try {
      return render(join_lines(lines, first, last), vars);
    } catch (const std::runtime_error& error) {
      throw std::runtime_error(table.deck_template.string() + where + ": " + error.what());
    }
  };

  std::string out = render_part(0, begin, table.vars, "");
  for (std::size_t index = 0; index < table.points.size(); ++index) {
    std::map<std::string, std::string> vars = table.vars;
    for (const auto& [key, value] : table.points[index]) vars[key] = value;
    vars["index"] = std::to_string(index);
    std::string where = ", point " + std::to_string(index);
    std::string block = render_part(begin + 1, end, vars, where);
    check_windows(block, table.deck_template.string() + where);
    out += "echo \"zeflop_point " + std::to_string(index) + "\"\n";
    out += block;
  }
  out += render_part(end + 1, lines.size(), table.vars, "");
  return out;
}

std::string stamp_key(const std::string& deck_text, const std::string& key) {
  std::vector<std::string> lines = split_lines(deck_text);
  for (std::size_t i = 0; i < lines.size(); ++i) {
    if (lower(trim(lines[i])).rfind(".control", 0) != 0) continue;
    lines.insert(lines.begin() + std::ptrdiff_t(i) + 1, "echo \"zeflop_key " + key + "\"");
    return join_lines(lines, 0, lines.size());
  }
  throw std::runtime_error("the deck has no .control block to print its cache key");
}

std::vector<Table> split_table(const Table& table) {
  std::vector<Table> sessions;
  std::size_t first = 0;
  do {
    std::size_t last = std::min(table.points.size(), first + session_points);
    Table session = table;
    session.points.assign(table.points.begin() + std::ptrdiff_t(first), table.points.begin() + std::ptrdiff_t(last));
    session.name = table.name + ".p" + std::to_string(first) + "-" + std::to_string(last == first ? first : last - 1);
    sessions.push_back(std::move(session));
    first = last;
  } while (first < table.points.size());
  return sessions;
}

}  // namespace zeflop::spice

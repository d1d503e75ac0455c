#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>
#include <stdexcept>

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

std::string read_text(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read deck template " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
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
  std::string text = read_text(table.deck_template);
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
    out += "echo \"zeflop_point " + std::to_string(index) + "\"\n";
    out += render_part(begin + 1, end, vars, ", point " + std::to_string(index));
  }
  out += render_part(end + 1, lines.size(), table.vars, "");
  return out;
}

}  // namespace zeflop::spice

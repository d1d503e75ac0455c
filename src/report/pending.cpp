#include "report/pending.h"

#include <regex>
#include <sstream>
#include <stdexcept>

#include "kit/kit.h"

namespace zeflop::report {

std::vector<PendingRow> read_pending(const std::filesystem::path& path) {
  std::istringstream in(kit::read_input(path, "pending list"));
  static const std::regex row(R"(^([A-Za-z0-9_.*-]+(:[A-Za-z0-9_.*/&!|()-]+){1,3})\s+(\S.*)$)");
  std::vector<PendingRow> rows;
  std::string line;
  for (int n = 1; std::getline(in, line); ++n) {
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::smatch m;
    if (!std::regex_match(line, m, row))
      throw std::runtime_error(path.string() + ":" + std::to_string(n) + ": not a row (KEY then its reason): " + line);
    rows.push_back({m[1], m[3]});
  }
  return rows;
}

bool is_gate(const PendingRow& row) {
  auto first = row.key.find(':');
  auto second = row.key.find(':', first + 1);
  std::string check = row.key.substr(first + 1, second == std::string::npos ? std::string::npos : second - first - 1);
  if (check == "reference") return true;
  return row.key.rfind("zeflop:gate:", 0) == 0;
}

}  // namespace zeflop::report

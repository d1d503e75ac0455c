#include "liberty/table.h"

#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "cell/expr.h"
#include "kit/kit.h"

namespace zeflop::liberty {

namespace {

// Index of the interval used for a value: the first or last one outside the axis
std::size_t interval(const std::vector<double>& axis, double x) {
  const std::size_t size = axis.size();
  if (size <= 1 || x <= axis.front()) return 0;
  if (x >= axis.back()) return size - 2;
  std::size_t lower = 0, upper = size - 1;
  while (upper - lower > 1) {
    std::size_t middle = (lower + upper) / 2;
    (x >= axis[middle] ? lower : upper) = middle;
  }
  return lower;
}

double fraction(const std::vector<double>& axis, std::size_t i, double x) {
  return (x - axis[i]) / (axis[i + 1] - axis[i]);
}

}  // namespace

// TABLES
Table read_table(const fs::path& liberty, const std::string& cell, const std::string& key) {
  Table table;
  table.values = kit::read_table_values(liberty, cell, key);
  const auto grids = kit::read_cell_tables(liberty, cell).grids;
  const auto& grid = grids.at(key);
  table.index_1 = grid.index_1;
  table.index_2 = grid.index_2;
  return table;
}

std::vector<std::string> table_keys(const fs::path& liberty, const std::string& cell) {
  std::vector<std::string> keys;
  for (const auto& [key, grid] : kit::read_cell_tables(liberty, cell).grids) keys.push_back(key);
  return keys;
}

double lookup(const Table& table, double x1, double x2) {
  const auto& a1 = table.index_1;
  const auto& a2 = table.index_2;
  const auto& v = table.values;
  if (v.empty() || v.front().empty()) throw std::runtime_error("look-up in an empty table");
  if (a1.empty()) return v[0][0];

  if (a2.empty()) {
    const auto& row = v.front();
    if (v.size() != 1 || row.size() != a1.size()) throw std::runtime_error("table values do not match index_1");
    if (a1.size() == 1) return row[0];
    std::size_t i = interval(a1, x1);
    double d = fraction(a1, i, x1);
    return (1 - d) * row[i] + d * row[i + 1];
  }

  bool shaped = v.size() == a1.size();
  for (const auto& row : v) shaped = shaped && row.size() == a2.size();
  if (!shaped) throw std::runtime_error("table values do not match index_1 by index_2");
  if (a1.size() == 1 && a2.size() == 1) return v[0][0];
  if (a1.size() == 1) {
    std::size_t j = interval(a2, x2);
    double d = fraction(a2, j, x2);
    return (1 - d) * v[0][j] + d * v[0][j + 1];
  }
  if (a2.size() == 1) {
    std::size_t i = interval(a1, x1);
    double d = fraction(a1, i, x1);
    return (1 - d) * v[i][0] + d * v[i + 1][0];
  }
  std::size_t i = interval(a1, x1), j = interval(a2, x2);
  double d1 = fraction(a1, i, x1), d2 = fraction(a2, j, x2);
  return (1 - d1) * (1 - d2) * v[i][j] + d1 * (1 - d2) * v[i + 1][j] + d1 * d2 * v[i + 1][j + 1] +
         (1 - d1) * d2 * v[i][j + 1];
}

double probability(const std::string& expression, const std::map<std::string, double>& duties) {
  auto expr = cell::Expr::parse(expression);
  const auto names = expr.variables();
  std::vector<std::string> variables(names.begin(), names.end());
  for (const auto& name : variables)
    if (!duties.count(name)) throw std::runtime_error("no duty for pin " + name + " of '" + expression + "'");
  double sum = 0;
  for (const auto& row : cell::assignments(variables)) {
    if (!expr.evaluate(row)) continue;
    double weight = 1;
    for (const auto& [name, level] : row) weight *= level ? duties.at(name) : 1 - duties.at(name);
    sum += weight;
  }
  return sum;
}

double weighted_leakage(const kit::CellLeakage& leakage, const std::map<std::string, double>& duties) {
  double conditional = 0, unconditional = 0, covered = 0;
  bool found_conditional = false, found_unconditional = false;
  for (const auto& group : leakage.groups) {
    if (group.when.empty()) {
      unconditional += group.value;
      found_unconditional = true;
      continue;
    }
    double p = probability(group.when, duties);
    conditional += group.value * p;
    if (group.value > 0) covered += p;
    found_conditional = true;
  }
  double total = found_conditional ? conditional : found_unconditional ? unconditional : 0.0;
  if (leakage.has_cell_leakage) total += leakage.cell_leakage * (1 - covered);
  return total;
}

}  // namespace zeflop::liberty

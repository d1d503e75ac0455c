#include "cell/cell.h"

#include <set>
#include <stdexcept>

#include <toml++/toml.hpp>

namespace zeflop::cell {

namespace {

std::string required(const toml::table& table, const std::string& key, const fs::path& path) {
  auto value = table[key].value<std::string>();
  if (!value) throw std::runtime_error(path.string() + ": missing string '" + key + "'");
  return *value;
}

}  // namespace

const Pin& Cell::pin(const std::string& pin_name) const {
  for (const auto& p : pins)
    if (p.name == pin_name) return p;
  throw std::runtime_error(name + ": no pin " + pin_name);
}

const Pin& Cell::clock() const { return pin(clocked_on); }

const Pin& Cell::output() const {
  for (const auto& p : pins)
    if (p.direction == "output") return p;
  throw std::runtime_error(name + ": no output pin");
}

std::vector<std::string> Cell::inputs() const {
  std::vector<std::string> names;
  for (const auto& p : pins)
    if (p.direction == "input") names.push_back(p.name);
  return names;
}

// WHEN STRINGS
std::string Cell::held_when() const {
  auto next = Expr::parse(next_state);
  const std::string q = output().name;
  std::vector<std::string> variables;
  for (const auto& input : inputs())
    if (next.variables().count(input)) variables.push_back(input);
  variables.push_back(q);

  std::vector<std::map<std::string, bool>> rows;
  for (auto row : assignments(variables)) {
    auto values = row;
    values[state] = row.at(q);
    if (next.evaluate(values) == row.at(q)) rows.push_back(row);
  }
  return sum_of_products(variables, rows);
}

std::string Cell::toggling_when() const {
  auto next = Expr::parse(next_state);
  const std::string q = output().name;
  std::vector<std::string> variables;
  for (const auto& input : inputs())
    if (next.variables().count(input)) variables.push_back(input);
  variables.push_back(q);

  std::vector<std::map<std::string, bool>> rows;
  for (auto row : assignments(variables)) {
    auto values = row;
    values[state] = row.at(q);
    if (next.evaluate(values) != row.at(q)) rows.push_back(row);
  }
  return sum_of_products(variables, rows);
}

std::vector<Cell::State> Cell::states() const {
  std::vector<std::string> variables = inputs();
  variables.push_back(output().name);
  std::vector<State> result;
  for (const auto& row : assignments(variables)) {
    State s;
    s.values = row;
    s.values[state] = row.at(output().name);
    for (const auto& v : variables) {
      if (!s.when.empty()) s.when += "&";
      s.when += (row.at(v) ? "" : "!") + v;
    }
    result.push_back(s);
  }
  return result;
}

std::map<std::string, bool> Cell::storage_levels(const std::map<std::string, bool>& values) const {
  std::map<std::string, bool> levels;
  for (const auto& s : storage) levels[s.node] = Expr::parse(s.value).evaluate(values);
  return levels;
}

// LOADING
Cell load_cell(const fs::path& path) {
  toml::table doc;
  try {
    doc = toml::parse_file(path.string());
  } catch (const toml::parse_error& e) {
    throw std::runtime_error(path.string() + ":" + std::to_string(e.source().begin.line) + ": " +
                             std::string(e.description()));
  }

  Cell cell;
  cell.name = required(doc, "name", path);
  cell.footprint = required(doc, "footprint", path);
  auto* ff = doc["ff"].as_table();
  if (!ff) throw std::runtime_error(path.string() + ": missing [ff]");
  cell.state = required(*ff, "state", path);
  cell.state_inverted = required(*ff, "state_inverted", path);
  cell.clocked_on = required(*ff, "clocked_on", path);
  cell.next_state = required(*ff, "next_state", path);

  auto* pins = doc["pin"].as_array();
  if (!pins) throw std::runtime_error(path.string() + ": missing [[pin]]");
  for (const auto& node : *pins) {
    const auto& t = *node.as_table();
    Pin p;
    p.name = required(t, "name", path);
    p.direction = required(t, "direction", path);
    p.role = required(t, "role", path);
    if (p.direction == "output") p.function = required(t, "function", path);
    cell.pins.push_back(p);
  }
  if (auto* pg = doc["pg_pin"].as_array()) {
    for (const auto& node : *pg) {
      const auto& t = *node.as_table();
      cell.pg_pins.push_back({required(t, "name", path), required(t, "type", path)});
    }
  }
  if (auto* storage = doc["storage"].as_array()) {
    for (const auto& node : *storage) {
      const auto& t = *node.as_table();
      cell.storage.push_back({required(t, "node", path), required(t, "value", path)});
    }
  }

  // Every expression must parse and name only pins and IQ
  std::set<std::string> known{cell.state};
  for (const auto& p : cell.pins) known.insert(p.name);
  auto check = [&](const std::string& text) {
    try {
      for (const auto& name : Expr::parse(text).variables())
        if (!known.count(name)) throw std::runtime_error("unknown name " + name + " in \"" + text + "\"");
    } catch (const std::exception& e) {
      throw std::runtime_error(path.string() + ": " + e.what());
    }
  };
  check(cell.next_state);
  for (const auto& p : cell.pins)
    if (!p.function.empty()) check(p.function);
  for (const auto& s : cell.storage) check(s.value);
  cell.clock();
  cell.output();
  return cell;
}

}  // namespace zeflop::cell

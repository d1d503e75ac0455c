#include "cell/cell.h"

#include <algorithm>
#include <set>
#include <stdexcept>

#include <toml++/toml.hpp>

#include "kit/kit.h"

namespace zeflop::cell {

namespace {

// KEYS OF A DESCRIPTION
// Each key is named by its place in messages: name, ff.clocked_on, pin[1].role (arrays from 0)
std::string type_of(const toml::node& node) {
  switch (node.type()) {
    case toml::node_type::table: return "a table";
    case toml::node_type::array: return node.as_array()->is_array_of_tables() ? "an array of tables" : "an array";
    case toml::node_type::string: return "a string";
    case toml::node_type::integer: return "an integer";
    case toml::node_type::floating_point: return "a number";
    case toml::node_type::boolean: return "a boolean";
    default: return "a date or time";
  }
}

class Keys {
 public:
  explicit Keys(const fs::path& path) : path_(path) {}

  [[noreturn]] void fail(const std::string& key, const std::string& problem) const {
    throw std::runtime_error(path_.string() + ": '" + key + "' " + problem);
  }

  void only(const toml::table& table, const std::string& prefix, const std::set<std::string>& known) const {
    for (const auto& [key, node] : table)
      if (!known.count(std::string(key.str()))) fail(prefix + std::string(key.str()), "is an unknown key");
  }

  std::string text(const toml::table& table, const std::string& prefix, const std::string& key) const {
    const toml::node* node = table.get(key);
    if (!node) fail(prefix + key, "is missing");
    if (!node->is_string()) fail(prefix + key, "is " + type_of(*node) + ", not a string");
    return *node->value<std::string>();
  }

  const toml::table& table(const toml::table& parent, const std::string& key) const {
    const toml::node* node = parent.get(key);
    if (!node) fail(key, "is missing");
    if (!node->is_table()) fail(key, "is " + type_of(*node) + ", not a table ([" + key + "])");
    return *node->as_table();
  }

  // An array of tables, empty when the key is absent and may be
  std::vector<const toml::table*> tables(const toml::table& parent, const std::string& key, bool required) const {
    const toml::node* node = parent.get(key);
    if (!node) {
      if (required) fail(key, "is missing");
      return {};
    }
    if (!node->is_array_of_tables())
      fail(key, "is " + type_of(*node) + ", not an array of tables ([[" + key + "]])");
    std::vector<const toml::table*> found;
    for (const auto& item : *node->as_array()) found.push_back(item.as_table());
    return found;
  }

 private:
  fs::path path_;
};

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
  const std::string text = kit::read_input(path, "cell description");
  toml::table doc;
  try {
    doc = toml::parse(text, path.string());
  } catch (const toml::parse_error& e) {
    throw std::runtime_error(path.string() + ":" + std::to_string(e.source().begin.line) + ": " +
                             std::string(e.description()));
  }

  const Keys keys(path);
  keys.only(doc, "", {"name", "footprint", "ff", "pin", "pg_pin", "storage"});
  Cell cell;
  cell.name = keys.text(doc, "", "name");
  cell.footprint = keys.text(doc, "", "footprint");
  const auto& ff = keys.table(doc, "ff");
  keys.only(ff, "ff.", {"state", "state_inverted", "clocked_on", "next_state"});
  cell.state = keys.text(ff, "ff.", "state");
  cell.state_inverted = keys.text(ff, "ff.", "state_inverted");
  cell.clocked_on = keys.text(ff, "ff.", "clocked_on");
  cell.next_state = keys.text(ff, "ff.", "next_state");

  const auto pins = keys.tables(doc, "pin", true);
  for (std::size_t n = 0; n < pins.size(); ++n) {
    const std::string prefix = "pin[" + std::to_string(n) + "].";
    keys.only(*pins[n], prefix, {"name", "direction", "role", "function"});
    Pin p;
    p.name = keys.text(*pins[n], prefix, "name");
    p.direction = keys.text(*pins[n], prefix, "direction");
    p.role = keys.text(*pins[n], prefix, "role");
    if (p.direction != "input" && p.direction != "output")
      keys.fail(prefix + "direction", "is \"" + p.direction + "\", neither \"input\" nor \"output\"");
    static const std::set<std::string> roles{"clock", "data", "scan_data", "scan_enable", "enable", "clear", "preset",
                                             "gate", "output"};
    if (!roles.count(p.role)) keys.fail(prefix + "role", "is \"" + p.role + "\", which is no pin role");
    if ((p.role == "output") != (p.direction == "output"))
      keys.fail(prefix + "role", "is \"" + p.role + "\" on an " + p.direction + " pin");
    if (p.direction == "output") p.function = keys.text(*pins[n], prefix, "function");
    else if (pins[n]->contains("function")) keys.fail(prefix + "function", "is given on an input pin");
    cell.pins.push_back(p);
  }
  const auto pg_pins = keys.tables(doc, "pg_pin", false);
  for (std::size_t n = 0; n < pg_pins.size(); ++n) {
    const std::string prefix = "pg_pin[" + std::to_string(n) + "].";
    keys.only(*pg_pins[n], prefix, {"name", "type"});
    cell.pg_pins.push_back({keys.text(*pg_pins[n], prefix, "name"), keys.text(*pg_pins[n], prefix, "type")});
  }
  const auto storage = keys.tables(doc, "storage", false);
  for (std::size_t n = 0; n < storage.size(); ++n) {
    const std::string prefix = "storage[" + std::to_string(n) + "].";
    keys.only(*storage[n], prefix, {"node", "value"});
    cell.storage.push_back({keys.text(*storage[n], prefix, "node"), keys.text(*storage[n], prefix, "value")});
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

  // One clock pin, named by clocked_on, and an output
  std::vector<std::string> clocks;
  for (const auto& p : cell.pins)
    if (p.role == "clock") clocks.push_back(p.name);
  if (clocks.size() != 1 || clocks.front() != cell.clocked_on)
    keys.fail("ff.clocked_on", "is \"" + cell.clocked_on + "\", which is not the one pin with the role clock");
  if (std::none_of(cell.pins.begin(), cell.pins.end(), [](const Pin& p) { return p.direction == "output"; }))
    keys.fail("pin", "holds no output pin");
  return cell;
}

}  // namespace zeflop::cell

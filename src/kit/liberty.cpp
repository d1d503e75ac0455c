#include "kit/kit.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <sstream>

namespace zeflop::kit {

namespace {

// PARSE TREE
struct Attribute {
  std::string name;
  std::vector<std::string> values;
  int line = 0;
};

struct Group {
  std::string name;
  std::vector<std::string> args;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;

  const Attribute* find(const std::string& key) const {
    for (const auto& a : attributes)
      if (a.name == key) return &a;
    return nullptr;
  }
  std::string text(const std::string& key) const {
    const Attribute* a = find(key);
    return a && !a->values.empty() ? a->values.front() : std::string();
  }
};

enum class Kind { Word, String, Punct, End };

struct Token {
  Kind kind = Kind::End;
  std::string text;
  int line = 0;
};

enum class CellAction { Skip, Take, Stop };

class Reader {
 public:
  explicit Reader(const fs::path& path) : path_(path), text_(read_input(path, "Liberty file")) {}

  [[noreturn]] void fail(int line, const std::string& what) const {
    throw KitError(path_.string() + ":" + std::to_string(line) + ": " + what);
  }

  // Parses the library group; at each cell group asks whether to skip it, parse it and stop, or stop
  Group library(const std::function<CellAction(const std::string&)>& at_cell) {
    Token name = next();
    if (name.kind != Kind::Word || name.text != "library") fail(name.line, "expected 'library' group");
    Group lib = open_group(name);
    while (true) {
      Token t = next();
      if (t.kind == Kind::End) fail(lib.line, "unterminated group 'library'");
      if (is(t, "}")) return lib;
      if (t.kind != Kind::Word) fail(t.line, "unexpected '" + t.text + "'");
      if (t.text == "cell" && is(peek(), "(")) {
        size_t mark = pos_;
        int mark_line = line_;
        Group cell = open_group(t);
        CellAction action = at_cell(cell.args.empty() ? std::string() : cell.args.front());
        if (action == CellAction::Stop) {
          pos_ = mark;
          line_ = mark_line;
          return lib;
        }
        if (action == CellAction::Skip) {
          skip_body(cell);
          continue;
        }
        body(cell);
        lib.groups.push_back(std::move(cell));
        return lib;
      }
      statement(t, lib);
    }
  }

  const fs::path& path() const { return path_; }

 private:
  static bool is(const Token& t, const char* punct) { return t.kind == Kind::Punct && t.text == punct; }

  static bool word_char(char c) {
    return !std::isspace(static_cast<unsigned char>(c)) && c != '(' && c != ')' && c != '{' && c != '}' &&
           c != ':' && c != ';' && c != ',' && c != '"' && c != '\\';
  }

  // Whitespace, comments and backslash continuations
  void skip_space() {
    while (pos_ < text_.size()) {
      char c = text_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++pos_;
      } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
        int start = line_;
        size_t end = text_.find("*/", pos_ + 2);
        if (end == std::string::npos) fail(start, "unterminated comment");
        for (size_t i = pos_; i < end; ++i) line_ += text_[i] == '\n';
        pos_ = end + 2;
      } else if (c == '\\') {
        size_t i = pos_ + 1;
        while (i < text_.size() && (text_[i] == ' ' || text_[i] == '\t' || text_[i] == '\r')) ++i;
        if (i >= text_.size() || text_[i] != '\n') fail(line_, "stray backslash");
        pos_ = i;
      } else {
        return;
      }
    }
  }

  Token next() {
    skip_space();
    Token t;
    t.line = line_;
    if (pos_ >= text_.size()) return t;
    char c = text_[pos_];
    if (c == '"') {
      t.kind = Kind::String;
      for (++pos_;; ++pos_) {
        if (pos_ >= text_.size() || text_[pos_] == '\n') fail(t.line, "unterminated string");
        char s = text_[pos_];
        if (s == '"') break;
        if (s == '\\' && pos_ + 1 < text_.size()) {
          if (text_[pos_ + 1] == '\n') {
            ++line_;
          } else if (text_[pos_ + 1] == '\r' && pos_ + 2 < text_.size() && text_[pos_ + 2] == '\n') {
            ++line_;
            ++pos_;
          } else {
            t.text += text_[pos_ + 1];
          }
          ++pos_;
          continue;
        }
        t.text += s;
      }
      ++pos_;
    } else if (word_char(c)) {
      t.kind = Kind::Word;
      size_t start = pos_;
      while (pos_ < text_.size() && word_char(text_[pos_])) ++pos_;
      t.text = text_.substr(start, pos_ - start);
    } else {
      t.kind = Kind::Punct;
      t.text = std::string(1, c);
      ++pos_;
    }
    return t;
  }

  Token peek() {
    size_t pos = pos_;
    int line = line_;
    Token t = next();
    pos_ = pos;
    line_ = line;
    return t;
  }

  // Reads "(args) {" after a group name
  Group open_group(const Token& name) {
    Group g;
    g.name = name.text;
    g.line = name.line;
    g.args = arguments(name);
    Token brace = next();
    if (!is(brace, "{")) fail(brace.line, "expected '{' after group '" + name.text + "'");
    return g;
  }

  std::vector<std::string> arguments(const Token& name) {
    Token open = next();
    if (!is(open, "(")) fail(open.line, "expected '(' after '" + name.text + "'");
    std::vector<std::string> args;
    Token t = next();
    if (is(t, ")")) return args;
    while (true) {
      if (t.kind != Kind::Word && t.kind != Kind::String) fail(t.line, "bad argument list of '" + name.text + "'");
      args.push_back(t.text);
      t = next();
      if (is(t, ")")) return args;
      if (!is(t, ",")) fail(t.line, "expected ',' or ')' in arguments of '" + name.text + "'");
      t = next();
    }
  }

  void body(Group& g) {
    while (true) {
      Token t = next();
      if (t.kind == Kind::End) fail(g.line, "unterminated group '" + g.name + "'");
      if (is(t, "}")) return;
      if (t.kind != Kind::Word) fail(t.line, "unexpected '" + t.text + "' in group '" + g.name + "'");
      statement(t, g);
    }
  }

  // A simple attribute, complex attribute or nested group; a missing ';' is accepted at a line end
  void statement(const Token& name, Group& parent) {
    Token t = peek();
    if (is(t, ":")) {
      next();
      Attribute a{name.text, {}, name.line};
      std::string value;
      while (true) {
        Token v = peek();
        if (is(v, ";")) {
          next();
          break;
        }
        if (v.kind == Kind::End || v.kind == Kind::Punct || (!value.empty() && v.line != name.line)) {
          if (value.empty() || (v.kind == Kind::Punct && !is(v, "}")))
            fail(v.line, "bad value of '" + name.text + "'");
          break;
        }
        next();
        value += (value.empty() ? "" : " ") + v.text;
      }
      a.values.push_back(value);
      parent.attributes.push_back(std::move(a));
      return;
    }
    if (!is(t, "(")) fail(t.line, "expected ':' or '(' after '" + name.text + "'");
    std::vector<std::string> args = arguments(name);
    Token after = peek();
    if (is(after, "{")) {
      next();
      Group g;
      g.name = name.text;
      g.line = name.line;
      g.args = std::move(args);
      body(g);
      parent.groups.push_back(std::move(g));
      return;
    }
    if (is(after, ";"))
      next();
    else if (after.line == line_ && after.kind != Kind::End && !is(after, "}"))
      fail(after.line, "expected ';' after '" + name.text + "'");
    parent.attributes.push_back(Attribute{name.text, std::move(args), name.line});
  }

  // Brace matching over the raw text, to pass over cells without building them
  void skip_body(const Group& g) {
    int depth = 1;
    while (depth > 0) {
      skip_space();
      if (pos_ >= text_.size()) fail(g.line, "unterminated group '" + g.name + "'");
      char c = text_[pos_];
      if (c == '"') {
        next();
        continue;
      }
      depth += c == '{';
      depth -= c == '}';
      ++pos_;
    }
  }

  fs::path path_;
  std::string text_;
  size_t pos_ = 0;
  int line_ = 1;
};

// NUMBERS
double number(const Reader& r, const std::string& text, int line, const std::string& what) {
  size_t a = text.find_first_not_of(" \t");
  size_t b = text.find_last_not_of(" \t");
  std::string s = a == std::string::npos ? std::string() : text.substr(a, b - a + 1);
  char* end = nullptr;
  errno = 0;
  double v = std::strtod(s.c_str(), &end);
  if (s.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(v))
    r.fail(line, "bad number '" + s + "' in " + what);
  return v;
}

std::vector<double> numbers(const Reader& r, const std::string& text, int line, const std::string& what) {
  std::vector<double> out;
  std::stringstream in(text);
  for (std::string item; std::getline(in, item, ',');) out.push_back(number(r, item, line, what));
  if (out.empty() || text.back() == ',') r.fail(line, "bad list '" + text + "' in " + what);
  return out;
}

std::vector<double> list_of(const Reader& r, const Attribute& a) {
  std::vector<double> out;
  for (const auto& v : a.values) {
    std::vector<double> part = numbers(r, v, a.line, a.name);
    out.insert(out.end(), part.begin(), part.end());
  }
  if (out.empty()) r.fail(a.line, "empty " + a.name);
  return out;
}

std::vector<std::vector<double>> rows_of(const Reader& r, const Attribute& a) {
  std::vector<std::vector<double>> rows;
  for (const auto& v : a.values) rows.push_back(numbers(r, v, a.line, a.name));
  if (rows.empty()) r.fail(a.line, "empty " + a.name);
  return rows;
}

const Attribute& require(const Reader& r, const Group& g, const std::string& key) {
  const Attribute* a = g.find(key);
  if (!a || a->values.empty()) r.fail(g.line, "group '" + g.name + "' lacks attribute '" + key + "'");
  return *a;
}

std::string require_text(const Reader& r, const Group& g, const std::string& key) {
  const Attribute& a = require(r, g, key);
  if (a.values.size() != 1 || a.values.front().empty()) r.fail(a.line, "bad value of '" + key + "'");
  return a.values.front();
}

double require_number(const Reader& r, const Group& g, const std::string& key) {
  const Attribute& a = require(r, g, key);
  if (a.values.size() != 1) r.fail(a.line, "bad value of '" + key + "'");
  return number(r, a.values.front(), a.line, key);
}

Units units_of(const Reader& reader, const Group& lib) {
  Units u;
  u.time = require_text(reader, lib, "time_unit");
  u.voltage = require_text(reader, lib, "voltage_unit");
  u.leakage_power = require_text(reader, lib, "leakage_power_unit");
  const Attribute& cap = require(reader, lib, "capacitive_load_unit");
  if (cap.values.size() != 2) reader.fail(cap.line, "capacitive_load_unit needs a value and a unit");
  u.capacitance = number(reader, cap.values[0], cap.line, cap.name);
  u.capacitance_unit = cap.values[1];
  u.nom_voltage = require_number(reader, lib, "nom_voltage");
  return u;
}

// CELL TABLES
const char* const table_names[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                   "rise_power", "fall_power", "rise_constraint", "fall_constraint"};

bool is_table(const std::string& name) {
  for (const char* t : table_names)
    if (name == t) return true;
  return false;
}

struct Table {
  std::string key;
  const Group* group = nullptr;
};

// One cell parsed from a Liberty, with its tables under their grid keys
struct CellFile {
  Reader reader;
  Group library;
  const Group* cell = nullptr;
  std::vector<Table> tables;

  CellFile(const CellFile&) = delete;
  CellFile(const fs::path& liberty, const std::string& name) : reader(liberty) {
    library = reader.library([&](const std::string& c) { return c == name ? CellAction::Take : CellAction::Skip; });
    for (const auto& g : library.groups)
      if (g.name == "cell" && !g.args.empty() && g.args.front() == name) cell = &g;
    if (!cell) throw KitError(liberty.string() + ": no cell '" + name + "'");

    struct Entry {
      std::string key;
      const Group* arc;
      const Group* group;
    };
    std::vector<Entry> entries;
    for (const auto& pin : cell->groups) {
      if (pin.name != "pin" || pin.args.empty()) continue;
      for (const auto& arc : pin.groups) {
        if (arc.name != "timing" && arc.name != "internal_power") continue;
        for (const auto& table : arc.groups)
          if (is_table(table.name))
            entries.push_back({pin.args.front() + "/" + arc.text("related_pin") + "/" + table.name,
                               &arc, &table});
      }
    }

    // Keys shared by several arcs take the arc's timing_type (setup and hold), timing_sense or when as suffixes
    for (const char* attribute : {"timing_type", "timing_sense", "when"}) {
      std::map<std::string, int> count;
      for (const auto& e : entries) ++count[e.key];
      for (auto& e : entries) {
        std::string suffix = e.arc->text(attribute);
        if (count[e.key] > 1 && !suffix.empty()) e.key += "/" + suffix;
      }
    }
    std::map<std::string, int> seen;
    for (const auto& e : entries) {
      if (seen[e.key]++) reader.fail(e.group->line, "table key '" + e.key + "' is not unique in cell '" + name + "'");
      tables.push_back({e.key, e.group});
    }
  }

  const Table& table(const std::string& key) const {
    for (const auto& t : tables)
      if (t.key == key) return t;
    throw KitError(reader.path().string() + ": cell '" + cell->args.front() + "' has no table '" + key + "'");
  }

  // Indices written in the table, else taken from its template
  Grid grid(const Group& table) const {
    Grid g;
    const Group* tmpl = nullptr;
    std::string tmpl_name = table.args.empty() ? std::string() : table.args.front();
    for (const auto& t : library.groups)
      if ((t.name == "lu_table_template" || t.name == "power_lut_template") && !t.args.empty() &&
          t.args.front() == tmpl_name)
        tmpl = &t;
    for (int i = 1; i <= 2; ++i) {
      std::string key = "index_" + std::to_string(i);
      const Attribute* a = table.find(key);
      if (!a && tmpl) a = tmpl->find(key);
      if (a) (i == 1 ? g.index_1 : g.index_2) = list_of(reader, *a);
    }
    if (g.index_1.empty() && !g.index_2.empty()) reader.fail(table.line, "table '" + table.name + "' has index_2 only");
    if (g.index_1.empty() && tmpl_name != "scalar")
      reader.fail(table.line, "table '" + table.name + "' has no index_1 and no template '" + tmpl_name + "'");
    return g;
  }
};

}  // namespace

// HEADER
Header read_header(const fs::path& liberty) {
  Reader reader(liberty);
  Group lib = reader.library([](const std::string&) { return CellAction::Stop; });
  Header h;

  Units units = units_of(reader, lib);
  h.time_unit = units.time;
  h.voltage_unit = units.voltage;
  h.leakage_power_unit = units.leakage_power;
  h.capacitive_load_unit = units.capacitance;
  h.capacitive_load_unit_name = units.capacitance_unit;
  h.current_unit = require_text(reader, lib, "current_unit");
  h.pulling_resistance_unit = require_text(reader, lib, "pulling_resistance_unit");

  h.input_threshold_pct_rise = require_number(reader, lib, "input_threshold_pct_rise");
  h.input_threshold_pct_fall = require_number(reader, lib, "input_threshold_pct_fall");
  h.output_threshold_pct_rise = require_number(reader, lib, "output_threshold_pct_rise");
  h.output_threshold_pct_fall = require_number(reader, lib, "output_threshold_pct_fall");
  h.slew_lower_threshold_pct_rise = require_number(reader, lib, "slew_lower_threshold_pct_rise");
  h.slew_lower_threshold_pct_fall = require_number(reader, lib, "slew_lower_threshold_pct_fall");
  h.slew_upper_threshold_pct_rise = require_number(reader, lib, "slew_upper_threshold_pct_rise");
  h.slew_upper_threshold_pct_fall = require_number(reader, lib, "slew_upper_threshold_pct_fall");
  h.slew_derate_from_library = require_number(reader, lib, "slew_derate_from_library");
  h.nom_voltage = units.nom_voltage;
  h.nom_temperature = require_number(reader, lib, "nom_temperature");
  h.nom_process = require_number(reader, lib, "nom_process");
  h.delay_model = require_text(reader, lib, "delay_model");
  h.in_place_swap_mode = require_text(reader, lib, "in_place_swap_mode");
  h.default_max_transition = require_number(reader, lib, "default_max_transition");

  const Group* wave = nullptr;
  for (const auto& g : lib.groups)
    if (g.name == "normalized_driver_waveform" && !wave) wave = &g;
  if (!wave) reader.fail(lib.line, "group 'library' lacks group 'normalized_driver_waveform'");
  DriverWaveform& w = h.driver_waveform;
  w.name = require_text(reader, *wave, "driver_waveform_name");
  w.slews = list_of(reader, require(reader, *wave, "index_1"));
  w.voltages = list_of(reader, require(reader, *wave, "index_2"));
  const Attribute& values = require(reader, *wave, "values");
  w.times = rows_of(reader, values);
  bool shaped = w.times.size() == w.slews.size();
  for (const auto& row : w.times) shaped = shaped && row.size() == w.voltages.size();
  if (!shaped) reader.fail(values.line, "driver waveform values do not match index_1 by index_2");
  return h;
}

// UNITS
Units read_units(const fs::path& liberty) {
  Reader reader(liberty);
  Group lib = reader.library([](const std::string&) { return CellAction::Stop; });
  return units_of(reader, lib);
}

// LEAKAGE
CellLeakage read_leakage(const fs::path& liberty, const std::string& cell) {
  CellFile file(liberty, cell);
  CellLeakage out;
  for (const auto& g : file.cell->groups) {
    if (g.name != "leakage_power") continue;
    out.groups.push_back({g.text("when"), require_number(file.reader, g, "value")});
  }
  if (file.cell->find("cell_leakage_power")) {
    out.cell_leakage = require_number(file.reader, *file.cell, "cell_leakage_power");
    out.has_cell_leakage = true;
  }
  return out;
}

// TABLES
CellTables read_cell_tables(const fs::path& liberty, const std::string& cell) {
  CellFile file(liberty, cell);
  CellTables out;
  for (const auto& t : file.tables) out.grids[t.key] = file.grid(*t.group);

  for (const auto& pin : file.cell->groups) {
    if (pin.name != "pin" || pin.text("direction") != "output" || !pin.find("max_capacitance")) continue;
    out.max_capacitance = require_number(file.reader, pin, "max_capacitance");
    return out;
  }
  file.reader.fail(file.cell->line, "cell '" + cell + "' has no output pin with max_capacitance");
}

std::vector<std::vector<double>> read_table_values(const fs::path& liberty, const std::string& cell,
                                                   const std::string& key) {
  CellFile file(liberty, cell);
  const Group& table = *file.table(key).group;
  Grid grid = file.grid(table);
  const Attribute& values = require(file.reader, table, "values");
  std::vector<std::vector<double>> rows = rows_of(file.reader, values);

  size_t want_rows = grid.index_2.empty() ? 1 : grid.index_1.size();
  size_t want_columns = grid.index_2.empty() ? std::max<size_t>(grid.index_1.size(), 1) : grid.index_2.size();
  bool shaped = rows.size() == want_rows;
  for (const auto& row : rows) shaped = shaped && row.size() == want_columns;
  if (!shaped)
    file.reader.fail(values.line, "values of '" + key + "' do not match its index (" + std::to_string(want_rows) +
                                      " by " + std::to_string(want_columns) + ")");
  return rows;
}

}  // namespace zeflop::kit

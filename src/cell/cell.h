#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "cell/expr.h"

namespace zeflop::cell {

namespace fs = std::filesystem;

struct Pin {
  std::string name;
  std::string direction;   // input, output
  std::string role;        // clock, data, output
  std::string function;    // outputs only, e.g. "IQ"
};

struct PgPin {
  std::string name;
  std::string type;        // primary_power, primary_ground, nwell, pwell
};

// A storage node of the netlist and the value it must hold in a state
struct Storage {
  std::string node;
  std::string value;       // expression over the pins and IQ
};

struct Cell {
  std::string name;
  std::string footprint;
  std::string state = "IQ";
  std::string state_inverted = "IQ_N";
  std::string clocked_on;
  std::string next_state;
  std::vector<Pin> pins;
  std::vector<PgPin> pg_pins;
  std::vector<Storage> storage;

  const Pin& pin(const std::string& name) const;
  const Pin& clock() const;
  const Pin& output() const;
  std::vector<std::string> inputs() const;

  // Held means next_state equals IQ; both strings are derived, never typed
  std::string held_when() const;
  std::string toggling_when() const;

  // Every state of the inputs and the output, as Liberty when strings in pin order
  struct State {
    std::map<std::string, bool> values;   // inputs, the output and IQ
    std::string when;
  };
  std::vector<State> states() const;

  // Expected level of each storage node in a state
  std::map<std::string, bool> storage_levels(const std::map<std::string, bool>& values) const;
};

Cell load_cell(const fs::path& path);   // throws std::runtime_error with the path

}  // namespace zeflop::cell

#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "cell/cell.h"
#include "spice/engine.h"

namespace zeflop::cell {

struct Setup;

struct LeakageState {
  std::string when;
  double power = 0;                   // W, from every source
  double supply_power = 0;            // W, from VPWR alone
};

// Nets of a netlist's subcircuit that are not its ports, in order of first use
std::vector<std::string> internal_nets(const std::filesystem::path& netlist, const std::string& subckt);

// Settled leakage of every state: the operating point started from the end of the clock-in
spice::Table leakage_table(const Setup& setup);

// The same states held by a Gear transient for hold seconds, the second simulation of the settled figures
spice::Table leakage_hold_table(const Setup& setup, const std::vector<Cell::State>& states, double hold);

// Power of one state from either table; throws when the state does not read back
LeakageState leakage_state(const Setup& setup, const Cell::State& state, const spice::Values& values);

}  // namespace zeflop::cell

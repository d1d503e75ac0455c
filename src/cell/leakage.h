#pragma once

#include <string>

#include "cell/cell.h"
#include "spice/engine.h"

namespace zeflop::cell {

struct Setup;

struct LeakageState {
  std::string when;
  double power = 0;                   // W, from every source
  double supply_power = 0;            // W, from VPWR alone
};

spice::Table leakage_table(const Setup& setup);
LeakageState leakage_state(const Setup& setup, const Cell::State& state, const spice::Values& values);

}  // namespace zeflop::cell

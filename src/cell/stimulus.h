#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "cell/cell.h"
#include "spice/engine.h"

namespace zeflop::cell {

struct Setup;

// One edge of a bench's stimulus: at a time in the stimulus's unit, the pin ramps to a level
struct Step {
  double at = 0;
  std::string pin;
  std::string level;                  // "0", "1", or an expression of deck parameters between 0 and 1
};

struct Stimulus {
  std::string unit = "per";           // a deck parameter (per) or a SPICE scale suffix (n)
  std::string ramp = "ramp";          // the deck parameter of an edge's 0 to 100% time
  std::vector<Step> steps;
  std::map<std::string, std::string> start;   // level at time 0, "0" where not given
  std::map<std::string, std::string> dc;      // the operating point's level, where the deck takes one
};

// One PWL source per input pin that the stimulus names, v<net> on the pin's net, in the cell's pin
// order. Steps of one pin must come in time order; a pin that is no input of the cell throws.
std::string source_block(const Cell& cell, const Stimulus& stimulus);

// The stored value at each of the given times, from the cell's function at every clock rise
// before it; empty until the first rise that captures a known value. A rise whose capture depends
// on a parameter level throws.
std::vector<std::optional<bool>> stored_at(const Cell& cell, const Stimulus& stimulus, const std::vector<double>& times);

// Every input and supply port of the cell's instance xdut in the rendered deck must sit on a
// voltage source or on another subcircuit instance, else the table throws before any session
// starts, naming the port (a floating pin fails each session late on a singular matrix)
void check_ports(const Setup& setup, const spice::Table& table);

}  // namespace zeflop::cell

#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "liberty/table.h"

namespace zeflop::shift_register {

namespace fs = std::filesystem;

// HAND CALCULATION OF OPENSTA'S POWER
// A flop's power tables in library units (ns, pF, pJ, nW, V), with each when string weighted as
// OpenSTA weights it
struct WeightedTables {
  std::string when;
  double weight = 0;
  liberty::Table rise, fall;
};

struct FlopModel {
  std::vector<WeightedTables> clock;    // CK groups, weight the probability of the when string
  std::vector<WeightedTables> output;   // Q groups related to CK, weights summing to one
  std::vector<WeightedTables> data;     // D groups
  double leakage = 0;                   // nW
  double vdd = 0;                       // V
};

struct FlopPins {
  std::string clock = "CLK", data = "D", output = "Q";
};

// Reads the tables of a written Liberty; duties are the pins' probabilities of being high
FlopModel read_flop_model(const fs::path& liberty, const std::string& cell, const FlopPins& pins,
                          const std::map<std::string, double>& duties);

// What OpenSTA sees at one flop, in library units
struct FlopConditions {
  double clock_rise = 0, clock_fall = 0;   // ns, CK slews
  double data_rise = 0, data_fall = 0;     // ns, D slews
  double load = 0;                         // pF, Q net
};

struct FlopPower {
  double clock = 0, output = 0, data = 0;  // W, internal power of CK, the Q arc and D
  double switching = 0, leakage = 0;       // W
  double internal() const { return clock + output + data; }
  double total() const { return internal() + switching + leakage; }
};

// Input pins: each edge's table at the pin's own slew of that edge, averaged over the two
// edges, times the pin's transition density and the when weight. The Q arc (non-unate, like a
// positive-unate one): the rise table at CK's rise slew and the fall table at CK's fall slew,
// both at the Q net's load, averaged, times Q's density. Switching: CL VDD^2 / 2 per transition.
// activity is D's (and so Q's) transitions per clock period; CK makes two.
FlopPower hand_power(const FlopModel& model, const FlopConditions& at, double activity, double period);

}  // namespace zeflop::shift_register

#pragma once

#include <string>
#include <vector>

#include "cell/bench.h"
#include "kit/kit.h"

namespace zeflop::liberty {

// Values in library units: ns, pF, pJ, nW
struct Table {
  std::vector<double> index_1, index_2;   // index_2 empty for one-dimensional tables
  std::vector<std::vector<double>> values;
};

struct PowerGroup {
  std::string related_pin;
  std::string when;
  Table rise, fall;
};

struct TimingGroup {
  std::string related_pin;
  std::string timing_type;
  std::string timing_sense;
  Table cell_rise, cell_fall, rise_transition, fall_transition;
};

struct PinModel {
  std::string name;
  std::string direction;
  std::string function;
  bool clock = false;
  double capacitance = 0, rise_capacitance = 0, fall_capacitance = 0;
  double max_capacitance = 0;               // outputs: the last load index
  double max_transition = 0;                // inputs: the last slew index; outputs: the largest written transition
  std::vector<PowerGroup> power;
  std::vector<TimingGroup> timing;
};

struct Leakage {
  std::string when;
  double value = 0;
};

struct CellModel {
  std::string name;
  std::string footprint;
  double area = 0;
  std::vector<cell::PgPin> pg_pins;
  std::string state, state_inverted, clocked_on, next_state;
  std::vector<Leakage> leakage;
  double cell_leakage = 0;
  std::vector<PinModel> pins;
};

struct Library {
  std::string name;
  std::string command;                    // the command that generated the file
  kit::Header header;
  cell::Corner corner;
  std::vector<CellModel> cells;
};

// The cell's model from its characterisation, converted to library units
CellModel cell_model(const cell::Setup& setup, const cell::Result& result, double area);

std::string write(const Library& library);

}  // namespace zeflop::liberty

#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "cell/bench.h"
#include "device/device.h"
#include "device/fit.h"
#include "spice/engine.h"

namespace zeflop::scaling {

namespace fs = std::filesystem;

// The supplies of the specification: the fits see the training supplies alone
const std::vector<double>& training_supplies();   // 1.2, 1.4, 1.6, 1.8, 1.95 V
const std::vector<double>& check_supplies();      // 1.1, 1.3, 1.5, 1.7 V
constexpr double reference_supply = 1.8;          // Cg(V) / Cg(1.8)
constexpr double prediction_bound = 0.05;         // the specification's, with no absolute floor
constexpr double library_bound = 0.002;           // a scaling figure against the written library's sum
constexpr double direct_bound = 0.005;            // the toggle figure against the full-rate run
constexpr double direct_supply = 1.5;             // the check supply of the full-rate run, V
constexpr double settle_bound = 0.001;            // the full-rate run at half the clock against the run itself

// The corner of a supply at the base corner's process and temperature (tt_025C_1v80, 1.1 -> tt_025C_1v10)
std::string supply_corner(const std::string& base, double vdd);

// MEASURED
struct PointEnergy {
  double slew = 0, load = 0;                      // s, F
  cell::CycleEnergy cycle;
};

struct SupplyResult {
  double vdd = 0;
  std::string grid_corner;                        // the kit corner whose grid the supply takes
  double slot_slew = 0, slot_load = 0;            // s, F: that grid's slowest slew and largest load
  double slot = 0;                                // s, the arc bench's slot at this supply
  std::string slot_notes;                         // why shorter slots of the ladder were rejected
  std::vector<PointEnergy> points;                // the grid point and the heaviest load
  std::vector<cell::LeakageState> leakage;        // every state
};

// DEVICE FACTS FOR THE LAWS
// Vtn, |Vtp| and alpha of the device fits' drive laws (alpha the mean of the two); Cg(V) the summed
// Cgg at Vds = 0 of the cell's drawn devices, and In, Ip the off-current laws of its nfets and of its
// pfets as drawn, each fitted to their summed off-current at Vgs = 0 over Vds
struct DeviceFacts {
  double vtn = 0, vtp = 0, alpha = 0;
  std::vector<double> cg_v, cg;                   // V, F
  device::OffLaw nfet_law, pfet_law;
  std::size_t nfet_count = 0, pfet_count = 0;     // drawn devices of each kind
  std::vector<std::string> models;                // the drawn devices' models, without repeats
  double gate_capacitance(double v) const;
  double nfet_off(double v) const { return nfet_law.current(v); }
  double pfet_off(double v) const { return pfet_law.current(v); }
};

// Reads the drive laws from BUILD/devices/DEVICE_CORNER/fits.toml; a missing or garbled file throws
DeviceFacts read_device_facts(const fs::path& folder);

// Adds Cg(V), In and Ip from the sweeps of the cell's drawn devices; a kind with no device throws
void add_drawn(DeviceFacts& facts, const std::vector<device::DrawnSweep>& sweeps, double temp);

// The device corner of a cell corner, its process and temperature (tt_025C_1v80 -> tt_025C)
std::string device_corner(const std::string& corner);

// LAWS
// E(V) = a Cg(V)/Cg(1.8) V^2 + b V max(0, V - Vtn - |Vtp|)^(alpha + 1)
struct EnergyLaw {
  double a = 0, b = 0;
  double predict(const DeviceFacts& facts, double v) const;
};
// P(V) = V (c_n In(V) + c_p Ip(V)), c_n and c_p not negative
struct LeakageLaw {
  double c_n = 0, c_p = 0;
  double predict(const DeviceFacts& facts, double v) const;
};

// Least squares on relative errors; a non-finite coefficient throws
EnergyLaw fit_energy(const DeviceFacts& facts, const std::vector<double>& v, const std::vector<double>& energy);
LeakageLaw fit_leakage(const DeviceFacts& facts, const std::vector<double>& v, const std::vector<double>& power);

// THE CHECK
struct Prediction {
  std::string figure;                             // "clock-only energy per cycle at 0.0531 ns, 3.43 fF"
  double vdd = 0, measured = 0, predicted = 0;
  double error() const { return predicted / measured - 1; }
};

struct Figure {
  std::string name, unit;                          // unit: "fJ" or "pW"
  EnergyLaw energy;                                // for energies
  LeakageLaw leakage;                              // for leakage states
  bool is_leakage = false;
  std::vector<Prediction> rows;                    // every supply, training and check
};

// The full-rate run at the light point with half periods of the supply's slot, and again at half
// that clock, whose energy per cycle shows that the clock has settled
struct DirectRun {
  double vdd = 0, slot = 0, slew = 0, load = 0;    // V, s, s, F
  double leakage = 0;                              // W, the mean state leakage taken off each cycle
  double measured = 0;                             // J per cycle
  double half_clock = 0;                           // J per cycle at half the clock
  double figure = 0;                               // J, the scaling's toggle figure at the point
  double error() const { return figure / measured - 1; }
  double settling() const { return measured / half_clock - 1; }
};

struct ScalingResult {
  std::string cell, base_corner, device_corner;
  DeviceFacts facts;
  std::vector<SupplyResult> supplies;              // ordered by supply
  std::vector<Figure> figures;
  DirectRun direct;
  spice::RunFigures run;
};

// A relative difference within a bound; a non-finite or non-positive reference is never within
bool within(double value, double reference, double bound);

// The line of a direct run whose clock has not settled (settle_bound) or whose toggle figure misses
// direct_bound; empty when both hold
std::string direct_miss(const DirectRun& direct, double bound = direct_bound, double settle = settle_bound);

// ENERGY PER CYCLE IN A WRITTEN LIBRARY
// The clock-only and toggle energy per cycle that a written Liberty sums at one CK and D slew and
// one Q load, read as OpenSTA reads it (the register check's hand calculation, leakage left out)
struct LibraryCycle {
  double clock = 0, toggle = 0;                    // J
};
LibraryCycle library_cycle(const fs::path& liberty, const std::string& cell, double slew, double load);

// THE SCALING RESULT AS CSV
// One row a supply and point: vdd, role, grid corner, slot, slew, load, clock-only and toggle energy
// per cycle, and at the direct run's row its measured energy per cycle
std::string scaling_csv(const ScalingResult& result);
struct CsvRow {
  double vdd = 0;
  std::string role, grid_corner;
  double slot = 0, slew = 0, load = 0, clock = 0, toggle = 0;
  double direct = 0;                               // J, 0 where no direct run was made
};
// Reads scaling_csv's text; a missing column, an unparsed number or a cut file throws with the line
std::vector<CsvRow> read_scaling_csv(const fs::path& path);

// The worst check-supply error by magnitude over every figure (ties keep the first), and the lines
// of the figures that pass the bound; a non-finite prediction counts as a miss
const Prediction& worst(const std::vector<Figure>& figures);
std::vector<std::string> gate_misses(const std::vector<Figure>& figures, double bound = prediction_bound);

ScalingResult run_scaling(const cell::Setup& base, const fs::path& device_folder, const spice::PoolOptions& options);

// Fits every figure on the training supplies and predicts every supply
std::vector<Figure> fit_figures(const DeviceFacts& facts, const std::vector<SupplyResult>& supplies,
                                const std::vector<std::string>& state_names);

}  // namespace zeflop::scaling

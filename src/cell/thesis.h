#pragma once

#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "cell/bench.h"
#include "cell/step.h"

namespace zeflop::cell {

// Fixed counts of the thesis bench
constexpr int thesis_settle_cycles = 4;     // cycles before the measured ones
constexpr int thesis_cycles = 16;           // measured cycles, N
constexpr int thesis_blend_period = 8;      // the direct run toggles D on one cycle in eight

enum class DataMode {
  toggle,      // D from Q through a kit inverter, so Q inverts every cycle
  held_low,    // D held at 0
  held_high,   // D held at 1
  one_in_eight // D from a fixed pattern through a kit inverter, toggling on one cycle in eight
};

// One run of the thesis bench at a supply and clock frequency
spice::Table thesis_table(const Setup& setup, const fs::path& inverter_netlist, double vdd, double frequency, DataMode mode);

// Power runs at several clocks, one point each: the same run, which also measures the CK slews at
// the cell's pin and the highest and lowest level of each internal clock node, and in toggle mode
// D's slews and the Q load
spice::Table power_table(const Setup& setup, const fs::path& inverter_netlist, double vdd, const std::vector<double>& frequencies,
                         DataMode mode, const std::vector<std::string>& clock_nodes);

// Internal clock nodes of a cell's netlist: the outputs of the inverters that the clock pin drives,
// and of the inverters those drive, up to four stages, lower case as ngspice names them
std::vector<std::string> clock_nodes(const fs::path& netlist, const Cell& cell);

// Q levels the run must show, one per sample: the cycle before the measured ones, then each of them
std::vector<bool> expected_levels(DataMode mode, bool first);

// PASS/FAIL
// Q is sampled once per cycle, just before the next clock edge. Every sample must lie within 10%
// of the rail that the expected sequence names; a mid-rail sample is a fail.
struct SequenceCheck {
  bool pass = true;
  int cycle = -1;            // first failing sample
  std::string reason;
};
SequenceCheck check_sequence(const std::vector<double>& samples, const std::vector<bool>& expected, double vdd);

// "Q inverts on every one of N cycles": N + 1 samples, each the inverse of the one before
SequenceCheck inverts_every_cycle(const std::vector<double>& samples, double vdd);

// Q samples of a finished run, in order
std::vector<double> q_samples(const spice::Values& values);

// SEARCH
// A bisection with a fixed step count between two ends of which exactly one passes. The ends
// and the midpoint are evaluated first; equal ends (whatever the midpoint gives) fail the
// search, never giving a number. Frequencies are bisected on a log scale.
struct SearchSpec {
  std::string name;
  double a = 0, b = 0;
  int steps = 0;             // evaluations after the first three
  bool log_scale = false;
};
struct SearchResult {
  double last_pass = 0;
  double first_fail = 0;
};
// evaluate(list of (search, value)) -> pass for each; it throws when a run fails
using BatchEvaluate = std::function<std::vector<bool>(const std::vector<std::pair<std::size_t, double>>&)>;
std::vector<SearchResult> bisect(const std::vector<SearchSpec>& specs, const BatchEvaluate& evaluate);

// The ideal clock source's edge, 0 to 100%
constexpr double thesis_edge = 20e-12;

// The thesis bench in the transient step study: the toggle run at 1.8 V and 1 GHz, its power, the
// slews at the cell's pins and the Q load
StudyBench thesis_study_bench(const fs::path& inverter_netlist);

// POWER RUNS
struct PowerRun {
  double power = 0;                          // W
  double ck_rise = 0, ck_fall = 0;           // s, 20% to 80% at the cell's CK pin
  std::vector<double> clock_high, clock_low; // V, each internal clock node over the measured cycles
  double d_rise = 0, d_fall = 0;             // s, D in toggle mode
  double q_load = 0;                         // F, charge over swing into the load inverter in toggle mode
};
// Figures of a finished power run; a missing or garbled figure, a slew longer than half a period or
// a Q load whose charge and swing disagree throws
PowerRun read_power_run(const spice::Values& values, DataMode mode, double vdd, double frequency, std::size_t clock_nodes);

// P_clk and P_toggle at one clock of the ladder
struct LadderRung {
  double frequency = 0;                      // Hz
  bool on_plan = true;                       // false for the half of the plan's lowest clock
  PowerRun toggle, held_low, held_high;
  double p_clk() const { return 0.5 * (held_low.power + held_high.power); }
  double clk_per_cycle() const { return p_clk() / frequency; }             // J
  double toggle_per_cycle() const { return toggle.power / frequency; }     // J
};

// Change of an energy per cycle on halving the clock, relative to the figure at the half
inline double halving_change(double at, double half) { return (half - at) / half; }

// The settled clock: the highest rung of the plan whose half changes both P_clk/f and P_toggle/f by
// less than the tolerance, relative to the half's figure. A ladder that never settles throws with
// every figure. Rungs are in any order; the index returned is into the vector given.
std::size_t settled_rung(const std::vector<LadderRung>& ladder, double tolerance);

// THE WHOLE METHOD
struct ThesisSupply {
  double vdd = 0;
  SearchResult fmax;         // Hz
  double frequency = 0;      // the clock at which power is measured, Hz
  double p_toggle = 0, p_clk = 0, p_clk_low = 0, p_clk_high = 0;   // W
  double p_direct = 0;       // the direct run at a = 12.5%, W
  std::vector<LadderRung> ladder;            // falling clocks, the power clock first
  std::size_t settled = 0;                   // index of the settled clock in ladder
  const LadderRung& power_rung() const { return ladder.front(); }
  const LadderRung& settled_clock() const { return ladder.at(settled); }
};
struct ThesisPoint {
  std::string name;          // "2 GHz as set at 1.8 V"
  double set_vdd = 0, set_frequency = 0;
  double frequency = 0;      // the clock used: set_frequency, or the highest fallback that toggles at set_vdd
  std::vector<std::pair<double, bool>> tried;   // frequencies tried at set_vdd and whether they toggled
  SearchResult vmin;         // V
};
struct ThesisResult {
  std::vector<std::string> clock_nodes;      // internal clock nodes, in the order of each run's levels
  std::vector<ThesisSupply> supplies;
  std::vector<ThesisPoint> points;
  spice::RunFigures run;
};

struct ThesisPlan {
  std::vector<double> supplies;                                  // V, for fmax, power and the blend
  std::vector<std::pair<double, double>> clock_points;           // (frequency, vdd) for Vmin; none: no Vmin search
  std::vector<double> fallback = {1e9, 500e6};                   // tried in order where a clock point fails
  std::vector<double> ladder = {2e9, 1e9, 500e6, 250e6, 125e6};  // measured up to fmax, power at the highest
  double settle_tolerance = 0.01;                                // P/f change on halving the clock
  double fmax_low = 50e6, fmax_high = 10e9;
  int fmax_steps = 9;
  double vmin_low = 0.3, vmin_high = 1.95;
  int vmin_steps = 7;
};

ThesisResult run_thesis(const Setup& setup, const fs::path& inverter_netlist, const ThesisPlan& plan,
                        const spice::PoolOptions& options);

}  // namespace zeflop::cell

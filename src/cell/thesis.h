#pragma once

#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "cell/bench.h"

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

// THE WHOLE METHOD
struct ThesisSupply {
  double vdd = 0;
  SearchResult fmax;         // Hz
  double frequency = 0;      // the clock at which power is measured, Hz
  double p_toggle = 0, p_clk = 0, p_clk_low = 0, p_clk_high = 0;   // W
  double p_direct = 0;       // the direct run at a = 12.5%, W
};
struct ThesisPoint {
  std::string name;          // "2 GHz as set at 1.8 V"
  double set_vdd = 0, set_frequency = 0;
  double frequency = 0;      // the clock used: set_frequency, or the highest fallback that toggles at set_vdd
  std::vector<std::pair<double, bool>> tried;   // frequencies tried at set_vdd and whether they toggled
  SearchResult vmin;         // V
};
struct ThesisResult {
  std::vector<ThesisSupply> supplies;
  std::vector<ThesisPoint> points;
  spice::RunFigures run;
};

struct ThesisPlan {
  std::vector<double> supplies;                                  // V, for fmax, power and the blend
  std::vector<std::pair<double, double>> clock_points;           // (frequency, vdd) for Vmin
  std::vector<double> fallback = {1e9, 500e6};                   // tried in order where a clock point fails
  std::vector<double> ladder = {2e9, 1e9, 500e6, 250e6, 125e6};  // power clock: highest below fmax
  double fmax_low = 50e6, fmax_high = 10e9;
  int fmax_steps = 9;
  double vmin_low = 0.3, vmin_high = 1.95;
  int vmin_steps = 7;
};

ThesisResult run_thesis(const Setup& setup, const fs::path& inverter_netlist, const ThesisPlan& plan,
                        const spice::PoolOptions& options);

}  // namespace zeflop::cell

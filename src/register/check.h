#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "register/hand.h"
#include "register/register.h"
#include "register/sta.h"

namespace zeflop::shift_register {

namespace fs = std::filesystem;

constexpr double power_bound = 0.10;        // OpenSTA power against ngspice, relative
constexpr double arrival_bound = 0.10;      // OpenSTA arrivals against ngspice, relative
constexpr double sdf_bound = 0.1e-12;       // s, arrivals from the SDF against those with the SPEF
constexpr double hand_tolerance = 0.005;    // hand calculation against OpenSTA, relative
constexpr double output_load_tolerance = 1e-5;   // q3's total capacitance in report_net, relative

struct CheckOptions {
  std::string kit = "sky130A";
  fs::path liberty;
  std::string corner = "tt_025C_1v80";
  fs::path build = "build";
  fs::path scripts = "sta";
  int jobs = 0;
};

struct PatternOutcome {
  Pattern pattern;
  BenchResult bench;
  StaSettings settings;
  StaReport sta;
  Comparison power;
};

struct HandRow {
  std::string instance;
  FlopConditions at;
  FlopPower hand;
  InstancePower sta;
};

// Run figures of the last check whose ngspice tables all missed the cache
struct RunStats {
  double ngspice_cpu = 0, sta_cpu = 0, wall = 0;   // s
  int jobs = 0;
};
fs::path stats_path(const fs::path& build, const std::string& corner);
void save_stats(const fs::path& path, const RunStats& stats);
RunStats load_stats(const fs::path& path);   // throws when the file is missing or garbled

struct CheckResult {
  std::string corner;
  fs::path liberty, folder;
  double vdd = 0;
  kit::Units units;                          // of the Liberty under test
  std::vector<Net> nets;
  std::string step;                          // the transient's step cap and error control
  StaReport read;
  std::vector<PatternOutcome> outcomes;      // in the order of patterns()
  StaReport sdf;
  std::vector<Comparison> arrivals;          // FF1.D rise, FF1.D fall, FF2.D rise, ...
  std::vector<double> sdf_arrivals;          // s, same order
  std::vector<HandRow> hand;                 // at 100%
  std::string smallest_part;                 // the part a factor 2 in its activity moves least
  double smallest_share = 0;
  double ngspice_cpu = 0, sta_cpu = 0, wall = 0;   // s, this run
  std::size_t tables = 0, cache_hits = 0;
  int jobs = 0;
  RunStats benchmark;                        // the last run from an empty cache, for the report
  std::vector<std::string> failures;         // one line each
};

// Farads in the Liberty's capacitance unit; throws on a unit other than pf or ff
double library_capacitance(double farads, const kit::Units& units);

// A line when OpenSTA's total capacitance of q3 is not its wire capacitance and the port's pin
// load, all in library units; empty when it is
std::string output_load_failure(double reported, double wire, double pin_load);

// One line for each library beside the Liberty under test that a session read, for a count of
// instances other than the four flops, and for each instance not linked to the flop of that Liberty
std::vector<std::string> link_failures(const StaReport& report, const fs::path& liberty);

// Runs the whole check; throws when anything cannot run, and lists every missed gate or failed
// check in failures
CheckResult run_check(const CheckOptions& options);

std::string register_report(const CheckResult& result, const std::string& command, const std::string& commit);

// One line for a comparison that missed its bound, e.g. "power at 100%: OpenSTA 66.234 uW, ..."
std::string describe(const Comparison& comparison, double scale, const std::string& unit, int digits);

}  // namespace zeflop::shift_register

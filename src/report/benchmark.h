#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "cell/bench.h"

namespace zeflop::report {

namespace fs = std::filesystem;

// A CELL-CORNER BEFORE AND AFTER
// One characterisation from an empty cache: CPU per bench, wall time per pool run
struct MethodRun {
  std::vector<std::pair<std::string, spice::RunFigures>> benches;   // in run order
  std::vector<std::pair<std::string, double>> stages;               // s of wall time
  spice::RunFigures total;
  double slot = 0;                                                  // s
  std::vector<double> slews;                                        // s, with any added row
};

// One slot of the 27-slot arc transient, over every arc table of the old method
struct SlotCost {
  int slot = 0;
  std::string edge;                  // "CLK rise", "D fall", empty for the first slot
  std::string kind;
  double points = 0;                 // accepted time points
  double cpu_seconds = 0;            // the tables' CPU apportioned by their time points
};

struct CellCorner {
  MethodRun before, after;
  std::vector<SlotCost> slots;
};

// The arc table with lines that count the accepted time points of each slot (n_0, n_1, ...)
spice::Table costing_table(spice::Table table, double slot, std::size_t slots);
// The counts of one point; a missing, negative or fractional count, or counts that do not add
// up to tran_points, throw
std::vector<double> slot_points(const spice::Values& values, std::size_t slots);
// Kind of every slot of arc_sequence: its booked event, else the edge it opens with
std::vector<SlotCost> slot_kinds(const cell::Cell& cell);

// The old method (slot run, 27-slot arc tables over the grid with the added row, leakage,
// capacitance) and cell::characterise, each in an emptied folder of its own under `folder`
CellCorner run_cell_corner(const cell::Setup& setup, const fs::path& folder, int jobs);

struct Ratio {
  double cpu = 0, wall = 0;
};
Ratio method_ratio(const MethodRun& before, const MethodRun& after);   // before over after

// THE ENGINE AGAINST ONE PROCESS A POINT
inline const std::string engine_way = "engine";
inline const std::string point_way = "one process a point";
inline const std::string section_way = "whole tt section a point";

struct WayRun {
  std::string way;
  std::size_t points = 0, sessions = 0;
  double wall_seconds = 0, cpu_seconds = 0;
};

// The models line a user writes: the corner's whole section of the combined library
std::string section_models(const cell::Setup& setup);

// The toggle tables of the kit grid as one way runs them
std::vector<spice::Table> way_tables(const cell::Setup& setup, const std::string& way);

// Six runs, each in an emptied folder of its own under `folder`: engine, one process a point,
// whole section, whole section, one process a point, engine
std::vector<WayRun> run_ways(const cell::Setup& setup, const fs::path& folder, int jobs);

struct WayRatios {
  Ratio point, section;              // each way over the engine, over all runs of both
};
// Throws when a way has no run or a run has no CPU or wall time
WayRatios way_ratios(const std::vector<WayRun>& runs);

std::string benchmark_report(const cell::Setup& setup, const CellCorner& corner, const std::vector<WayRun>& ways,
                             int jobs, const std::string& command, const std::string& commit);

}  // namespace zeflop::report

#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "cell/bench.h"

namespace zeflop::report {

namespace fs = std::filesystem;

// One run of the arc points from an empty cache, one way or the other
struct BenchmarkRun {
  std::string way;                 // "engine" or "one process a point"
  std::size_t points = 0, sessions = 0;
  double wall_seconds = 0, cpu_seconds = 0;
};

// The arc tables of the kit grid, as the engine splits them and as one session a point
std::vector<spice::Table> benchmark_tables(const cell::Setup& setup, bool per_point);

// Four runs in one sitting, each in an emptied folder of its own under `folder`: the engine, one
// process a point, one process a point, the engine
std::vector<BenchmarkRun> run_benchmark(const cell::Setup& setup, const fs::path& folder, int jobs);

std::string benchmark_report(const cell::Setup& setup, const std::vector<BenchmarkRun>& runs, int jobs,
                             const std::string& command, const std::string& commit);

}  // namespace zeflop::report

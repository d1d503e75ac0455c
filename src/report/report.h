#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "cell/bench.h"

namespace zeflop::report {

namespace fs = std::filesystem;

// Run figures of the last characterisation that simulated, kept beside the build
struct RunStats {
  spice::RunFigures run;
  int jobs = 0;
};
void save_stats(const fs::path& path, const RunStats& stats);
RunStats load_stats(const fs::path& path);   // throws when the file is missing or garbled

// The verdict and figures lines of a saved signoff run output
std::string signoff_verdict(const fs::path& output);

std::string cell_report(const cell::Setup& setup, const cell::Result& result, const RunStats& stats,
                        const std::string& command, const std::string& commit, const std::string& verdict);

std::string git_commit();

// Markdown table lines
std::string table_row(const std::vector<std::string>& cells);
std::string table_rule(std::size_t columns);

// The benchmark table of a report: sessions, transients, ngspice CPU time, wall time with --jobs and their ratio
std::string benchmark_table(const spice::RunFigures& run, int jobs);

}  // namespace zeflop::report

#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/writer.h"

namespace zeflop::liberty {

namespace fs = std::filesystem;

// A table of a Liberty cell under its grid key (e.g. "Q/CLK/rise_power"), in library units; a
// missing file, cell or key and a garbled line throw kit::KitError
Table read_table(const fs::path& liberty, const std::string& cell, const std::string& key);

// Grid keys of every table of the cell
std::vector<std::string> table_keys(const fs::path& liberty, const std::string& cell);

// OpenSTA's look-up: linear in each axis between the two indices around the value, and linear
// extrapolation from the first or last interval outside the grid
double lookup(const Table& table, double x1, double x2 = 0.0);

// OpenSTA's leakage of a cell: each conditional group weighted by the probability of its when
// string, cell_leakage_power weighted by what the groups leave, from independent pin duties
double weighted_leakage(const kit::CellLeakage& leakage, const std::map<std::string, double>& duties);

// Probability that a Liberty boolean expression is true, from independent pin duties
double probability(const std::string& expression, const std::map<std::string, double>& duties);

}  // namespace zeflop::liberty

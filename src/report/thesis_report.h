#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "cell/thesis.h"

namespace zeflop::report {

namespace fs = std::filesystem;

// Measured powers per supply, the input of the blend check
struct ThesisRow {
  double vdd = 0, frequency = 0, p_toggle = 0, p_clk = 0, p_direct = 0;
};
void write_thesis_csv(const fs::path& path, const cell::ThesisResult& result);
std::vector<ThesisRow> read_thesis_csv(const fs::path& path);   // throws on a missing file or a garbled row

std::string thesis_report(const cell::Setup& setup, const cell::ThesisResult& result, const std::string& command,
                          const std::string& commit, const std::vector<std::string>& plots, int jobs);

// gnuplot scripts with their data inline: power against toggle rate, and fmax against supply
std::string power_plot(const cell::ThesisResult& result, const std::string& png, const std::string& command);
std::string fmax_plot(const cell::ThesisResult& result, const std::string& png, const std::string& command);

}  // namespace zeflop::report

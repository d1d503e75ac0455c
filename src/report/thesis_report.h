#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "cell/thesis.h"

namespace zeflop::report {

namespace fs = std::filesystem;

// Measured powers per supply, the input of the blend check and of the check against the Liberty:
// the power clock's figures, then the settled clock's with the slews and load of its runs
struct ThesisRow {
  double vdd = 0, frequency = 0, p_toggle = 0, p_clk = 0, p_direct = 0;   // V, Hz, W
  double settled = 0, p_toggle_settled = 0, p_clk_settled = 0;           // Hz, W
  double ck_rise = 0, ck_fall = 0;            // s, CK at the cell's pin in the toggle run
  double ck_rise_held = 0, ck_fall_held = 0;  // s, the same in the runs with D held, averaged
  double d_rise = 0, d_fall = 0;              // s
  double q_load = 0;                          // F
};
extern const char* const thesis_csv_header;
void write_thesis_csv(const fs::path& path, const cell::ThesisResult& result);
std::vector<ThesisRow> read_thesis_csv(const fs::path& path);   // throws on a missing file or a garbled row

// Another cell's thesis results, read from its CSV, by which the report divides this cell's P_clk
// and P_toggle at the same supply and clock
struct ThesisAgainst {
  std::string cell;
  fs::path csv;
  std::vector<ThesisRow> rows;
};
// "CELL=FILE"; throws on a malformed value, a missing or garbled file, or a supply it lacks
ThesisAgainst read_against(const std::string& value, const std::vector<double>& supplies);
// The comparison table; throws where a supply has no row or no clock in common
std::string against_section(const cell::Setup& setup, const cell::ThesisResult& result, const ThesisAgainst& against);

std::string thesis_report(const cell::Setup& setup, const cell::ThesisResult& result, const std::string& command,
                          const std::string& commit, const std::vector<std::string>& plots, int jobs,
                          const ThesisAgainst* against = nullptr);

// gnuplot scripts with their data inline: power against toggle rate, and fmax against supply
std::string power_plot(const cell::ThesisResult& result, const std::string& png, const std::string& command);
std::string fmax_plot(const cell::ThesisResult& result, const std::string& png, const std::string& command);

}  // namespace zeflop::report

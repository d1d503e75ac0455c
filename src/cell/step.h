#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "cell/bench.h"

namespace zeflop::cell {

namespace fs = std::filesystem;

// SETTINGS FILE
// decks/steps.toml: one [bench] table with fraction and ceiling (s) each; written by the study
std::map<std::string, StepSetting> read_step_settings(const fs::path& path);   // throws when missing or garbled
std::string step_settings_text(const std::map<std::string, StepSetting>& settings, const std::string& command);

// FIGURES
// A figure of one study point: a time, held to 0.1 ps or 0.1% of the reference, whichever is
// larger, or an energy (or charge), held to 0.2% of the reference
struct Figure {
  std::string name;
  double value = 0;
  bool time = false;
};
constexpr double step_reference_cap = 1e-12;
constexpr double study_long_slot = 24e-9;   // s, the arc bench's second study slot
bool step_within(const Figure& reference, const Figure& candidate);
double step_error(const Figure& reference, const Figure& candidate);   // as a share of the figure's bound

// One bench of the study: its tables at a setting, and the figures of each study point
struct StudyBench {
  std::string name;
  std::function<std::vector<spice::Table>(const Setup&)> tables;   // the study points, one table each
  std::function<std::vector<Figure>(const Setup&, const spice::Table&, const spice::Values&)> figures;   // one point
};
std::vector<StudyBench> study_benches();

// STUDY
struct Candidate {
  StepSetting setting;
  bool pass = false;
  double worst = 0;                    // largest error over every figure, as a share of its bound
  std::string worst_figure;
  double points = 0;                   // time points over the study points, the cost
};
struct BenchStudy {
  std::string bench;
  double reference_points = 0;
  std::vector<Candidate> candidates;
  std::size_t chosen = 0;              // index into candidates
};
std::vector<StepSetting> step_candidates();
std::string error_control_text(const StepSetting& setting);   // "ngspice's defaults" or its three values

// Picks the passing candidate with the fewest time points, the last of equal ones (the plainest,
// because the list runs from small fractions to none); none passing throws
std::size_t cheapest_passing(const std::vector<Candidate>& candidates);

std::vector<BenchStudy> run_step_study(const Setup& setup, const std::vector<StudyBench>& benches,
                                       const spice::PoolOptions& options);
std::string step_study_report(const Setup& setup, const std::vector<BenchStudy>& study, const std::string& command,
                              const std::string& commit);

}  // namespace zeflop::cell

#pragma once

#include <string>
#include <vector>

#include "scaling/scaling.h"

namespace zeflop::report {

std::string scaling_report(const scaling::ScalingResult& result, const std::string& command, const std::string& commit,
                           const std::vector<std::string>& plots, int jobs);

// gnuplot scripts with their data inline: measured and predicted energy per cycle, and leakage, against supply
std::string scaling_energy_plot(const scaling::ScalingResult& result, const std::string& png, const std::string& command);
std::string scaling_leakage_plot(const scaling::ScalingResult& result, const std::string& png, const std::string& command);

}  // namespace zeflop::report

#pragma once

#include <string>
#include <vector>

#include "device/playback.h"

namespace zeflop::report {

std::string device_report(const device::DeviceRun& run, const std::string& command, const std::string& commit,
                          const std::vector<std::string>& plots, int jobs);

// gnuplot scripts with their data inline: drain current at Vgs = Vds against the drive law, and
// off-current against the off-current laws, every width on a logarithmic axis
std::string drive_plot(const device::DeviceResult& result, const std::string& png, const std::string& command);
std::string off_plot(const device::DeviceResult& result, const std::string& png, const std::string& command);

}  // namespace zeflop::report

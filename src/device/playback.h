#pragma once

#include <string>
#include <vector>

#include "device/device.h"
#include "device/fit.h"
#include "spice/engine.h"

namespace zeflop::device {

// DOMAINS
// The drive law is fitted over the supplies the scaling study visits (1.1 V is its lowest unseen
// supply). The off-current law starts at 0.1 V (4 vT), because below it the law's drain-voltage
// factor departs from the model's; the report gives the misses at 50 mV.
constexpr double drive_vmin = 1.1, drive_vmax = 1.95;
constexpr double off_vmin = 0.1, off_vmax = 1.95;
constexpr double off_vmin_tried = 0.05;

// The specification's bound on every playback comparison
constexpr double playback_bound = 0.05;

struct Playback {
  std::string device;
  std::string item;        // "drive law, halfway voltages"
  Residuals errors;
};

struct DeviceResult {
  Device device;
  std::vector<double> widths;            // um, from the cells' plain netlists
  double left_out = 0;                   // the width kept out of every fit
  std::vector<Tables> tables;            // one per width, as read back from the written CSV
  std::vector<Direct> direct;            // one per width
  DriveLaw drive;                        // over every width but the left-out one
  std::vector<OffLaw> off;               // one per fitted width
  std::vector<OffLaw> single;            // the subthreshold term alone, one per fitted width
  std::vector<OffLaw> from_50mv;         // both terms fitted from 50 mV, the reason for off_vmin
  std::vector<Playback> playback;
};

// The left-out width: the middle one of three or more, so that it lies between two fitted widths
double left_out_width(const std::vector<double>& widths);

// Fits and playback of one device from its tables and direct points
DeviceResult fit_device(const Device& device, const std::vector<Tables>& tables, const std::vector<Direct>& direct,
                        double temp);

// One line per comparison whose worst error passes the bound; empty when all pass
std::vector<std::string> gate_misses(const std::vector<Playback>& playback, double bound = playback_bound);

// THE WHOLE RUN
struct DeviceRun {
  Corner corner;
  std::vector<DeviceResult> devices;
  std::map<std::string, std::string> id_csv, bias_csv;   // file name, text
  spice::RunFigures run;
};

DeviceRun run_devices(const kit::Kit& kit, const Corner& corner, const std::vector<std::string>& names,
                      const fs::path& build, const spice::PoolOptions& options, const std::string& command);

// FITS FILE
// BUILD/devices/CORNER/fits.toml holds its corner and, per device, the command that fitted it, its
// drive law and its off-current laws. Its last line is the SHA-256 of every line before it, and every
// reader checks it, so that a file cut anywhere or changed after it was written is refused.
struct DeviceFits {
  std::string command;
  DriveLaw drive;
  std::vector<OffLaw> off;
};
struct FitsFile {
  std::string corner;
  std::map<std::string, DeviceFits> devices;   // by device name
};
std::string fits_text(const FitsFile& fits, const std::string& command);
// Every key is checked for its type and every number for being finite; name is the file's path
FitsFile parse_fits(const std::string& text, const std::string& name);
FitsFile read_fits(const fs::path& path);
// The run's devices, each with the run's command, in place of the same devices' earlier fits
void merge_fits(FitsFile& fits, const DeviceRun& run, const std::string& command);

}  // namespace zeflop::device

#pragma once

#include <string>
#include <vector>

namespace zeflop::device {

// Relative errors (model / data - 1) over a fit's or a playback's points
struct Residuals {
  double worst = 0;        // largest magnitude, with its sign
  double median = 0;       // median magnitude
  double rms = 0;
  std::size_t count = 0;
  std::string worst_at;    // where the worst one lies
};

struct ErrorPoint {
  double error = 0;        // relative
  std::string where;
};

// Worst by magnitude, median magnitude and rms; an empty list or a non-finite error throws
Residuals summarise(const std::vector<ErrorPoint>& points);

// DRIVE LAW
// Id = K (W/L) (V - Vth)^alpha at Vgs = Vds = V, fitted on V from vmin to vmax
struct DriveSample {
  double width = 0;   // um
  double v = 0;       // V
  double id = 0;      // A
};

struct DriveLaw {
  double k = 0, vth = 0, alpha = 0;   // A, V, 1
  double length = 0.15;               // um
  double vmin = 0, vmax = 0;
  Residuals residuals;
  double current(double width, double v) const;
};

DriveLaw fit_drive(const std::vector<DriveSample>& samples, double vmin, double vmax, double length);

// OFF-CURRENT LAW
// I0 (W/L) exp(eta Vds / (n vT)) (1 - exp(-Vds / vT)) + A (W/L) (Vds - E) exp(-B / (Vds - E)) above E,
// with the second term zero below E. slope holds eta / (n vT), which one sweep over Vds cannot split.
struct OffSample {
  double vds = 0;     // V
  double id = 0;      // A
};

struct OffLaw {
  double width = 0, length = 0.15;    // um
  double i0 = 0, slope = 0;           // A, 1/V
  double a = 0, b = 0, e = 0;         // A/V, V, V
  double vt = 0;                      // V
  double vmin = 0, vmax = 0;
  bool drain_term = true;             // false: the subthreshold term alone
  Residuals residuals;
  double current(double vds) const;
};

OffLaw fit_off(const std::vector<OffSample>& samples, double width, double length, double temp, double vmin,
               double vmax, bool drain_term = true);

// The off-current of one width from per-width laws sorted by width: its own law, else the currents
// of the two on either side, linear in width
double off_current_at(const std::vector<OffLaw>& laws, double width, double vds);

// Thermal voltage kT/q at a temperature in C
double thermal_voltage(double temp);

}  // namespace zeflop::device

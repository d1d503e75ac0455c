#include "cell/energy.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace zeflop::cell {

double median(std::vector<double> values) {
  if (values.empty()) throw std::runtime_error("median of no values");
  for (double v : values)
    if (!std::isfinite(v)) throw std::runtime_error("median of a non-finite value");
  std::sort(values.begin(), values.end());
  const std::size_t n = values.size();
  return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

double leakage_power(const std::vector<Window>& windows, double vdd) {
  std::vector<double> powers;
  for (const auto& w : windows) powers.push_back(w.i_end * vdd);
  return median(powers);
}

double event_energy(const Window& window, double vdd, double p_leak, double duration, double load, Output output) {
  double energy = window.q_switch * vdd - p_leak * duration;
  if (output == Output::rises) energy -= 0.5 * load * vdd * vdd;
  if (!std::isfinite(energy)) throw std::runtime_error("event energy is not finite");
  return energy;
}

double liberty_energy(double event, double vdd, double load, Output output) {
  if (output != Output::falls) return event;
  return event - 0.5 * load * vdd * vdd;
}

double blend(double a, double p_toggle, double p_clk) { return a * p_toggle + (1.0 - a) * p_clk; }

}  // namespace zeflop::cell

#include "cell/bench.h"

#include <cmath>
#include <map>
#include <stdexcept>

#include <fmt/format.h>

#include "cell/bench_detail.h"

namespace zeflop::cell {

using detail::num;
using detail::periodic_clock;
using detail::sequence_table;
using detail::value;
using detail::with_data;

// D toggling on every cycle at a clock of one slot a half period: the cell's supply charge over
// full_rate_cycles whole cycles, from half a slot before the rise at 7 per
spice::Table full_rate_table(const Setup& setup, double slew, double load) {
  auto table = sequence_table(setup, "full_rate", slew, load, 15, full_rate_stimulus(setup.cell));
  const double from = 6.5 * setup.slot, to = from + 2 * full_rate_cycles * setup.slot;
  table.vars["from"] = num(from);
  table.vars["to"] = num(to);
  table.vars["to_tail"] = num(to - 1e-9);
  table.results = {"q_cycles", "i_cycles", "v_6", "v_8", "v_10", "v_12", "v_14"};
  table.points = {{}};
  return table;
}

Stimulus full_rate_stimulus(const Cell& cell) {
  std::vector<Step> data;
  for (double at = 3.5; at < 15; at += 2) data.push_back({at, "", data.size() % 2 ? "0" : "1"});
  return with_data(periodic_clock(cell, 15), cell, data, "0");
}

double full_rate_energy(const Cell& cell, const spice::Values& values, double vdd, double slot, double leakage) {
  const std::vector<double> times{6, 8, 10, 12, 14};
  const auto stored = stored_at(cell, full_rate_stimulus(cell), times);
  std::map<std::string, double> volts;
  std::map<std::string, bool> expected;
  for (std::size_t n = 0; n < times.size(); ++n) {
    const std::string name = fmt::format("Q at {} slots", times[n]);
    if (!stored[n]) throw std::runtime_error("full-rate run: the stimulus stores nothing by " + name);
    volts[name] = value(values, fmt::format("v_{}", times[n]));
    expected[name] = *stored[n];
  }
  auto readback = check_levels(volts, expected, vdd);
  if (!readback.ok) throw ReadbackError("full-rate run: Q does not toggle on every cycle: " + readback.detail);
  const double charge = -value(values, "q_cycles");
  const double energy = charge * vdd / full_rate_cycles - leakage * 2 * slot;
  if (!std::isfinite(energy)) throw std::runtime_error(fmt::format("full-rate run: energy per cycle {} is not finite", energy));
  return energy;
}

}  // namespace zeflop::cell

#include "cell/bench.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "cell/bench_detail.h"

namespace zeflop::cell {

using detail::common_vars;
using detail::num;
using detail::table_name;
using detail::value;

namespace {

// Q after each arc slot: captured 0 in slot 1, 1 in slot 6 and 0 again in slot 11
bool arc_q_after(int slot) { return slot >= 6 && slot <= 10; }

}  // namespace

// ARC AND EVENT ENERGY
spice::Table arc_table(const Setup& setup, std::size_t slew_index) {
  const double vdd = setup.corner.vdd;
  const double per = arc_period;
  spice::Table table;
  table.name = table_name(setup, fmt::format("arc.slew{}", slew_index));
  table.deck_template = setup.decks / "arc.sp";
  table.vars = common_vars(setup);
  table.vars["slew0"] = num(setup.slews[slew_index]);
  table.vars["load0"] = num(setup.loads.front());
  table.vars["period"] = num(per);
  table.vars["step"] = "5p";
  table.vars["stop"] = num(arc_slots * per);
  table.vars["half"] = num(setup.delay_threshold * vdd);
  table.vars["low"] = num(setup.slew_low * vdd);
  table.vars["high"] = num(setup.slew_high * vdd);
  table.vars["t6"] = num(6 * per);
  table.vars["t11"] = num(11 * per);

  // The end current is averaged over the window's last nanosecond, because the trapezoidal
  // integrator leaves step-to-step ringing of some nA in the instantaneous current
  std::string measures;
  for (int k = 2; k < arc_slots; ++k) {
    measures += fmt::format("meas tran q_{} integ i(vsup) from={} to={}\n", k, num(k * per), num((k + 1) * per));
    measures += fmt::format("meas tran i_{} avg i(vsup) from={} to={}\n", k, num((k + 1) * per - 1e-9), num((k + 1) * per));
    measures += fmt::format("meas tran v_{} find v({}) at={}\n", k, table.vars["output_net"], num((k + 1) * per - 1e-12));
  }
  measures.pop_back();
  table.vars["energy_measures"] = measures;

  table.results = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  for (int k = 2; k < arc_slots; ++k)
    for (const char* prefix : {"q_", "i_", "v_"}) table.results.push_back(prefix + std::to_string(k));
  for (double load : setup.loads)
    table.points.push_back({{"slew", num(setup.slews[slew_index])}, {"load", num(load)}});
  return table;
}

ArcPoint arc_point(const spice::Values& values, double slew, double load, double vdd) {
  ArcPoint point;
  point.slew = slew;
  point.load = load;
  point.cell_rise = value(values, "cell_rise");
  point.cell_fall = value(values, "cell_fall");
  point.rise_transition = value(values, "rise_transition");
  point.fall_transition = value(values, "fall_transition");
  point.windows.resize(arc_slots);

  std::map<std::string, double> volts;
  std::map<std::string, bool> expected;
  for (int k = 2; k < arc_slots; ++k) {
    point.windows[k].q_switch = -value(values, fmt::format("q_{}", k));
    point.windows[k].i_end = -value(values, fmt::format("i_{}", k));
    volts[fmt::format("Q after slot {}", k)] = value(values, fmt::format("v_{}", k));
    expected[fmt::format("Q after slot {}", k)] = arc_q_after(k);
  }
  auto readback = check_levels(volts, expected, vdd);
  if (!readback.ok)
    throw std::runtime_error(fmt::format("arc point slew {:.4g} ns load {:.4g} fF: {}", slew * 1e9, load * 1e15, readback.detail));
  return point;
}

void book_energies(const Setup& setup, const std::vector<std::vector<ArcPoint>>& grid, Result& result) {
  const double vdd = setup.corner.vdd;
  const std::size_t rows = grid.size();

  // median leakage per slot over every point of the grid
  for (int k = 2; k < arc_slots; ++k) {
    std::vector<Window> windows;
    for (const auto& row : grid)
      for (const auto& point : row) windows.push_back(point.windows[k]);
    result.slot_leakage[k] = leakage_power(windows, vdd);
  }

  auto energy = [&](const ArcPoint& point, int k) {
    Output output = k == 6 ? Output::rises : k == 11 ? Output::falls : Output::none;
    return event_energy(point.windows[k], vdd, result.slot_leakage.at(k), arc_period, point.load, output);
  };
  auto row_median = [&](std::size_t i, int k) {
    std::vector<double> values;
    for (const auto& point : grid[i]) values.push_back(energy(point, k));
    return median(values);
  };

  result.toggle_rise.assign(rows, {});
  result.toggle_fall.assign(rows, {});
  result.output_rise_power.assign(rows, {});
  result.output_fall_power.assign(rows, {});
  for (std::size_t i = 0; i < rows; ++i) {
    result.clock_fall_held_q0.push_back(row_median(i, 2));
    result.clock_rise_held_q0.push_back(row_median(i, 3));
    result.data_rise.push_back(row_median(i, 4));
    result.fall_toggle_to1.push_back(row_median(i, 5));
    result.clock_fall_held_q1.push_back(row_median(i, 7));
    result.clock_rise_held_q1.push_back(row_median(i, 8));
    result.data_fall.push_back(row_median(i, 9));
    result.fall_toggle_to0.push_back(row_median(i, 10));
    const double r_h = 0.5 * (result.clock_rise_held_q0[i] + result.clock_rise_held_q1[i]);
    const double f_h = 0.5 * (result.clock_fall_held_q0[i] + result.clock_fall_held_q1[i]);
    result.rise_held.push_back(r_h);
    result.fall_held.push_back(f_h);

    // The Q arc carries the toggling CLK rise less the held rise, plus the master's flip
    for (const auto& point : grid[i]) {
      const double e_rise = energy(point, 6);
      const double e_fall = energy(point, 11);
      result.toggle_rise[i].push_back(e_rise);
      result.toggle_fall[i].push_back(e_fall);
      result.output_rise_power[i].push_back(
          liberty_energy(e_rise - r_h + (result.fall_toggle_to1[i] - f_h), vdd, point.load, Output::rises));
      result.output_fall_power[i].push_back(
          liberty_energy(e_fall - r_h + (result.fall_toggle_to0[i] - f_h), vdd, point.load, Output::falls));
    }
  }
}

}  // namespace zeflop::cell

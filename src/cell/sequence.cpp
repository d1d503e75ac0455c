#include "cell/bench.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>

#include <fmt/format.h>

#include "cell/bench_detail.h"

namespace zeflop::cell {

using detail::common_vars;
using detail::num;
using detail::table_name;
using detail::value;

namespace {

// The clock and data nets of the deck's sources, named after the cell's pins
void pin_nets(const Setup& setup, spice::Table& table) {
  table.vars["clock_net"] = detail::lower(setup.cell.clock().name);
  for (const auto& pin : setup.cell.pins)
    if (pin.role == "data") table.vars["data_net"] = detail::lower(pin.name);
}

}  // namespace

// WINDOWED SEQUENCES
// A fixed stimulus at one slew and load, with the slot edges t1, t2, ... and their last
// nanoseconds t1_tail, t2_tail, ... for the deck's integ and avg measures
spice::Table sequence_table(const Setup& setup, const std::string& bench, double slew, double load, int slots) {
  const double per = setup.slot;
  if (!(slew / setup.slew_span < per))
    throw std::runtime_error(fmt::format("{} bench: the {:.4g} ns ramp of the {:.4g} ns slew does not fit the {:g} ns slot",
                                         bench, slew / setup.slew_span * 1e9, slew * 1e9, per * 1e9));
  spice::Table table;
  table.name = table_name(setup, bench);
  table.deck_template = setup.decks / (bench + ".sp");
  table.vars = common_vars(setup);
  table.vars["slew"] = num(slew);
  table.vars["load"] = num(load);
  table.vars["period"] = num(per);
  table.vars["step"] = num(bench_step(setup, bench).cap(slew / setup.slew_span));
  table.vars["step_options"] = bench_step(setup, bench).options();
  table.vars["stop"] = num(slots * per);
  for (int k = 1; k <= slots; ++k) {
    table.vars[fmt::format("t{}", k)] = num(k * per);
    table.vars[fmt::format("t{}_tail", k)] = num(k * per - 1e-9);
  }
  return table;
}

// The third CLK rise (5 per) and the fall after it (6 per), with D held at 0 and at 1
spice::Table held_table(const Setup& setup, double slew, double load) {
  auto table = sequence_table(setup, "held", slew, load, 8);
  table.results = {"q_rise", "i_rise", "q_fall", "i_fall", "v_output"};
  table.points = {{{"d", "0"}}, {{"d", "1"}}};
  return table;
}

spice::Table data_low_table(const Setup& setup, double slew, double load) {
  auto table = sequence_table(setup, "data_low", slew, load, 6);
  table.results = {"q_clock_fall", "i_clock_fall", "q_data", "i_data", "q_clock_rise", "i_clock_rise",
                   "q_next_fall", "i_next_fall", "v_output"};
  table.points = {{}};
  return table;
}

// Held cycles after a toggle: the first fall after it (6 per) and the last (20 per), with Q toggled
// to 1 (D rising) and to 0 (D falling); with back = 1, D moves back before the first fall, which
// is then a flip right after a toggle
spice::Table history_table(const Setup& setup, double slew, double load) {
  auto table = sequence_table(setup, "history", slew, load, 21);
  pin_nets(setup, table);
  table.results = {"q_first", "i_first", "q_last", "i_last", "v_toggled", "v_output"};
  table.points = {{{"d0", "0"}, {"back", "0"}}, {{"d0", "1"}, {"back", "0"}}, {{"d0", "0"}, {"back", "1"}},
                  {{"d0", "1"}, {"back", "1"}}};
  return table;
}

// D toggling on every cycle at a clock of one slot a half period: the cell's supply charge over
// full_rate_cycles whole cycles, from half a slot before the rise at 7 per
spice::Table full_rate_table(const Setup& setup, double slew, double load) {
  auto table = sequence_table(setup, "full_rate", slew, load, 15);
  pin_nets(setup, table);
  const double from = 6.5 * setup.slot, to = from + 2 * full_rate_cycles * setup.slot;
  table.vars["from"] = num(from);
  table.vars["to"] = num(to);
  table.vars["to_tail"] = num(to - 1e-9);
  table.results = {"q_cycles", "i_cycles", "v_6", "v_8", "v_10", "v_12", "v_14"};
  table.points = {{}};
  return table;
}

double full_rate_energy(const spice::Values& values, double vdd, double slot, double leakage) {
  std::map<std::string, double> volts;
  std::map<std::string, bool> expected;
  for (int k = 6; k <= 14; k += 2) {
    const std::string name = fmt::format("Q at {} slots", k);
    volts[name] = value(values, fmt::format("v_{}", k));
    expected[name] = k % 4 == 2;
  }
  auto readback = check_levels(volts, expected, vdd);
  if (!readback.ok) throw ReadbackError("full-rate run: Q does not toggle on every cycle: " + readback.detail);
  const double charge = -value(values, "q_cycles");
  const double energy = charge * vdd / full_rate_cycles - leakage * 2 * slot;
  if (!std::isfinite(energy)) throw std::runtime_error(fmt::format("full-rate run: energy per cycle {} is not finite", energy));
  return energy;
}

}  // namespace zeflop::cell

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

// STIMULI
namespace detail {

const std::string& data_pin(const Cell& cell) {
  for (const auto& pin : cell.pins)
    if (pin.role == "data") return pin.name;
  throw std::runtime_error(cell.name + ": no pin with the role data");
}

std::vector<Step> periodic_clock(const Cell& cell, int slots) {
  std::vector<Step> steps;
  for (int k = 1; k < slots; ++k) steps.push_back({double(k), cell.clocked_on, k % 2 ? "1" : "0"});
  return steps;
}

Stimulus with_data(std::vector<Step> clock, const Cell& cell, std::vector<Step> data, const std::string& start) {
  Stimulus stimulus;
  stimulus.steps = std::move(clock);
  for (auto& step : data) step.pin = data_pin(cell);
  stimulus.steps.insert(stimulus.steps.end(), data.begin(), data.end());
  stimulus.start[cell.clocked_on] = "0";
  stimulus.start[data_pin(cell)] = start;
  return stimulus;
}

}  // namespace detail

using detail::data_pin;

// WINDOWED SEQUENCES
spice::Table detail::sequence_table(const Setup& setup, const std::string& bench, double slew, double load, int slots,
                                    const Stimulus& stimulus) {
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
  table.vars["sources"] = source_block(setup.cell, stimulus);
  table.vars["clock_net"] = detail::lower(setup.cell.clocked_on);
  table.vars["data_net"] = detail::lower(data_pin(setup.cell));
  check_ports(setup, table);
  return table;
}

}  // namespace zeflop::cell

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

// LEAKAGE
spice::Table leakage_table(const Setup& setup) {
  spice::Table table;
  table.name = table_name(setup, "leakage");
  table.deck_template = setup.decks / "leakage.sp";
  table.vars = common_vars(setup);
  table.vars["edge"] = "100p";
  table.vars["step"] = "10p";
  table.vars["hold"] = "10u";
  table.vars["max_step"] = "500n";

  std::string readback;
  for (std::size_t n = 0; n < setup.cell.storage.size(); ++n)
    readback += fmt::format("meas tran s_{} find v(xdut.{}) at={{{{hold}}}}\n", n, setup.cell.storage[n].node);
  if (!readback.empty()) readback.pop_back();
  table.vars["readback"] = spice::render(readback, {{"hold", table.vars["hold"]}});

  table.results = {"i_supply", "i_clock", "i_data", "v_output"};
  for (std::size_t n = 0; n < setup.cell.storage.size(); ++n) table.results.push_back(fmt::format("s_{}", n));

  const auto& clock = setup.cell.clock().name;
  const auto& output = setup.cell.output().name;
  for (const auto& state : setup.cell.states()) {
    spice::Point point;
    point["clk"] = state.values.at(clock) ? "1" : "0";
    point["q"] = state.values.at(output) ? "1" : "0";
    for (const auto& input : setup.cell.inputs())
      if (input != clock) point["d"] = state.values.at(input) ? "1" : "0";
    table.points.push_back(point);
  }
  return table;
}

LeakageState leakage_state(const Setup& setup, const Cell::State& state, const spice::Values& values) {
  const double vdd = setup.corner.vdd;
  const auto& clock = setup.cell.clock().name;
  double clock_volts = state.values.at(clock) ? vdd : 0.0;
  double data_volts = 0.0;
  for (const auto& input : setup.cell.inputs())
    if (input != clock) data_volts = state.values.at(input) ? vdd : 0.0;

  std::map<std::string, double> volts;
  std::map<std::string, bool> expected;
  volts[setup.cell.output().name] = value(values, "v_output");
  expected[setup.cell.output().name] = state.values.at(setup.cell.output().name);
  auto levels = setup.cell.storage_levels(state.values);
  for (std::size_t n = 0; n < setup.cell.storage.size(); ++n) {
    const auto& node = setup.cell.storage[n].node;
    volts[node] = value(values, fmt::format("s_{}", n));
    expected[node] = levels.at(node);
  }
  auto readback = check_levels(volts, expected, vdd);
  if (!readback.ok) throw std::runtime_error("leakage state " + state.when + " does not read back: " + readback.detail);

  LeakageState result;
  result.when = state.when;
  result.supply_power = -vdd * value(values, "i_supply");
  result.power = result.supply_power - clock_volts * value(values, "i_clock") - data_volts * value(values, "i_data");
  return result;
}

}  // namespace zeflop::cell

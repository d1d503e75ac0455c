#include "cell/bench.h"

#include <map>
#include <stdexcept>

#include <fmt/format.h>

#include "cell/bench_detail.h"
#include "kit/netlist.h"

namespace zeflop::cell {

using detail::common_vars;
using detail::lower;
using detail::num;
using detail::table_name;
using detail::value;

namespace {

std::string data_pin(const Cell& cell) {
  std::vector<std::string> data;
  for (const auto& input : cell.inputs())
    if (input != cell.clock().name) data.push_back(input);
  if (data.size() != 1)
    throw std::runtime_error(fmt::format("{}: the leakage benches drive the clock and one data pin, and the cell has {} other inputs",
                                         cell.name, data.size()));
  return data.front();
}

spice::Point state_point(const Setup& setup, const Cell::State& state) {
  spice::Point point;
  point["clk"] = state.values.at(setup.cell.clock().name) ? "1" : "0";
  point["d"] = state.values.at(data_pin(setup.cell)) ? "1" : "0";
  point["q"] = state.values.at(setup.cell.output().name) ? "1" : "0";
  return point;
}

std::vector<std::string> readback_results(const Setup& setup) {
  std::vector<std::string> results = {"i_supply", "i_clock", "i_data", "v_output"};
  for (std::size_t n = 0; n < setup.cell.storage.size(); ++n) results.push_back(fmt::format("s_{}", n));
  return results;
}

// D carries the stored value through one CLK pulse; CLK then takes its state level, and D moves last
Stimulus clock_in(const Cell& cell, bool dc) {
  const std::string data = data_pin(cell);
  Stimulus stimulus;
  stimulus.unit = "n";
  stimulus.ramp = "edge";
  stimulus.steps = {{2, cell.clocked_on, "1"}, {4, cell.clocked_on, "0"}, {5, cell.clocked_on, "cv"}, {6, data, "dv"}};
  stimulus.start = {{cell.clocked_on, "0"}, {data, "qv"}};
  if (dc) stimulus.dc = {{cell.clocked_on, "cv"}, {data, "dv"}};
  return stimulus;
}

std::map<std::string, std::string> bench_vars(const Setup& setup, bool dc) {
  const std::string data = data_pin(setup.cell);
  auto vars = common_vars(setup);
  vars["sources"] = source_block(setup.cell, clock_in(setup.cell, dc));
  vars["clock_net"] = lower(setup.cell.clock().name);
  vars["data_net"] = lower(data);
  vars["edge"] = "100p";
  vars["step"] = num(bench_step(setup, "leakage").cap(100e-12));
  vars["step_options"] = bench_step(setup, "leakage").options();
  return vars;
}

std::string join(const std::vector<std::string>& lines) {
  std::string text;
  for (const auto& line : lines) text += (text.empty() ? "" : "\n") + line;
  return text;
}

}  // namespace

// NETS
std::vector<std::string> internal_nets(const std::filesystem::path& netlist, const std::string& subckt) {
  return kit::read_subckt(netlist, subckt).internal_nets();
}

// SETTLED LEAKAGE
spice::Table leakage_table(const Setup& setup) {
  spice::Table table;
  table.name = table_name(setup, "leakage");
  table.deck_template = setup.decks / "leakage.sp";
  table.vars = bench_vars(setup, true);
  table.vars["clock_in"] = "10n";

  std::vector<std::string> nets;
  for (const auto& net : internal_nets(setup.netlist, setup.cell.name)) nets.push_back("xdut." + lower(net));
  for (const auto& pin : setup.cell.pins)
    if (pin.direction == "output") nets.push_back(lower(pin.name));

  std::vector<std::string> params, nodesets, clear, capture, alter;
  for (std::size_t k = 0; k < nets.size(); ++k) {
    params.push_back(fmt::format(".param guess_{}=0", k));
    nodesets.push_back(fmt::format(".nodeset v({})={{guess_{}}}", nets[k], k));
    clear.push_back(fmt::format("alterparam guess_{}=0", k));
    capture.push_back(fmt::format("let end_{0} = v({1})[length(v({1}))-1]", k, nets[k]));
    alter.push_back(fmt::format("alterparam guess_{0} = $&end_{0}", k));
  }
  capture.insert(capture.end(), alter.begin(), alter.end());
  table.vars["guess_params"] = join(params);
  table.vars["nodesets"] = join(nodesets);
  table.vars["clear_guess"] = join(clear);
  table.vars["capture"] = join(capture);

  std::vector<std::string> readback;
  for (std::size_t n = 0; n < setup.cell.storage.size(); ++n) {
    readback.push_back(fmt::format("let s_{} = v(xdut.{})", n, lower(setup.cell.storage[n].node)));
    readback.push_back(fmt::format("print s_{}", n));
  }
  table.vars["readback"] = join(readback);

  table.results = readback_results(setup);
  for (const auto& state : setup.cell.states()) table.points.push_back(state_point(setup, state));
  check_ports(setup, table);
  return table;
}

// HOLD
spice::Table leakage_hold_table(const Setup& setup, const std::vector<Cell::State>& states, double hold) {
  spice::Table table;
  table.name = table_name(setup, "leakage_hold");
  table.deck_template = setup.decks / "leakage_hold.sp";
  table.vars = bench_vars(setup, false);
  table.vars["hold"] = num(hold);
  // Caps of hold / 100 and hold / 10000 moved 10 ms figures by under 0.01% at 1.8 V and 0.4% at 1.2 V
  table.vars["max_step"] = num(hold / 1000);

  std::vector<std::string> readback;
  for (std::size_t n = 0; n < setup.cell.storage.size(); ++n)
    readback.push_back(fmt::format("meas tran s_{} find v(xdut.{}) at={}", n, lower(setup.cell.storage[n].node), num(hold)));
  table.vars["readback"] = join(readback);

  table.results = readback_results(setup);
  for (const auto& state : states) table.points.push_back(state_point(setup, state));
  check_ports(setup, table);
  return table;
}

// POWER OF A STATE
LeakageState leakage_state(const Setup& setup, const Cell::State& state, const spice::Values& values) {
  const double vdd = setup.corner.vdd;
  const double clock_volts = state.values.at(setup.cell.clock().name) ? vdd : 0.0;
  const double data_volts = state.values.at(data_pin(setup.cell)) ? vdd : 0.0;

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

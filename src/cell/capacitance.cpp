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

// CAPACITANCE
spice::Table capacitance_table(const Setup& setup) {
  const double slew = setup.slews[setup.slews.size() / 2];
  spice::Table table;
  table.name = table_name(setup, "capacitance");
  table.deck_template = setup.decks / "capacitance.sp";
  table.vars = common_vars(setup);
  table.vars["slew"] = num(slew);
  table.vars["step"] = num(bench_step(setup, "capacitance").cap(slew / setup.slew_span));
  table.vars["step_options"] = bench_step(setup, "capacitance").options();
  table.vars["stop"] = num(8e-9 + slew / setup.slew_span + 4e-9);
  std::string data;
  for (const auto& pin : setup.cell.pins)
    if (pin.role == "data") data = pin.name;
  if (data.empty()) throw std::runtime_error(setup.cell.name + ": no pin with the role data");
  const std::string clock = setup.cell.clocked_on;
  Stimulus stimulus;
  stimulus.unit = "n";
  stimulus.steps = {{1, clock, "1"}, {3, clock, "0"}, {4, clock, "ck0"}, {8, clock, "ck1"}, {4, data, "d0"}, {8, data, "d1"}};
  table.vars["sources"] = source_block(setup.cell, stimulus);
  table.vars["clock_net"] = detail::lower(clock);
  table.vars["data_net"] = detail::lower(data);
  table.results = {"q_clock", "q_data"};
  for (const char* pin : {"clock", "data"})
    for (int from : {0, 1})
      for (int side : {0, 1}) {
        spice::Point point;
        bool clock = std::string(pin) == "clock";
        point["ck0"] = std::to_string(clock ? from : side);
        point["ck1"] = std::to_string(clock ? 1 - from : side);
        point["d0"] = std::to_string(clock ? side : from);
        point["d1"] = std::to_string(clock ? side : 1 - from);
        table.points.push_back(point);
      }
  check_ports(setup, table);
  return table;
}

}  // namespace zeflop::cell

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
  return table;
}

}  // namespace zeflop::cell

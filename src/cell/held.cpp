#include "cell/bench.h"

#include "cell/bench_detail.h"

namespace zeflop::cell {

using detail::periodic_clock;
using detail::sequence_table;
using detail::with_data;

// The third CLK rise (5 per) and the fall after it (6 per), with D held at 0 and at 1
spice::Table held_table(const Setup& setup, double slew, double load) {
  auto table = sequence_table(setup, "held", slew, load, 8, with_data(periodic_clock(setup.cell, 8), setup.cell, {}, "dv"));
  table.results = {"q_rise", "i_rise", "q_fall", "i_fall", "v_output"};
  table.points = {{{"d", "0"}}, {{"d", "1"}}};
  return table;
}

}  // namespace zeflop::cell

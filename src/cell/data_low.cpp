#include "cell/bench.h"

#include "cell/bench_detail.h"

namespace zeflop::cell {

using detail::sequence_table;
using detail::with_data;

spice::Table data_low_table(const Setup& setup, double slew, double load) {
  const std::vector<Step> clock{{1, setup.cell.clocked_on, "1"}, {2, setup.cell.clocked_on, "0"},
                                {4, setup.cell.clocked_on, "1"}, {5, setup.cell.clocked_on, "0"}};
  auto table = sequence_table(setup, "data_low", slew, load, 6, with_data(clock, setup.cell, {{3, "", "1"}}, "0"));
  table.results = {"q_clock_fall", "i_clock_fall", "q_data", "i_data", "q_clock_rise", "i_clock_rise",
                   "q_next_fall", "i_next_fall", "v_output"};
  table.points = {{}};
  return table;
}

}  // namespace zeflop::cell

#include "cell/bench.h"

#include "cell/bench_detail.h"

namespace zeflop::cell {

using detail::periodic_clock;
using detail::sequence_table;
using detail::with_data;

// Held cycles after a toggle: the first fall after it (6 per) and the last (20 per), with Q toggled
// to 1 (D rising) and to 0 (D falling); with back = 1, D moves back before the first fall, which
// is then a flip right after a toggle
spice::Table history_table(const Setup& setup, double slew, double load) {
  auto table = sequence_table(setup, "history", slew, load, 21,
                              with_data(periodic_clock(setup.cell, 21), setup.cell,
                                        {{3.5, "", "(1-d0)"}, {5.5, "", "((1-back)*(1-d0)+back*d0)"}}, "d0"));
  table.results = {"q_first", "i_first", "q_last", "i_last", "v_toggled", "v_output"};
  table.points = {{{"d0", "0"}, {"back", "0"}}, {{"d0", "1"}, {"back", "0"}}, {{"d0", "0"}, {"back", "1"}},
                  {{"d0", "1"}, {"back", "1"}}};
  return table;
}

}  // namespace zeflop::cell

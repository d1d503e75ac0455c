#include <cmath>
#include <iostream>

#include <gtest/gtest.h>

#include "cell/bench.h"

using namespace zeflop;

// CLOCK-FALL HISTORY
// A second simulation with a periodic clock: Q toggles, then held cycles follow. Its first fall
// must be the characterisation's f_a and its last fall, eight held cycles on, its f_h, as booked
// for the CK slew 0.0531 ns row at the middle load of the grid, where the arc bench runs every
// event. Where D moves back before the first fall, that fall must be the booked f_ta. The
// characterisation is the one make libraries ran, so its tables come from the cache.
TEST(History, EightHeldCyclesAfterAToggle) {
  auto setup = cell::load_setup("sky130A", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted", "build");
  const std::size_t slew_index = 2, load_index = setup.loads.size() / 2;
  const double slew = setup.slews[slew_index], load = setup.loads[load_index], vdd = setup.corner.vdd;
  spice::PoolOptions options;
  options.jobs = 2;
  options.build_dir = "build";
  options.progress = false;
  const auto booked = cell::characterise(setup, options);
  ASSERT_FALSE(booked.full_grid) << "an event moved with the load, so the arc bench ran over the grid";
  auto results = spice::run_tables({cell::history_table(setup, slew, load)}, options);
  ASSERT_TRUE(results[0].ok) << results[0].error;

  auto fall = [&](const spice::Values& v, const std::string& which) {
    cell::Window w{-v.at("q_" + which), -v.at("i_" + which)};
    return cell::event_energy(w, vdd, w.i_end * vdd, cell::arc_period, load, cell::Output::none);
  };
  struct Case {
    const char* name;
    std::size_t point;
    bool toggled, held;          // Q after the toggle and at the end
    double first, last;          // booked: the first fall after the toggle, the last held fall
    bool history;                // the first fall must lie above the last
  };
  for (const Case& c : {Case{"f_a, Q = 1", 0, true, true, booked.energy("f_a.q1")[slew_index], booked.energy("f_h.q1")[slew_index], true},
                        Case{"f_a, Q = 0", 1, false, false, booked.energy("f_a.q0")[slew_index], booked.energy("f_h.q0")[slew_index], true},
                        Case{"f_ta, master to 0", 2, true, false, booked.energy("f_ta.to0")[slew_index], booked.energy("f_h.q0")[slew_index], false},
                        Case{"f_ta, master to 1", 3, false, true, booked.energy("f_ta.to1")[slew_index], booked.energy("f_h.q1")[slew_index], false}}) {
    SCOPED_TRACE(c.name);
    const auto& v = results[0].points[c.point];
    ASSERT_EQ(v.at("v_toggled") > 0.5 * vdd, c.toggled) << "Q did not toggle";
    ASSERT_EQ(v.at("v_output") > 0.5 * vdd, c.held) << "Q did not end where it should";
    const double first = fall(v, "first"), last = fall(v, "last");
    std::cout << c.name << ": first fall " << first * 1e15 << " fJ against " << c.first * 1e15 << " fJ booked; last fall "
              << last * 1e15 << " fJ against f_h " << c.last * 1e15 << " fJ\n";
    EXPECT_NEAR(c.first, first, 0.01 * std::abs(first));
    EXPECT_NEAR(c.last, last, 0.01 * std::abs(last));
    if (c.history) {
      EXPECT_GT(first - last, 0.02 * std::abs(last)) << "the history is too small here to tell f_a from f_h";
    }
  }
}

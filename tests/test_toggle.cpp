#include <algorithm>
#include <cmath>
#include <iostream>
#include <set>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "arc_points.h"
#include "cell/bench.h"

using namespace zeflop;

namespace {

cell::LoadMove move(const std::string& key, double small, double large) { return {key, 0, small, large}; }

using support::flat_point;

cell::Setup flat_setup() {
  cell::Setup setup;
  setup.cell = cell::load_cell("cells/sky130_fd_sc_hd__dfxtp_1.toml");
  setup.corner = cell::parse_corner("tt_025C_1v80");
  setup.slot = 8e-9;
  setup.slews = {1e-11};
  setup.loads = {1e-15, 2e-15, 4e-15};
  return setup;
}

}  // namespace

// EVENTS AT ONE LOAD
// The step study's 0.2% on energies: 0.21% between the ends of the load axis keeps an event on the
// grid and 0.19% lets it go to one load, whichever end is larger
TEST(LoadMove, JustPastTheBoundInBothOrders) {
  const double e = 20e-15;
  EXPECT_TRUE(cell::stays_on_grid(move("r_h.q0", e, e * 1.0021)));
  EXPECT_FALSE(cell::stays_on_grid(move("r_h.q0", e, e * 1.0019)));
  EXPECT_TRUE(cell::stays_on_grid(move("r_h.q0", e * 1.0021, e)));
  EXPECT_FALSE(cell::stays_on_grid(move("r_h.q0", e * 1.0019, e)));
  EXPECT_TRUE(cell::stays_on_grid(move("d_rise", -e, -e * 1.0021)));
  EXPECT_FALSE(cell::stays_on_grid(move("d_rise", -e, -e * 1.0019)));
  EXPECT_NEAR(move("f_h.q1", e, e * 1.0021).move(), 0.0021, 1e-12);
}

TEST(LoadMove, NoFigureFails) {
  EXPECT_THROW(move("f_h.q0", 0.0, 1e-15).move(), std::runtime_error);
  EXPECT_THROW(move("f_h.q0", std::nan(""), 1e-15).move(), std::runtime_error);
  EXPECT_THROW(move("f_h.q0", 1e-15, INFINITY).move(), std::runtime_error);
  EXPECT_THROW(cell::stays_on_grid(move("f_h.q0", 1e-15, std::nan(""))), std::runtime_error);
}

TEST(GridPlan, AnEventThatMovesTakesTheWholeSequenceOverTheGrid) {
  const double e = 20e-15;
  auto quiet = cell::grid_plan({move("r_h.q0", e, e * 1.0019), move("f_a.q0", e * 1.0019, e)});
  EXPECT_TRUE(quiet.events.empty());
  EXPECT_FALSE(quiet.full);

  // one slew's move is enough, in either order of the rows
  for (bool moving_first : {true, false}) {
    std::vector<cell::LoadMove> moves{move("f_ta.to1", e, e * 1.0019), move("f_ta.to1", e, e * 1.0021)};
    if (moving_first) std::reverse(moves.begin(), moves.end());
    auto plan = cell::grid_plan(moves);
    EXPECT_EQ(plan.events, std::set<std::string>{"f_ta.to1"});
    EXPECT_TRUE(plan.full);
  }

  // the fall after Q rises is in the toggle sequence, which then books it over the grid
  auto in_toggle = cell::grid_plan({move("f_a.q1", e, e * 1.0021), move("d_fall", e, e)});
  EXPECT_EQ(in_toggle.events, std::set<std::string>{"f_a.q1"});
  EXPECT_FALSE(in_toggle.full);
  auto both = cell::grid_plan({move("f_a.q1", e, e * 1.0021), move("f_a.q0", e, e * 1.0021)});
  EXPECT_EQ(both.events, (std::set<std::string>{"f_a.q0", "f_a.q1"}));
  EXPECT_TRUE(both.full);

  // the events that toggle Q are always over the grid, so a move of one of them is not expected
  EXPECT_THROW(cell::grid_plan({move("e_t.rise", e, e)}), std::runtime_error);
  EXPECT_THROW(cell::grid_plan({move("f_t.to1", e, e)}), std::runtime_error);
  EXPECT_THROW(cell::grid_plan({move("f_x", e, e)}), std::runtime_error);
}

// Every booked event is either taken at one load or always over the grid, and the toggle sequence
// books the events that are always over the grid and the fall after Q rises
TEST(ToggleSequence, BooksTheFlipsTheTogglingRisesAndTheFallAfterARise) {
  std::set<std::string> booked, toggled, split;
  for (const auto& slot : cell::arc_sequence())
    if (!slot.key.empty()) booked.insert(slot.key);
  for (const auto& slot : cell::toggle_sequence())
    if (!slot.key.empty()) toggled.insert(slot.key);
  for (const auto& key : cell::one_load_events()) split.insert(key);
  for (const auto& key : cell::grid_only_events()) EXPECT_TRUE(split.insert(key).second) << key << " is in both lists";
  EXPECT_EQ(split, booked);
  std::set<std::string> expected(cell::grid_only_events().begin(), cell::grid_only_events().end());
  expected.insert("f_a.q1");
  EXPECT_EQ(toggled, expected);
  EXPECT_LT(cell::toggle_sequence().size(), cell::arc_sequence().size());
}

// Q from the cell's function over the toggle sequence, and the history of its flips: each follows a
// D edge while CLK was high, after a held rise, and each toggling rise follows its flip
TEST(ToggleSequence, ExpectedLevelsAndHistory) {
  auto cell = cell::load_cell("cells/sky130_fd_sc_hd__dfxtp_1.toml");
  const auto& slots = cell::toggle_sequence();
  auto q = cell::arc_expected_q(cell, slots);
  ASSERT_EQ(q.size(), slots.size());
  const int rise = cell::sequence_slot(slots, "e_t.rise"), fall = cell::sequence_slot(slots, "e_t.fall");
  EXPECT_EQ(q[rise], true);
  EXPECT_EQ(q[rise - 1], false);
  EXPECT_EQ(q[fall], false);
  EXPECT_EQ(q[fall - 1], true);
  for (const char* flip : {"f_t.to1", "f_t.to0"}) {
    SCOPED_TRACE(flip);
    const int at = cell::sequence_slot(slots, flip);
    EXPECT_TRUE(slots[at].role == "clock" && !slots[at].level);
    EXPECT_TRUE(slots[at - 1].role == "data");
    EXPECT_TRUE(slots[at - 2].role == "clock" && slots[at - 2].level);
    EXPECT_EQ(q[at - 2], q[at - 3]) << "the rise before the D edge is held";
    EXPECT_EQ(slots[at + 1].key.substr(0, 3), "e_t");
  }
  EXPECT_THROW(cell::sequence_slot(slots, "r_h.q0"), std::runtime_error);
}

// BOOKING
// The grid's points carry toggle_sequence and the one-load points arc_sequence: e_t and f_t come
// from the grid's median over the loads, everything else from the one-load point of its row
TEST(ToggleBooking, EventsAtOneLoadAndOverTheGrid) {
  auto setup = flat_setup();
  const double vdd = setup.corner.vdd;
  std::vector<std::vector<cell::ArcPoint>> grid(1);
  for (double flip : {30e-15, 10e-15, 20e-15}) grid[0].push_back(flat_point(cell::toggle_sequence(), 1e-15, 5e-15, {{"f_t.to1", flip}}));
  std::vector<cell::ArcPoint> one_load{flat_point(cell::arc_sequence(), 2e-15, 7e-15, {{"r_h.q0", 11e-15}, {"f_t.to1", 99e-15}})};

  cell::Result result;
  cell::book_energies(setup, grid, one_load, {}, result);
  EXPECT_NEAR(result.energy("r_h.q0")[0], 11e-15 * vdd, 1e-21);
  EXPECT_NEAR(result.energy("r_h.q1")[0], 7e-15 * vdd, 1e-21);
  EXPECT_NEAR(result.energy("f_a.q0")[0], 7e-15 * vdd, 1e-21);
  EXPECT_NEAR(result.energy("d_rise")[0], 7e-15 * vdd, 1e-21);
  EXPECT_NEAR(result.energy("f_t.to1")[0], 20e-15 * vdd, 1e-21) << "f_t is the grid's median, not the one-load figure";
  EXPECT_NEAR(result.energy("f_t.to0")[0], 5e-15 * vdd, 1e-21);
  EXPECT_NEAR(result.output_energy("e_t.rise")[0][0], 5e-15 * vdd - 0.5 * 1e-15 * vdd * vdd, 1e-21);
  ASSERT_EQ(result.power.at({"Q", "CLK", ""}).rise[0].size(), 3u);

  // The Q arc of a point: E_t - r_h + (f_t - f_h) + (f_a - f_h), rise and fall
  const double r_h = 0.5 * (11e-15 + 7e-15) * vdd, f_h = 7e-15 * vdd, f_a = 7e-15 * vdd, f_t = 20e-15 * vdd;
  const double e_rise = 5e-15 * vdd - 0.5 * 1e-15 * vdd * vdd;
  EXPECT_NEAR(result.power.at({"Q", "CLK", ""}).rise[0][0], e_rise - r_h + (f_t - f_h) + (f_a - f_h), 1e-21);
}

TEST(ToggleBooking, AnEventKeptOnTheGridNeedsTheWholeSequenceThere) {
  auto setup = flat_setup();
  std::vector<std::vector<cell::ArcPoint>> toggle_grid(1), full_grid(1);
  for (double load : setup.loads) {
    toggle_grid[0].push_back(flat_point(cell::toggle_sequence(), load, 5e-15));
    full_grid[0].push_back(flat_point(cell::arc_sequence(), load, 5e-15, {{"r_h.q0", load * 10}}));
  }
  std::vector<cell::ArcPoint> one_load{flat_point(cell::arc_sequence(), 2e-15, 7e-15)};
  cell::Result result;
  EXPECT_THROW(cell::book_energies(setup, toggle_grid, one_load, {"r_h.q0"}, result), std::runtime_error);

  cell::Result kept;
  cell::book_energies(setup, full_grid, one_load, {"r_h.q0"}, kept);
  EXPECT_NEAR(kept.energy("r_h.q0")[0], 2e-14 * setup.corner.vdd, 1e-21) << "the median over the loads";
  EXPECT_NEAR(kept.energy("r_h.q1")[0], 7e-15 * setup.corner.vdd, 1e-21);

  // f_a.q1 kept on the grid comes from the toggle bench's median over the loads
  std::vector<std::vector<cell::ArcPoint>> moving(1);
  for (double charge : {9e-15, 3e-15, 6e-15})
    moving[0].push_back(flat_point(cell::toggle_sequence(), 1e-15, 5e-15, {{"f_a.q1", charge}}));
  cell::Result from_toggle;
  cell::book_energies(setup, moving, one_load, {"f_a.q1"}, from_toggle);
  EXPECT_NEAR(from_toggle.energy("f_a.q1")[0], 6e-15 * setup.corner.vdd, 1e-21);
  EXPECT_NEAR(from_toggle.energy("f_a.q0")[0], 7e-15 * setup.corner.vdd, 1e-21);

  cell::Result short_rows;
  EXPECT_THROW(cell::book_energies(setup, toggle_grid, {}, {}, short_rows), std::runtime_error)
      << "the toggle grid alone has no held events";
  std::vector<cell::ArcPoint> two_rows = one_load;
  two_rows.push_back(one_load.front());
  EXPECT_THROW(cell::book_energies(setup, toggle_grid, two_rows, {}, short_rows), std::runtime_error);
}

TEST(ToggleBooking, LeakageMedianOfOneSequence) {
  std::vector<cell::ArcPoint> mixed{flat_point(cell::arc_sequence(), 1e-15, 5e-15), flat_point(cell::toggle_sequence(), 1e-15, 5e-15)};
  EXPECT_THROW(cell::slot_leakage(mixed, 1.8), std::runtime_error);
  EXPECT_THROW(cell::slot_leakage({}, 1.8), std::runtime_error);
  auto toggle = flat_point(cell::toggle_sequence(), 1e-15, 5e-15);
  EXPECT_THROW(cell::cycle_energy(toggle, cell::slot_leakage({toggle}, 1.8), 1.8, 8e-9), std::runtime_error);
}

// SECOND SIMULATION
// One point of the toggle bench against the 27-slot arc sequence, at the kit grid's slowest slew and
// largest load: delays and slews within 0.1 ps or 0.1%, whichever is larger, and the flips, the
// toggling rises and the fall after Q rises within 0.2%, the step study's bounds. The arc point is the slot run of make
// libraries, so it comes from the cache.
TEST(ToggleSequence, OnePointAgainstTheArcSequence) {
  auto setup = cell::load_setup("sky130A", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted", "build");
  const std::size_t row = setup.slews.size() - 1;
  const double slew = setup.slews[row], load = setup.loads.back(), vdd = setup.corner.vdd;
  spice::PoolOptions options;
  options.jobs = 2;
  options.build_dir = "build";
  options.progress = false;
  auto one_point = [&](spice::Table table) {
    table.points = {{{"slew", fmt::format("{:.9g}", slew)}, {"load", fmt::format("{:.9g}", load)}}};
    return table;
  };
  cell::Setup single = setup;
  single.slews.assign(1, slew);
  auto results = spice::run_tables({one_point(cell::arc_table(single, 0)), one_point(cell::toggle_table(single, 0))}, options);
  ASSERT_TRUE(results[0].ok) << results[0].error;
  ASSERT_TRUE(results[1].ok) << results[1].error;
  auto full = cell::arc_point(results[0].points[0], cell::arc_expected_q(setup.cell), slew, load, vdd);
  auto toggle = cell::arc_point(results[1].points[0], cell::arc_expected_q(setup.cell, cell::toggle_sequence()), slew, load,
                                vdd, cell::toggle_sequence());

  for (auto [name, a, b] : {std::tuple{"cell_rise", full.cell_rise, toggle.cell_rise},
                            std::tuple{"cell_fall", full.cell_fall, toggle.cell_fall},
                            std::tuple{"rise_transition", full.rise_transition, toggle.rise_transition},
                            std::tuple{"fall_transition", full.fall_transition, toggle.fall_transition}}) {
    std::cout << fmt::format("{}: {:.3f} ps in 27 slots, {:.3f} ps in the toggle sequence\n", name, a * 1e12, b * 1e12);
    EXPECT_NEAR(b, a, std::max(0.1e-12, 1e-3 * a)) << name;
  }
  const auto full_leakage = cell::slot_leakage({full}, vdd), toggle_leakage = cell::slot_leakage({toggle}, vdd);
  auto keys = cell::grid_only_events();
  keys.push_back("f_a.q1");
  for (const auto& key : keys) {
    const double a = cell::slot_energy(full, cell::arc_slot(key), full_leakage, vdd, setup.slot);
    const double b = cell::slot_energy(toggle, cell::sequence_slot(cell::toggle_sequence(), key), toggle_leakage, vdd, setup.slot);
    std::cout << fmt::format("{}: {:.4f} fJ in 27 slots, {:.4f} fJ in the toggle sequence\n", key, a * 1e15, b * 1e15);
    EXPECT_NEAR(b, a, 2e-3 * std::abs(a)) << key;
  }
}

// GRID EXTENSION
// The added slew is 5% past the widest transition, rounded up to 0.1 ns: the 1.716 ns Q rise of
// tt_025C_1v80 adds 1.9 ns, and a transition just under a step stays on that step
TEST(AddedSlew, FivePercentPastTheWidestRoundedUp) {
  EXPECT_NEAR(cell::added_slew(1.716e-9), 1.9e-9, 1e-15);
  EXPECT_NEAR(cell::added_slew(1.9e-9 / 1.05 - 1e-13), 1.9e-9, 1e-15);
  EXPECT_NEAR(cell::added_slew(1.9e-9 / 1.05 + 1e-13), 2.0e-9, 1e-15);
}

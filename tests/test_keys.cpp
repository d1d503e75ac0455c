#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "arc_points.h"
#include "cell/bench.h"
#include "support.h"

using namespace zeflop;

namespace {

cell::Cell dfxtp_1() { return cell::load_cell("cells/sky130_fd_sc_hd__dfxtp_1.toml"); }

cell::TimingTables filled(double delay) {
  const cell::Grid grid{{delay, 2 * delay}, {3 * delay, 4 * delay}};
  return {grid, grid, grid, grid};
}

}  // namespace

// EVENT KEYS
// f_h against f_a and f_t against f_ta differ only in what came before the clock fall
TEST(EventKeys, PriorTellsTheFallsApart) {
  const auto cell = dfxtp_1();
  const auto events = cell::slot_events(cell, cell::arc_sequence());
  auto key_of = [&](const std::string& label) {
    for (const auto& [k, key] : events)
      if (cell::arc_sequence()[k].key == label) return key;
    throw std::runtime_error("no slot " + label);
  };
  for (auto [a, b] : {std::pair{"f_h.q0", "f_a.q0"}, std::pair{"f_h.q1", "f_a.q1"}, std::pair{"f_t.to1", "f_ta.to1"},
                      std::pair{"f_t.to0", "f_ta.to0"}}) {
    SCOPED_TRACE(std::string(a) + " against " + b);
    auto first = key_of(a), second = key_of(b);
    EXPECT_FALSE(first == second);
    EXPECT_EQ(first.pin, second.pin);
    EXPECT_EQ(first.before, second.before);
    EXPECT_EQ(first.after, second.after);
    EXPECT_FALSE(first.prior.toggled);
    EXPECT_TRUE(second.prior.toggled);
    EXPECT_EQ(first.label(cell), a);
  }
  EXPECT_EQ(key_of("f_t.to1").prior.data_moved, true);
  EXPECT_EQ(key_of("f_h.q0").prior.data_moved, false);
  EXPECT_EQ(events.size(), 14u);
}

TEST(EventKeys, KeysThatDifferInThePriorBookDifferentEnergies) {
  cell::Setup setup;
  setup.cell = dfxtp_1();
  setup.corner = cell::parse_corner("tt_025C_1v80");
  setup.slot = 8e-9;
  const double vdd = setup.corner.vdd;
  std::vector<std::vector<cell::ArcPoint>> grid(1);
  for (double load : {1e-15, 2e-15, 4e-15})
    grid[0].push_back(support::flat_point(cell::arc_sequence(), load, 5e-15, {{"f_h.q0", 3e-15}, {"f_a.q0", 4e-15}, {"f_t.to0", 6e-15}, {"f_ta.to0", 8e-15}}));
  cell::Result result;
  cell::book_energies(setup, grid, result);
  EXPECT_NEAR(result.energy("f_h.q0")[0], 3e-15 * vdd, 1e-21);
  EXPECT_NEAR(result.energy("f_a.q0")[0], 4e-15 * vdd, 1e-21);
  EXPECT_NEAR(result.energy("f_t.to0")[0], 6e-15 * vdd, 1e-21);
  EXPECT_NEAR(result.energy("f_ta.to0")[0], 8e-15 * vdd, 1e-21);
  EXPECT_NEAR(result.energy("f_h.q1")[0], 5e-15 * vdd, 1e-21);
}

TEST(EventKeys, TwoResultsUnderOneKeyFail) {
  cell::Keyed<cell::EventKey, std::vector<double>> energies;
  const cell::EventKey key{"CLK", cell::Edge::fall, "", false, false, {}};
  energies.add(key, {1.0});
  auto message = support::failure([&] { energies.add(key, {2.0}); });
  EXPECT_TRUE(support::contains(message, "two results under one key")) << message;
  EXPECT_EQ(energies.at(key).front(), 1.0);

  cell::Keyed<cell::PowerKey, cell::PowerTables> power;
  power.add({"CLK", "", "(D&Q)|(!D&!Q)"}, {});
  EXPECT_THROW(power.add({"CLK", "", "(D&Q)|(!D&!Q)"}, {}), std::runtime_error);
  power.add({"CLK", "", "(D&!Q)|(!D&Q)"}, {});
  EXPECT_THROW(power.at({"D", "", ""}), std::runtime_error);
}

// A held rise after f_a.q1 labelled in the sequence is the same event as r_h.q1
TEST(EventKeys, TwoSlotsOfOneEventFail) {
  auto sequence = cell::arc_sequence();
  ASSERT_EQ(sequence[10].role, "clock");
  sequence[10].key = "r_h.q1";
  auto message = support::failure([&] { cell::slot_events(dfxtp_1(), sequence); });
  EXPECT_TRUE(support::contains(message, "slots 10 and 12 are one event")) << message;
}

TEST(EventKeys, ALabelThatDoesNotNameItsEventFails) {
  auto sequence = cell::arc_sequence();
  sequence[4].key = "f_a.q0";
  auto message = support::failure([&] { cell::slot_events(dfxtp_1(), sequence); });
  EXPECT_TRUE(support::contains(message, "slot 4 is labelled f_a.q0, but its event is f_h.q0")) << message;
}

// SIDE STATES
TEST(SideStates, FromNextState) {
  EXPECT_EQ(cell::capture_side_states(dfxtp_1(), "D"), std::vector<std::string>{""});
  auto scan = cell::load_cell("tests/cases/sdfxtp_1.toml");
  EXPECT_EQ(cell::capture_side_states(scan, "D"), std::vector<std::string>{"!SCE"});
  EXPECT_EQ(cell::capture_side_states(scan, "SCD"), std::vector<std::string>{"SCE"});
  auto enable = cell::load_cell("tests/cases/edfxtp_1.toml");
  EXPECT_EQ(cell::capture_side_states(enable, "D"), std::vector<std::string>{"DE"});
  EXPECT_THROW(cell::capture_side_states(dfxtp_1(), "E"), std::runtime_error);
}

// A made-up flop with a second select: D is taken when S0 is low and S1 high
TEST(SideStates, SecondSelectPin) {
  auto cell = dfxtp_1();
  cell.next_state = "(D&!S0&S1)|(A&S0)|(IQ&!S0&!S1)";
  for (const char* name : {"S0", "S1", "A"}) cell.pins.push_back({name, "input", "data", ""});
  EXPECT_EQ(cell::capture_side_states(cell, "D"), std::vector<std::string>{"!S0&S1"});
  EXPECT_EQ(cell::capture_side_states(cell, "A"), std::vector<std::string>{"S0"});
}

// A delay without a when string is the slower side state's, entry by entry, in either order
TEST(SideStates, SlowestInBothOrders) {
  auto fast = filled(1e-10), slow = filled(2e-10);
  slow.cell_fall[1][0] = 0.5e-10;
  for (const auto& order : {std::vector<cell::TimingTables>{fast, slow}, std::vector<cell::TimingTables>{slow, fast}}) {
    auto worst = cell::slowest(order);
    EXPECT_EQ(worst.cell_rise[0][1], 4e-10);
    EXPECT_EQ(worst.cell_fall[1][0], 3e-10) << "the faster side state is slower at this entry";
    EXPECT_EQ(worst.fall_transition[1][1], 8e-10);
  }
  EXPECT_THROW(cell::slowest({}), std::runtime_error);
  auto short_table = fast;
  short_table.rise_transition.pop_back();
  EXPECT_THROW(cell::slowest({fast, short_table}), std::runtime_error);
}

// DESCRIPTION ENTRIES
TEST(CellDescription, GarbledRoleOrClockFails) {
  for (auto [file, key] : {std::pair{"cell_role_garbled.toml", "'pin[1].role'"}, std::pair{"cell_clocked_on_data.toml", "'ff.clocked_on'"}}) {
    const std::string path = std::string("tests/cases/") + file;
    auto message = support::failure([&] { cell::load_cell(path); });
    EXPECT_TRUE(support::contains(message, path)) << message;
    EXPECT_TRUE(support::contains(message, key)) << message;
  }
}

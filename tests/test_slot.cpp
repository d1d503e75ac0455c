#include <algorithm>
#include <iostream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "cell/bench.h"

using namespace zeflop;

namespace {

// Every slot quiet at 10 pA with 1 fC, but one slot of 100 fC and one whose end current is given
cell::ArcPoint point_with(int busy, int tailing, double tail) {
  cell::ArcPoint point;
  point.windows.resize(cell::arc_sequence().size());
  for (std::size_t k = 2; k < point.windows.size(); ++k) point.windows[k] = {1e-15, 10e-12};
  point.windows[busy].q_switch = 100e-15;
  point.windows[tailing].i_end = 10e-12 + tail;
  return point;
}

}  // namespace

// The end current above the quietest slot's, carried on for 1 ns, against 0.1% of the largest
// slot charge (100 fC here, so 100 nA is the bound)
TEST(SlotPerCorner, SettlingJustInsideAndJustPast) {
  EXPECT_EQ(cell::unsettled_slots(point_with(8, 5, 99.9e-9)), "");
  EXPECT_NE(cell::unsettled_slots(point_with(8, 5, 100.1e-9)), "");
  EXPECT_NE(cell::unsettled_slots(point_with(5, 8, 100.1e-9)), "");
  EXPECT_EQ(cell::unsettled_slots(point_with(5, 8, 99.9e-9)), "");
  auto message = cell::unsettled_slots(point_with(8, 20, 150e-9));
  EXPECT_NE(message.find("slot 20"), std::string::npos) << message;
  EXPECT_NE(message.find("150 nA above the quietest slot"), std::string::npos) << message;
}

// A missing value is no reason to try a longer slot: it fails at once
TEST(SlotPerCorner, MissingValuesFail) {
  auto setup = cell::load_setup("sky130A", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted", "build");
  EXPECT_ANY_THROW(cell::slot_problem({{"cell_rise", 1e-10}}, cell::arc_expected_q(setup.cell), 1e-10, 1e-15, 1.8));
}

// Design review finding 12: at 1.2 V the slowest slew and the largest load leave Q short of its rail
// at the end of an 8 ns slot; the ladder must pass that rung by and settle at a longer one
TEST(SlotPerCorner, SlowestSlewLargestLoadAtOnePointTwoVolts) {
  auto setup = cell::load_setup("sky130A", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted", "build");
  setup.corner = cell::parse_corner("tt_025C_1v20");
  spice::PoolOptions options;
  options.jobs = 1;
  options.build_dir = "build";
  options.progress = false;
  std::vector<std::string> notes;
  const double slot = cell::choose_slot(setup, setup.slews.back(), setup.loads.back(), options, &notes);
  std::cout << fmt::format("slot at 1.2 V, {:.4g} ns, {:.4g} fF: {:g} ns\n", setup.slews.back() * 1e9,
                           setup.loads.back() * 1e15, slot * 1e9);
  for (const auto& note : notes) std::cout << "  rejected " << note << "\n";
  EXPECT_GT(slot, 8e-9);
  ASSERT_FALSE(notes.empty());
  EXPECT_EQ(notes.front().rfind("8 ns: ", 0), 0u) << notes.front();
}

// GRID PER CORNER
// The nearest kit corner in supply, then in temperature, then of the same process; each pick is
// tried with the candidates in both orders
TEST(GridCorner, NearestInSupplyThenTemperatureThenProcess) {
  auto pick = [](const std::string& corner, std::vector<std::string> names) {
    auto first = cell::grid_corner(cell::parse_corner(corner), names);
    std::reverse(names.begin(), names.end());
    EXPECT_EQ(cell::grid_corner(cell::parse_corner(corner), names), first) << corner;
    return first;
  };
  EXPECT_EQ(pick("tt_025C_1v20", {"tt_025C_1v80", "ss_n40C_1v28", "ss_100C_1v40"}), "ss_n40C_1v28");
  EXPECT_EQ(pick("tt_025C_1v40", {"ss_100C_1v40", "ss_n40C_1v40", "tt_025C_1v80"}), "ss_n40C_1v40");
  EXPECT_EQ(pick("tt_100C_1v40", {"ss_100C_1v40", "ss_n40C_1v40"}), "ss_100C_1v40");
  EXPECT_EQ(pick("tt_025C_1v80", {"tt_100C_1v80", "tt_025C_1v80", "ff_n40C_1v76"}), "tt_025C_1v80");
  EXPECT_EQ(pick("ss_025C_1v80", {"tt_025C_1v80", "ss_025C_1v80"}), "ss_025C_1v80");
  // a name that does not parse is passed over; none left throws
  EXPECT_EQ(pick("tt_025C_1v20", {"ss_n40C_1v60_ccsnoise", "ss_n40C_1v60"}), "ss_n40C_1v60");
  EXPECT_THROW(cell::grid_corner(cell::parse_corner("tt_025C_1v20"), {"nokit", "ss_n40C_1v60_ccsnoise"}), std::runtime_error);
  EXPECT_THROW(cell::grid_corner(cell::parse_corner("tt_025C_1v20"), {}), std::runtime_error);
}

// Two kit corners equally near in supply: the lower supply wins, whatever the order of the names or
// their temperatures; a candidate 10 mV further off loses either way
TEST(GridCorner, TieInSupplyGoesToTheLowerSupply) {
  auto pick = [](const std::string& corner, std::vector<std::string> names) {
    auto first = cell::grid_corner(cell::parse_corner(corner), names);
    std::reverse(names.begin(), names.end());
    EXPECT_EQ(cell::grid_corner(cell::parse_corner(corner), names), first) << corner;
    return first;
  };
  EXPECT_EQ(pick("tt_025C_1v50", {"ff_n40C_1v56", "ss_n40C_1v44"}), "ss_n40C_1v44");
  EXPECT_EQ(pick("tt_025C_1v50", {"ff_025C_1v56", "ss_100C_1v44"}), "ss_100C_1v44");
  EXPECT_EQ(pick("tt_025C_1v70", {"ff_n40C_1v65", "ff_n40C_1v75"}), "ff_n40C_1v65");
  EXPECT_EQ(pick("tt_025C_1v50", {"ff_n40C_1v56", "ss_n40C_1v43"}), "ff_n40C_1v56");
  EXPECT_EQ(pick("tt_025C_1v50", {"ff_n40C_1v57", "ss_n40C_1v44"}), "ss_n40C_1v44");
}

// The kit's own lib folder: the DVFS corners take the ss grids at -40 C, 1.8 V its own
TEST(GridCorner, TheKitsCornersForTheDvfsCorners) {
  auto kit = kit::open_kit("sky130A");
  auto corners = kit.liberty_corners();
  EXPECT_EQ(std::count(corners.begin(), corners.end(), "ss_n40C_1v60_ccsnoise"), 0);
  EXPECT_EQ(cell::grid_corner(cell::parse_corner("tt_025C_1v20"), corners), "ss_n40C_1v28");
  EXPECT_EQ(cell::grid_corner(cell::parse_corner("tt_025C_1v40"), corners), "ss_n40C_1v40");
  EXPECT_EQ(cell::grid_corner(cell::parse_corner("tt_025C_1v60"), corners), "ss_n40C_1v60");
  EXPECT_EQ(cell::grid_corner(cell::parse_corner("tt_025C_1v80"), corners), "tt_025C_1v80");
  EXPECT_EQ(cell::grid_corner(cell::parse_corner("tt_025C_1v50"), corners), "ss_n40C_1v44");
  EXPECT_THROW(cell::parse_corner("tt_025C_1.2V"), std::runtime_error);
}

// A ramp as long as the slot would turn the PWL's times back, which ngspice takes without a word;
// the bench refuses it, and the ladder passes such rungs by with a note
TEST(SlotPerCorner, RampLongerThanTheSlotIsRefused) {
  auto setup = cell::load_setup("sky130A", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted", "build");
  setup.slews = {4.9e-9, 5e-9};   // ramps of 8.17 and 8.33 ns at the 20% to 80% thresholds
  setup.slot = 8.2e-9;
  EXPECT_NO_THROW(cell::arc_table(setup, 0));
  EXPECT_THROW(cell::arc_table(setup, 1), std::runtime_error);
  EXPECT_NO_THROW(cell::held_table(setup, 4.9e-9, setup.loads.front()));
  EXPECT_THROW(cell::held_table(setup, 5e-9, setup.loads.front()), std::runtime_error);
  setup.slot = 12e-9;
  EXPECT_NO_THROW(cell::arc_table(setup, 1));
}

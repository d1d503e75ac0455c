#include <algorithm>
#include <iostream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "cell/bench.h"
#include "device/device.h"
#include "scaling/scaling.h"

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

// CORNER LIMITS
// The supply at most 1.95 V and the temperature from -40 C to 100 C, each tried just inside and just
// past its limit; the message names the limit
namespace {

std::string corner_failure(const std::string& name) {
  try {
    cell::parse_corner(name);
  } catch (const std::exception& e) {
    return e.what();
  }
  return "";
}

}  // namespace

TEST(CornerLimits, SupplyJustPastTheHighest) {
  EXPECT_EQ(corner_failure("tt_025C_1v95"), "");
  auto message = corner_failure("tt_025C_1v96");
  EXPECT_NE(message.find("tt_025C_1v96"), std::string::npos) << message;
  EXPECT_NE(message.find("1.95 V"), std::string::npos) << message;
  EXPECT_NE(corner_failure("tt_025C_3v30").find("1.95 V"), std::string::npos);
}

TEST(CornerLimits, TemperatureJustPastEitherEnd) {
  EXPECT_EQ(corner_failure("ss_100C_1v60"), "");
  EXPECT_EQ(corner_failure("ss_n40C_1v60"), "");
  auto hot = corner_failure("ss_101C_1v60");
  EXPECT_NE(hot.find("ss_101C_1v60"), std::string::npos) << hot;
  EXPECT_NE(hot.find("100 C"), std::string::npos) << hot;
  auto cold = corner_failure("ss_n41C_1v60");
  EXPECT_NE(cold.find("ss_n41C_1v60"), std::string::npos) << cold;
  EXPECT_NE(cold.find("-40 C"), std::string::npos) << cold;
}

TEST(CornerLimits, DeviceCornerTemperature) {
  auto device_failure = [](const std::string& name) {
    try {
      device::parse_corner(name);
    } catch (const std::exception& e) {
      return std::string(e.what());
    }
    return std::string();
  };
  EXPECT_EQ(device_failure("tt_100C"), "");
  EXPECT_EQ(device_failure("tt_n40C"), "");
  EXPECT_NE(device_failure("tt_101C").find("100 C"), std::string::npos) << device_failure("tt_101C");
  EXPECT_NE(device_failure("tt_n41C").find("-40 C"), std::string::npos) << device_failure("tt_n41C");
}

// The scaling run names its supplies' corners from the base corner
TEST(CornerLimits, ScalingSupplyCorners) {
  EXPECT_EQ(scaling::supply_corner("tt_025C_1v80", 1.95), "tt_025C_1v95");
  EXPECT_THROW(scaling::supply_corner("tt_025C_1v80", 1.96), std::runtime_error);
  EXPECT_THROW(scaling::supply_corner("tt_101C_1v80", 1.8), std::runtime_error);
  EXPECT_THROW(scaling::supply_corner("tt_n41C_1v80", 1.8), std::runtime_error);
}

// LADDER FAILURE
// Every rung turned down: the cause at the ladder's longest slot names the failure, whatever the
// shorter rungs gave, tried in both orders
namespace {

using Cause = cell::RungProblem::Cause;

std::vector<cell::RungProblem> rungs_with(Cause shorter, Cause longest) {
  std::vector<cell::RungProblem> rungs;
  for (double slot : cell::slot_ladder()) {
    const bool last = slot == cell::slot_ladder().back();
    const Cause cause = last ? longest : shorter;
    rungs.push_back({cause, slot, 1.5e-9, 162e-15,
                     cause == Cause::readback ? "arc point slew 1.5 ns load 162 fF: Q reads 0.31 V, not within 10% of 0 V"
                                              : "slot 5 (f_h.q0) ends at 130 nA above the quietest slot"});
  }
  return rungs;
}

}  // namespace

TEST(LadderFailure, QNotReadBackAtTheLongestSlotIsBelowTheWorkingRange) {
  const auto corner = cell::parse_corner("tt_025C_0v70");
  for (Cause shorter : {Cause::readback, Cause::unsettled}) {
    auto message = cell::ladder_failure("sky130_fd_sc_hd__dfxtp_1", corner, rungs_with(shorter, Cause::readback));
    EXPECT_NE(message.find("the supply 0.7 V is below the cell's working range"), std::string::npos) << message;
    EXPECT_NE(message.find("32 ns"), std::string::npos) << message;
    EXPECT_NE(message.find("Q reads 0.31 V"), std::string::npos) << message;
  }
}

TEST(LadderFailure, CurrentNotSettledAtTheLongestSlotSaysSo) {
  const auto corner = cell::parse_corner("tt_025C_1v20");
  for (Cause shorter : {Cause::readback, Cause::unsettled}) {
    auto message = cell::ladder_failure("sky130_fd_sc_hd__dfxtp_1", corner, rungs_with(shorter, Cause::unsettled));
    EXPECT_EQ(message.find("working range"), std::string::npos) << message;
    EXPECT_NE(message.find("the supply current has not settled"), std::string::npos) << message;
    EXPECT_NE(message.find("32 ns"), std::string::npos) << message;
    EXPECT_NE(message.find("130 nA above the quietest slot"), std::string::npos) << message;
  }
}

TEST(LadderFailure, NoRungTriedFails) {
  EXPECT_THROW(cell::ladder_failure("sky130_fd_sc_hd__dfxtp_1", cell::parse_corner("tt_025C_1v20"), {}),
               std::runtime_error);
}

TEST(LadderFailure, RampLongerThanTheLongestSlot) {
  std::vector<cell::RungProblem> rungs;
  for (double slot : cell::slot_ladder()) rungs.push_back({Cause::ramp, slot, 30e-9, 162e-15, "shorter than the 50 ns ramp"});
  auto message = cell::ladder_failure("sky130_fd_sc_hd__dfxtp_1", cell::parse_corner("tt_025C_1v20"), rungs);
  EXPECT_NE(message.find("the ladder's longest slot, 32 ns, is shorter than the 50 ns ramp"), std::string::npos) << message;
  EXPECT_EQ(message.find("working range"), std::string::npos) << message;
}

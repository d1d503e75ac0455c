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

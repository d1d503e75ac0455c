#include <fstream>
#include <regex>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "cell/bench.h"
#include "support.h"

using namespace zeflop;
namespace fs = std::filesystem;

namespace {

cell::Cell dfxtp_1() { return cell::load_cell("cells/sky130_fd_sc_hd__dfxtp_1.toml"); }

cell::Setup built_setup() {
  return cell::load_setup("sky130A", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted", "build");
}

}  // namespace

// SOURCES
// Two CLK edges and one D edge in slots of per, against the source lines they must give
TEST(Stimulus, SourceBlockOfASequence) {
  cell::Stimulus stimulus;
  stimulus.steps = {{1, "CLK", "1"}, {2, "CLK", "0"}, {1.5, "D", "1"}};
  stimulus.start = {{"CLK", "0"}, {"D", "0"}};
  EXPECT_EQ(cell::source_block(dfxtp_1(), stimulus),
            "vclk clk 0 pwl(0 0 '1*per' 0 '1*per+ramp' {vdd} '2*per' {vdd} '2*per+ramp' 0)\n"
            "vd d 0 pwl(0 0 '1.5*per' 0 '1.5*per+ramp' {vdd})");

  cell::Stimulus levels;
  levels.unit = "n";
  levels.ramp = "edge";
  levels.steps = {{2, "CLK", "1"}, {6, "D", "dv"}};
  levels.start = {{"D", "qv"}};
  levels.dc = {{"D", "dv"}};
  EXPECT_EQ(cell::source_block(dfxtp_1(), levels),
            "vclk clk 0 pwl(0 0 2n 0 '2n+edge' {vdd})\n"
            "vd d 0 dc '{dv*vdd}' pwl(0 '{qv*vdd}' 6n '{qv*vdd}' '6n+edge' '{dv*vdd}')");
}

TEST(Stimulus, UnknownPinOrStepsOutOfOrderFail) {
  cell::Stimulus stimulus;
  stimulus.steps = {{1, "DE", "1"}};
  EXPECT_TRUE(support::contains(support::failure([&] { cell::source_block(dfxtp_1(), stimulus); }), "DE, which is no input pin"));
  stimulus.steps = {{2, "CLK", "1"}, {1, "CLK", "0"}};
  EXPECT_TRUE(support::contains(support::failure([&] { cell::source_block(dfxtp_1(), stimulus); }), "not in time order"));
  stimulus.steps = {};
  stimulus.start = {{"Q", "1"}};
  EXPECT_THROW(cell::source_block(dfxtp_1(), stimulus), std::runtime_error) << "Q is an output";
  EXPECT_THROW(cell::source_block(dfxtp_1(), cell::Stimulus{}), std::runtime_error) << "a stimulus that drives nothing";
}

// The stored value from next_state at each clock rise: the full-rate bench toggles Q on every rise
// from 5 per, and an enable flop with DE low holds what it had
TEST(Stimulus, StoredValueFromTheFunction) {
  const auto cell = dfxtp_1();
  auto stored = cell::stored_at(cell, cell::full_rate_stimulus(cell), {0.5, 2, 6, 8, 10, 12, 14});
  ASSERT_EQ(stored.size(), 7u);
  EXPECT_FALSE(stored[0].has_value()) << "nothing is captured before the first rise";
  EXPECT_EQ(stored[1], false);
  EXPECT_EQ(stored[2], true);
  EXPECT_EQ(stored[3], false);
  EXPECT_EQ(stored[4], true);
  EXPECT_EQ(stored[6], true);

  auto enable = cell::load_cell("tests/cases/edfxtp_1.toml");
  cell::Stimulus held;
  held.steps = {{1, "CLK", "1"}, {2, "CLK", "0"}, {2.5, "DE", "0"}, {2.6, "D", "0"}, {3, "CLK", "1"}};
  held.start = {{"CLK", "0"}, {"D", "1"}, {"DE", "1"}};
  auto kept = cell::stored_at(enable, held, {2, 4});
  EXPECT_EQ(kept[0], true);
  EXPECT_EQ(kept[1], true) << "DE low keeps the stored 1 although D fell";

  cell::Stimulus parameter;
  parameter.steps = {{1, "CLK", "1"}};
  parameter.start = {{"D", "dv"}};
  EXPECT_THROW(cell::stored_at(cell, parameter, {2}), std::runtime_error) << "the capture depends on a deck parameter";
}

// PORTS
// A description with an input that no bench drives fails when the first table is built, before any
// session: DE is added as a port of the netlist and a pin of the description
TEST(Ports, PinWithoutASourceFailsBeforeAnySession) {
  auto setup = built_setup();
  const auto dir = support::scratch("stimulus", "undriven");
  std::ifstream in(setup.netlist);
  std::ofstream out(dir / "dfxtp_1_de.spice");
  for (std::string line; std::getline(in, line);)
    out << std::regex_replace(line, std::regex("^\\.subckt sky130_fd_sc_hd__dfxtp_1 CLK D "), ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D DE ")
        << "\n";
  out.close();
  setup.netlist = dir / "dfxtp_1_de.spice";
  setup.cell.pins.insert(setup.cell.pins.begin() + 2, {"DE", "input", "enable", ""});

  for (const auto& build : std::vector<std::function<void()>>{
           [&] { cell::arc_table(setup, 0); }, [&] { cell::capacitance_table(setup); },
           [&] { cell::held_table(setup, setup.slews.front(), setup.loads.front()); }}) {
    auto message = support::failure(build);
    EXPECT_TRUE(support::contains(message, "port DE of sky130_fd_sc_hd__dfxtp_1 (net de) has no source or supply")) << message;
  }

  spice::PoolOptions options;
  options.jobs = 1;
  options.build_dir = dir / "build";
  options.progress = false;
  auto message = support::failure([&] { cell::characterise(setup, options); });
  EXPECT_TRUE(support::contains(message, "port DE")) << message;
  EXPECT_FALSE(fs::exists(dir / "build" / "runs")) << "a session started";
}

// A deck whose supply source is missing leaves VPWR and VPB floating; VPB is the first such port
TEST(Ports, SupplyWithoutASourceFails) {
  auto setup = built_setup();
  const auto dir = support::scratch("stimulus", "supply");
  fs::create_directories(dir / "decks");
  fs::copy_file("decks/steps.toml", dir / "decks" / "steps.toml");
  std::ifstream in("decks/arc.sp");
  std::ofstream out(dir / "decks" / "arc.sp");
  for (std::string line; std::getline(in, line);)
    if (line.rfind("vsup ", 0) != 0) out << line << "\n";
  out.close();
  setup.decks = dir / "decks";
  auto message = support::failure([&] { cell::arc_table(setup, 0); });
  EXPECT_TRUE(support::contains(message, "port VPB of sky130_fd_sc_hd__dfxtp_1 (net vpwr) has no source or supply")) << message;
  setup.decks = "decks";
  EXPECT_NO_THROW(cell::arc_table(setup, 0));
  EXPECT_NO_THROW(cell::leakage_table(setup));
}

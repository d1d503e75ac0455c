#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <gtest/gtest.h>
#include <unistd.h>

#include "cell/bench.h"

namespace fs = std::filesystem;
using namespace zeflop;

namespace {

fs::path scratch(const std::string& name) {
  auto dir = fs::temp_directory_path() / ("zeflop_leakage_" + std::to_string(::getpid())) / name;
  fs::remove_all(dir);
  fs::create_directories(dir);
  return dir;
}

cell::Setup dfxtp_setup() { return cell::load_setup("sky130A", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted", "build"); }

// The kit ships no 1.2 V Liberty, so the 1.8 V setup is moved to 1.2 V
cell::Setup dfxtp_setup_1v20() {
  auto setup = dfxtp_setup();
  setup.corner.vdd = 1.2;
  setup.corner.name = "tt_025C_1v20";
  return setup;
}

spice::PoolOptions pool(const fs::path& build) {
  spice::PoolOptions options;
  options.jobs = 3;
  options.build_dir = build;
  options.progress = false;
  return options;
}

cell::Cell::State state_named(const std::vector<cell::Cell::State>& states, const std::string& when) {
  for (const auto& state : states)
    if (state.when == when) return state;
  throw std::runtime_error("no state " + when);
}

// Values of a settled point of state CLK&!D&Q at 1.8 V, unequal currents from every source
spice::Values settled_values() {
  return {{"i_supply", -5e-12}, {"i_clock", -7e-13}, {"i_data", -3e-13}, {"v_output", 1.8},
          {"s_0", 0.0},         {"s_1", 1.8},        {"s_2", 1.8},       {"s_3", 0.0}};
}

}  // namespace

// NETS
TEST(LeakageNets, ReadFromASubcircuit) {
  auto nets = cell::internal_nets("tests/cases/leakage_nets.spice", "leakage_cell");
  EXPECT_EQ(nets, (std::vector<std::string>{"net_b", "Net_A", "net_c", "net_d", "net_e"}));
  EXPECT_EQ(cell::internal_nets("tests/cases/leakage_nets.spice", "LEAKAGE_CELL"), nets);
  EXPECT_TRUE(cell::internal_nets("tests/cases/leakage_nets.spice", "leakage_other").empty());
}

TEST(LeakageNets, ExtractedNetlistHoldsEveryStorageNode) {
  auto setup = dfxtp_setup();
  auto nets = cell::internal_nets(setup.netlist, setup.cell.name);
  EXPECT_EQ(nets.size(), 11u);
  for (const auto& storage : setup.cell.storage)
    EXPECT_NE(std::find(nets.begin(), nets.end(), storage.node), nets.end()) << storage.node;
  EXPECT_EQ(std::find(nets.begin(), nets.end(), "Q"), nets.end()) << "a port is not an internal net";
}

TEST(LeakageNets, MissingOrGarbledSubcircuitFails) {
  const fs::path cases = "tests/cases/leakage_nets.spice";
  EXPECT_THROW(cell::internal_nets(cases, "nocell"), std::runtime_error);
  EXPECT_THROW(cell::internal_nets(cases, "leakage_garbled"), std::runtime_error);
  EXPECT_THROW(cell::internal_nets(cases, "leakage_short"), std::runtime_error);
  EXPECT_THROW(cell::internal_nets(cases, "leakage_nested"), std::runtime_error);
  EXPECT_THROW(cell::internal_nets("tests/cases/leakage_unended.spice", "leakage_unended"), std::runtime_error);
  EXPECT_THROW(cell::internal_nets("tests/cases/leakage_no_such_file.spice", "leakage_cell"), std::runtime_error);
}

// POWER OF A STATE
// Hand calculation: the supply and every input driver at a high level deliver power
TEST(SettledLeakage, PowerFromEverySourceAgainstAHandCalculation) {
  auto setup = dfxtp_setup();
  auto states = setup.cell.states();
  auto values = settled_values();

  auto clock_high = cell::leakage_state(setup, state_named(states, "CLK&!D&Q"), values);
  EXPECT_NEAR(clock_high.supply_power, 1.8 * 5e-12, 1e-18);
  EXPECT_NEAR(clock_high.power, 1.8 * (5e-12 + 7e-13), 1e-18);

  values["v_output"] = 0.0;
  values["s_2"] = 0.0;
  values["s_3"] = 1.8;
  auto data_high = cell::leakage_state(setup, state_named(states, "!CLK&D&!Q"), values);
  EXPECT_NEAR(data_high.supply_power, 1.8 * 5e-12, 1e-18);
  EXPECT_NEAR(data_high.power, 1.8 * (5e-12 + 3e-13), 1e-18);
}

// Design review finding 6: Q and every storage node within 10% of the rails the state names
TEST(SettledLeakage, ReadbackJustPastTheLimitFails) {
  auto setup = dfxtp_setup();
  auto state = state_named(setup.cell.states(), "CLK&!D&Q");
  auto values = settled_values();
  values["v_output"] = 0.9 * 1.8;
  values["s_0"] = 0.1 * 1.8;
  EXPECT_NO_THROW(cell::leakage_state(setup, state, values));
  values["v_output"] = 0.9 * 1.8 - 1e-6;
  EXPECT_THROW(cell::leakage_state(setup, state, values), std::runtime_error);
  values["v_output"] = 0.9 * 1.8;
  values["s_0"] = 0.1 * 1.8 + 1e-6;
  EXPECT_THROW(cell::leakage_state(setup, state, values), std::runtime_error);
  values.erase("s_3");
  EXPECT_THROW(cell::leakage_state(setup, state, values), std::runtime_error);
}

TEST(SettledLeakage, CellWithMoreThanOneDataPinFails) {
  auto setup = dfxtp_setup();
  setup.cell = cell::load_cell("tests/cases/sdfxtp_1.toml");
  try {
    cell::leakage_table(setup);
    FAIL() << "a cell with scan pins was given a leakage table";
  } catch (const std::runtime_error& error) {
    EXPECT_NE(std::string(error.what()).find("one data pin"), std::string::npos) << error.what();
  }
}

// SETTLED LEAKAGE
// Design review finding 5: the same state at the first and the last point of one loop, with
// another state between them
TEST(SettledLeakage, SameStateFirstAndLastPointOfALoop) {
  auto setup = dfxtp_setup();
  auto table = cell::leakage_table(setup);
  auto last = table.points.back();
  table.points = {last, table.points.front(), last};
  table.name += ".loop";
  auto results = spice::run_tables({table}, pool(scratch("loop")));
  ASSERT_TRUE(results[0].ok) << results[0].error;
  const auto& points = results[0].points;
  for (const auto& name : table.results)
    EXPECT_NEAR(points[0].at(name), points[2].at(name), 1e-4 * std::abs(points[0].at(name)) + 1e-9) << name;
  EXPECT_LT(std::abs(points[0].at("i_supply")), 1e-9) << "leakage of a held state should be pA, not nA";

  // Design review finding 6: a state that does not read back fails
  auto states = setup.cell.states();
  EXPECT_NO_THROW(cell::leakage_state(setup, states.back(), points[0]));
  EXPECT_NO_THROW(cell::leakage_state(setup, states.front(), points[1]));
  auto wrong = setup;
  wrong.cell = cell::load_cell("tests/cases/dfxtp_1_wrong_storage.toml");
  EXPECT_THROW(cell::leakage_state(wrong, states.back(), points[0]), std::runtime_error);
  EXPECT_THROW(cell::leakage_state(setup, states.front(), points[0]), std::runtime_error);
  EXPECT_THROW(cell::leakage_state(setup, states.back(), points[1]), std::runtime_error);
}

// Design review finding 6: a bare operating point at 1.6 V settled with Q at 0.915 V drawing 7.65 uW
TEST(SettledLeakage, EveryStateReadsBackAt1v60) {
  auto setup = dfxtp_setup();
  setup.corner.vdd = 1.6;
  setup.corner.name = "tt_025C_1v60";
  auto results = spice::run_tables({cell::leakage_table(setup)}, pool(scratch("1v60")));
  ASSERT_TRUE(results[0].ok) << results[0].error;
  auto states = setup.cell.states();
  for (std::size_t n = 0; n < states.size(); ++n) {
    cell::LeakageState state;
    ASSERT_NO_THROW(state = cell::leakage_state(setup, states[n], results[0].points[n])) << states[n].when;
    EXPECT_GT(state.power, 0.0) << states[n].when;
    EXPECT_LT(state.power, 1e-9) << states[n].when << ": leakage should be pW, not uW";
  }
}

// Second simulation: every state held for 10 ms by a Gear transient, at 1.8 V and at 1.2 V
TEST(SettledLeakage, SettledAgreesWithTenMillisecondHold) {
  std::vector<cell::Setup> setups = {dfxtp_setup(), dfxtp_setup_1v20()};
  std::vector<spice::Table> tables;
  for (const auto& setup : setups) {
    tables.push_back(cell::leakage_table(setup));
    tables.push_back(cell::leakage_hold_table(setup, setup.cell.states(), 10e-3));
  }
  auto results = spice::run_tables(tables, pool(scratch("hold")));
  for (const auto& result : results) ASSERT_TRUE(result.ok) << result.error;

  for (std::size_t s = 0; s < setups.size(); ++s) {
    const auto& setup = setups[s];
    auto states = setup.cell.states();
    for (std::size_t n = 0; n < states.size(); ++n) {
      auto settled = cell::leakage_state(setup, states[n], results[2 * s].points[n]);
      auto held = cell::leakage_state(setup, states[n], results[2 * s + 1].points[n]);
      EXPECT_GT(settled.supply_power, 0.0) << setup.corner.name << " " << states[n].when;
      EXPECT_NEAR(settled.power, held.power, 0.02 * held.power) << setup.corner.name << " " << states[n].when;
      EXPECT_NEAR(settled.supply_power, held.supply_power, 0.02 * held.supply_power)
          << setup.corner.name << " " << states[n].when;
    }
  }
}

// An operating point without a solution, or any ngspice error, fails the table
TEST(SettledLeakage, OperatingPointWithoutSolutionFailsTheTable) {
  auto setup = dfxtp_setup();
  auto table = cell::leakage_table(setup);
  table.points.resize(2);
  // A source whose equation has a solution during the clock-in and none at the settled point
  table.vars["nodesets"] += "\n.param unsolvable=0\nbnone none 0 v = unsolvable > 0.5 ? v(none) + 1 : 0\nrnone none 0 1k";
  table.vars["clear_guess"] += "\nalterparam unsolvable=0";
  table.vars["capture"] += "\nalterparam unsolvable=1";
  table.name += ".no_solution";
  auto results = spice::run_tables({table}, pool(scratch("no_solution")));
  EXPECT_FALSE(results[0].ok);
  EXPECT_TRUE(results[0].points.empty());
  EXPECT_NE(results[0].error.find("point 0"), std::string::npos) << results[0].error;

  // the clock-in ran and the operating point after it failed
  std::ifstream in(results[0].log_path);
  std::stringstream text;
  text << in.rdbuf();
  auto log = text.str();
  auto clock_in = log.find("Transient analysis time");
  ASSERT_NE(clock_in, std::string::npos) << results[0].log_path;
  EXPECT_NE(log.find("op simulation(s) aborted", clock_in), std::string::npos) << results[0].log_path;
}

TEST(SettledLeakage, StorageNodeMissingFromTheNetlistFailsTheTable) {
  auto setup = dfxtp_setup();
  setup.cell.storage.back().node = "a_0_0#";
  auto table = cell::leakage_table(setup);
  table.points.resize(1);
  auto results = spice::run_tables({table}, pool(scratch("no_node")));
  EXPECT_FALSE(results[0].ok);
  EXPECT_TRUE(results[0].points.empty());
  EXPECT_NE(results[0].error.find("a_0_0#"), std::string::npos) << results[0].error;
}

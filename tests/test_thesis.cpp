#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include "cell/thesis.h"
#include "liberty/table.h"
#include "register/hand.h"
#include "report/thesis_report.h"

using namespace zeflop::cell;
namespace fs = std::filesystem;

namespace {

constexpr double vdd = 1.8;

// N + 1 samples of a Q that inverts every cycle, starting low
std::vector<double> inverting(int cycles) {
  std::vector<double> samples;
  for (int i = 0; i <= cycles; ++i) samples.push_back(i % 2 ? vdd : 0.0);
  return samples;
}

// A pass region x >= threshold (or x <= threshold), with every evaluation counted
struct Threshold {
  double threshold;
  bool pass_above;
  int evaluations = 0;
  BatchEvaluate evaluate() {
    return [this](const std::vector<std::pair<std::size_t, double>>& probes) {
      std::vector<bool> passes;
      for (const auto& probe : probes) {
        ++evaluations;
        passes.push_back(pass_above ? probe.second >= threshold : probe.second <= threshold);
      }
      return passes;
    };
  }
};

// A rung with the given energies per cycle in fJ, the held runs apart by 2% of P_clk
LadderRung rung(double frequency, double clk_fj, double toggle_fj, bool on_plan = true) {
  LadderRung r;
  r.frequency = frequency;
  r.on_plan = on_plan;
  r.held_low.power = 0.99 * clk_fj * 1e-15 * frequency;
  r.held_high.power = 1.01 * clk_fj * 1e-15 * frequency;
  r.toggle.power = toggle_fj * 1e-15 * frequency;
  return r;
}

// The figures of a toggle run at 1 GHz and 1.8 V, Q rising in the first cycle of the load measure
zeflop::spice::Values toggle_values() {
  zeflop::spice::Values v{{"i_supply", -4.7e-5}, {"ck_rise", 33.9e-12}, {"ck_fall", 19.6e-12}, {"d_rise", 35.9e-12},
                          {"d_fall", 19.5e-12}, {"load_charge_0", 4.36e-15}, {"load_charge_1", -4.35e-15},
                          {"clock_high_0", 1.89}, {"clock_low_0", -0.09}, {"clock_high_1", 1.96}, {"clock_low_1", -0.18}};
  for (int i = 0; i <= thesis_cycles; ++i) v["q_" + std::to_string(i)] = i % 2 ? 1.79 : 0.01;
  return v;
}

const fs::path thesis_csv = "build/thesis/sky130_fd_sc_hd__dfxtp_1.csv";
const fs::path written_liberty = "build/liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib";

const fs::path dvfs_thesis_csv = "build/thesis/sky130_fd_sc_hd__dfxtp_1.dvfs.csv";

zeflop::report::ThesisRow row_at(double vdd, const fs::path& csv = thesis_csv) {
  auto rows = zeflop::report::read_thesis_csv(csv);
  auto row = std::find_if(rows.begin(), rows.end(), [vdd](const auto& r) { return std::abs(r.vdd - vdd) < 1e-9; });
  if (row == rows.end())
    throw std::runtime_error(fmt::format("{} has no {:g} V row; run make thesis-sample or make thesis-dvfs-sample", csv.string(), vdd));
  return *row;
}

zeflop::report::ThesisRow row_at_1v8() { return row_at(1.8); }

// The written Liberty of a corner: tt_025C_1v80 and the DVFS corners
fs::path liberty_of(const std::string& corner, const std::string& cell = "sky130_fd_sc_hd__dfxtp_1") {
  return fs::path("build/liberty/extracted") / corner / (cell + ".lib");
}

// A pin's capacitance in the written Liberty, pF
double pin_capacitance(const std::string& pin) {
  std::ifstream in(written_liberty);
  std::stringstream text;
  text << in.rdbuf();
  std::smatch m;
  std::string body = text.str();
  if (!std::regex_search(body, m, std::regex("pin \\(\"" + pin + "\"\\) \\{[^}]*?\\bcapacitance : ([0-9.eE+-]+);")))
    throw std::runtime_error("no capacitance of pin " + pin + " in " + written_liberty.string());
  return std::stod(m[1]);
}

zeflop::spice::PoolOptions scratch_pool(const std::string& name) {
  auto dir = fs::temp_directory_path() / ("zeflop_thesis_" + std::to_string(::getpid())) / name;
  fs::remove_all(dir);
  fs::create_directories(dir);
  zeflop::spice::PoolOptions options;
  options.jobs = 1;
  options.build_dir = dir;
  options.progress = false;
  return options;
}

// The 1.8 V result of the thesis run, rounded: 2 GHz short of the settled 1 GHz
ThesisResult synthetic_result() {
  ThesisResult result;
  result.clock_nodes = {"a_27_47#", "a_193_47#"};
  ThesisSupply s;
  s.vdd = 1.8;
  s.fmax = {2.085e9, 2.096e9};
  s.ladder = {rung(2e9, 39.74, 80.60), rung(1e9, 42.22, 84.78), rung(500e6, 42.22, 84.85), rung(250e6, 42.22, 84.90, false)};
  for (auto& r : s.ladder) {
    bool fast = r.frequency > 1.5e9;
    for (PowerRun* run : {&r.toggle, &r.held_low, &r.held_high}) {
      run->clock_high = {fast ? 1.707 : 1.893, 1.95};
      run->clock_low = {-0.08, -0.18};
    }
    r.held_low.clock_high[0] -= 0.003;   // the figure with D held is the higher of the two runs
    r.toggle.clock_high[0] = fast ? 1.774 : 1.905;
    r.toggle.ck_rise = 33.87e-12;
    r.toggle.ck_fall = 19.64e-12;
    r.held_low.ck_rise = 33.80e-12;      // held runs averaged: 33.90 and 19.60 ps
    r.held_high.ck_rise = 34.00e-12;
    r.held_low.ck_fall = 19.50e-12;
    r.held_high.ck_fall = 19.70e-12;
    r.toggle.d_rise = 35.93e-12;
    r.toggle.d_fall = 19.50e-12;
    r.toggle.q_load = 2.4217e-15;
  }
  s.settled = 1;
  s.frequency = 2e9;
  s.p_toggle = s.ladder[0].toggle.power;
  s.p_clk_low = s.ladder[0].held_low.power;
  s.p_clk_high = s.ladder[0].held_high.power;
  s.p_clk = s.ladder[0].p_clk();
  s.p_direct = 90.2e-6;
  result.supplies.push_back(s);
  result.run.wall_seconds = 1.0;
  return result;
}

Cell chain_cell() {
  Cell cell;
  cell.name = "chain_cell";
  cell.clocked_on = "CK";
  cell.next_state = "D";
  cell.pins = {{"CK", "input", "clock", ""}, {"D", "input", "data", ""}, {"Q", "output", "output", "IQ"}};
  cell.pg_pins = {{"VGND", "primary_ground"}, {"VNB", "pwell"}, {"VPB", "nwell"}, {"VPWR", "primary_power"}};
  return cell;
}

}  // namespace

// PASS/FAIL
TEST(Toggle, InvertsOnEveryCycle) {
  EXPECT_TRUE(inverts_every_cycle(inverting(thesis_cycles), vdd).pass);
  auto high_first = inverting(thesis_cycles);
  for (auto& v : high_first) v = vdd - v;
  EXPECT_TRUE(inverts_every_cycle(high_first, vdd).pass);
}

TEST(Toggle, MissedInversionAtFirstMiddleAndLastCycle) {
  for (int cycle : {1, thesis_cycles / 2, thesis_cycles}) {
    auto samples = inverting(thesis_cycles);
    samples[cycle] = samples[cycle - 1];
    auto check = inverts_every_cycle(samples, vdd);
    EXPECT_FALSE(check.pass) << "missed inversion at cycle " << cycle;
    EXPECT_EQ(check.cycle, cycle);
  }
}

TEST(Toggle, GlitchAndMidRailFail) {
  auto samples = inverting(thesis_cycles);
  samples[5] = 0.5 * vdd;
  EXPECT_FALSE(inverts_every_cycle(samples, vdd).pass);
  samples = inverting(thesis_cycles);
  samples[0] = 0.5 * vdd;
  EXPECT_FALSE(inverts_every_cycle(samples, vdd).pass);
  samples = inverting(thesis_cycles);
  samples[7] = vdd - samples[7];   // an extra flip: cycles 7 and 8 both miss
  EXPECT_FALSE(inverts_every_cycle(samples, vdd).pass);
}

TEST(Toggle, JustPastTheLimits) {
  auto samples = inverting(thesis_cycles);
  samples[3] = 0.9 * vdd;          // exactly at the 10% margin of the high rail
  samples[4] = 0.1 * vdd;
  EXPECT_TRUE(inverts_every_cycle(samples, vdd).pass);
  samples[3] = 0.9 * vdd - 1e-6;
  EXPECT_FALSE(inverts_every_cycle(samples, vdd).pass);
  samples[3] = vdd;
  samples[4] = 0.1 * vdd + 1e-6;
  EXPECT_FALSE(inverts_every_cycle(samples, vdd).pass);

  // N - 1 good cycles: the expected N + 1 samples with the last inversion missing, and one sample short
  samples = inverting(thesis_cycles);
  samples.back() = samples[samples.size() - 2];
  EXPECT_FALSE(inverts_every_cycle(samples, vdd).pass);
  auto short_run = inverting(thesis_cycles - 1);
  EXPECT_FALSE(check_sequence(short_run, expected_levels(DataMode::toggle, false), vdd).pass);
}

TEST(Toggle, ExpectedLevelsOfEachMode) {
  auto toggle = expected_levels(DataMode::toggle, false);
  ASSERT_EQ(toggle.size(), static_cast<std::size_t>(thesis_cycles + 1));
  EXPECT_FALSE(toggle[0]);
  EXPECT_TRUE(toggle[1]);
  auto held = expected_levels(DataMode::held_high, true);
  for (bool level : held) EXPECT_TRUE(level);

  // one cycle in eight: Q flips at the second measured edge and eight edges later
  auto direct = expected_levels(DataMode::one_in_eight, false);
  int flips = 0;
  for (std::size_t i = 1; i < direct.size(); ++i) flips += direct[i] != direct[i - 1];
  EXPECT_EQ(flips, thesis_cycles / thesis_blend_period);
  EXPECT_NE(direct[2], direct[1]);
  EXPECT_NE(direct[10], direct[9]);
}

TEST(Toggle, MissingSampleFails) {
  zeflop::spice::Values values;
  for (int i = 0; i < thesis_cycles; ++i) values["q_" + std::to_string(i)] = 0.0;
  EXPECT_THROW(q_samples(values), std::runtime_error);
  values["q_" + std::to_string(thesis_cycles)] = 0.0;
  EXPECT_EQ(q_samples(values).size(), static_cast<std::size_t>(thesis_cycles + 1));
}

// SEARCH
TEST(Search, LowestPassingSupplyInBothOrders) {
  for (auto [a, b] : {std::pair<double, double>{0.3, 1.95}, {1.95, 0.3}}) {
    Threshold vmin{1.2345, true};
    auto found = bisect({{"vmin", a, b, 8, false}}, vmin.evaluate());
    EXPECT_GE(found[0].last_pass, 1.2345);
    EXPECT_LT(found[0].first_fail, 1.2345);
    EXPECT_LT(found[0].last_pass - found[0].first_fail, 1.65 / 256 * 1.0001);
    EXPECT_EQ(vmin.evaluations, 3 + 8);
  }
}

TEST(Search, HighestPassingFrequencyInBothOrders) {
  for (auto [a, b] : {std::pair<double, double>{50e6, 10e9}, {10e9, 50e6}}) {
    Threshold fmax{2.085e9, false};
    auto found = bisect({{"fmax", a, b, 9, true}}, fmax.evaluate());
    EXPECT_LE(found[0].last_pass, 2.085e9);
    EXPECT_GT(found[0].first_fail, 2.085e9);
    EXPECT_LT(found[0].first_fail / found[0].last_pass, std::pow(200.0, 1.0 / 1024) * 1.0001);
  }
}

TEST(Search, ManySearchesInLockstep) {
  int batches = 0;
  BatchEvaluate evaluate = [&](const std::vector<std::pair<std::size_t, double>>& probes) {
    ++batches;
    std::vector<bool> passes;
    for (const auto& [n, x] : probes) passes.push_back(x >= (n == 0 ? 0.7 : 1.6));
    return passes;
  };
  auto found = bisect({{"first", 0.3, 1.95, 6, false}, {"second", 1.95, 0.3, 4, false}}, evaluate);
  EXPECT_EQ(batches, 1 + 6);
  EXPECT_GE(found[0].last_pass, 0.7);
  EXPECT_LT(found[0].first_fail, 0.7);
  EXPECT_GE(found[1].last_pass, 1.6);
  EXPECT_LT(found[1].first_fail, 1.6);
}

// No search (a thesis run with no Vmin clock point) runs nothing
TEST(Search, NoSearchRunsNothing) {
  int batches = 0;
  BatchEvaluate evaluate = [&](const std::vector<std::pair<std::size_t, double>>& probes) {
    ++batches;
    return std::vector<bool>(probes.size(), true);
  };
  EXPECT_TRUE(bisect({}, evaluate).empty());
  EXPECT_EQ(batches, 0);
}

// A boundary one step beyond the bracket leaves both ends alike: no number is given
TEST(Search, BoundaryOutsideTheBracketFails) {
  Threshold below{0.3 - 0.01, true};
  EXPECT_THROW(bisect({{"vmin", 0.3, 1.95, 8, false}}, below.evaluate()), std::runtime_error);
  Threshold above{1.95 + 0.01, true};
  EXPECT_THROW(bisect({{"vmin", 0.3, 1.95, 8, false}}, above.evaluate()), std::runtime_error);
}

TEST(Search, NotMonotonicFailsWithBothValues) {
  BatchEvaluate evaluate = [](const std::vector<std::pair<std::size_t, double>>& probes) {
    std::vector<bool> passes;
    for (const auto& probe : probes) passes.push_back(probe.second < 0.5 || probe.second > 1.5);
    return passes;
  };
  try {
    bisect({{"vmin", 0.3, 1.95, 8, false}}, evaluate);
    FAIL() << "a non-monotonic search gave a number";
  } catch (const std::runtime_error& e) {
    std::string text = e.what();
    EXPECT_NE(text.find("not monotonic"), std::string::npos) << text;
    EXPECT_NE(text.find("0.3"), std::string::npos) << text;
    EXPECT_NE(text.find("1.95"), std::string::npos) << text;
  }
}

TEST(Search, RunFailureIsNeverAPassOrAFail) {
  BatchEvaluate evaluate = [](const std::vector<std::pair<std::size_t, double>>&) -> std::vector<bool> {
    throw std::runtime_error("ngspice failed");
  };
  EXPECT_THROW(bisect({{"vmin", 0.3, 1.95, 8, false}}, evaluate), std::runtime_error);
  EXPECT_THROW(bisect({{"fmax", 0.0, 1e9, 8, true}}, Threshold{1e8, false}.evaluate()), std::runtime_error);
}

// SETTLED CLOCK
// The 1.8 V ladder of the thesis run: 2 GHz is 5.9% short of 1 GHz, and 1 GHz is within 0.1% of 500 MHz
TEST(Settle, HighestClockWhoseHalfAgrees) {
  std::vector<LadderRung> ladder{rung(2e9, 39.74, 80.63), rung(1e9, 42.22, 84.78), rung(500e6, 42.22, 84.85),
                                 rung(250e6, 42.21, 84.90, false)};
  EXPECT_EQ(settled_rung(ladder, 0.01), 1u);
  EXPECT_NEAR(halving_change(ladder[0].clk_per_cycle(), ladder[1].clk_per_cycle()), (42.22 - 39.74) / 42.22, 1e-12);
}

TEST(Settle, JustPastTheToleranceOnEitherFigure) {
  // halving changes P_clk/f by 1.0001% in the first ladder and 0.9999% in the second; P_toggle/f
  // alike, the other way, in the third and fourth
  auto ladder = [](double clk_at, double toggle_at) {
    return std::vector<LadderRung>{rung(1e9, clk_at, toggle_at), rung(500e6, 40.0, 80.0), rung(250e6, 40.0, 80.0, false)};
  };
  EXPECT_EQ(settled_rung(ladder(40.0 * (1 - 0.010001), 80.0), 0.01), 1u);
  EXPECT_EQ(settled_rung(ladder(40.0 * (1 - 0.009999), 80.0), 0.01), 0u);
  EXPECT_EQ(settled_rung(ladder(40.0, 80.0 * (1 + 0.010001)), 0.01), 1u);
  EXPECT_EQ(settled_rung(ladder(40.0, 80.0 * (1 + 0.009999)), 0.01), 0u);
}

TEST(Settle, UnequalClocksInBothOrders) {
  std::vector<LadderRung> ladder{rung(2e9, 39.0, 80.0), rung(1e9, 42.0, 84.0), rung(500e6, 42.01, 84.02),
                                 rung(250e6, 42.02, 84.03, false)};
  EXPECT_DOUBLE_EQ(ladder[settled_rung(ladder, 0.01)].frequency, 1e9);
  std::reverse(ladder.begin(), ladder.end());
  EXPECT_DOUBLE_EQ(ladder[settled_rung(ladder, 0.01)].frequency, 1e9);
}

// The half of the plan's lowest clock is a reference only, and a clock whose half was not run cannot settle
TEST(Settle, ReferenceAndMissingHalfNeverSettle) {
  std::vector<LadderRung> reference{rung(500e6, 30.0, 60.0), rung(250e6, 40.0, 80.0, false), rung(125e6, 40.0, 80.0, false)};
  EXPECT_THROW(settled_rung(reference, 0.01), std::runtime_error);
  std::vector<LadderRung> gap{rung(2e9, 40.0, 80.0), rung(500e6, 40.0, 80.0)};
  EXPECT_THROW(settled_rung(gap, 0.01), std::runtime_error);
  EXPECT_THROW(settled_rung({}, 0.01), std::runtime_error);
}

TEST(Settle, NeverSettlingFailsWithTheFigures) {
  std::vector<LadderRung> ladder{rung(1e9, 30.0, 60.0), rung(500e6, 36.0, 70.0), rung(250e6, 40.0, 80.0, false)};
  try {
    settled_rung(ladder, 0.01);
    FAIL() << "a ladder that never settles gave a clock";
  } catch (const std::runtime_error& e) {
    std::string text = e.what();
    for (const char* figure : {"30.000", "36.000", "40.000", "80.000", "+16.67%", "+10.00%"})
      EXPECT_NE(text.find(figure), std::string::npos) << figure << " missing from: " << text;
  }
}

// POWER RUNS
// Hand calculation: 4.36 fC in on the Q rise and 4.35 fC out on the fall over 1.78 V each way,
// (4.36 + 4.35) / 3.56 = 2.4466 fF
TEST(PowerRun, LoadIsChargeOverSwingInBothOrders) {
  auto values = toggle_values();
  auto run = read_power_run(values, DataMode::toggle, 1.8, 1e9, 2);
  EXPECT_NEAR(run.q_load, 8.71e-15 / 3.56, 1e-21);
  EXPECT_NEAR(run.power, 1.8 * 4.7e-5, 1e-15);
  EXPECT_DOUBLE_EQ(run.ck_rise, 33.9e-12);
  EXPECT_DOUBLE_EQ(run.ck_fall, 19.6e-12);
  EXPECT_DOUBLE_EQ(run.d_rise, 35.9e-12);
  EXPECT_DOUBLE_EQ(run.d_fall, 19.5e-12);
  EXPECT_EQ(run.clock_high, (std::vector<double>{1.89, 1.96}));
  EXPECT_EQ(run.clock_low, (std::vector<double>{-0.09, -0.18}));

  // Q falling first, with unequal charges
  for (int i = 0; i <= thesis_cycles; ++i) values["q_" + std::to_string(i)] = i % 2 ? 0.01 : 1.79;
  values["load_charge_0"] = -4.30e-15;
  values["load_charge_1"] = 4.40e-15;
  EXPECT_NEAR(read_power_run(values, DataMode::toggle, 1.8, 1e9, 2).q_load, 8.70e-15 / 3.56, 1e-21);
}

TEST(PowerRun, LoadWithTheWrongSenseOrSwingFails) {
  auto values = toggle_values();
  values["load_charge_0"] = -4.36e-15;   // charge out while Q rises
  values["load_charge_1"] = 4.35e-15;
  EXPECT_THROW(read_power_run(values, DataMode::toggle, 1.8, 1e9, 2), std::runtime_error);
  values = toggle_values();
  values["q_1"] = 0.01 + 0.8 * 1.8 - 1e-6;   // swings just short of 80% of VDD
  EXPECT_THROW(read_power_run(values, DataMode::toggle, 1.8, 1e9, 2), std::runtime_error);
  values["q_1"] = 0.01 + 0.8 * 1.8 + 1e-6;
  EXPECT_NO_THROW(read_power_run(values, DataMode::toggle, 1.8, 1e9, 2));
  values = toggle_values();
  values["q_2"] = 1.79;                       // Q stays high in the second cycle
  values["load_charge_1"] = 0.0;
  EXPECT_THROW(read_power_run(values, DataMode::toggle, 1.8, 1e9, 2), std::runtime_error);
}

TEST(PowerRun, MissingOrGarbledFigureFails) {
  for (const char* name : {"i_supply", "ck_rise", "ck_fall", "d_rise", "d_fall", "load_charge_0", "load_charge_1",
                           "clock_high_1", "clock_low_0", "q_2"}) {
    auto values = toggle_values();
    values.erase(name);
    EXPECT_THROW(read_power_run(values, DataMode::toggle, 1.8, 1e9, 2), std::runtime_error) << name << " missing";
    values = toggle_values();
    values[name] = std::nan("");
    EXPECT_THROW(read_power_run(values, DataMode::toggle, 1.8, 1e9, 2), std::runtime_error) << name << " not a number";
  }
  // a held run needs no D slews and no load, but its clock figures
  auto held = toggle_values();
  for (const char* name : {"d_rise", "d_fall", "load_charge_0", "load_charge_1"}) held.erase(name);
  EXPECT_NO_THROW(read_power_run(held, DataMode::held_low, 1.8, 1e9, 2));
  EXPECT_THROW(read_power_run(held, DataMode::held_low, 1.8, 1e9, 3), std::runtime_error);
}

// A slew is a positive time shorter than half the period: 500 ps at 1 GHz
TEST(PowerRun, SlewJustPastHalfThePeriodFails) {
  auto values = toggle_values();
  values["ck_fall"] = 499.9e-12;
  EXPECT_NO_THROW(read_power_run(values, DataMode::toggle, 1.8, 1e9, 2));
  values["ck_fall"] = 500.1e-12;
  EXPECT_THROW(read_power_run(values, DataMode::toggle, 1.8, 1e9, 2), std::runtime_error);
  values = toggle_values();
  values["d_rise"] = -1e-12;
  EXPECT_THROW(read_power_run(values, DataMode::toggle, 1.8, 1e9, 2), std::runtime_error);
}

// INTERNAL CLOCK NODES
TEST(ClockNodes, ExtractedDfxtp) {
  auto cell = load_cell("cells/sky130_fd_sc_hd__dfxtp_1.toml");
  auto nodes = clock_nodes("build/netlists/extracted/sky130_fd_sc_hd__dfxtp_1.spice", cell);
  EXPECT_EQ(nodes, (std::vector<std::string>{"a_27_47#", "a_193_47#"}));
}

TEST(ClockNodes, StagesInOrderAcrossContinuationLines) {
  EXPECT_EQ(clock_nodes("tests/cases/thesis_clock_chain.spice", chain_cell()), (std::vector<std::string>{"n1", "n2", "n3"}));
}

TEST(ClockNodes, NoInverterOrNoSubcircuitFails) {
  try {
    clock_nodes("tests/cases/thesis_no_clock_inverter.spice", chain_cell());
    FAIL() << "a clock pin with no inverter gave nodes";
  } catch (const std::runtime_error& e) {
    EXPECT_NE(std::string(e.what()).find("no inverter"), std::string::npos) << e.what();
  }
  auto other = chain_cell();
  other.name = "other_cell";
  EXPECT_THROW(clock_nodes("tests/cases/thesis_clock_chain.spice", other), std::runtime_error);
  EXPECT_THROW(clock_nodes("tests/cases/no_such_netlist.spice", chain_cell()), std::runtime_error);
}

// POWER TABLES
TEST(PowerTable, ProbesAtTheKitThresholdsOnEveryClock) {
  auto setup = load_setup("sky130A", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted", "build");
  const fs::path inverter = "build/netlists/extracted/sky130_fd_sc_hd__inv_1.spice";
  const std::vector<std::string> nodes{"a_27_47#", "a_193_47#"};
  auto toggle = power_table(setup, inverter, 1.8, {1e9, 500e6}, DataMode::toggle, nodes);
  ASSERT_EQ(toggle.points.size(), 2u);
  auto deck = zeflop::spice::render_table(toggle);
  EXPECT_NE(deck.find("vload q q_load 0"), std::string::npos);
  EXPECT_NE(deck.find("trig v(clk) val=0.36 rise=1 td=4.999e-09 targ v(clk) val=1.44 rise=1"), std::string::npos);
  EXPECT_NE(deck.find("trig v(clk) val=1.44 fall=1 td=9.999e-09 targ v(clk) val=0.36 fall=1"), std::string::npos);
  EXPECT_NE(deck.find("meas tran clock_high_1 max v(xdut.a_193_47#) from=1e-08 to=4.2e-08"), std::string::npos);
  EXPECT_NE(deck.find("load_charge_1 integ i(vload) from=1.1999e-08 to=1.3999e-08"), std::string::npos);
  EXPECT_NE(deck.find("alterparam per=2e-09"), std::string::npos);

  auto held = power_table(setup, inverter, 1.8, {1e9}, DataMode::held_high, nodes);
  auto held_deck = zeflop::spice::render_table(held);
  EXPECT_NE(held_deck.find("ck_fall"), std::string::npos);
  EXPECT_EQ(held_deck.find("d_rise"), std::string::npos);
  EXPECT_EQ(held_deck.find("load_charge"), std::string::npos);
  EXPECT_EQ(zeflop::spice::render_table(thesis_table(setup, inverter, 1.8, 1e9, DataMode::toggle)).find("ck_rise"),
            std::string::npos);
  EXPECT_THROW(power_table(setup, inverter, 1.8, {}, DataMode::toggle, nodes), std::runtime_error);
  EXPECT_THROW(power_table(setup, inverter, 1.8, {1e9}, DataMode::one_in_eight, nodes), std::runtime_error);
}

// THESIS POWERS AGAINST THE LIBERTY
// P/f at the settled clock at a supply against the written Liberty of its corner, read as OpenSTA reads it at the
// bench's own slews and Q load: P_clk/f against r_h + f_h of the CLK groups (each group weighted
// one half, both holding the same tables), P_toggle/f against the CLK groups, the Q arc (its rise
// table at the CK rise slew and its fall table at the CK fall slew, averaged, one Q edge per
// cycle), D (one edge per cycle, each table at D's own slew) and CL VDD^2 / 2 per Q edge.
namespace {

void against_liberty(double vdd, const std::string& corner, const fs::path& csv = thesis_csv,
                     const std::string& cell = "sky130_fd_sc_hd__dfxtp_1") {
  const auto settled = row_at(vdd, csv);
  const auto* row = &settled;

  using namespace zeflop::shift_register;
  auto model = read_flop_model(liberty_of(corner, cell), cell, FlopPins{}, {{"CLK", 0.5}, {"D", 0.5}, {"Q", 0.5}});
  ASSERT_EQ(model.vdd, vdd);
  const double period = 1.0 / row->settled, ns = 1e9, pf = 1e12;
  FlopConditions held{row->ck_rise_held * ns, row->ck_fall_held * ns, 0.0, 0.0, row->q_load * pf};
  FlopConditions toggling{row->ck_rise * ns, row->ck_fall * ns, row->d_rise * ns, row->d_fall * ns, row->q_load * pf};
  auto clock_only = hand_power(model, held, 0.0, period);
  auto toggle = hand_power(model, toggling, 1.0, period);

  const double bench_clk = row->p_clk_settled * period, bench_toggle = row->p_toggle_settled * period;
  const double lib_clk = clock_only.total() * period, lib_toggle = toggle.total() * period;
  std::cout << fmt::format(
      "{}: settled clock {:.4g} GHz, CK {:.1f}/{:.1f} ps (D held {:.1f}/{:.1f} ps), D {:.1f}/{:.1f} ps, Q load {:.3f} fF\n"
      "P_clk/f {:.3f} fJ against {:.3f} fJ ({:+.2f}%)\n"
      "P_toggle/f {:.3f} fJ against {:.3f} fJ ({:+.2f}%): CLK {:.3f}, Q arc {:.3f}, D {:.3f}, CL VDD^2 / 2 {:.3f} fJ\n",
      corner, row->settled * 1e-9, row->ck_rise * 1e12, row->ck_fall * 1e12, row->ck_rise_held * 1e12, row->ck_fall_held * 1e12,
      row->d_rise * 1e12, row->d_fall * 1e12, row->q_load * 1e15, bench_clk * 1e15, lib_clk * 1e15,
      100 * (bench_clk / lib_clk - 1), bench_toggle * 1e15, lib_toggle * 1e15, 100 * (bench_toggle / lib_toggle - 1),
      toggle.clock * period * 1e15, toggle.output * period * 1e15, toggle.data * period * 1e15,
      toggle.switching * period * 1e15);
  EXPECT_NEAR(bench_clk, lib_clk, 0.02 * lib_clk);
  EXPECT_NEAR(bench_toggle, lib_toggle, 0.02 * lib_toggle);
}

}  // namespace

TEST(ThesisPower, AgainstLibertyEventEnergies) { against_liberty(1.8, "tt_025C_1v80"); }

// The same at two DVFS corners, against their own libraries, on the thesis runs of make libraries
TEST(ThesisPower, AgainstTheDvfsLibrariesAtOnePointSixAndOnePointFour) {
  for (auto [vdd, corner] : std::vector<std::pair<double, std::string>>{{1.6, "tt_025C_1v60"}, {1.4, "tt_025C_1v40"}}) {
    SCOPED_TRACE(corner);
    against_liberty(vdd, corner, dvfs_thesis_csv);
  }
}

// dfxtp_4 at 1.8 V against its own library, on the thesis run of make libraries
TEST(ThesisPower, Dfxtp4AgainstItsLibrary) {
  against_liberty(1.8, "tt_025C_1v80", "build/thesis/sky130_fd_sc_hd__dfxtp_4.csv", "sky130_fd_sc_hd__dfxtp_4");
}

// The settled clock's slews and load against a second run of the same drivers without the cell:
// the clock chain loads the CLK pin's capacitance, and the load inverter is driven by straight Q
// ramps with the written Liberty's Q transitions at the bench's CK rise slew and Q load, and loads
// the D pin's capacitance. The CK and D rise slews are 1.7 to 1.8 times their fall slews, so 10%
// catches a swapped edge as well as a factor of 2.
TEST(ThesisPower, SlewsAndLoadAgainstASecondRun) {
  const auto row = row_at_1v8();
  auto setup = load_setup("sky130A", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted", "build");
  const double ns = 1e9, pf = 1e12;
  auto q_rise = zeflop::liberty::read_table(written_liberty, setup.cell.name, "Q/CLK/rise_transition");
  auto q_fall = zeflop::liberty::read_table(written_liberty, setup.cell.name, "Q/CLK/fall_transition");
  const double q_rise_slew = zeflop::liberty::lookup(q_rise, row.ck_rise * ns, row.q_load * pf) / ns;
  const double q_fall_slew = zeflop::liberty::lookup(q_fall, row.ck_rise * ns, row.q_load * pf) / ns;

  zeflop::spice::Table table;
  table.name = "thesis_second_run";
  table.deck_template = "tests/cases/thesis_second_run.sp";
  auto num = [](double v) { return fmt::format("{:.9g}", v); };
  table.vars = {{"models", setup.kit.fet_models(setup.corner.process)},
                {"process", setup.corner.process},
                {"inverter_netlist", fs::absolute("build/netlists/extracted/sky130_fd_sc_hd__inv_1.spice").string()},
                {"inverter", "sky130_fd_sc_hd__inv_1"},
                {"temp", num(setup.corner.temp)},
                {"vdd", "1.8"},
                {"low", num(setup.slew_low * 1.8)},
                {"high", num(setup.slew_high * 1.8)},
                {"clk_capacitance", num(pin_capacitance("CLK") / pf)},
                {"d_capacitance", num(pin_capacitance("D") / pf)},
                {"q_rise_ramp", num(q_rise_slew / setup.slew_span)},
                {"q_fall_ramp", num(q_fall_slew / setup.slew_span)}};
  table.points = {{}};
  table.results = {"ck_rise", "ck_fall", "d_rise", "d_fall", "load_charge_rise", "load_charge_fall"};
  auto results = zeflop::spice::run_tables({table}, scratch_pool("second"));
  ASSERT_TRUE(results[0].ok) << results[0].error;
  const auto& v = results[0].points[0];
  const double load = (v.at("load_charge_rise") - v.at("load_charge_fall")) / (2 * 1.8);

  std::cout << fmt::format("second run: CK {:.1f}/{:.1f} ps, D {:.1f}/{:.1f} ps, Q load {:.3f} fF (Q ramps {:.1f}/{:.1f} ps)\n",
                           v.at("ck_rise") * 1e12, v.at("ck_fall") * 1e12, v.at("d_rise") * 1e12, v.at("d_fall") * 1e12,
                           load * 1e15, q_rise_slew * 1e12, q_fall_slew * 1e12);
  EXPECT_NEAR(row.ck_rise, v.at("ck_rise"), 0.1 * v.at("ck_rise"));
  EXPECT_NEAR(row.ck_fall, v.at("ck_fall"), 0.1 * v.at("ck_fall"));
  EXPECT_NEAR(row.ck_rise_held, v.at("ck_rise"), 0.1 * v.at("ck_rise"));
  EXPECT_NEAR(row.ck_fall_held, v.at("ck_fall"), 0.1 * v.at("ck_fall"));
  EXPECT_NEAR(row.d_rise, v.at("d_rise"), 0.1 * v.at("d_rise"));
  EXPECT_NEAR(row.d_fall, v.at("d_fall"), 0.1 * v.at("d_fall"));
  EXPECT_NEAR(row.q_load, load, 0.1 * load);
}

// Each internal clock node of a held run at 1 GHz, where the 1.8 V ladder has settled, against the
// rails: its highest level between VDD less 5% and VDD plus 15% (the edges couple into it), its
// lowest between -15% and 5% of VDD. A swapped max and min, or a factor of 2, lands outside.
TEST(PowerRun, InternalClockReachesTheRailsAtASettledClock) {
  auto setup = load_setup("sky130A", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted", "build");
  auto nodes = clock_nodes(setup.netlist, setup.cell);
  auto table = power_table(setup, "build/netlists/extracted/sky130_fd_sc_hd__inv_1.spice", 1.8, {1e9}, DataMode::held_low, nodes);
  auto results = zeflop::spice::run_tables({table}, scratch_pool("levels"));
  ASSERT_TRUE(results[0].ok) << results[0].error;
  auto run = read_power_run(results[0].points[0], DataMode::held_low, 1.8, 1e9, nodes.size());
  for (std::size_t k = 0; k < nodes.size(); ++k) {
    SCOPED_TRACE(nodes[k]);
    EXPECT_GE(run.clock_high[k], 0.95 * 1.8);
    EXPECT_LE(run.clock_high[k], 1.15 * 1.8);
    EXPECT_GE(run.clock_low[k], -0.15 * 1.8);
    EXPECT_LE(run.clock_low[k], 0.05 * 1.8);
  }
}

// REPORT AND CSV
TEST(ThesisReport, LadderSlewsAndTheUnsettledClock) {
  zeflop::cell::Setup setup;
  setup.cell.name = "sky130_fd_sc_hd__dfxtp_1";
  auto text = zeflop::report::thesis_report(setup, synthetic_result(), "zeflop thesis", "0000000", {}, 3);
  for (const char* line : {"| 1.80 | 2 | 39.74 | +5.87% | 80.60 | +4.93% | power clock |",
                           "| 1.80 | 1 | 42.22 | +0.00% | 84.78 | +0.08% | settled clock |",
                           "| 1.80 | 0.25 | 42.22 |  | 84.90 |  | half of 0.5 GHz, for its change only |",
                           "| 1.80 | 1 | 33.9 | 19.6 | 33.9 | 19.6 | 35.9 | 19.5 | 2.422 |",
                           "| 1.80 | 2 | a_27_47# | 1.707 | 1.774 | -0.080 | -0.080 |",
                           "node a_27_47# peaks at 1.707 V (94.8% of VDD) against 1.893 V at the settled clock",
                           "P_clk/f is 39.74 fJ against 42.22 fJ at the settled clock of 1 GHz (-5.87%)",
                           "P_toggle/f is 80.60 fJ against 84.78 fJ (-4.93%)",
                           "differ at 1.80 V (2 GHz and 2.085 GHz)", "\n\n## Benchmark"})
    EXPECT_NE(text.find(line), std::string::npos) << "missing: " << line;
}

TEST(ThesisReport, CsvCarriesTheSettledClockItsSlewsAndLoad) {
  auto dir = fs::temp_directory_path() / ("zeflop_thesis_" + std::to_string(::getpid()));
  fs::create_directories(dir);
  zeflop::report::write_thesis_csv(dir / "thesis.csv", synthetic_result());
  auto rows = zeflop::report::read_thesis_csv(dir / "thesis.csv");
  ASSERT_EQ(rows.size(), 1u);
  const auto& r = rows.front();
  EXPECT_DOUBLE_EQ(r.frequency, 2e9);
  EXPECT_DOUBLE_EQ(r.settled, 1e9);
  EXPECT_NEAR(r.p_clk_settled, 42.22e-6, 1e-14);
  EXPECT_NEAR(r.p_toggle_settled, 84.78e-6, 1e-14);
  EXPECT_NEAR(r.p_clk, 39.74e-15 * 2e9, 1e-14);
  EXPECT_NEAR(r.ck_rise, 33.87e-12, 1e-17);
  EXPECT_NEAR(r.ck_fall, 19.64e-12, 1e-17);
  EXPECT_NEAR(r.ck_rise_held, 33.90e-12, 1e-17);
  EXPECT_NEAR(r.ck_fall_held, 19.60e-12, 1e-17);
  EXPECT_NEAR(r.d_rise, 35.93e-12, 1e-17);
  EXPECT_NEAR(r.d_fall, 19.50e-12, 1e-17);
  EXPECT_NEAR(r.q_load, 2.4217e-15, 1e-20);
}

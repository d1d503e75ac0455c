#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

#include <gtest/gtest.h>
#include <unistd.h>

#include "cell/bench.h"

namespace fs = std::filesystem;
using namespace zeflop;

namespace {

const char* sample_lib = "liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib";

fs::path scratch(const std::string& name) {
  auto dir = fs::temp_directory_path() / ("zeflop_bench_" + std::to_string(::getpid())) / name;
  fs::remove_all(dir);
  fs::create_directories(dir);
  return dir;
}

cell::Setup dfxtp_setup() { return cell::load_setup("sky130A", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted", "build"); }

spice::PoolOptions pool(const fs::path& build) {
  spice::PoolOptions options;
  options.jobs = 2;
  options.build_dir = build;
  options.progress = false;
  return options;
}

std::vector<double> numbers(const std::string& text) {
  std::vector<double> values;
  std::stringstream in(text);
  std::string item;
  while (std::getline(in, item, ',')) values.push_back(std::stod(item));
  return values;
}

std::string read(const fs::path& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// The values of the n-th table after a header line of a Liberty text, first row
std::vector<double> first_row_after(const std::string& text, const std::string& header, int n) {
  auto at = text.find(header);
  if (at == std::string::npos) throw std::runtime_error("no " + header + " in the sample");
  std::string rest = text.substr(at);
  std::smatch m;
  std::regex values(R"re(values\("([^"]+)")re");
  for (int i = 0; i <= n; ++i) {
    if (!std::regex_search(rest, m, values)) throw std::runtime_error("too few tables after " + header);
    if (i < n) rest = m.suffix().str();
  }
  return numbers(m[1].str());
}

}  // namespace

// HIDDEN POWER
// The held CLK group against a second simulation: a periodic clock with D held at 0 and at 1
TEST(HiddenPower, HeldGroupAgainstClockWithDataHeld) {
  auto text = read(sample_lib);
  ASSERT_FALSE(text.empty()) << sample_lib << " is missing";
  std::regex group(R"re(when : "\(D&Q\)\|\(!D&!Q\)";\s*rise_power \("[^"]+"\) \{\s*index_1\("([^"]+)"\);\s*values\("([^"]+)"\);\s*\}\s*fall_power \("[^"]+"\) \{\s*index_1\("[^"]+"\);\s*values\("([^"]+)"\))re");
  std::smatch m;
  ASSERT_TRUE(std::regex_search(text, m, group)) << "no held CLK group in " << sample_lib;
  double slew = numbers(m[1]).front() * 1e-9;
  double lib_rise = numbers(m[2]).front() * 1e-12;
  double lib_fall = numbers(m[3]).front() * 1e-12;

  auto setup = dfxtp_setup();
  auto build = scratch("held");
  auto results = spice::run_tables({cell::held_table(setup, slew, setup.loads.front())}, pool(build));
  ASSERT_TRUE(results[0].ok) << results[0].error;

  const double vdd = setup.corner.vdd;
  double rise = 0.0, fall = 0.0;
  for (const auto& values : results[0].points) {
    cell::Window r{-values.at("q_rise"), -values.at("i_rise")};
    cell::Window f{-values.at("q_fall"), -values.at("i_fall")};
    rise += 0.5 * cell::event_energy(r, vdd, r.i_end * vdd, cell::arc_period, 0.0, cell::Output::none);
    fall += 0.5 * cell::event_energy(f, vdd, f.i_end * vdd, cell::arc_period, 0.0, cell::Output::none);
  }
  EXPECT_NEAR(lib_rise, rise, 0.05 * std::abs(rise)) << "held rise";
  EXPECT_NEAR(lib_fall, fall, 0.05 * std::abs(fall)) << "held fall";
  EXPECT_GT(std::abs(lib_fall - lib_rise), 0.1 * std::abs(fall)) << "the two edges should differ, or a swap goes unseen";
}

// READBACK
TEST(Readback, JustPastEachLimit) {
  const double vdd = 1.8;
  EXPECT_TRUE(cell::check_levels({{"Q", 0.9 * vdd}}, {{"Q", true}}, vdd).ok);
  EXPECT_FALSE(cell::check_levels({{"Q", 0.9 * vdd - 1e-6}}, {{"Q", true}}, vdd).ok);
  EXPECT_TRUE(cell::check_levels({{"Q", 0.1 * vdd}}, {{"Q", false}}, vdd).ok);
  EXPECT_FALSE(cell::check_levels({{"Q", 0.1 * vdd + 1e-6}}, {{"Q", false}}, vdd).ok);
  EXPECT_FALSE(cell::check_levels({}, {{"Q", false}}, vdd).ok);
  EXPECT_FALSE(cell::check_levels({{"Q", std::nan("")}}, {{"Q", false}}, vdd).ok);
}

TEST(ArcPoint, WrongStateAfterASlotFails) {
  auto cell = cell::load_cell("cells/sky130_fd_sc_hd__dfxtp_1.toml");
  auto expected = cell::arc_expected_q(cell);
  const int slots = static_cast<int>(cell::arc_sequence().size());
  spice::Values values{{"cell_rise", 3e-10}, {"cell_fall", 3e-10}, {"rise_transition", 3e-11}, {"fall_transition", 3e-11}};
  for (int k = 2; k < slots; ++k) {
    values["q_" + std::to_string(k)] = -1e-14;
    values["i_" + std::to_string(k)] = -1e-11;
    values["v_" + std::to_string(k)] = expected[k].value() ? 1.8 : 0.0;
  }
  EXPECT_NO_THROW(cell::arc_point(values, expected, 1e-11, 5e-16, 1.8));
  const int held = cell::arc_slot("f_h.q1");
  values["v_" + std::to_string(held)] = 0.5;
  EXPECT_THROW(cell::arc_point(values, expected, 1e-11, 5e-16, 1.8), std::runtime_error);
  values.erase("v_" + std::to_string(held));
  EXPECT_THROW(cell::arc_point(values, expected, 1e-11, 5e-16, 1.8), std::runtime_error);
  expected.pop_back();
  EXPECT_THROW(cell::arc_point(values, expected, 1e-11, 5e-16, 1.8), std::runtime_error);
}

// Q from the cell's function: 0 from the first capture, 1 from the rise that toggles it, and so on;
// every booked fall has the history its key names
TEST(ArcSequence, ExpectedLevelsAndHistoryOfEveryKey) {
  auto cell = cell::load_cell("cells/sky130_fd_sc_hd__dfxtp_1.toml");
  auto q = cell::arc_expected_q(cell);
  const auto& slots = cell::arc_sequence();
  ASSERT_EQ(q.size(), slots.size());
  EXPECT_FALSE(q[0].has_value());
  EXPECT_EQ(q[1], false);
  EXPECT_EQ(q[cell::arc_slot("e_t.rise")], true);
  EXPECT_EQ(q[cell::arc_slot("e_t.rise") - 1], false);
  EXPECT_EQ(q[cell::arc_slot("e_t.fall")], false);
  EXPECT_EQ(q[cell::arc_slot("e_t.fall") - 1], true);

  // D's level at each slot, and whether the master or Q moved in the slot before
  std::vector<bool> d(slots.size(), false);
  for (std::size_t k = 1; k < slots.size(); ++k) d[k] = slots[k].role == "data" ? slots[k].level : d[k - 1];
  auto clock_edge = [&](int k, bool level) { return slots[k].role == "clock" && slots[k].level == level; };
  auto toggled = [&](int k) { return clock_edge(k, true) && q[k] != q[k - 1]; };
  auto last_rise = [&](int k) {
    while (!clock_edge(k, true)) --k;
    return k;
  };
  for (std::size_t k = 2; k < slots.size(); ++k) {
    const std::string& key = slots[k].key;
    if (key.empty()) continue;
    const std::string kind = key.substr(0, key.find('.'));
    const int at = static_cast<int>(k);
    SCOPED_TRACE(key);
    if (kind == "f_h" || kind == "f_a" || kind == "f_t" || kind == "f_ta") {
      ASSERT_TRUE(clock_edge(at, false));
      EXPECT_EQ(d[at] != q[at].value(), kind == "f_t" || kind == "f_ta") << "the master flips";
      EXPECT_EQ(toggled(last_rise(at)), kind == "f_a" || kind == "f_ta") << "the rise before toggled Q";
      if (kind == "f_h") {
        EXPECT_TRUE(clock_edge(at - 1, true)) << "f_h must follow a held rise";
        EXPECT_TRUE(clock_edge(at - 2, false)) << "and the held rise a fall";
      }
    } else if (kind == "r_h") {
      EXPECT_TRUE(clock_edge(at, true) && !toggled(at) && clock_edge(at - 1, false));
    } else if (kind == "d_rise" || kind == "d_fall") {
      EXPECT_TRUE(slots[k].role == "data" && d[at - 1] != d[at] && clock_edge(at - 1, true))
          << "a D edge is booked while CLK is high, after a held rise";
    }
  }
  EXPECT_THROW(cell::arc_slot("f_x"), std::runtime_error);
}

// DATA WHILE CLOCK LOW
// Second review, case 1: CLK falls with D held, D rises while CLK is low and flips the master,
// CLK rises and Q rises, and CLK falls again with D held. A state-tracking engine books the held
// CLK fall, the D rise, the toggling CLK rise with the Q arc, and the next fall from the CLK
// group; their sum must be the supply energy of the four windows.
TEST(HiddenPower, DataWhileClockLowIsBookedWhole) {
  auto text = read(sample_lib);
  ASSERT_FALSE(text.empty()) << sample_lib << " is missing";
  auto entry = [&](const std::string& header, int n) { return first_row_after(text, header, n).front() * 1e-12; };
  double held_fall = entry("when : \"(D&Q)|(!D&!Q)\"", 1);
  double toggling_rise = entry("when : \"(D&!Q)|(!D&Q)\"", 0);
  double toggling_fall = entry("when : \"(D&!Q)|(!D&Q)\"", 1);
  double data_rise = entry("pin (\"D\")", 0);
  double output_rise = entry("related_pin : \"CLK\";", 0);   // the Q arc comes before the timing group

  auto setup = dfxtp_setup();
  auto results = spice::run_tables({cell::data_low_table(setup, setup.slews.front(), setup.loads.front())}, pool(scratch("low")));
  ASSERT_TRUE(results[0].ok) << results[0].error;
  const auto& v = results[0].points[0];
  const double vdd = setup.corner.vdd;
  ASSERT_GT(v.at("v_output"), 0.9 * vdd) << "Q did not rise";
  double simulated = 0.0;
  for (const char* window : {"clock_fall", "data", "clock_rise", "next_fall"}) {
    cell::Window w{-v.at(std::string("q_") + window), -v.at(std::string("i_") + window)};
    auto output = std::string(window) == "clock_rise" ? cell::Output::rises : cell::Output::none;
    simulated += cell::event_energy(w, vdd, w.i_end * vdd, cell::arc_period, setup.loads.front(), output);
  }
  double booked = held_fall + data_rise + toggling_rise + output_rise + toggling_fall;
  std::cout << "data while CLK low: simulated " << simulated * 1e15 << " fJ, booked " << booked * 1e15 << " fJ\n";
  EXPECT_NEAR(booked, simulated, 0.02 * simulated);
}

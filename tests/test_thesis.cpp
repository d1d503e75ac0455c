#include <cmath>
#include <fstream>

#include <gtest/gtest.h>
#include <unistd.h>

#include "cell/thesis.h"

using namespace zeflop::cell;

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

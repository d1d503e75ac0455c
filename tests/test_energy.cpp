#include <cmath>
#include <limits>
#include <vector>

#include <gtest/gtest.h>

#include "cell/energy.h"

using namespace zeflop::cell;

namespace {

constexpr double vdd = 1.8;
constexpr double duration = 8e-9;       // window
constexpr double leak = 2e-6;           // leakage current, A: 16 fC over the window
constexpr double switching = 20e-15;    // switching charge of the cell itself, C
constexpr double load = 10e-15;

// Supply current sampled every 1 ps: the leakage, a triangle holding the cell's switching
// charge from 0.5 ns to 1.5 ns, and on a rising output a second triangle carrying CL VDD to the load
std::vector<double> supply_current(bool output_rises) {
  std::vector<double> current;
  const double peak = 2.0 * switching / 1e-9;
  const double load_peak = 2.0 * load * vdd / 1e-9;
  for (int n = 0; n <= 8000; ++n) {
    double t = n * 1e-12;
    double i = leak;
    if (t > 0.5e-9 && t < 1.5e-9) i += peak * (1.0 - std::abs(t - 1e-9) / 0.5e-9);
    if (output_rises && t > 1e-9 && t < 2e-9) i += load_peak * (1.0 - std::abs(t - 1.5e-9) / 0.5e-9);
    current.push_back(i);
  }
  return current;
}

// What ngspice's integ and avg measures give over the window and its last nanosecond
Window measure(const std::vector<double>& current) {
  Window w;
  for (std::size_t n = 1; n < current.size(); ++n) w.q_switch += 0.5 * (current[n] + current[n - 1]) * 1e-12;
  double tail = 0.0;
  for (std::size_t n = current.size() - 1000; n < current.size(); ++n) tail += 0.5 * (current[n] + current[n - 1]) * 1e-12;
  w.i_end = tail / 1e-9;
  return w;
}

}  // namespace

// HAND CALCULATION
// Leakage charge (16 fC) is comparable to the switching charge (20 fC), so leakage left in,
// CL VDD^2 / 2 on the wrong edge or a factor of 2 each move a result by far more than 0.1%
TEST(EventEnergy, HandCalculationRiseAndFall) {
  Window rise = measure(supply_current(true));
  Window fall = measure(supply_current(false));
  double p_leak = leakage_power({rise, fall, fall}, vdd);
  EXPECT_NEAR(p_leak, leak * vdd, 1e-3 * leak * vdd);

  const double half_cv2 = 0.5 * load * vdd * vdd;               // 16.2 fJ
  const double rise_hand = switching * vdd + half_cv2;           // 52.2 fJ
  const double fall_hand = switching * vdd;                      // 36.0 fJ
  double e_rise = event_energy(rise, vdd, p_leak, duration, load, Output::rises);
  double e_fall = event_energy(fall, vdd, p_leak, duration, load, Output::falls);
  EXPECT_NEAR(e_rise, rise_hand, 1e-3 * rise_hand);
  EXPECT_NEAR(e_fall, fall_hand, 1e-3 * fall_hand);

  // Liberty: rise plus fall is the supply energy less CL VDD^2
  double lib_rise = liberty_energy(e_rise, vdd, load, Output::rises);
  double lib_fall = liberty_energy(e_fall, vdd, load, Output::falls);
  EXPECT_NEAR(lib_rise, 52.2e-15, 52e-18);
  EXPECT_NEAR(lib_fall, 19.8e-15, 20e-18);
  EXPECT_NEAR(lib_rise + lib_fall, (rise.q_switch + fall.q_switch) * vdd - 2 * p_leak * duration - load * vdd * vdd, 1e-18);
}

TEST(EventEnergy, NoOutputKeepsTheEventEnergy) {
  Window w{10e-15, 1e-9};
  double e = event_energy(w, vdd, 1e-9 * vdd, duration, load, Output::none);
  EXPECT_NEAR(e, 10e-15 * vdd - 1e-9 * vdd * duration, 1e-21);
  EXPECT_EQ(liberty_energy(e, vdd, load, Output::none), e);
}

TEST(EventEnergy, NonFiniteFails) {
  Window w{std::numeric_limits<double>::quiet_NaN(), 0.0};
  EXPECT_THROW(event_energy(w, vdd, 0.0, duration, load, Output::none), std::runtime_error);
}

// MEDIAN
TEST(Median, OddAndEvenCountsInBothOrders) {
  EXPECT_DOUBLE_EQ(median({1.0, 5.0, 2.0}), 2.0);
  EXPECT_DOUBLE_EQ(median({2.0, 5.0, 1.0}), 2.0);
  EXPECT_DOUBLE_EQ(median({1.0, 9.0, 3.0, 4.0}), 3.5);
  EXPECT_DOUBLE_EQ(median({4.0, 3.0, 9.0, 1.0}), 3.5);
  EXPECT_DOUBLE_EQ(median({7.0}), 7.0);
  EXPECT_DOUBLE_EQ(median({-1.0, -3.0}), -2.0);
}

TEST(Median, EmptyOrNonFiniteFails) {
  EXPECT_THROW(median({}), std::runtime_error);
  EXPECT_THROW(median({1.0, std::numeric_limits<double>::infinity()}), std::runtime_error);
  EXPECT_THROW(median({std::numeric_limits<double>::quiet_NaN()}), std::runtime_error);
}

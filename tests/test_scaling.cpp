#include <cmath>
#include <filesystem>
#include <functional>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "scaling/scaling.h"

#include "support.h"

using namespace zeflop;
using namespace zeflop::scaling;
namespace fs = std::filesystem;

namespace {

using support::contains;
using support::failure;

device::OffLaw off_law(double width, double i0, double slope, double a) {
  device::OffLaw law;
  law.width = width;
  law.vt = device::thermal_voltage(25);
  law.i0 = i0, law.slope = slope, law.a = a, law.b = 20, law.e = -0.1;
  return law;
}

// Device facts with a gate capacitance that rises with the supply and one law per device
DeviceFacts synthetic_facts() {
  DeviceFacts f;
  f.vtn = 0.84, f.vtp = 0.89, f.alpha = 1.3;
  f.cg_v = device::sweep_voltages();
  for (double v : f.cg_v) f.cg.push_back(1e-14 * (1 + 0.05 * v - 0.01 * v * v));
  f.nfet_law = off_law(0.84, 4e-15, 0.7, 0);
  f.pfet_law = off_law(0.42, 3e-15, 0.2, 3e-8);
  return f;
}

// A drawn device's sweep with the off-current of a law and a flat Cgg
device::DrawnSweep drawn_sweep(const std::string& instance, bool pfet, const device::OffLaw& law, double cgg) {
  device::DrawnSweep s;
  s.drawn.instance = instance;
  s.drawn.device = pfet ? device::Device{"pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt", true}
                        : device::Device{"nfet_01v8", "sky130_fd_pr__nfet_01v8", false};
  s.drawn.width = law.width;
  s.drawn.length = 0.15;
  auto v = device::sweep_voltages();
  s.vds.assign(v.begin() + 1, v.end());
  for (double x : s.vds) s.ioff.push_back(law.current(x));
  s.vgs = v;
  s.cgg.assign(v.size(), cgg);
  return s;
}

Figure figure_with(const std::vector<std::pair<double, double>>& rows) {   // (vdd, predicted over measured)
  Figure f;
  f.name = "clock-only energy per cycle";
  for (auto [v, ratio] : rows) f.rows.push_back({f.name, v, 10e-15, ratio * 10e-15});
  return f;
}

}  // namespace

TEST(Scaling, EnergyLawRecoversKnownCoefficients) {
  DeviceFacts f = synthetic_facts();
  EnergyLaw truth{12e-15, 40e-15};
  std::vector<double> v = training_supplies(), e;
  for (double x : v) e.push_back(truth.predict(f, x));
  EnergyLaw law = fit_energy(f, v, e);
  EXPECT_NEAR(law.a / truth.a, 1.0, 1e-9);
  EXPECT_NEAR(law.b / truth.b, 1.0, 1e-9);
  for (double x : check_supplies()) EXPECT_NEAR(law.predict(f, x) / truth.predict(f, x), 1.0, 1e-9);
}

TEST(Scaling, LeakageLawRecoversKnownCoefficients) {
  DeviceFacts f = synthetic_facts();
  LeakageLaw truth{0.3, 1.7};
  std::vector<double> v = training_supplies(), p;
  for (double x : v) p.push_back(truth.predict(f, x));
  LeakageLaw law = fit_leakage(f, v, p);
  EXPECT_NEAR(law.c_n / truth.c_n, 1.0, 1e-6);
  EXPECT_NEAR(law.c_p / truth.c_p, 1.0, 1e-6);

  // Data that the pfet term alone explains keeps c_n at zero, never below
  LeakageLaw pfet_only{0.0, 2.0};
  p.clear();
  for (double x : v) p.push_back(pfet_only.predict(f, x) * (x > 1.5 ? 0.97 : 1.0));
  LeakageLaw held = fit_leakage(f, v, p);
  EXPECT_GE(held.c_n, 0.0);
  EXPECT_GE(held.c_p, 0.0);
}

// Below Vtn + |Vtp| = 1.73 V the base of the second term is clamped, so the prediction is finite
TEST(Scaling, SupplyBelowTheThresholdsGivesAFinitePrediction) {
  DeviceFacts f = synthetic_facts();
  EnergyLaw law{12e-15, 40e-15};
  for (double v : {1.1, 1.2, 1.72}) {
    const double e = law.predict(f, v);
    EXPECT_TRUE(std::isfinite(e)) << v;
    EXPECT_NEAR(e, 12e-15 * f.gate_capacitance(v) / f.gate_capacitance(1.8) * v * v, 1e-25) << v;
  }
  // With every training supply below the thresholds the second term has nothing to fit
  std::vector<double> v = {1.1, 1.2, 1.3}, e;
  for (double x : v) e.push_back(law.predict(f, x));
  EnergyLaw low = fit_energy(f, v, e);
  EXPECT_EQ(low.b, 0.0);
  EXPECT_NEAR(low.a / law.a, 1.0, 1e-9);

  std::vector<double> bad = e;
  bad[1] = NAN;
  EXPECT_FALSE(failure([&] { fit_energy(f, v, bad); }).empty());
}

TEST(Scaling, JustPastTheBoundFails) {
  EXPECT_TRUE(gate_misses({figure_with({{1.1, 1.0499}, {1.3, 0.9501}})}).empty());
  EXPECT_EQ(gate_misses({figure_with({{1.1, 1.0501}})}).size(), 1u);
  EXPECT_EQ(gate_misses({figure_with({{1.7, 0.9499}})}).size(), 1u);
  EXPECT_TRUE(contains(gate_misses({figure_with({{1.5, 1.0501}})})[0], "gate missed: prediction of clock-only"));
  // A training supply is a residual, not a prediction
  EXPECT_TRUE(gate_misses({figure_with({{1.2, 1.2}, {1.1, 1.0}})}).empty());
  EXPECT_EQ(gate_misses({figure_with({{1.1, NAN}})}).size(), 1u);
  EXPECT_EQ(gate_misses({figure_with({{1.2, 1.0}})}).size(), 1u);   // nothing at a check supply
}

TEST(Scaling, WorstPickInBothOrders) {
  auto first = figure_with({{1.1, 1.01}, {1.3, 0.97}, {1.2, 0.5}});
  auto second = figure_with({{1.3, 0.97}, {1.2, 0.5}, {1.1, 1.01}});
  EXPECT_EQ(worst({first}).vdd, 1.3);
  EXPECT_EQ(worst({second}).vdd, 1.3);
  EXPECT_EQ(worst({first, figure_with({{1.5, 1.04}})}).vdd, 1.5);
  EXPECT_EQ(worst({figure_with({{1.5, 1.04}}), first}).vdd, 1.5);
}

TEST(Scaling, OffCurrentBetweenWidths) {
  std::vector<device::OffLaw> laws = {off_law(0.42, 4e-15, 0.7, 0), off_law(0.65, 3e-15, 0.9, 0)};
  EXPECT_EQ(device::off_current_at(laws, 0.42, 1.0), laws[0].current(1.0));
  const double t = (0.64 - 0.42) / (0.65 - 0.42);
  EXPECT_NEAR(device::off_current_at(laws, 0.64, 1.0), (1 - t) * laws[0].current(1.0) + t * laws[1].current(1.0), 1e-30);
  EXPECT_TRUE(contains(failure([&] { device::off_current_at(laws, 1.0, 1.0); }), "no off-current law at or around W = 1 um"));
}

// Two nfets of one law's shape sum to that shape at their summed width, so the fitted In is their sum
TEST(Scaling, DrawnLawsFromSummedSweeps) {
  auto n1 = off_law(0.42, 4e-15, 0.7, 2e-9), n2 = off_law(0.65, 4e-15, 0.7, 2e-9), p = off_law(1.0, 3e-15, 0.2, 3e-8);
  DeviceFacts f;
  add_drawn(f, {drawn_sweep("X0", false, n1, 1e-15), drawn_sweep("X1", true, p, 2e-15), drawn_sweep("X2", false, n2, 4e-15)}, 25);
  EXPECT_EQ(f.nfet_count, 2u);
  EXPECT_EQ(f.pfet_count, 1u);
  EXPECT_EQ(f.models, (std::vector<std::string>{"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}));
  EXPECT_NEAR(f.gate_capacitance(1.23) / 7e-15, 1.0, 1e-12);
  EXPECT_NEAR(f.nfet_law.width, 1.07, 1e-12);
  for (double v : {0.3, 1.1, 1.95}) {
    EXPECT_NEAR(f.nfet_off(v) / (n1.current(v) + n2.current(v)), 1.0, 1e-3) << v;
    EXPECT_NEAR(f.pfet_off(v) / p.current(v), 1.0, 1e-3) << v;
  }

  DeviceFacts g;
  EXPECT_TRUE(contains(failure([&] { add_drawn(g, {drawn_sweep("X0", false, n1, 1e-15)}, 25); }), "hold no pfet"));
  EXPECT_TRUE(contains(failure([&] { add_drawn(g, {drawn_sweep("X1", true, p, 1e-15)}, 25); }), "hold no nfet"));
  EXPECT_TRUE(contains(failure([&] { add_drawn(g, {}, 25); }), "no drawn device"));
  auto short_sweep = drawn_sweep("X2", false, n2, 1e-15);
  short_sweep.ioff.pop_back();
  EXPECT_TRUE(contains(failure([&] { add_drawn(g, {drawn_sweep("X0", false, n1, 1e-15), short_sweep}, 25); }),
                       "X2: its sweep is not on the grid of the others"));
}

TEST(Scaling, CornerNamesAndMissingDeviceFits) {
  EXPECT_EQ(supply_corner("tt_025C_1v80", 1.1), "tt_025C_1v10");
  EXPECT_EQ(supply_corner("tt_025C_1v80", 1.95), "tt_025C_1v95");
  EXPECT_TRUE(contains(failure([] { supply_corner("tt_25_1v8", 1.1); }), "corner name not understood: tt_25_1v8"));
  EXPECT_TRUE(contains(failure([] { supply_corner("tt_025C_1v80", 1.125); }), "no corner name"));
  std::string message = failure([] { read_device_facts("tests/cases/nodevices/ss_100C"); });
  EXPECT_TRUE(contains(message, "no device fits at ss_100C")) << message;
  EXPECT_TRUE(contains(message, "run zeflop devices --corner ss_100C")) << message;
}

// DEVICE FITS FILE
// fits.toml ends with the SHA-256 of every line before it; a file cut anywhere, changed in one digit
// or without that line is refused with its path
TEST(DeviceFitsFile, WholeFileReads) {
  auto facts = read_device_facts("tests/cases/fits/whole/tt_025C");
  EXPECT_DOUBLE_EQ(facts.vtn, 0.835522909);
  EXPECT_DOUBLE_EQ(facts.vtp, 0.894417121);
  EXPECT_DOUBLE_EQ(facts.alpha, 0.5 * (1.13656686 + 1.47569383));
}

TEST(DeviceFitsFile, CutChangedOrUnsealedFileFails) {
  for (const std::string name : {"cut_number", "cut_line", "digit_changed", "no_digest", "cut_in_digest"}) {
    const std::string path = "tests/cases/fits/" + name + "/tt_025C/fits.toml";
    auto message = failure([&] { read_device_facts(fs::path(path).parent_path()); });
    EXPECT_TRUE(contains(message, path)) << name << ": " << message;
  }
}

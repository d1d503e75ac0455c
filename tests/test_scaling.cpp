#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include <fmt/format.h>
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

// AGREEMENT BOUNDS
// Just either side of the library's 0.2% and the full-rate run's 0.5%, above and below
TEST(ScalingAgreement, JustPastTheLibraryBoundInBothDirections) {
  EXPECT_TRUE(within(1.0019, 1.0, library_bound));
  EXPECT_TRUE(within(0.9981, 1.0, library_bound));
  EXPECT_FALSE(within(1.0021, 1.0, library_bound));
  EXPECT_FALSE(within(0.9979, 1.0, library_bound));
  EXPECT_FALSE(within(NAN, 1.0, library_bound));
  EXPECT_FALSE(within(1.0, NAN, library_bound));
  EXPECT_FALSE(within(0.0, 0.0, library_bound));
  EXPECT_FALSE(within(1.0, -1.0, library_bound));
}

TEST(ScalingAgreement, DirectRunJustPastHalfAPercent) {
  DirectRun d;
  d.vdd = 1.5, d.slew = 0.0531e-9, d.load = 3.43e-15;
  d.measured = 60e-15;
  d.half_clock = 60e-15;
  for (double ratio : {1.0049, 0.9951}) {
    d.figure = ratio * d.measured;
    EXPECT_EQ(direct_miss(d), "") << ratio;
  }
  for (double ratio : {1.0051, 0.9949}) {
    d.figure = ratio * d.measured;
    EXPECT_TRUE(contains(direct_miss(d), "bound 0.5%")) << ratio;
  }
  d.figure = d.measured;
  for (double ratio : {1.0009, 0.9991}) {
    d.half_clock = ratio * d.measured;
    EXPECT_EQ(direct_miss(d), "") << ratio;
  }
  for (double ratio : {1.0011, 0.9989}) {
    d.half_clock = ratio * d.measured;
    EXPECT_TRUE(contains(direct_miss(d), "has not settled")) << ratio;
  }
  d.half_clock = d.measured;
  d.measured = NAN;
  EXPECT_NE(direct_miss(d), "");
}

// FULL-RATE RUN
namespace {

cell::Cell dfxtp_1_cell() { return cell::load_cell("cells/sky130_fd_sc_hd__dfxtp_1.toml"); }

spice::Values full_rate_values(double vdd) {
  spice::Values v{{"q_cycles", -2e-13}, {"i_cycles", -1e-10}};
  for (int k = 6; k <= 14; k += 2) v[fmt::format("v_{}", k)] = k % 4 == 2 ? vdd : 0.0;
  return v;
}

}  // namespace

// Energy per cycle from the charge over four cycles, less the leakage over each cycle of two slots
TEST(FullRate, EnergyPerCycleFromTheWindow) {
  const double vdd = 1.5, slot = 16e-9, leakage = 50e-12;
  EXPECT_NEAR(cell::full_rate_energy(dfxtp_1_cell(), full_rate_values(vdd), vdd, slot, leakage), 2e-13 * 1.5 / 4 - 50e-12 * 32e-9, 1e-24);
  EXPECT_EQ(cell::full_rate_cycles, 4);
}

TEST(FullRate, MissedToggleOrMissingFigureFails) {
  const double vdd = 1.5;
  auto held = full_rate_values(vdd);
  held["v_10"] = 0.0;
  EXPECT_TRUE(contains(failure([&] { cell::full_rate_energy(dfxtp_1_cell(), held, vdd, 16e-9, 0); }), "Q at 10 slots"));
  auto mid = full_rate_values(vdd);
  mid["v_14"] = 0.5 * vdd;
  EXPECT_TRUE(contains(failure([&] { cell::full_rate_energy(dfxtp_1_cell(), mid, vdd, 16e-9, 0); }), "does not toggle"));
  auto missing = full_rate_values(vdd);
  missing.erase("q_cycles");
  EXPECT_NE(failure([&] { cell::full_rate_energy(dfxtp_1_cell(), missing, vdd, 16e-9, 0); }), "");
  auto garbled = full_rate_values(vdd);
  garbled["q_cycles"] = NAN;
  EXPECT_NE(failure([&] { cell::full_rate_energy(dfxtp_1_cell(), garbled, vdd, 16e-9, 0); }), "");
}

// The window holds four whole clock cycles of two slots, between the settling cycles and the stop
TEST(FullRate, WindowOfWholeCyclesInsideTheRun) {
  auto setup = cell::load_setup("sky130A", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted", "build");
  setup.slot = 16e-9;
  auto table = cell::full_rate_table(setup, 0.0531e-9, 3.43e-15);
  const double from = std::stod(table.vars.at("from")), to = std::stod(table.vars.at("to"));
  EXPECT_NEAR((to - from) / (2 * setup.slot), cell::full_rate_cycles, 1e-9);
  EXPECT_NEAR(from / setup.slot, 6.5, 1e-9);
  EXPECT_LT(to, std::stod(table.vars.at("stop")));
  EXPECT_EQ(table.vars.at("clock_net"), "clk");
  EXPECT_EQ(table.vars.at("data_net"), "d");
}

// CSV
namespace {

ScalingResult two_supplies() {
  ScalingResult r;
  for (double v : {1.4, 1.5}) {
    SupplyResult s;
    s.vdd = v;
    s.grid_corner = v == 1.4 ? "ss_n40C_1v40" : "ss_n40C_1v44";
    s.slot = 32e-9;
    for (double load : {3.43e-15, 93.85e-15}) {
      PointEnergy p;
      p.slew = 0.0531e-9, p.load = load;
      p.cycle.rise_held = 11e-15 * v, p.cycle.fall_held = 14e-15 * v, p.cycle.output = 21e-15, p.cycle.data = 1.6e-15;
      p.cycle.switching = 0.5 * load * v * v;
      s.points.push_back(p);
    }
    r.supplies.push_back(s);
  }
  r.direct.vdd = 1.5, r.direct.slew = 0.0531e-9, r.direct.load = 3.43e-15, r.direct.measured = 62e-15;
  return r;
}

fs::path written(const std::string& name, const std::string& text) {
  auto dir = support::scratch("scaling_csv", name);
  auto path = dir / "scaling.csv";
  std::ofstream(path, std::ios::binary) << text;
  return path;
}

}  // namespace

TEST(ScalingCsv, RoundTripWithTheDirectRunOnItsRow) {
  auto r = two_supplies();
  auto rows = read_scaling_csv(written("round", scaling_csv(r)));
  ASSERT_EQ(rows.size(), 4u);
  EXPECT_EQ(rows[0].role, "training");
  EXPECT_EQ(rows[2].role, "check");
  EXPECT_EQ(rows[2].grid_corner, "ss_n40C_1v44");
  EXPECT_NEAR(rows[3].toggle / r.supplies[1].points[1].cycle.toggle(), 1.0, 1e-8);
  EXPECT_NEAR(rows[1].clock / r.supplies[0].points[1].cycle.clock(), 1.0, 1e-8);
  EXPECT_EQ(rows[0].direct, 0.0);
  EXPECT_EQ(rows[3].direct, 0.0);
  EXPECT_NEAR(rows[2].direct, 62e-15, 1e-22);
}

TEST(ScalingCsv, CutGarbledOrMissingFails) {
  const std::string text = scaling_csv(two_supplies());
  EXPECT_TRUE(contains(failure([&] { read_scaling_csv(written("cut", text.substr(0, text.rfind("# end")))); }),
                       "ends before its end marker"));
  const std::string cut_number = text.substr(0, text.find('\n', text.find('\n') + 1) - 3) + "\n# end, 1 rows\n";
  EXPECT_NE(failure([&] { read_scaling_csv(written("cut_number", cut_number)); }), "");
  std::string miscounted = text;
  miscounted.replace(miscounted.find("4 rows"), 6, "5 rows");
  EXPECT_TRUE(contains(failure([&] { read_scaling_csv(written("miscounted", miscounted)); }), "does not count the rows"));
  std::string garbled = text;
  garbled.replace(garbled.find(",training,"), 10, ",trained,");
  EXPECT_TRUE(contains(failure([&] { read_scaling_csv(written("garbled", garbled)); }), "neither training nor check"));
  std::string letters = text;
  letters.replace(letters.find("1.4,"), 4, "1.4x,");
  EXPECT_TRUE(contains(failure([&] { read_scaling_csv(written("letters", letters)); }), "is not a number"));
  std::string header = text;
  header.replace(0, 3, "VDD");
  EXPECT_TRUE(contains(failure([&] { read_scaling_csv(written("header", header)); }), "the header"));
  EXPECT_TRUE(contains(failure([&] { read_scaling_csv(written("empty", "")); }), "empty"));
  auto folder = support::scratch("scaling_csv", "folder");
  EXPECT_TRUE(contains(failure([&] { read_scaling_csv(folder); }), "is a folder"));
  EXPECT_TRUE(contains(failure([&] { read_scaling_csv(folder / "none.csv"); }), "scaling CSV " + (folder / "none.csv").string() + " is missing"));
}

// THE SCALING RUN AGAINST THE WRITTEN LIBRARIES
// make scaling's figures at 1.2, 1.4, 1.6 and 1.8 V, each within 0.2% of its corner's written
// library summed at the point as OpenSTA reads it, and the full-rate run at the direct supply
// within 0.5% of the toggle figure
namespace {

const fs::path scaling_file = "build/scaling/sky130_fd_sc_hd__dfxtp_1.csv";

}  // namespace

TEST(ScalingAgainstLibraries, EveryLibrarySupplyWithinTwoTenthsOfAPercent) {
  const auto rows = read_scaling_csv(scaling_file);
  for (auto [vdd, corner] : std::vector<std::pair<double, std::string>>{
           {1.2, "tt_025C_1v20"}, {1.4, "tt_025C_1v40"}, {1.6, "tt_025C_1v60"}, {1.8, "tt_025C_1v80"}}) {
    const fs::path liberty = fs::path("build/liberty/extracted") / corner / "sky130_fd_sc_hd__dfxtp_1.lib";
    int points = 0;
    for (const auto& row : rows) {
      if (row.vdd != vdd) continue;
      ++points;
      const auto sum = library_cycle(liberty, "sky130_fd_sc_hd__dfxtp_1", row.slew, row.load);
      std::cout << fmt::format("{:g} V, {:.4g} ns, {:.4g} fF: clock-only {:.4f} fJ against {:.4f} ({:+.3f}%), toggle {:.4f} fJ "
                               "against {:.4f} ({:+.3f}%)\n",
                               vdd, row.slew * 1e9, row.load * 1e15, row.clock * 1e15, sum.clock * 1e15,
                               100 * (row.clock / sum.clock - 1), row.toggle * 1e15, sum.toggle * 1e15,
                               100 * (row.toggle / sum.toggle - 1));
      EXPECT_TRUE(within(row.clock, sum.clock, library_bound)) << corner;
      EXPECT_TRUE(within(row.toggle, sum.toggle, library_bound)) << corner;
    }
    EXPECT_EQ(points, 2) << corner;
  }
}

TEST(ScalingAgainstLibraries, FullRateRunAtTheDirectSupply) {
  const auto rows = read_scaling_csv(scaling_file);
  int direct = 0;
  for (const auto& row : rows) {
    if (row.direct == 0) continue;
    ++direct;
    std::cout << fmt::format("{:g} V ({}), {:.4g} ns, {:.4g} fF: toggle figure {:.4f} fJ against the full-rate run's {:.4f} fJ "
                             "({:+.3f}%)\n",
                             row.vdd, row.role, row.slew * 1e9, row.load * 1e15, row.toggle * 1e15, row.direct * 1e15,
                             100 * (row.toggle / row.direct - 1));
    EXPECT_EQ(row.vdd, direct_supply);
    EXPECT_EQ(row.role, "check");
    EXPECT_TRUE(within(row.toggle, row.direct, direct_bound));
  }
  EXPECT_EQ(direct, 1);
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

#include <array>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include "device/device.h"
#include "device/fit.h"
#include "device/playback.h"
#include "kit/kit.h"
#include "scaling/scaling.h"
#include "spice/engine.h"

namespace fs = std::filesystem;
#include "support.h"

using namespace zeflop::device;

namespace {

using support::contains;
using support::failure;

// A table on the sweep grid from a current law and a capacitance law
Tables synthetic(double width, const std::function<double(double, double)>& id,
                 const std::function<double(double)>& cgg) {
  Tables t;
  t.device = "nfet_01v8";
  t.width = width;
  t.v = sweep_voltages();
  t.id.assign(t.v.size(), std::vector<double>(t.v.size()));
  for (std::size_t i = 0; i < t.v.size(); ++i) {
    for (std::size_t j = 0; j < t.v.size(); ++j) t.id[i][j] = id(t.v[i], t.v[j]);
    t.cgg_vds0.push_back(cgg(t.v[i]));
    t.cgg_diode.push_back(1.1 * cgg(t.v[i]));
  }
  t.ioff = t.id[0];
  return t;
}

Tables plain_synthetic(double width = 0.42) {
  return synthetic(
      width, [&](double vgs, double vds) { return width * 1e-14 * std::exp(3 * vgs + 0.5 * vds) * (vds > 0 ? 1 : 0); },
      [](double v) { return 3e-16 + 1e-16 * v; });
}

fs::path built_table(const std::string& stem, const std::string& kind) {
  fs::path path = fs::path("build/devices/tt_025C") / (stem + "_" + kind + ".csv");
  if (!fs::exists(path)) throw std::runtime_error(path.string() + " is missing; run make lib (make devices) first");
  return path;
}

}  // namespace

// READING BETWEEN POINTS
// ln f is quadratic in each axis, so the cubic (and, at the ends, the quadratic) Lagrange reading is
// exact; the axes are uneven and the four corners of the table all differ
TEST(DeviceTable, ReadOffTheGridInBothAxesAndInTheLastInterval) {
  std::vector<double> x = {0.0, 0.5, 1.2, 2.0, 3.1}, y = {0.0, 0.3, 0.7, 1.5};
  auto f = [](double a, double b) { return std::exp(-2.0 + 0.8 * a + 1.5 * b - 0.3 * a * b + 0.2 * a * a - 0.4 * b * b); };
  std::vector<std::vector<double>> values(x.size(), std::vector<double>(y.size()));
  for (std::size_t i = 0; i < x.size(); ++i)
    for (std::size_t j = 0; j < y.size(); ++j) values[i][j] = f(x[i], y[j]);
  EXPECT_NE(values[0][0], values[4][0]);
  EXPECT_NE(values[0][3], values[4][3]);
  EXPECT_NE(values[0][0], values[0][3]);
  EXPECT_NE(values[4][0], values[4][3]);

  for (auto [a, b] : std::vector<std::pair<double, double>>{{0.9, 0.45}, {2.7, 0.45}, {0.9, 1.2}, {2.7, 1.2}, {0.2, 0.1}, {3.1, 1.5}})
    EXPECT_NEAR(read_2d(x, y, values, a, b, Scale::log) / f(a, b), 1.0, 1e-12) << a << ", " << b;

  // The same table read as it is: a quadratic in each axis is exact too
  auto g = [](double a, double b) { return 1.0 + 0.5 * a - 0.25 * b + 0.125 * a * b + 0.3 * a * a - 0.2 * b * b; };
  for (std::size_t i = 0; i < x.size(); ++i)
    for (std::size_t j = 0; j < y.size(); ++j) values[i][j] = g(x[i], y[j]);
  EXPECT_NEAR(read_2d(x, y, values, 2.7, 1.2, Scale::linear), g(2.7, 1.2), 1e-12);
  EXPECT_NEAR(read_2d(x, y, values, 0.9, 0.45, Scale::linear), g(0.9, 0.45), 1e-12);

  // A cubic in an inner interval is exact, and the end intervals fall back to three points
  std::vector<double> cubic;
  for (double a : x) cubic.push_back(a * a * a - 2 * a + 1);
  EXPECT_NEAR(read_1d(x, cubic, 1.6, Scale::linear), 1.6 * 1.6 * 1.6 - 2 * 1.6 + 1, 1e-12);
  EXPECT_EQ(read_1d(x, cubic, 2.0, Scale::linear), cubic[3]);
}

TEST(DeviceTable, OutsideTheTableOrOnALogOfZeroFails) {
  std::vector<double> x = {0.0, 1.0, 2.0}, v = {1.0, 2.0, 4.0};
  EXPECT_TRUE(contains(failure([&] { read_1d(x, v, 2.01, Scale::linear); }), "outside the table"));
  EXPECT_TRUE(contains(failure([&] { read_1d(x, v, -0.01, Scale::linear); }), "outside the table"));
  std::vector<double> with_zero = {0.0, 2.0, 4.0};
  EXPECT_TRUE(contains(failure([&] { read_1d(x, with_zero, 1.5, Scale::log); }), "logarithmic"));
  std::vector<double> falling = {0.0, 2.0, 1.0};
  EXPECT_TRUE(contains(failure([&] { read_1d(falling, v, 0.5, Scale::linear); }), "does not rise"));

  Tables t = plain_synthetic();
  EXPECT_TRUE(contains(failure([&] { drain_current(t, 1.0, 0.025); }), "read from Vds = 0.05 V"));
  EXPECT_TRUE(contains(failure([&] { off_current(t, 0.0); }), "read from Vds = 0.05 V"));
  EXPECT_NO_THROW(drain_current(t, 1.0, 0.05));
}

TEST(DeviceTable, BetweenWidthsIsLinearInWidth) {
  Tables lower = plain_synthetic(0.42), upper = plain_synthetic(0.84);
  upper.cgg_vds0[5] *= 3;
  Tables mid = between_widths(lower, upper, 0.63);
  EXPECT_NEAR(mid.id[30][20], 0.5 * (lower.id[30][20] + upper.id[30][20]), 1e-24);
  EXPECT_NEAR(mid.cgg_vds0[5], 0.5 * (lower.cgg_vds0[5] + upper.cgg_vds0[5]), 1e-30);
  EXPECT_TRUE(contains(failure([&] { between_widths(lower, upper, 0.9); }), "does not lie between"));
  EXPECT_TRUE(contains(failure([&] { between_widths(upper, lower, 0.63); }), "does not lie between"));
}

// CSV
TEST(DeviceTable, CsvRoundTrip) {
  Tables t = plain_synthetic();
  t.id[7][0] = -2e-15;   // a few fA below zero at Vds = 0 is kept
  t.ioff = t.id[0];
  Tables back = parse_tables("nfet_01v8", 0.42, id_csv(t, "zeflop devices"), "id.csv", bias_csv(t, "zeflop devices"), "bias.csv");
  EXPECT_EQ(back.v, t.v);
  EXPECT_NEAR(back.id[31][17] / t.id[31][17], 1.0, 1e-6);
  EXPECT_EQ(back.id[7][0], -2e-15);
  EXPECT_NEAR(back.cgg_diode[12] / t.cgg_diode[12], 1.0, 1e-6);
}

TEST(DeviceTable, GarbledTablesFailWithTheFileAndLine) {
  Tables t = plain_synthetic();
  const std::string id = id_csv(t, "zeflop devices"), bias = bias_csv(t, "zeflop devices");
  auto parse = [&](const std::string& id_text, const std::string& bias_text) {
    return failure([&] { parse_tables("nfet_01v8", 0.42, id_text, "id.csv", bias_text, "bias.csv"); });
  };
  auto replace = [](std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("no " + from);
    return text.replace(at, from.size(), to);
  };
  const std::string row = fmt::format("1.000,0.500,{:.6e}\n", t.id[20][10]);
  EXPECT_TRUE(contains(parse(replace(id, row, "1.000,0.500,1.2.3\n"), bias), "is not a number")) << parse(replace(id, row, "1.000,0.500,1.2.3\n"), bias);
  EXPECT_TRUE(contains(parse(replace(id, row, ""), bias), "1599 rows, the grid needs 1600"));
  EXPECT_TRUE(contains(parse(replace(id, row, "1.000,0.550," + fmt::format("{:.6e}", t.id[20][10]) + "\n"), bias),
                       "vds_V = 0.55, the grid's is 0.5"));
  EXPECT_TRUE(contains(parse(replace(id, row, "1.000,0.500,-1e-12\n"), bias), "id_A = -1e-12"));
  EXPECT_TRUE(contains(parse(replace(id, "vgs_V,vds_V,id_A", "vgs,vds,id"), bias), "id.csv:3: the header"));
  EXPECT_TRUE(contains(parse(id, replace(bias, fmt::format("{:.6e}\n", t.cgg_diode[3]), "0\n")), "cgg_vds_vgs_F = 0"));
  EXPECT_TRUE(contains(parse(id, replace(bias, "0.100,", "0.100,9,")), "5 fields, the header names 4"));
  EXPECT_TRUE(contains(parse(id, replace(bias, fmt::format("0.100,{:.6e}", t.ioff[2]), "0.100,3.000000e-14")),
                       "not the Vgs = 0 row"));
  EXPECT_TRUE(contains(parse(id, ""), "bias.csv: no header line"));

  // A garbled file written here, read as the scaling study reads the built tables
  std::string message = failure([] {
    read_tables("nfet_01v8", 0.42, "tests/cases/device_garbled_id.csv", "tests/cases/device_garbled_id.csv");
  });
  EXPECT_TRUE(contains(message, "tests/cases/device_garbled_id.csv:4: field '4.1e-1x' is not a number")) << message;
  EXPECT_TRUE(contains(failure([] { read_tables("nfet_01v8", 0.42, "tests/cases/nofile_id.csv", "x"); }),
                       "device table tests/cases/nofile_id.csv is missing"));
}

// FITS
TEST(DeviceFit, DriveLawRecoversKnownCoefficients) {
  const double k = 7.0e-5, vth = 0.83, alpha = 1.15;
  std::vector<DriveSample> samples;
  for (double w : {0.42, 0.65, 1.0})
    for (double v : sweep_voltages()) samples.push_back({w, v, k * (w / 0.15) * std::pow(std::max(v - vth, 1e-3), alpha)});
  DriveLaw law = fit_drive(samples, 1.1, 1.95, 0.15);
  EXPECT_NEAR(law.k / k, 1.0, 1e-5);
  EXPECT_NEAR(law.vth, vth, 1e-6);
  EXPECT_NEAR(law.alpha, alpha, 1e-6);
  EXPECT_LT(std::abs(law.residuals.worst), 1e-7);
  EXPECT_EQ(law.residuals.count, 3u * 18);
}

TEST(DeviceFit, OffLawRecoversBothTerms) {
  OffLaw truth;
  truth.width = 0.64;
  truth.vt = thermal_voltage(25);
  truth.i0 = 2.5e-15, truth.slope = 0.26, truth.a = 2e-8, truth.b = 22.3, truth.e = -0.11;
  std::vector<OffSample> samples;
  for (double v : sweep_voltages()) samples.push_back({v, truth.current(v)});
  OffLaw law = fit_off(samples, 0.64, 0.15, 25, 0.1, 1.95);
  EXPECT_NEAR(law.i0 / truth.i0, 1.0, 1e-3);
  EXPECT_NEAR(law.slope, truth.slope, 1e-3);
  EXPECT_NEAR(law.a / truth.a, 1.0, 2e-2);
  EXPECT_NEAR(law.b, truth.b, 0.1);
  EXPECT_NEAR(law.e, truth.e, 5e-3);
  EXPECT_LT(std::abs(law.residuals.worst), 1e-4);

  // Without the drain-leakage term in the data, the subthreshold term alone is recovered
  truth.a = 0;
  samples.clear();
  for (double v : sweep_voltages()) samples.push_back({v, truth.current(v)});
  OffLaw single = fit_off(samples, 0.64, 0.15, 25, 0.1, 1.95, false);
  EXPECT_NEAR(single.i0 / truth.i0, 1.0, 1e-6);
  EXPECT_NEAR(single.slope, truth.slope, 1e-6);
  EXPECT_EQ(single.a, 0.0);
}

TEST(DeviceFit, NonFiniteInputOrTooFewPointsFail) {
  std::vector<DriveSample> drive;
  for (double v : sweep_voltages()) drive.push_back({0.42, v, 1e-5 * v * v});
  drive[30].id = NAN;
  EXPECT_TRUE(contains(failure([&] { fit_drive(drive, 1.1, 1.95, 0.15); }), "not finite"));
  drive[30].id = 1e-5;
  EXPECT_TRUE(contains(failure([&] { fit_drive(drive, 1.9, 1.95, 0.15); }), "the fit needs 4"));

  std::vector<OffSample> off;
  for (double v : sweep_voltages()) off.push_back({v, 1e-14 * (1 + v)});
  off[10].id = INFINITY;
  EXPECT_TRUE(contains(failure([&] { fit_off(off, 0.42, 0.15, 25, 0.1, 1.95); }), "not finite"));
  off[10].id = -1e-14;
  EXPECT_TRUE(contains(failure([&] { fit_off(off, 0.42, 0.15, 25, 0.1, 1.95); }), "not positive"));

  EXPECT_TRUE(contains(failure([] { summarise({{0.01, "a"}, {NAN, "b"}}); }), "the error at b is not finite"));
  EXPECT_TRUE(contains(failure([] { summarise({}); }), "no points"));
}

// WORST AND BOUND
TEST(DevicePlayback, WorstPickInBothOrders) {
  Residuals first = summarise({{0.01, "small"}, {-0.03, "large"}, {0.02, "middle"}});
  Residuals second = summarise({{-0.03, "large"}, {0.02, "middle"}, {0.01, "small"}});
  for (const auto& r : {first, second}) {
    EXPECT_EQ(r.worst, -0.03);
    EXPECT_EQ(r.worst_at, "large");
    EXPECT_NEAR(r.median, 0.02, 1e-15);
  }
  EXPECT_EQ(summarise({{0.04, "a"}, {-0.04, "b"}}).worst_at, "a");
  EXPECT_EQ(summarise({{0.04, "a"}, {0.01, "c"}, {0.05, "b"}}).worst_at, "b");
  EXPECT_EQ(left_out_width({0.42, 0.64, 0.65}), 0.64);
  EXPECT_EQ(left_out_width({0.65, 0.42, 0.64}), 0.64);
  EXPECT_EQ(left_out_width({1.0, 0.84, 0.42, 0.75, 0.64}), 0.75);
  EXPECT_TRUE(contains(failure([] { left_out_width({0.42, 0.65}); }), "fitted width on each side"));
}

TEST(DevicePlayback, JustPastTheBoundFails) {
  auto playback = [](double worst) {
    Playback p;
    p.device = "nfet_01v8";
    p.item = "drive law, halfway voltages";
    p.errors = summarise({{0.001, "a"}, {worst, "b"}});
    return std::vector<Playback>{p};
  };
  EXPECT_TRUE(gate_misses(playback(0.0499)).empty());
  EXPECT_TRUE(gate_misses(playback(-0.0499)).empty());
  ASSERT_EQ(gate_misses(playback(0.0501)).size(), 1u);
  EXPECT_TRUE(contains(gate_misses(playback(0.0501))[0], "gate missed: playback of nfet_01v8 drive law"));
  EXPECT_EQ(gate_misses(playback(-0.0501)).size(), 1u);
  EXPECT_TRUE(contains(failure([] { gate_misses({}); }), "compared nothing"));
}

// DEVICES OF THE KIT
TEST(DeviceKit, UnknownDeviceFails) {
  auto kit = zeflop::kit::open_kit("sky130A");
  EXPECT_TRUE(contains(failure([&] { find_device(kit, "nofet"); }), "have no device nofet (no .subckt sky130_fd_pr__nofet)"));
  EXPECT_TRUE(contains(failure([&] { find_device(kit, "res_generic_po"); }), "neither an nfet nor a pfet"));
  EXPECT_TRUE(contains(failure([&] { find_device(kit, "nfet;rm"); }), "not understood"));
  EXPECT_TRUE(find_device(kit, "pfet_01v8_hvt").pfet);
  EXPECT_FALSE(find_device(kit, "nfet_01v8").pfet);
}

TEST(DeviceKit, WidthsFromNetlistsAtTheCellLength) {
  Device nfet{"nfet_01v8", "sky130_fd_pr__nfet_01v8", false};
  Device pfet{"pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt", true};
  std::vector<fs::path> netlists = {"tests/cases/device_widths.spice"};
  EXPECT_EQ(netlist_widths(netlists, nfet), (std::vector<double>{0.42, 0.65}));
  EXPECT_EQ(netlist_widths(netlists, pfet), (std::vector<double>{0.64, 1.0}));
  Device absent{"nfet_03v3_nvt", "sky130_fd_pr__nfet_03v3_nvt", false};
  EXPECT_TRUE(contains(failure([&] { netlist_widths(netlists, absent); }), "no sky130_fd_pr__nfet_03v3_nvt at L = 0.15 um"));
}

// SECOND LOOK
// The tables' Cgg at W = 0.42 um, Vds = 0 over 0.95 to 1.05 V (Simpson's rule on the table) against
// the charge that a 1 ns gate ramp over that swing draws, divided by the swing
TEST(DeviceSecondLook, GateCapacitanceAgainstChargeOverSwing) {
  Tables t = read_tables("nfet_01v8", 0.42, built_table("nfet_01v8_w0.42", "id"), built_table("nfet_01v8_w0.42", "bias"));
  const double table = (gate_capacitance(t, 0.95, false) + 4 * gate_capacitance(t, 1.0, false) +
                        gate_capacitance(t, 1.05, false)) / 6;

  auto kit = zeflop::kit::open_kit("sky130A");
  zeflop::spice::Table deck;
  deck.name = "device.second_look.charge";
  deck.deck_template = "tests/cases/device_charge.sp";
  deck.vars = {{"models", kit.fet_models("tt")}};
  deck.points = {{}};
  deck.results = {"q_gate"};
  zeflop::spice::PoolOptions options;
  options.jobs = 1;
  options.progress = false;
  options.build_dir = fs::temp_directory_path() / ("zeflop_device_" + std::to_string(::getpid()));
  auto results = zeflop::spice::run_tables({deck}, options);
  ASSERT_TRUE(results[0].ok) << results[0].error;
  const double charge = -results[0].points[0].at("q_gate") / 0.1;
  std::cout << fmt::format("Cgg: table {:.4f} fF, charge over swing {:.4f} fF\n", table * 1e15, charge * 1e15);
  EXPECT_NEAR(table / charge, 1.0, 0.01);
}

// The reader at Vgs = 1.225 V, Vds = 0.425 V against a hand reading of the four table entries around
// it, bilinear in ln Id: ln I = (1 - p)(1 - q) ln I(1.20, 0.40) + (1 - p) q ln I(1.20, 0.45)
// + p (1 - q) ln I(1.25, 0.40) + p q ln I(1.25, 0.45), with p = q = 1/2. The cubic reading departs
// from it by the curvature alone, well under 1%; the same point with the axes swapped is more than
// twice as far off, so a swap or a factor of 2 cannot pass.
TEST(DeviceSecondLook, DrainCurrentAgainstAHandReading) {
  Tables t = read_tables("nfet_01v8", 0.42, built_table("nfet_01v8_w0.42", "id"), built_table("nfet_01v8_w0.42", "bias"));
  const std::size_t g = 24, d = 8;   // 1.20 V and 0.40 V
  ASSERT_NEAR(t.v[g], 1.20, 1e-12);
  ASSERT_NEAR(t.v[d], 0.40, 1e-12);
  const double hand = std::exp(0.25 * (std::log(t.id[g][d]) + std::log(t.id[g][d + 1]) + std::log(t.id[g + 1][d]) +
                                        std::log(t.id[g + 1][d + 1])));
  const double read = drain_current(t, 1.225, 0.425);
  std::cout << fmt::format("Id(1.225 V, 0.425 V): hand {:.4f} uA, reader {:.4f} uA\n", hand * 1e6, read * 1e6);
  EXPECT_NEAR(read / hand, 1.0, 0.01);
  EXPECT_GT(hand / drain_current(t, 0.425, 1.225), 2.0);
}

// DRAWN DEVICES
TEST(DrawnDevices, SizesAndDiffusionsFromTheNetlist) {
  auto drawn = drawn_devices("tests/cases/drawn_devices.spice");
  ASSERT_EQ(drawn.size(), 3u);
  EXPECT_EQ(drawn[0].instance, "X0");
  EXPECT_EQ(drawn[0].device.model, "sky130_fd_pr__nfet_01v8");
  EXPECT_FALSE(drawn[0].device.pfet);
  EXPECT_EQ(drawn[0].width, 0.65);
  EXPECT_EQ(drawn[0].length, 0.15);
  EXPECT_EQ(drawn[0].ad, 0.169);
  EXPECT_EQ(drawn[0].as, 0.08775);
  EXPECT_EQ(drawn[0].pd, 1.82);
  EXPECT_EQ(drawn[0].ps, 0.92);
  EXPECT_EQ(drawn[1].device.name, "special_nfet_01v8");
  EXPECT_FALSE(drawn[1].device.pfet);
  EXPECT_EQ(drawn[2].device.name, "pfet_01v8_hvt");
  EXPECT_TRUE(drawn[2].device.pfet);
  EXPECT_EQ(drawn[2].ad, 0.26);
  EXPECT_EQ(drawn[2].ps, 1.27);
}

TEST(DrawnDevices, MissingDiffusionGarbledSizeOrNoTransistorFails) {
  std::string plain = failure([] { drawn_devices("tests/cases/device_widths.spice"); });
  EXPECT_TRUE(contains(plain, "device_widths.spice:2: X0 sky130_fd_pr__nfet_01v8 has no ad=")) << plain;
  std::string garbled = failure([] { drawn_devices("tests/cases/drawn_garbled.spice"); });
  EXPECT_TRUE(contains(garbled, "drawn_garbled.spice:3: value '0.1x9' not understood")) << garbled;
  EXPECT_TRUE(contains(failure([] { drawn_devices("tests/cases/drawn_none.spice"); }), "has no kit transistor"));
  EXPECT_TRUE(contains(failure([] { drawn_devices("tests/cases/no_such_netlist.spice"); }), "netlist tests/cases/no_such_netlist.spice is missing"));
}

TEST(DrawnDevices, OneModelPerSessionAndEveryValueRead) {
  auto kit = zeflop::kit::open_kit("sky130A");
  auto drawn = drawn_devices("tests/cases/drawn_devices.spice");
  EXPECT_TRUE(contains(failure([&] { drawn_table(kit, parse_corner("tt_025C"), drawn); }),
                       "X1 (sky130_fd_pr__special_nfet_01v8) in the session of sky130_fd_pr__nfet_01v8"));
  auto table = drawn_table(kit, parse_corner("tt_025C"), {drawn[2]});
  ASSERT_EQ(table.points.size(), 1u);
  EXPECT_EQ(table.points[0].at("ad"), "0.26");
  EXPECT_EQ(table.points[0].at("ps"), "1.27");
  EXPECT_EQ(table.vars.at("first_width"), "1");

  zeflop::spice::Values values;
  for (const auto& name : table.results) values[name] = name.rfind("off_", 0) == 0 ? 1e-13 : 1e-15;
  auto sweep = drawn_from(drawn[2], values);
  EXPECT_EQ(sweep.vds.size(), 39u);
  EXPECT_EQ(sweep.vds.front(), 0.05);
  EXPECT_EQ(sweep.vgs.size(), 40u);
  auto missing = values;
  missing.erase("off_7");
  EXPECT_TRUE(contains(failure([&] { drawn_from(drawn[2], missing); }), "X2 (pfet_01v8_hvt) as drawn: no value off_7"));
  auto against = values;
  against["off_7"] = -1e-13;
  EXPECT_TRUE(contains(failure([&] { drawn_from(drawn[2], against); }), "is not a current in the drain's sense"));
  auto zero = values;
  zero["cg0_3"] = 0;
  EXPECT_TRUE(contains(failure([&] { drawn_from(drawn[2], zero); }), "is not positive"));
}

// The drawn sweeps of dfxtp_1's X0 (nfet_01v8) and X4 (pfet_01v8_hvt) at |Vds| = 1.1 V against an
// operating point of each in tests/cases/drawn_op.sp, with the same sizes and diffusions. The same devices
// without diffusions leak more than 10% apart from the drawn ones there, so a sweep that dropped the
// diffusions cannot pass.
TEST(DeviceSecondLook, DrawnOffCurrentAgainstAnOperatingPoint) {
  auto kit = zeflop::kit::open_kit("sky130A");
  auto corner = parse_corner("tt_025C");
  std::vector<DrawnDevice> nfet, pfet;
  for (const auto& d : drawn_devices("build/netlists/extracted/sky130_fd_sc_hd__dfxtp_1.spice")) {
    if (d.instance == "X0") nfet.push_back(d);
    if (d.instance == "X4") pfet.push_back(d);
  }
  ASSERT_EQ(nfet.size(), 1u);
  ASSERT_EQ(pfet.size(), 1u);
  ASSERT_EQ(nfet[0].ad, 0.169);
  ASSERT_EQ(pfet[0].ad, 0.26);

  zeflop::spice::Table op;
  op.name = "device.second_look.drawn";
  op.deck_template = "tests/cases/drawn_op.sp";
  op.vars = {{"models", kit.fet_models("tt")}};
  op.points = {{}};
  op.results = {"in_drawn", "in_bare", "ip_drawn", "ip_bare"};
  zeflop::spice::PoolOptions options;
  options.jobs = 2;
  options.progress = false;
  options.build_dir = fs::temp_directory_path() / ("zeflop_drawn_" + std::to_string(::getpid()));
  auto results = zeflop::spice::run_tables({drawn_table(kit, corner, nfet), drawn_table(kit, corner, pfet), op}, options);
  for (const auto& r : results) ASSERT_TRUE(r.ok) << r.error;
  auto n = drawn_from(nfet[0], results[0].points[0]);
  auto p = drawn_from(pfet[0], results[1].points[0]);
  const std::size_t at = 21;   // 1.10 V
  ASSERT_NEAR(n.vds[at], 1.10, 1e-12);
  const auto& hand = results[2].points[0];
  std::cout << fmt::format("In at 1.1 V: sweep {:.4f} fA, operating point {:.4f} fA, without diffusions {:.4f} fA\n",
                           n.ioff[at] * 1e15, hand.at("in_drawn") * 1e15, hand.at("in_bare") * 1e15);
  std::cout << fmt::format("Ip at 1.1 V: sweep {:.4f} fA, operating point {:.4f} fA, without diffusions {:.4f} fA\n",
                           p.ioff[at] * 1e15, hand.at("ip_drawn") * 1e15, hand.at("ip_bare") * 1e15);
  EXPECT_NEAR(n.ioff[at] / hand.at("in_drawn"), 1.0, 0.01);
  EXPECT_NEAR(p.ioff[at] / hand.at("ip_drawn"), 1.0, 0.01);
  EXPECT_GT(std::abs(hand.at("in_bare") / hand.at("in_drawn") - 1), 0.10);
  EXPECT_GT(std::abs(hand.at("ip_bare") / hand.at("ip_drawn") - 1), 0.10);
  fs::remove_all(options.build_dir);
}

// The FET models alone against the whole tt section of the kit's model library: the same off-currents
// of nfet_01v8, special_nfet_01v8 and pfet_01v8_hvt, in all six digits that ngspice's echo prints
TEST(DeviceSecondLook, FetModelsAgainstTheWholeSection) {
  auto kit = zeflop::kit::open_kit("sky130A");
  std::vector<zeflop::spice::Table> tables;
  for (const std::string& models : {".lib " + kit.models().string() + " tt\n", kit.fet_models("tt")}) {
    zeflop::spice::Table op;
    op.name = tables.empty() ? "device.second_look.whole_section" : "device.second_look.fet_models";
    op.deck_template = "tests/cases/fet_models_op.sp";
    op.vars = {{"models", models}};
    op.points = {{}};
    op.results = {"i_n", "i_s", "i_p"};
    tables.push_back(op);
  }
  zeflop::spice::PoolOptions options;
  options.jobs = 2;
  options.progress = false;
  options.build_dir = fs::temp_directory_path() / ("zeflop_fet_models_" + std::to_string(::getpid()));
  auto results = zeflop::spice::run_tables(tables, options);
  for (const auto& r : results) ASSERT_TRUE(r.ok) << r.error;
  for (const char* name : {"i_n", "i_s", "i_p"}) {
    const double whole = results[0].points[0].at(name), fet = results[1].points[0].at(name);
    std::cout << fmt::format("{}: whole section {:.10e} A, FET models {:.10e} A\n", name, whole, fet);
    EXPECT_GT(whole, 0) << name;
    EXPECT_NEAR(fet / whole, 1.0, 1e-10) << name;
  }
  fs::remove_all(options.build_dir);
}

// FITS FILE
namespace {

const std::string whole_fits = "tests/cases/fits/whole/tt_025C/fits.toml";

// A file's text sealed again after a change, so that only the change is judged
std::string resealed(const std::string& text, const std::string& from, const std::string& to) {
  std::string body = text.substr(0, text.find("# sha256 "));
  auto at = body.find(from);
  if (at == std::string::npos) throw std::runtime_error("no " + from + " in the fits");
  body.replace(at, from.size(), to);
  return body + "# sha256 " + zeflop::spice::sha256_hex(body) + "\n";
}

}  // namespace

TEST(DeviceFitsFile, WriterRoundTrip) {
  const std::string text = support::read_text(whole_fits);
  auto fits = read_fits(whole_fits);
  EXPECT_EQ(fits.corner, "tt_025C");
  ASSERT_EQ(fits.devices.size(), 2u);
  EXPECT_EQ(fits_text(fits, "zeflop devices --corner tt_025C --device pfet_01v8_hvt --jobs 2"), text);
}

// The writer for one device keeps the other's entries, and replaces its own with the run's
TEST(DeviceFitsFile, WriterForOneDeviceKeepsTheOther) {
  const std::string text = support::read_text(whole_fits);
  auto fits = read_fits(whole_fits);
  DeviceRun run;
  run.corner = parse_corner("tt_025C");
  DeviceResult nfet;
  nfet.device = {"nfet_01v8", "sky130_fd_pr__nfet_01v8", false};
  nfet.drive = {7e-5, 0.8, 1.2, 0.15, 1.1, 1.95, {}};
  nfet.off = fits.devices.at("nfet_01v8").off;
  run.devices = {nfet};
  merge_fits(fits, run, "zeflop devices --device nfet_01v8");
  const std::string written = fits_text(fits, "zeflop devices --device nfet_01v8");

  const auto pfet = text.substr(text.find("[pfet_01v8_hvt]"), text.find("\n# sha256") - text.find("[pfet_01v8_hvt]"));
  EXPECT_TRUE(contains(written, pfet)) << written;
  auto back = parse_fits(written, "written");
  EXPECT_EQ(back.devices.at("nfet_01v8").drive.vth, 0.8);
  EXPECT_EQ(back.devices.at("nfet_01v8").command, "zeflop devices --device nfet_01v8");
  EXPECT_EQ(back.devices.at("pfet_01v8_hvt").drive.vth, 0.894417121);

  // the scaling reader finds both devices in the written file
  const fs::path folder = support::scratch("device", "merged") / "tt_025C";
  fs::create_directories(folder);
  std::ofstream(folder / "fits.toml") << written;
  auto facts = zeflop::scaling::read_device_facts(folder);
  EXPECT_EQ(facts.vtn, 0.8);
  EXPECT_EQ(facts.vtp, 0.894417121);

  run.corner = parse_corner("ss_100C");
  EXPECT_TRUE(contains(failure([&] { merge_fits(fits, run, "x"); }), "the fits of ss_100C cannot join those of tt_025C"));
}

// A sealed file whose keys are wrong fails with the file and the key
TEST(DeviceFitsFile, WrongTypeMissingOrUnknownKey) {
  const std::string text = support::read_text(whole_fits);
  const std::vector<std::array<std::string, 3>> cases = {
      {"vth = 0.835522909", "vth = \"0.835522909\"", "'nfet_01v8.drive.vth' is not a number"},
      {"alpha = 1.13656686\n", "", "'nfet_01v8.drive.alpha' is missing"},
      {"vmax = 1.95\n\n[[nfet_01v8.off]]", "vmax = 1.95\nbeta = 2\n\n[[nfet_01v8.off]]", "'nfet_01v8.drive.beta' is an unknown key"},
      {"corner = \"tt_025C\"\n", "", "'corner' is missing"},
      {"command = \"zeflop devices --corner tt_025C --device nfet_01v8 --jobs 4\"", "command = 3",
       "'nfet_01v8.command' is not a string"},
      {"i0 = 4.137952482e-15", "i0 = nan", "'nfet_01v8.off[0].i0' is not finite"},
  };
  for (const auto& [from, to, named] : cases) {
    auto message = failure([&] { parse_fits(resealed(text, from, to), "sealed.toml"); });
    EXPECT_TRUE(contains(message, "sealed.toml")) << message;
    EXPECT_TRUE(contains(message, named)) << named << ": " << message;
  }
}

#include <cmath>
#include <fstream>
#include <iostream>

#include <gtest/gtest.h>
#include <unistd.h>

#include "cell/step.h"
#include "cell/thesis.h"
#include "register/register.h"

namespace fs = std::filesystem;
using namespace zeflop;

namespace {

fs::path write(const std::string& name, const std::string& text) {
  auto dir = fs::temp_directory_path() / ("zeflop_step_" + std::to_string(::getpid()));
  fs::create_directories(dir);
  std::ofstream(dir / name) << text;
  return dir / name;
}

}  // namespace

// SETTINGS
TEST(StepSetting, CapIsTheSmallerOfFractionAndCeiling) {
  cell::StepSetting setting{1.0 / 16, 5e-12};
  EXPECT_DOUBLE_EQ(setting.cap(16e-12), 1e-12);     // the fraction is smaller
  EXPECT_DOUBLE_EQ(setting.cap(1.6e-9), 5e-12);     // the ceiling is smaller
  EXPECT_THROW(setting.cap(0.0), std::runtime_error);
  EXPECT_THROW((cell::StepSetting{0.0, 5e-12}.cap(1e-9)), std::runtime_error);
}

TEST(StepSetting, SettingsFileRoundTripAndBadFiles) {
  std::map<std::string, cell::StepSetting> settings{{"arc", {0.0625, 5e-12}}, {"leakage", {0.25, 2e-11}}};
  auto good = write("good.toml", cell::step_settings_text(settings, "zeflop step-study"));
  auto read = cell::read_step_settings(good);
  ASSERT_EQ(read.size(), 2u);
  EXPECT_DOUBLE_EQ(read.at("arc").fraction, 0.0625);
  EXPECT_DOUBLE_EQ(read.at("leakage").ceiling, 2e-11);

  EXPECT_EQ(read.at("arc").options(), "");

  // the error control round trips with the cap, and reaches the deck's option line
  settings["arc"] = {1.0, 5e-11, 3e-5, 1e-19, 1};
  read = cell::read_step_settings(write("tight.toml", cell::step_settings_text(settings, "zeflop step-study")));
  EXPECT_DOUBLE_EQ(read.at("arc").reltol, 3e-5);
  EXPECT_DOUBLE_EQ(read.at("arc").chgtol, 1e-19);
  EXPECT_DOUBLE_EQ(read.at("arc").trtol, 1);
  EXPECT_EQ(read.at("arc").options(), " reltol=3e-05 chgtol=1e-19 trtol=1");
  EXPECT_EQ(read.at("leakage").options(), "");

  EXPECT_THROW(cell::read_step_settings(write("none", "").parent_path() / "no_such.toml"), std::runtime_error);
  for (const char* text : {"[arc]\nfraction = 0\nceiling = 5e-12\n", "[arc]\nfraction = 0.5\n",
                           "[arc]\nfraction = 0.5\nceiling = 5e-12\nreltol = 1e-4\n", "[arc]\nfraction = 0.5\nceiling = 5\n",
                           "[arc]\nfraction = 1\nceiling = 5e-11\nreltol = 1e-4\nchgtol = 1e-19\n",
                           "[arc]\nfraction = 1\nceiling = 5e-11\nreltol = 1e-4\nchgtol = 1e-19\nslope = 1\n",
                           "[arc]\nfraction = 1\nceiling = 5e-11\nreltol = 0\nchgtol = 0\ntrtol = 0\n",
                           "[arc]\nfraction = 1\nceiling = 5e-11\nreltol = 1e-4\nchgtol = 1e-13\ntrtol = 1\n",
                           "[arc]\nfraction = 1\nceiling = 5e-11\nreltol = 1e-4\nchgtol = \"1e-19\"\ntrtol = 1\n",
                           "[arc\nfraction = 0.5\n", ""}) {
    SCOPED_TRACE(text);
    EXPECT_THROW(cell::read_step_settings(write("bad.toml", text)), std::runtime_error);
  }
}

TEST(StepSetting, SetupOverridesTheFileAndAMissingBenchFails) {
  cell::Setup setup;
  setup.decks = write("steps.toml", "[arc]\nfraction = 0.125\nceiling = 1e-11\n").parent_path();
  EXPECT_DOUBLE_EQ(cell::bench_step(setup, "arc").fraction, 0.125);
  setup.steps["arc"] = {0.5, 2e-12};
  EXPECT_DOUBLE_EQ(cell::bench_step(setup, "arc").fraction, 0.5);
  EXPECT_THROW(cell::bench_step(setup, "nobench"), std::runtime_error);
}

// BOUNDS
TEST(StepStudy, JustPastEachBound) {
  // a delay of 50 ps: 0.1 ps is larger than 0.1%
  cell::Figure delay{"cell_rise", 50e-12, true};
  EXPECT_TRUE(cell::step_within(delay, {"cell_rise", 50.0999e-12, true}));
  EXPECT_FALSE(cell::step_within(delay, {"cell_rise", 50.1001e-12, true}));
  EXPECT_FALSE(cell::step_within(delay, {"cell_rise", 49.8999e-12, true}));
  // a delay of 500 ps: 0.1% is 0.5 ps
  cell::Figure slow{"cell_rise", 500e-12, true};
  EXPECT_TRUE(cell::step_within(slow, {"cell_rise", 500.499e-12, true}));
  EXPECT_FALSE(cell::step_within(slow, {"cell_rise", 500.501e-12, true}));
  // an energy of 20 fJ: 0.2% is 40 aJ, and a negative one keeps its bound
  cell::Figure energy{"f_h.q0", 20e-15, false};
  EXPECT_TRUE(cell::step_within(energy, {"f_h.q0", 20.0399e-15, false}));
  EXPECT_FALSE(cell::step_within(energy, {"f_h.q0", 19.9599e-15, false}));
  cell::Figure negative{"d_rise", -0.5e-15, false};
  EXPECT_TRUE(cell::step_within(negative, {"d_rise", -0.5009e-15, false}));
  EXPECT_FALSE(cell::step_within(negative, {"d_rise", -0.5011e-15, false}));
  EXPECT_FALSE(cell::step_within(energy, {"f_h.q0", std::nan(""), false}));
}

TEST(StepStudy, CheapestPassingInBothOrders) {
  cell::Candidate cheap{{0.25, 2e-11}, true, 0.9, "x", 1000};
  cell::Candidate dear{{0.0625, 5e-12}, true, 0.1, "x", 5000};
  cell::Candidate failing{{0.25, 5e-11}, false, 3.0, "x", 200};
  EXPECT_EQ(cell::cheapest_passing({cheap, dear, failing}), 0u);
  EXPECT_EQ(cell::cheapest_passing({failing, dear, cheap}), 2u);
  EXPECT_THROW(cell::cheapest_passing({failing}), std::runtime_error);
  EXPECT_THROW(cell::cheapest_passing({}), std::runtime_error);
}

// CI'S POINTS AGAINST THE REFERENCE
// The first point of every bench whose committed setting is not the 1 ps reference itself (its cap
// or its error control), run at
// that setting and at the reference; every delay, slew and event energy must lie within the
// study's bounds
TEST(StepStudy, FirstPointOfEachBenchAgainstTheReference) {
  auto setup = cell::load_setup("sky130A", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted", "build");
  auto benches = cell::study_benches();
  benches.push_back(shift_register::study_bench("build/netlists/extracted/sky130_fd_sc_hd__inv_1.spice"));
  benches.push_back(cell::thesis_study_bench("build/netlists/extracted/sky130_fd_sc_hd__inv_1.spice"));
  auto reference = setup;
  std::vector<spice::Table> tables;
  std::vector<std::size_t> checked;
  for (std::size_t b = 0; b < benches.size(); ++b) {
    reference.steps[benches[b].name] = {1.0, cell::step_reference_cap};
    auto chosen = benches[b].tables(setup).front();
    auto fine = benches[b].tables(reference).front();
    if (chosen.vars.at("step") == fine.vars.at("step") && chosen.vars.at("step_options") == fine.vars.at("step_options")) continue;
    chosen.points.resize(1);
    fine.points.resize(1);
    chosen.name += ".check";
    fine.name += ".check.reference";
    tables.push_back(chosen);
    tables.push_back(fine);
    checked.push_back(b);
  }
  ASSERT_FALSE(checked.empty()) << "every bench runs at the reference";

  spice::PoolOptions options;
  options.jobs = 2;
  options.build_dir = "build";
  options.progress = false;
  auto results = spice::run_tables(tables, options);
  for (std::size_t n = 0; n < checked.size(); ++n) {
    const auto& bench = benches[checked[n]];
    SCOPED_TRACE(bench.name);
    ASSERT_TRUE(results[2 * n].ok) << results[2 * n].error;
    ASSERT_TRUE(results[2 * n + 1].ok) << results[2 * n + 1].error;
    auto figures = bench.figures(setup, tables[2 * n], results[2 * n].points[0]);
    auto references = bench.figures(setup, tables[2 * n + 1], results[2 * n + 1].points[0]);
    ASSERT_EQ(figures.size(), references.size());
    double worst = 0;
    for (std::size_t f = 0; f < figures.size(); ++f) {
      EXPECT_TRUE(cell::step_within(references[f], figures[f]))
          << figures[f].name << ": " << figures[f].value << " against " << references[f].value;
      worst = std::max(worst, cell::step_error(references[f], figures[f]));
    }
    std::cout << bench.name << ": step " << tables[2 * n].vars.at("step") << " s" << tables[2 * n].vars.at("step_options")
              << " against 1 ps, worst error " << worst
              << " of the bound\n";
  }
}

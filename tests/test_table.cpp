#include <functional>
#include <string>

#include <gtest/gtest.h>

#include "kit/kit.h"
#include "liberty/table.h"

namespace fs = std::filesystem;
using namespace zeflop;

namespace {

const fs::path table_lib = "tests/cases/register_table.lib";
const fs::path garbled_lib = "tests/cases/register_garbled.lib";
const std::string cell_name = "table_ff";

std::string failure(const std::function<void()>& action) {
  try {
    action();
  } catch (const kit::KitError& e) {
    return e.what();
  }
  ADD_FAILURE() << "no KitError was thrown";
  return {};
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// rows index_1 = 0.1, 0.2, 0.4; columns index_2 = 1, 2, 4; no two corners equal
liberty::Table energy() { return liberty::read_table(table_lib, cell_name, "Q/CLK/rise_power"); }

}  // namespace

// READER
TEST(Table, ReadsGridAndValues) {
  auto t = energy();
  EXPECT_EQ(t.index_1, (std::vector<double>{0.1, 0.2, 0.4}));
  EXPECT_EQ(t.index_2, (std::vector<double>{1.0, 2.0, 4.0}));
  ASSERT_EQ(t.values.size(), 3u);
  EXPECT_EQ(t.values[1], (std::vector<double>{3.0, 7.0, 8.0}));

  auto clock = liberty::read_table(table_lib, cell_name, "CLK//rise_power/D");
  EXPECT_TRUE(clock.index_2.empty());
  EXPECT_EQ(clock.values.front(), (std::vector<double>{5.0, 6.0, 10.0}));
}

TEST(Table, MissingFileCellOrKeyFails) {
  EXPECT_TRUE(contains(failure([] { liberty::read_table("tests/cases/no_such.lib", cell_name, "Q/CLK/rise_power"); }), "no_such.lib"));
  EXPECT_TRUE(contains(failure([] { liberty::read_table(table_lib, "no_cell", "Q/CLK/rise_power"); }), "no_cell"));
  EXPECT_TRUE(contains(failure([] { liberty::read_table(table_lib, cell_name, "Q/CLK/cell_rise"); }), "Q/CLK/cell_rise"));
  EXPECT_TRUE(contains(failure([] { kit::read_leakage("tests/cases/no_such.lib", cell_name); }), "no_such.lib"));
  EXPECT_TRUE(contains(failure([] { kit::read_units("tests/cases/no_such.lib"); }), "no_such.lib"));
}

TEST(Table, GarbledLineFailsWithItsLine) {
  for (const auto& message : {failure([] { liberty::read_table(garbled_lib, cell_name, "Q/CLK/rise_power"); }),
                              failure([] { liberty::table_keys(garbled_lib, cell_name); }),
                              failure([] { kit::read_leakage(garbled_lib, cell_name); })})
    EXPECT_TRUE(contains(message, "register_garbled.lib:60")) << message;
}

// LOOK-UP
// Bilinear: (1 - d1)(1 - d2) v[i][j] + d1 (1 - d2) v[i+1][j] + d1 d2 v[i+1][j+1] + (1 - d1) d2 v[i][j+1]
TEST(Table, OnTheGridGivesTheEntry) {
  auto t = energy();
  EXPECT_DOUBLE_EQ(liberty::lookup(t, 0.2, 2.0), 7.0);
  EXPECT_DOUBLE_EQ(liberty::lookup(t, 0.4, 4.0), 15.0);
  EXPECT_DOUBLE_EQ(liberty::lookup(t, 0.1, 1.0), 1.0);
}

TEST(Table, OffTheGridInBothAxes) {
  // x1 = 0.125 is a quarter into [0.1, 0.2], x2 = 1.5 half into [1, 2]:
  // 0.75 * 0.5 * 1 + 0.25 * 0.5 * 3 + 0.25 * 0.5 * 7 + 0.75 * 0.5 * 2 = 2.375
  EXPECT_NEAR(liberty::lookup(energy(), 0.125, 1.5), 2.375, 1e-12);
}

TEST(Table, InTheLastInterval) {
  // x1 = 0.35: d1 = 0.75 in [0.2, 0.4]; x2 = 2.5: d2 = 0.25 in [2, 4]:
  // 0.25 * 0.75 * 7 + 0.75 * 0.75 * 9 + 0.75 * 0.25 * 15 + 0.25 * 0.25 * 8 = 9.6875
  EXPECT_NEAR(liberty::lookup(energy(), 0.35, 2.5), 9.6875, 1e-12);
}

TEST(Table, PastTheLastIndexExtrapolatesTheLastInterval) {
  auto t = energy();
  // x1 = 0.6 on the last column: 8 at 0.2 and 15 at 0.4 extend to 22
  EXPECT_NEAR(liberty::lookup(t, 0.6, 4.0), 22.0, 1e-12);
  // x2 = 6 at x1 = 0.3: 8 at x2 = 2 and 11.5 at x2 = 4 extend to 15
  EXPECT_NEAR(liberty::lookup(t, 0.3, 6.0), 15.0, 1e-12);
  // below the first index, from the first interval: 1 at 0.1 and 3 at 0.2 give 0 at 0.05
  EXPECT_NEAR(liberty::lookup(t, 0.05, 1.0), 0.0, 1e-12);
}

TEST(Table, OneDimensional) {
  auto t = liberty::read_table(table_lib, cell_name, "CLK//rise_power/D");   // 5, 6, 10 at 0.1, 0.2, 0.4
  EXPECT_NEAR(liberty::lookup(t, 0.15), 5.5, 1e-12);
  EXPECT_NEAR(liberty::lookup(t, 0.3), 8.0, 1e-12);
  EXPECT_NEAR(liberty::lookup(t, 0.5), 12.0, 1e-12);
}

TEST(Table, MisshapenTableFails) {
  liberty::Table t{{0.1, 0.2}, {1.0, 2.0}, {{1.0, 2.0}}};
  EXPECT_THROW(liberty::lookup(t, 0.1, 1.0), std::runtime_error);
  EXPECT_THROW(liberty::lookup(liberty::Table{}, 0.1, 1.0), std::runtime_error);
}

// UNITS AND LEAKAGE
TEST(Table, Units) {
  auto units = kit::read_units(table_lib);
  EXPECT_EQ(units.time, "1ns");
  EXPECT_EQ(units.voltage, "1V");
  EXPECT_EQ(units.leakage_power, "1nW");
  EXPECT_EQ(units.capacitance, 1.0);
  EXPECT_EQ(units.capacitance_unit, "pf");
  EXPECT_EQ(units.nom_voltage, 1.8);
}

TEST(Table, LeakageGroups) {
  auto leakage = kit::read_leakage(table_lib, cell_name);
  ASSERT_EQ(leakage.groups.size(), 3u);
  EXPECT_EQ(leakage.groups[0].when, "CLK&D");
  EXPECT_EQ(leakage.groups[1].value, 4.0);
  EXPECT_TRUE(leakage.has_cell_leakage);
  EXPECT_EQ(leakage.cell_leakage, 5.0);

  // duties one half: 8 / 4 + 4 / 4 + 2 / 2 = 4, and the groups cover every state, so the cell value weighs nothing
  EXPECT_NEAR(liberty::weighted_leakage(leakage, {{"CLK", 0.5}, {"D", 0.5}}), 4.0, 1e-12);
  // D high one time in five: 8 * 0.1 + 4 * 0.1 + 2 * 0.8 = 2.8
  EXPECT_NEAR(liberty::weighted_leakage(leakage, {{"CLK", 0.5}, {"D", 0.2}}), 2.8, 1e-12);
}

TEST(Table, LeakageOutsideTheGroupsTakesTheCellValue) {
  kit::CellLeakage partial{{{"A", 10.0}}, 6.0, true};
  EXPECT_NEAR(liberty::weighted_leakage(partial, {{"A", 0.25}}), 10 * 0.25 + 6 * 0.75, 1e-12);
  kit::CellLeakage plain{{{"", 3.0}, {"", 4.0}}, 1.0, true};
  EXPECT_NEAR(liberty::weighted_leakage(plain, {}), 8.0, 1e-12);
}

TEST(Table, Probability) {
  EXPECT_NEAR(liberty::probability("(D&Q)|(!D&!Q)", {{"D", 0.5}, {"Q", 0.5}}), 0.5, 1e-12);
  EXPECT_NEAR(liberty::probability("(D&Q)|(!D&!Q)", {{"D", 0.2}, {"Q", 0.3}}), 0.2 * 0.3 + 0.8 * 0.7, 1e-12);
  EXPECT_NEAR(liberty::probability("!CLK&D&Q", {{"CLK", 0.5}, {"D", 0.5}, {"Q", 0.5}}), 0.125, 1e-12);
  EXPECT_THROW(liberty::probability("D&Z", {{"D", 0.5}}), std::runtime_error);
}

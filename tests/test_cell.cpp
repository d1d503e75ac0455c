#include <gtest/gtest.h>

#include "support.h"

#include "cell/cell.h"
#include "cell/expr.h"

using namespace zeflop::cell;

namespace {

// Held is true exactly where next_state equals IQ, toggling exactly where it differs
void expect_when_strings_follow_next_state(const Cell& cell) {
  auto next = Expr::parse(cell.next_state);
  auto held = Expr::parse(cell.held_when());
  auto toggling = Expr::parse(cell.toggling_when());
  std::vector<std::string> variables = cell.inputs();
  variables.push_back(cell.output().name);
  for (auto row : assignments(variables)) {
    row[cell.state] = row.at(cell.output().name);
    bool same = next.evaluate(row) == row.at(cell.output().name);
    EXPECT_EQ(held.evaluate(row), same) << cell.name << " held " << cell.held_when();
    EXPECT_EQ(toggling.evaluate(row), !same) << cell.name << " toggling " << cell.toggling_when();
  }
}

}  // namespace

// EXPRESSIONS
TEST(Expr, LibertyOperators) {
  std::map<std::string, bool> v{{"A", true}, {"B", false}, {"C", true}};
  EXPECT_TRUE(Expr::parse("A&!B").evaluate(v));
  EXPECT_TRUE(Expr::parse("A B'").evaluate(v));
  EXPECT_TRUE(Expr::parse("B|C").evaluate(v));
  EXPECT_TRUE(Expr::parse("B+C").evaluate(v));
  EXPECT_FALSE(Expr::parse("A^C").evaluate(v));
  EXPECT_TRUE(Expr::parse("!(A&B)*C").evaluate(v));
  EXPECT_FALSE(Expr::parse("0|B").evaluate(v));
  EXPECT_EQ(Expr::parse("(D&Q)|(!D&!Q)").variables(), (std::set<std::string>{"D", "Q"}));
}

TEST(Expr, GarbledExpressionsFail) {
  EXPECT_THROW(Expr::parse("A&"), std::runtime_error);
  EXPECT_THROW(Expr::parse("(A|B"), std::runtime_error);
  EXPECT_THROW(Expr::parse("A#B"), std::runtime_error);
  EXPECT_THROW(Expr::parse("A&X").evaluate({{"A", true}}), std::runtime_error);
}

// WHEN STRINGS
TEST(WhenStrings, DfxtpHeldAndToggling) {
  auto cell = load_cell("cells/sky130_fd_sc_hd__dfxtp_1.toml");
  EXPECT_EQ(cell.held_when(), "(D&Q)|(!D&!Q)");
  EXPECT_EQ(cell.toggling_when(), "(D&!Q)|(!D&Q)");
  expect_when_strings_follow_next_state(cell);
}

TEST(WhenStrings, EdfxtpHeldIncludesDisabledEnable) {
  auto cell = load_cell("tests/cases/edfxtp_1.toml");
  EXPECT_EQ(cell.held_when(), "!DE|(D&Q)|(!D&!Q)");
  expect_when_strings_follow_next_state(cell);

  // DE = 0, D = 1, Q = 0: D and Q differ, yet nothing is captured
  auto held = Expr::parse(cell.held_when());
  EXPECT_TRUE(held.evaluate({{"DE", false}, {"D", true}, {"Q", false}}));
}

TEST(WhenStrings, SdfxtpFollowsScanEnable) {
  auto cell = load_cell("tests/cases/sdfxtp_1.toml");
  expect_when_strings_follow_next_state(cell);
  auto held = Expr::parse(cell.held_when());
  EXPECT_TRUE(held.evaluate({{"SCE", true}, {"SCD", true}, {"D", false}, {"Q", true}}));
  EXPECT_FALSE(held.evaluate({{"SCE", true}, {"SCD", false}, {"D", true}, {"Q", true}}));
}

TEST(WhenStrings, MinimisedSumOfProducts) {
  EXPECT_EQ(sum_of_products({"A", "B"}, {}), "0");
  EXPECT_EQ(sum_of_products({"A"}, assignments({"A"})), "1");
  EXPECT_EQ(sum_of_products({"A", "B"}, {{{"A", true}, {"B", true}}, {{"A", true}, {"B", false}}}), "A");
}

// CELL DESCRIPTION
TEST(CellDescription, StatesAndStorage) {
  auto cell = load_cell("cells/sky130_fd_sc_hd__dfxtp_1.toml");
  auto states = cell.states();
  ASSERT_EQ(states.size(), 8u);
  EXPECT_EQ(states.front().when, "!CLK&!D&!Q");
  EXPECT_EQ(states.back().when, "CLK&D&Q");

  // CLK low: the master follows D; CLK high: it holds IQ
  auto low = cell.storage_levels({{"CLK", false}, {"D", true}, {"Q", false}, {"IQ", false}});
  EXPECT_TRUE(low.at("a_634_159#"));
  EXPECT_FALSE(low.at("a_891_413#"));
  auto high = cell.storage_levels({{"CLK", true}, {"D", true}, {"Q", false}, {"IQ", false}});
  EXPECT_FALSE(high.at("a_634_159#"));
  EXPECT_TRUE(high.at("a_1059_315#"));
}

TEST(CellDescription, MissingOrGarbledFileFails) {
  EXPECT_THROW(load_cell("tests/cases/no_such_cell.toml"), std::runtime_error);
  EXPECT_THROW(load_cell("tests/cases/garbled_cell.toml"), std::runtime_error);
  EXPECT_THROW(load_cell("tests/cases/unknown_pin_cell.toml"), std::runtime_error);
}

// Each description below differs from dfxtp_1's in one key; the message names the file and the key
namespace {

void expect_refused(const std::string& file, const std::vector<std::string>& named) {
  const std::string path = "tests/cases/" + file;
  auto message = support::failure([&] { load_cell(path); });
  EXPECT_TRUE(support::contains(message, path)) << file << ": " << message;
  for (const auto& part : named) EXPECT_TRUE(support::contains(message, part)) << file << ": " << message;
}

}  // namespace

TEST(CellDescription, ArrayWhereATableBelongs) {
  expect_refused("cell_pin_array.toml", {"'pin'", "array of tables"});
  expect_refused("cell_storage_array.toml", {"'storage'", "array of tables"});
}

TEST(CellDescription, WrongTypeMissingOrUnknownKey) {
  expect_refused("cell_direction_bool.toml", {"'pin[1].direction'", "string"});
  expect_refused("cell_ff_string.toml", {"'ff'", "table"});
  expect_refused("cell_pin_without_role.toml", {"'pin[1].role'", "missing"});
  expect_refused("cell_unknown_key.toml", {"'pg_pins'", "unknown"});
}

TEST(CellDescription, GarbledOrMissingFileNamesIt) {
  expect_refused("garbled_cell.toml", {":3:"});
  expect_refused("no_such_cell.toml", {"is missing"});
}

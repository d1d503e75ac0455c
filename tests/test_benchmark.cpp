#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <fmt/format.h>

#include "report/benchmark.h"
#include "support.h"

using namespace zeflop;
using support::contains;
using support::failure;

namespace {

cell::Setup dfxtp_setup() { return cell::load_setup("sky130A", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80", "extracted", "build"); }

report::WayRun way(const std::string& name, double cpu, double wall) {
  report::WayRun run;
  run.way = name;
  run.cpu_seconds = cpu;
  run.wall_seconds = wall;
  return run;
}

report::MethodRun method(double cpu, double wall) {
  report::MethodRun run;
  run.total.cpu_seconds = cpu;
  run.total.wall_seconds = wall;
  return run;
}

// Counts of the 27 slots: slot k holds 100 + k points, 27 * 100 + 351 = 3051 in all
spice::Values counts() {
  spice::Values values;
  for (int k = 0; k < 27; ++k) values[fmt::format("n_{}", k)] = 100 + k;
  values["tran_points"] = 3051;
  return values;
}

}  // namespace

// RATIOS

TEST(Benchmark, WayRatiosOverTheEngine) {
  // engine 100 + 120 = 220 CPU s and 40 + 60 = 100 wall s; one process a point 330 and 150;
  // whole section 880 and 200
  std::vector<report::WayRun> runs{way(report::engine_way, 100, 40),  way(report::point_way, 150, 70),
                                   way(report::section_way, 400, 90), way(report::section_way, 480, 110),
                                   way(report::point_way, 180, 80),   way(report::engine_way, 120, 60)};
  auto ratios = report::way_ratios(runs);
  EXPECT_DOUBLE_EQ(ratios.point.cpu, 1.5);
  EXPECT_DOUBLE_EQ(ratios.point.wall, 1.5);
  EXPECT_DOUBLE_EQ(ratios.section.cpu, 4.0);
  EXPECT_DOUBLE_EQ(ratios.section.wall, 2.0);

  // the engine the slower: 0.5 of its CPU and 0.25 of its wall time
  runs = {way(report::engine_way, 200, 80), way(report::point_way, 100, 20), way(report::section_way, 300, 40)};
  ratios = report::way_ratios(runs);
  EXPECT_DOUBLE_EQ(ratios.point.cpu, 0.5);
  EXPECT_DOUBLE_EQ(ratios.point.wall, 0.25);
  EXPECT_DOUBLE_EQ(ratios.section.cpu, 1.5);
  EXPECT_DOUBLE_EQ(ratios.section.wall, 0.5);
}

TEST(Benchmark, MethodRatioInBothOrders) {
  auto ratio = report::method_ratio(method(180, 90), method(120, 60));
  EXPECT_DOUBLE_EQ(ratio.cpu, 1.5);
  EXPECT_DOUBLE_EQ(ratio.wall, 1.5);
  ratio = report::method_ratio(method(120, 30), method(180, 90));
  EXPECT_NEAR(ratio.cpu, 2.0 / 3.0, 1e-12);
  EXPECT_NEAR(ratio.wall, 1.0 / 3.0, 1e-12);
}

TEST(Benchmark, MissingWayOrZeroRunFails) {
  const std::vector<report::WayRun> whole{way(report::engine_way, 100, 40), way(report::point_way, 150, 70),
                                          way(report::section_way, 400, 90)};
  for (std::size_t missing = 0; missing < whole.size(); ++missing) {
    auto runs = whole;
    runs.erase(runs.begin() + static_cast<long>(missing));
    EXPECT_TRUE(contains(failure([&] { report::way_ratios(runs); }), "has no run")) << whole[missing].way;
  }
  for (std::size_t zero = 0; zero < whole.size(); ++zero) {
    auto runs = whole;
    runs[zero].cpu_seconds = 0;
    EXPECT_TRUE(contains(failure([&] { report::way_ratios(runs); }), "no CPU or wall time")) << whole[zero].way;
    runs = whole;
    runs[zero].wall_seconds = 0;
    EXPECT_TRUE(contains(failure([&] { report::way_ratios(runs); }), "no CPU or wall time")) << whole[zero].way;
  }
  auto runs = whole;
  runs.push_back(way("two processes a point", 10, 10));
  EXPECT_TRUE(contains(failure([&] { report::way_ratios(runs); }), "no known way"));

  EXPECT_TRUE(contains(failure([] { report::method_ratio(method(0, 90), method(120, 60)); }), "no CPU or wall time"));
  EXPECT_TRUE(contains(failure([] { report::method_ratio(method(180, 90), method(0, 60)); }), "no CPU or wall time"));
  EXPECT_TRUE(contains(failure([] { report::method_ratio(method(180, 90), method(120, 0)); }), "no CPU or wall time"));
}

// DECKS

TEST(Benchmark, WholeSectionDeckLoadsTheLibraryNotTheFetModels) {
  auto setup = dfxtp_setup();
  const std::string library = ".lib " + setup.kit.models().string() + " tt";
  EXPECT_EQ(report::section_models(setup), library);

  auto section = report::way_tables(setup, report::section_way);
  auto point = report::way_tables(setup, report::point_way);
  ASSERT_EQ(section.size(), setup.slews.size() * setup.loads.size());
  ASSERT_EQ(point.size(), section.size());
  const std::string section_deck = spice::render_table(section.front());
  const std::string point_deck = spice::render_table(point.front());
  EXPECT_TRUE(contains(section_deck, library + "\n")) << section_deck.substr(0, 400);
  EXPECT_FALSE(contains(point_deck, library));

  std::istringstream models(setup.kit.fet_models("tt"));
  int lines = 0;
  for (std::string line; std::getline(models, line);) {
    if (line.empty()) continue;
    ++lines;
    EXPECT_FALSE(contains(section_deck, line)) << line;
    EXPECT_TRUE(contains(point_deck, line)) << line;
  }
  EXPECT_GT(lines, 0);

  // the same points otherwise: one a table, and the engine's tables hold every load
  for (std::size_t n = 0; n < section.size(); ++n) {
    EXPECT_EQ(section[n].points, point[n].points);
    EXPECT_EQ(section[n].points.size(), 1u);
  }
  auto engine = report::way_tables(setup, report::engine_way);
  ASSERT_EQ(engine.size(), setup.slews.size());
  EXPECT_EQ(engine.front().points.size(), setup.loads.size());
  EXPECT_EQ(engine.front().points.front(), point.front().points.front());
  EXPECT_TRUE(contains(failure([&] { report::way_tables(setup, "two processes a point"); }), "no way"));
}

TEST(Benchmark, CostingTableCountsEverySlot) {
  auto setup = dfxtp_setup();
  auto table = report::costing_table(cell::arc_table(setup, 0), setup.slot, 27);
  const std::string deck = spice::render_table(table);
  EXPECT_TRUE(contains(deck, "let w_5 = (time ge 4e-08) * (time lt 4.8e-08)\nlet n_5 = mean(w_5) * length(w_5)\nprint n_5"))
      << deck;
  EXPECT_TRUE(contains(deck, "let w_26 = time ge 2.08e-07\n"));
  EXPECT_FALSE(contains(deck, "n_27"));
  EXPECT_EQ(std::count(table.results.begin(), table.results.end(), "n_0"), 1);
  EXPECT_EQ(std::count(table.results.begin(), table.results.end(), "n_26"), 1);
  EXPECT_EQ(std::count(table.results.begin(), table.results.end(), "tran_points"), 1);
  // the product deck is left as it was
  EXPECT_FALSE(contains(spice::render_table(cell::arc_table(setup, 0)), "let w_"));
}

// SLOT SPLIT

TEST(Benchmark, SlotPointsParsed) {
  auto points = report::slot_points(counts(), 27);
  ASSERT_EQ(points.size(), 27u);
  EXPECT_EQ(points[0], 100);
  EXPECT_EQ(points[26], 126);
}

TEST(Benchmark, SlotPointsMissingOrGarbledFail) {
  auto values = counts();
  values.erase("n_13");
  EXPECT_TRUE(contains(failure([&] { report::slot_points(values, 27); }), "no count n_13"));
  values = counts();
  values.erase("tran_points");
  EXPECT_TRUE(contains(failure([&] { report::slot_points(values, 27); }), "no count tran_points"));

  for (double garbled : {112.5, -3.0, std::nan("")}) {
    values = counts();
    values["n_12"] = garbled;
    EXPECT_TRUE(contains(failure([&] { report::slot_points(values, 27); }), "is not a count")) << garbled;
  }

  // one point more or less than the transient's
  for (double total : {3050.0, 3052.0}) {
    values = counts();
    values["tran_points"] = total;
    EXPECT_TRUE(contains(failure([&] { report::slot_points(values, 27); }), "add up to 3051")) << total;
  }
}

TEST(Benchmark, SlotKinds) {
  auto kinds = report::slot_kinds(dfxtp_setup().cell);
  ASSERT_EQ(kinds.size(), cell::arc_sequence().size());
  EXPECT_EQ(kinds[0].kind, "first slot, no edge");
  EXPECT_EQ(kinds[0].edge, "");
  EXPECT_EQ(kinds[6].edge, "D rise");
  EXPECT_EQ(kinds[6].kind, "D edge with CLK high (d_rise, d_fall)");
  EXPECT_EQ(kinds[13].kind, kinds[6].kind);
  EXPECT_EQ(kinds[8].edge, "CLK rise");
  EXPECT_EQ(kinds[8].kind, "e_t");
  EXPECT_EQ(kinds[22].kind, "f_ta");
  EXPECT_EQ(kinds[1].kind, "not booked: CLK rise");
  EXPECT_EQ(kinds[20].kind, "not booked: CLK rise, Q toggles");
  EXPECT_EQ(kinds[19].kind, "not booked: CLK fall");
  EXPECT_EQ(kinds[21].kind, "not booked: D edge");
}

#include "cell/bench.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "cell/bench_detail.h"

namespace zeflop::cell {

using detail::num;
using detail::value;

// RESULTS
const std::vector<double>& Result::energy(const std::string& label) const {
  auto found = labels.find(label);
  if (found == labels.end()) throw std::runtime_error("no event " + label + " in the characterisation");
  return energies.at(found->second);
}

const Grid& Result::output_energy(const std::string& label) const {
  auto found = labels.find(label);
  if (found == labels.end()) throw std::runtime_error("no event " + label + " in the characterisation");
  return output_energies.at(found->second);
}

// CHARACTERISATION
double added_slew(double widest) { return std::ceil(widest * 1.05 / 0.1e-9) * 0.1e-9; }

namespace {

// One point of arc_sequence
spice::Table one_point_table(const Setup& setup, std::size_t row, double load) {
  Setup one = setup;
  one.slews.assign(1, setup.slews[row]);
  auto table = arc_table(one, 0);
  table.name = detail::table_name(setup, fmt::format("arc.slew{}.load{}", row, num(load * 1e15)));
  table.points = {{{"slew", num(setup.slews[row])}, {"load", num(load)}}};
  return table;
}

}  // namespace

Result characterise(const Setup& given, const spice::PoolOptions& options) {
  Result result;
  Setup setup = given;
  auto start = std::chrono::steady_clock::now();
  spice::Values slowest_end;   // the slot run: arc_sequence at the kit's slowest slew and largest load
  {
    spice::RunFigures slot_run;
    auto slot_start = std::chrono::steady_clock::now();
    setup.slot = choose_slot(given, given.slews.back(), given.loads.back(), options, &result.slot_notes, &slot_run,
                             &slowest_end);
    slot_run.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - slot_start).count();
    result.benches["slot"] = slot_run;
  }
  result.slot = setup.slot;
  result.slews = setup.slews;
  result.loads = setup.loads;
  const double vdd = setup.corner.vdd;
  const std::size_t kit_rows = setup.slews.size();
  const double smallest = setup.loads.front(), largest = setup.loads.back();
  const double middle = setup.loads[setup.loads.size() / 2];

  // The Q-toggling events over the grid, every event at the middle load of each slew, and both ends
  // of the load axis at the fastest and the slowest slew, where the slot run gave the kit's slowest
  // slew at the largest load
  struct Planned {
    std::string bench;
    spice::Table table;
    std::size_t row = 0;
    double load = 0;
  };
  std::vector<Planned> planned;
  std::vector<spice::TableResult> outcomes;
  auto run_planned = [&](const std::vector<Planned>& part) {
    std::vector<spice::Table> tables;
    for (const auto& p : part) tables.push_back(p.table);
    auto done = spice::run_tables(tables, options);
    for (std::size_t n = 0; n < part.size(); ++n) {
      result.benches[part[n].bench].add({done[n]});
      planned.push_back(part[n]);
      outcomes.push_back(done[n]);
    }
  };
  auto outcome = [&](const std::string& bench, std::size_t row, double load) -> const spice::TableResult& {
    for (std::size_t n = 0; n < planned.size(); ++n)
      if (planned[n].bench == bench && planned[n].row == row && planned[n].load == load) return outcomes[n];
    throw std::runtime_error(fmt::format("no {} table at row {}", bench, row));
  };
  std::vector<Planned> first;
  for (std::size_t i = 0; i < kit_rows; ++i) first.push_back({"toggle", toggle_table(setup, i), i, 0});
  for (std::size_t i = 0; i < kit_rows; ++i) first.push_back({"one load", one_point_table(setup, i, middle), i, middle});
  for (double load : {smallest, largest}) first.push_back({"load ends", one_point_table(setup, 0, load), 0, load});
  first.push_back({"leakage", leakage_table(setup)});
  first.push_back({"capacitance", capacitance_table(setup)});
  run_planned(first);

  // Grid extension where a measured transition passes the last slew index; the added row takes the
  // slowest end of the load axis
  Setup grown = setup;
  double widest = 0.0;
  for (std::size_t i = 0; i < kit_rows; ++i)
    if (outcome("toggle", i, 0).ok)
      for (const auto& values : outcome("toggle", i, 0).points)
        widest = std::max({widest, value(values, "rise_transition"), value(values, "fall_transition")});
  std::vector<Planned> second;
  if (widest > setup.slews.back()) {
    const double added = added_slew(widest);
    grown.slews.push_back(added);
    result.slews = grown.slews;
    result.added_slews.push_back(fmt::format("slew {:.3g} ns added, because the largest measured transition is {:.4g} ns",
                                             added * 1e9, widest * 1e9));
    second.push_back({"toggle", toggle_table(grown, kit_rows), kit_rows, 0});
    second.push_back({"one load", one_point_table(grown, kit_rows, middle), kit_rows, middle});
    for (double load : {smallest, largest}) second.push_back({"load ends", one_point_table(grown, kit_rows, load), kit_rows, load});
  } else {
    second.push_back({"load ends", one_point_table(setup, kit_rows - 1, smallest), kit_rows - 1, smallest});
  }
  run_planned(second);
  const std::size_t rows = grown.slews.size();
  const std::size_t last = rows - 1;

  std::string errors = result.run.add(outcomes);
  result.run.add_figures(result.benches.at("slot"));
  if (!errors.empty()) throw std::runtime_error("characterisation of " + setup.cell.name + " failed:\n" + errors);

  // the slot was chosen at the kit's slowest slew, so an added row must settle in it too
  if (last == kit_rows) {
    std::string problem = slot_problem(outcome("load ends", last, largest).points.front(), arc_expected_q(setup.cell),
                                       grown.slews[last], largest, vdd);
    if (!problem.empty())
      throw std::runtime_error(fmt::format("characterisation of {} at {} failed: the added slew's row does not settle in "
                                           "the {:g} ns slot: {}", setup.cell.name, setup.corner.name, setup.slot * 1e9,
                                           problem));
  }

  // Events at both ends of the load axis, at the fastest and the slowest slew
  const auto full_q = arc_expected_q(setup.cell);
  std::vector<ArcPoint> one_load, full_points;
  for (std::size_t i = 0; i < rows; ++i)
    one_load.push_back(arc_point(outcome("one load", i, middle).points.front(), full_q, grown.slews[i], middle, vdd));
  const std::vector<std::size_t> end_rows{0, last};
  std::vector<std::pair<ArcPoint, ArcPoint>> ends;
  for (std::size_t row : end_rows) {
    const auto& large = row == kit_rows - 1 ? slowest_end : outcome("load ends", row, largest).points.front();
    ends.emplace_back(arc_point(outcome("load ends", row, smallest).points.front(), full_q, grown.slews[row], smallest, vdd),
                      arc_point(large, full_q, grown.slews[row], largest, vdd));
    full_points.push_back(ends.back().first);
    full_points.push_back(ends.back().second);
  }
  const auto end_leakage = slot_leakage(full_points, vdd);
  for (std::size_t n = 0; n < ends.size(); ++n)
    for (const auto& key : one_load_events()) {
      const int k = arc_slot(key);
      result.load_moves.push_back({key, end_rows[n], slot_energy(ends[n].first, k, end_leakage, vdd, setup.slot),
                                   slot_energy(ends[n].second, k, end_leakage, vdd, setup.slot)});
    }
  const auto plan = grid_plan(result.load_moves);
  result.grid_events = plan.events;
  result.full_grid = plan.full;

  // An event that moves and is not in the toggle sequence takes the whole arc sequence over the grid
  std::vector<spice::TableResult> grid_outcomes;
  for (std::size_t i = 0; i < rows; ++i) grid_outcomes.push_back(outcome("toggle", i, 0));
  if (plan.full) {
    std::vector<Planned> full;
    for (std::size_t i = 0; i < rows; ++i) full.push_back({"arc", arc_table(grown, i), i, 0});
    run_planned(full);
    grid_outcomes.assign(outcomes.end() - static_cast<long>(rows), outcomes.end());
    errors = result.run.add(grid_outcomes);
    if (!errors.empty()) throw std::runtime_error("characterisation of " + setup.cell.name + " failed:\n" + errors);
  }
  result.run.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

  // timing and energies
  const Sequence& sequence = plan.full ? arc_sequence() : toggle_sequence();
  std::vector<std::vector<ArcPoint>> grid(rows);
  const auto expected_q = arc_expected_q(setup.cell, sequence);
  TimingTables timing;
  for (auto* table : {&timing.cell_rise, &timing.cell_fall, &timing.rise_transition, &timing.fall_transition})
    table->assign(rows, {});
  for (std::size_t i = 0; i < rows; ++i) {
    for (std::size_t j = 0; j < setup.loads.size(); ++j) {
      auto point = arc_point(grid_outcomes[i].points[j], expected_q, grown.slews[i], setup.loads[j], vdd, sequence);
      timing.cell_rise[i].push_back(point.cell_rise);
      timing.cell_fall[i].push_back(point.cell_fall);
      timing.rise_transition[i].push_back(point.rise_transition);
      timing.fall_transition[i].push_back(point.fall_transition);
      grid[i].push_back(point);
    }
  }
  for (const auto& side : capture_side_states(setup.cell, [&] {
         for (const auto& pin : setup.cell.pins)
           if (pin.role == "data") return pin.name;
         throw std::runtime_error(setup.cell.name + ": no pin with the role data");
       }()))
    result.timing.add({setup.cell.output().name, setup.cell.clocked_on, "rising_edge", side}, timing);
  book_energies(grown, grid, one_load, plan.events, result);

  // leakage states
  const auto& leakage = outcome("leakage", 0, 0);
  auto states = setup.cell.states();
  double sum = 0.0;
  for (std::size_t n = 0; n < states.size(); ++n) {
    auto state = leakage_state(setup, states[n], leakage.points[n]);
    sum += state.power;
    result.leakage.add(state.when, state);
  }
  result.cell_leakage = sum / static_cast<double>(states.size());

  // capacitance: charge over swing, the largest over the side states
  const auto& capacitance = outcome("capacitance", 0, 0);
  const auto& points = capacitance_table(setup).points;
  std::map<std::string, Capacitance> pins;
  for (std::size_t n = 0; n < points.size(); ++n) {
    bool clock = points[n].at("ck0") != points[n].at("ck1");
    const std::string pin = clock ? setup.cell.clock().name : [&] {
      for (const auto& input : setup.cell.inputs())
        if (input != setup.cell.clock().name) return input;
      return std::string();
    }();
    double from = std::stod(points[n].at(clock ? "ck0" : "d0"));
    double to = std::stod(points[n].at(clock ? "ck1" : "d1"));
    double charge = value(capacitance.points[n], clock ? "q_clock" : "q_data");
    double c = -charge / ((to - from) * vdd);
    auto& entry = pins[pin];
    (to > from ? entry.rise_samples : entry.fall_samples).push_back(c);
  }
  for (const auto& input : setup.cell.inputs()) {
    auto found = pins.find(input);
    if (found == pins.end()) throw std::runtime_error(setup.cell.name + ": the capacitance bench did not measure " + input);
    auto& entry = found->second;
    if (entry.rise_samples.empty() || entry.fall_samples.empty())
      throw std::runtime_error(setup.cell.name + ": the capacitance bench did not move " + input + " both ways");
    entry.rise = *std::max_element(entry.rise_samples.begin(), entry.rise_samples.end());
    entry.fall = *std::max_element(entry.fall_samples.begin(), entry.fall_samples.end());
    result.capacitance.add(input, entry);
  }
  return result;
}

}  // namespace zeflop::cell

#include "cell/bench.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "cell/bench_detail.h"

namespace zeflop::cell {


using detail::pin_of_role;
using detail::value;


// BOOKING
void book_energies(const Setup& setup, const std::vector<std::vector<ArcPoint>>& grid, Result& result) {
  book_energies(setup, grid, {}, {}, result);
}

void book_energies(const Setup& setup, const std::vector<std::vector<ArcPoint>>& grid,
                   const std::vector<ArcPoint>& one_load, const std::set<std::string>& on_grid, Result& result) {
  const double vdd = setup.corner.vdd;
  const std::size_t rows = grid.size();
  if (!one_load.empty() && one_load.size() != rows)
    throw std::runtime_error(fmt::format("{} one-load points for {} grid rows", one_load.size(), rows));

  // median leakage per slot over every point of the grid, and over the one-load points
  std::vector<ArcPoint> points;
  for (const auto& row : grid) points.insert(points.end(), row.begin(), row.end());
  result.slot_leakage = slot_leakage(points, vdd);
  if (!one_load.empty()) result.event_leakage = slot_leakage(one_load, vdd);

  auto energy = [&](const ArcPoint& point, int k) { return slot_energy(point, k, result.slot_leakage, vdd, setup.slot); };
  const auto& sequence = *grid.front().front().sequence;
  auto from_grid = [&](const std::string& key) {
    return one_load.empty() || on_grid.count(key) ||
           std::find(grid_only_events().begin(), grid_only_events().end(), key) != grid_only_events().end();
  };
  auto booked = [&](std::size_t i, const std::string& key) {
    if (!from_grid(key))
      return slot_energy(one_load[i], arc_slot(key), result.event_leakage, vdd, setup.slot);
    std::vector<double> values;
    for (const auto& point : grid[i]) values.push_back(energy(point, sequence_slot(sequence, key)));
    return median(values);
  };

  // every event of the arc sequence under its key: those that toggle Q at every point of the grid,
  // the others per slew
  for (const auto& [k, key] : slot_events(setup.cell, arc_sequence())) {
    const std::string label = arc_sequence()[k].key;
    result.labels[label] = key;
    if (key.before != key.after) {
      Grid values(rows);
      for (std::size_t i = 0; i < rows; ++i)
        for (const auto& point : grid[i]) values[i].push_back(energy(point, sequence_slot(sequence, label)));
      result.output_energies.add(key, values);
    } else {
      std::vector<double> values;
      for (std::size_t i = 0; i < rows; ++i) values.push_back(booked(i, label));
      result.energies.add(key, values);
    }
  }
  std::vector<double> loads;
  for (const auto& point : grid.front()) loads.push_back(point.load);
  result.power = book_power(setup.cell, vdd, loads, result.energies, result.output_energies);
}

Keyed<PowerKey, PowerTables> book_power(const Cell& cell, double vdd, const std::vector<double>& loads,
                                        const Keyed<EventKey, std::vector<double>>& energies,
                                        const Keyed<EventKey, Grid>& output_energies) {
  const std::string clock = cell.clocked_on;
  const std::string data = pin_of_role(cell, "data").name;
  const std::string output = cell.output().name;
  const auto side_states = capture_side_states(cell, data);
  if (side_states.size() != 1)
    throw std::runtime_error(fmt::format("{}: booking of a cell with {} capture side states is not written yet", cell.name,
                                         side_states.size()));
  const std::string& side = side_states.front();
  auto event = [&](const std::string& pin, Edge edge, bool before, bool after, Prior prior) -> const std::vector<double>& {
    return energies.at(EventKey{pin, edge, side, before, after, prior});
  };
  const Prior none{false, false}, toggled{true, false}, moved{false, true};

  const auto& rise_q0 = event(clock, Edge::rise, false, false, none);
  const auto& rise_q1 = event(clock, Edge::rise, true, true, none);
  const auto& fall_q0 = event(clock, Edge::fall, false, false, none);
  const auto& fall_q1 = event(clock, Edge::fall, true, true, none);
  const std::size_t rows = rise_q0.size();
  std::vector<double> rise_held, fall_held;
  for (std::size_t i = 0; i < rows; ++i) {
    rise_held.push_back(0.5 * (rise_q0.at(i) + rise_q1.at(i)));
    fall_held.push_back(0.5 * (fall_q0.at(i) + fall_q1.at(i)));
  }
  auto column = [](const std::vector<double>& values) {
    Grid grid;
    for (double v : values) grid.push_back({v});
    return grid;
  };

  // the data pin's edge while the clock is high, at whichever stored value the bench took it
  auto data_edge = [&](Edge edge) -> const std::vector<double>& {
    const std::vector<double>* found = nullptr;
    for (const auto& [key, values] : energies)
      if (key.pin == data && key.edge == edge && key.side_state == side) {
        if (found) throw std::runtime_error(cell.name + ": two events of " + data + " to book, " + key.describe());
        found = &values;
      }
    if (!found) throw std::runtime_error(cell.name + ": no " + (edge == Edge::rise ? "rise" : "fall") + " of " + data + " to book");
    return *found;
  };

  // The Q arc carries the toggling clock rise less the held rise, the master's flip before it and
  // the history that the toggle leaves on the next fall
  PowerTables arc{Grid(rows), Grid(rows), true};
  for (bool to : {true, false}) {
    const auto& toggle = output_energies.at(EventKey{clock, Edge::rise, side, !to, to, none});
    const auto& flip = event(clock, Edge::fall, !to, !to, moved);
    const auto& history = event(clock, Edge::fall, to, to, toggled);
    if (toggle.size() != rows) throw std::runtime_error(cell.name + ": the output events and the held events differ in rows");
    for (std::size_t i = 0; i < rows; ++i) {
      const double extra = (flip.at(i) - fall_held[i]) + (history.at(i) - fall_held[i]);
      if (toggle[i].size() != loads.size()) throw std::runtime_error(cell.name + ": an output event's row does not span the loads");
      for (std::size_t j = 0; j < loads.size(); ++j)
        (to ? arc.rise : arc.fall)[i].push_back(
            liberty_energy(toggle[i][j] - rise_held[i] + extra, vdd, loads[j], to ? Output::rises : Output::falls));
    }
  }

  // Held and toggling groups carry the same edge energies; the master's flip is on the Q arc
  Keyed<PowerKey, PowerTables> power;
  PowerTables held{column(rise_held), column(fall_held), false};
  power.add({clock, "", cell.held_when()}, held);
  power.add({clock, "", cell.toggling_when()}, held);
  power.add({data, "", ""}, {column(data_edge(Edge::rise)), column(data_edge(Edge::fall)), false});
  power.add({output, clock, ""}, arc);
  return power;
}

// EVENTS AT ONE LOAD
const std::vector<std::string>& one_load_events() {
  static const std::vector<std::string> keys = {"r_h.q0", "r_h.q1", "f_h.q0", "f_h.q1", "f_a.q0", "f_a.q1",
                                                "f_ta.to0", "f_ta.to1", "d_rise", "d_fall"};
  return keys;
}

const std::vector<std::string>& grid_only_events() {
  static const std::vector<std::string> keys = {"e_t.rise", "e_t.fall", "f_t.to1", "f_t.to0"};
  return keys;
}

double LoadMove::move() const {
  const double m = std::abs(large - small) / std::abs(small);
  if (!std::isfinite(small) || !std::isfinite(large) || !std::isfinite(m))
    throw std::runtime_error(fmt::format("{} at row {}: energies {:.6g} J and {:.6g} J give no load move", key, row, small, large));
  return m;
}

bool stays_on_grid(const LoadMove& move) { return !(move.move() < load_move_bound); }

GridPlan grid_plan(const std::vector<LoadMove>& moves) {
  GridPlan plan;
  for (const auto& m : moves) {
    if (std::find(one_load_events().begin(), one_load_events().end(), m.key) == one_load_events().end())
      throw std::runtime_error("load move of " + m.key + ", which is not an event booked at one load");
    if (!stays_on_grid(m)) continue;
    plan.events.insert(m.key);
    plan.full = plan.full || !has_slot(toggle_sequence(), m.key);
  }
  return plan;
}

// ENERGY PER CYCLE AT ONE POINT
double slot_energy(const ArcPoint& point, int k, const std::map<int, double>& leakage, double vdd, double slot) {
  const int rising = sequence_slot(*point.sequence, "e_t.rise"), falling = sequence_slot(*point.sequence, "e_t.fall");
  Output output = k == rising ? Output::rises : k == falling ? Output::falls : Output::none;
  return event_energy(point.windows.at(k), vdd, leakage.at(k), slot, point.load, output);
}

std::map<int, double> slot_leakage(const std::vector<ArcPoint>& points, double vdd) {
  std::map<int, double> leakage;
  if (points.empty()) throw std::runtime_error("no arc points to take the slot leakage from");
  for (const auto& point : points)
    if (point.sequence != points.front().sequence) throw std::runtime_error("arc points of two sequences in one leakage median");
  const int slots = static_cast<int>(points.front().sequence->size());
  for (int k = 2; k < slots; ++k) {
    std::vector<Window> windows;
    for (const auto& point : points) windows.push_back(point.windows.at(k));
    leakage[k] = leakage_power(windows, vdd);
  }
  return leakage;
}

CycleEnergy cycle_energy(const ArcPoint& point, const std::map<int, double>& leakage, double vdd, double slot) {
  if (point.sequence != &arc_sequence()) throw std::runtime_error("the energy per cycle needs every event of the arc sequence");
  auto energy = [&](const std::string& key) { return slot_energy(point, arc_slot(key), leakage, vdd, slot); };
  CycleEnergy e;
  e.rise_held = 0.5 * (energy("r_h.q0") + energy("r_h.q1"));
  e.fall_held = 0.5 * (energy("f_h.q0") + energy("f_h.q1"));
  const double f_h = e.fall_held, r_h = e.rise_held;
  const double rise_extra = (energy("f_t.to1") - f_h) + (energy("f_a.q1") - f_h);
  const double fall_extra = (energy("f_t.to0") - f_h) + (energy("f_a.q0") - f_h);
  e.output = 0.5 * (liberty_energy(energy("e_t.rise") - r_h + rise_extra, vdd, point.load, Output::rises) +
                    liberty_energy(energy("e_t.fall") - r_h + fall_extra, vdd, point.load, Output::falls));
  e.data = 0.5 * (energy("d_rise") + energy("d_fall"));
  e.switching = 0.5 * point.load * vdd * vdd;
  return e;
}

}  // namespace zeflop::cell

#include "cell/bench.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "cell/bench_detail.h"

namespace zeflop::cell {

using detail::common_vars;
using detail::lower;
using detail::num;
using detail::table_name;
using detail::value;

namespace {

const Pin& pin_of_role(const Cell& cell, const std::string& role) {
  for (const auto& pin : cell.pins)
    if (pin.role == role) return pin;
  throw std::runtime_error(cell.name + ": no pin with the role " + role);
}

// One PWL source per input pin, with an edge at the start of every slot that moves it
std::string arc_sources(const Setup& setup, const Sequence& slots) {
  std::string text;
  for (const char* role : {"clock", "data"}) {
    const std::string net = lower(pin_of_role(setup.cell, role).name);
    std::vector<std::string> points{"0 0"};
    bool level = false;
    for (std::size_t k = 0; k < slots.size(); ++k) {
      if (slots[k].role != role) continue;
      const char* from = level ? "{vdd}" : "0";
      const char* to = slots[k].level ? "{vdd}" : "0";
      points.push_back(fmt::format("'{}*per' {} '{}*per+ramp' {}", k, from, k, to));
      level = slots[k].level;
    }
    text += fmt::format("v{} {} 0 pwl(", net, net);
    for (std::size_t n = 0; n < points.size(); ++n) text += (n == 0 ? "" : n % 4 ? " " : "\n+ ") + points[n];
    text += ")\n";
  }
  text.pop_back();
  return text;
}

}  // namespace

// SLOTS
const Sequence& arc_sequence() {
  static const Sequence slots = {
      {"", false, ""},                  // operating point
      {"clock", true, ""},              // first capture of D = 0
      {"clock", false, ""},
      {"clock", true, ""},
      {"clock", false, "f_h.q0"},
      {"clock", true, "r_h.q0"},
      {"data", true, "d_rise"},         // while CLK is high
      {"clock", false, "f_t.to1"},
      {"clock", true, "e_t.rise"},      // Q rises
      {"clock", false, "f_a.q1"},
      {"clock", true, ""},
      {"clock", false, "f_h.q1"},
      {"clock", true, "r_h.q1"},
      {"data", false, "d_fall"},
      {"clock", false, "f_t.to0"},
      {"clock", true, "e_t.fall"},      // Q falls
      {"clock", false, "f_a.q0"},
      {"clock", true, ""},
      {"data", true, ""},
      {"clock", false, ""},
      {"clock", true, ""},              // Q rises
      {"data", false, ""},
      {"clock", false, "f_ta.to0"},
      {"clock", true, ""},              // Q falls
      {"data", true, ""},
      {"clock", false, "f_ta.to1"},
      {"clock", true, ""},              // Q rises
  };
  return slots;
}

// The first capture and a held cycle settle the cell before each D edge, as in arc_sequence. The
// flips and the toggling rises are booked from it, and the fall after Q rises where it moves with
// the load.
const Sequence& toggle_sequence() {
  static const Sequence slots = {
      {"", false, ""},                  // operating point
      {"clock", true, ""},              // first capture of D = 0
      {"clock", false, ""},
      {"clock", true, ""},
      {"data", true, ""},               // while CLK is high
      {"clock", false, "f_t.to1"},
      {"clock", true, "e_t.rise"},      // Q rises
      {"clock", false, "f_a.q1"},
      {"clock", true, ""},
      {"data", false, ""},
      {"clock", false, "f_t.to0"},
      {"clock", true, "e_t.fall"},      // Q falls
  };
  return slots;
}

bool has_slot(const Sequence& sequence, const std::string& key) {
  return std::any_of(sequence.begin(), sequence.end(), [&](const ArcSlot& slot) { return slot.key == key; });
}

int sequence_slot(const Sequence& sequence, const std::string& key) {
  for (std::size_t k = 0; k < sequence.size(); ++k)
    if (sequence[k].key == key) return static_cast<int>(k);
  throw std::runtime_error("the arc bench's sequence has no slot " + key);
}

int arc_slot(const std::string& key) { return sequence_slot(arc_sequence(), key); }

std::vector<std::optional<bool>> arc_expected_q(const Cell& cell, const Sequence& sequence) {
  auto next = Expr::parse(cell.next_state);
  std::map<std::string, bool> pins;
  for (const auto& input : cell.inputs()) pins[input] = false;
  std::optional<bool> stored;
  std::vector<std::optional<bool>> expected;
  for (const auto& slot : sequence) {
    if (!slot.role.empty()) {
      const auto& pin = pin_of_role(cell, slot.role).name;
      pins[pin] = slot.level;
      if (pin == cell.clocked_on && slot.level) {
        auto values = pins;
        values[cell.state] = false;
        bool if_low = next.evaluate(values);
        values[cell.state] = true;
        bool if_high = next.evaluate(values);
        if (if_low == if_high) {
          stored = if_low;
        } else if (stored) {
          stored = *stored ? if_high : if_low;
        }
      }
    }
    expected.push_back(stored);
  }
  return expected;
}

// ARC AND EVENT ENERGY
spice::Table arc_table(const Setup& setup, std::size_t slew_index, const Sequence& sequence) {
  const double vdd = setup.corner.vdd;
  const double per = setup.slot;
  const int slots = static_cast<int>(sequence.size());
  const bool full = &sequence == &arc_sequence();
  const std::string bench = full ? "arc" : "toggle";
  // every slot opens with a ramp, so a ramp as long as the slot would turn the PWL's times back
  const double ramp = setup.slews[slew_index] / setup.slew_span;
  if (!(ramp < per))
    throw std::runtime_error(fmt::format("arc bench: the {:.4g} ns ramp of the {:.4g} ns slew does not fit the {:g} ns slot",
                                         ramp * 1e9, setup.slews[slew_index] * 1e9, per * 1e9));
  spice::Table table;
  table.name = table_name(setup, fmt::format("{}.slew{}", bench, slew_index));
  table.deck_template = setup.decks / "arc.sp";
  table.vars = common_vars(setup);
  table.vars["slew0"] = num(setup.slews[slew_index]);
  table.vars["load0"] = num(setup.loads.front());
  table.vars["period"] = num(per);
  table.vars["step"] = num(bench_step(setup, bench).cap(setup.slews[slew_index] / setup.slew_span));
  table.vars["step_options"] = bench_step(setup, bench).options();
  table.vars["stop"] = num(slots * per);
  table.vars["half"] = num(setup.delay_threshold * vdd);
  table.vars["low"] = num(setup.slew_low * vdd);
  table.vars["high"] = num(setup.slew_high * vdd);
  table.vars["clock_net"] = lower(setup.cell.clock().name);
  table.vars["sources"] = arc_sources(setup, sequence);
  table.vars["t_rise"] = num(sequence_slot(sequence, "e_t.rise") * per);
  table.vars["t_fall"] = num(sequence_slot(sequence, "e_t.fall") * per);

  // The end current is averaged over the window's last nanosecond, because the trapezoidal
  // integrator leaves step-to-step ringing of some nA in the instantaneous current
  std::string measures;
  for (int k = 2; k < slots; ++k) {
    measures += fmt::format("meas tran q_{} integ i(vsup) from={} to={}\n", k, num(k * per), num((k + 1) * per));
    measures += fmt::format("meas tran i_{} avg i(vsup) from={} to={}\n", k, num((k + 1) * per - 1e-9), num((k + 1) * per));
    measures += fmt::format("meas tran v_{} find v({}) at={}\n", k, table.vars["output_net"], num((k + 1) * per - 1e-12));
  }
  measures.pop_back();
  table.vars["energy_measures"] = measures;

  table.results = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  for (int k = 2; k < slots; ++k)
    for (const char* prefix : {"q_", "i_", "v_"}) table.results.push_back(prefix + std::to_string(k));
  for (double load : setup.loads)
    table.points.push_back({{"slew", num(setup.slews[slew_index])}, {"load", num(load)}});
  return table;
}

spice::Table toggle_table(const Setup& setup, std::size_t slew_index) { return arc_table(setup, slew_index, toggle_sequence()); }

ArcPoint arc_point(const spice::Values& values, const std::vector<std::optional<bool>>& expected_q, double slew,
                   double load, double vdd) {
  return arc_point(values, expected_q, slew, load, vdd, arc_sequence());
}

ArcPoint arc_point(const spice::Values& values, const std::vector<std::optional<bool>>& expected_q, double slew,
                   double load, double vdd, const Sequence& sequence) {
  const int slots = static_cast<int>(sequence.size());
  if (expected_q.size() != sequence.size()) throw std::runtime_error("expected Q levels do not match the arc slots");
  ArcPoint point;
  point.sequence = &sequence;
  point.slew = slew;
  point.load = load;
  point.cell_rise = value(values, "cell_rise");
  point.cell_fall = value(values, "cell_fall");
  point.rise_transition = value(values, "rise_transition");
  point.fall_transition = value(values, "fall_transition");
  point.windows.resize(slots);

  std::map<std::string, double> volts;
  std::map<std::string, bool> expected;
  for (int k = 2; k < slots; ++k) {
    point.windows[k].q_switch = -value(values, fmt::format("q_{}", k));
    point.windows[k].i_end = -value(values, fmt::format("i_{}", k));
    if (!expected_q[k]) continue;
    volts[fmt::format("Q after slot {}", k)] = value(values, fmt::format("v_{}", k));
    expected[fmt::format("Q after slot {}", k)] = *expected_q[k];
  }
  auto readback = check_levels(volts, expected, vdd);
  if (!readback.ok)
    throw ReadbackError(fmt::format("arc point slew {:.4g} ns load {:.4g} fF: {}", slew * 1e9, load * 1e15, readback.detail));
  return point;
}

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
  result.power = book_power(setup.cell, vdd, grid.front().empty() ? std::vector<double>{} : [&] {
    std::vector<double> loads;
    for (const auto& point : grid.front()) loads.push_back(point.load);
    return loads;
  }(), result.energies, result.output_energies);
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

// EVENT KEYS
std::map<int, EventKey> slot_events(const Cell& cell, const Sequence& sequence) {
  const auto expected = arc_expected_q(cell, sequence);
  const std::string data = pin_of_role(cell, "data").name;
  const auto side_states = capture_side_states(cell, data);
  if (side_states.size() != 1)
    throw std::runtime_error(fmt::format("{}: a sequence in {} capture side states is not written yet", cell.name,
                                         side_states.size()));
  std::map<int, EventKey> events;
  std::map<EventKey, int> seen;
  for (std::size_t k = 0; k < sequence.size(); ++k) {
    const auto& slot = sequence[k];
    if (slot.key.empty()) continue;
    if (slot.role.empty() || k == 0 || !expected[k - 1] || !expected[k])
      throw std::runtime_error(fmt::format("{}: slot {} ({}) has no stored value before and after it", cell.name, k, slot.key));
    EventKey key;
    key.pin = pin_of_role(cell, slot.role).name;
    key.edge = slot.level ? Edge::rise : Edge::fall;
    key.side_state = side_states.front();
    key.before = *expected[k - 1];
    key.after = *expected[k];
    if (key.pin == cell.clocked_on && !slot.level) {
      std::size_t rise = k;
      while (rise > 0 && !(sequence[rise].role == "clock" && sequence[rise].level)) --rise;
      if (rise == 0 || !expected[rise - 1] || !expected[rise])
        throw std::runtime_error(fmt::format("{}: slot {} ({}) has no clock rise before it", cell.name, k, slot.key));
      key.prior.toggled = *expected[rise - 1] != *expected[rise];
      for (std::size_t n = rise + 1; n < k; ++n) key.prior.data_moved = key.prior.data_moved || sequence[n].role == "data";
    }
    const std::string label = key.label(cell);
    if (label != slot.key)
      throw std::runtime_error(fmt::format("{}: slot {} is labelled {}, but its event is {} ({})", cell.name, k, slot.key,
                                           label, key.describe()));
    if (!seen.emplace(key, static_cast<int>(k)).second)
      throw std::runtime_error(fmt::format("{}: slots {} and {} are one event, {}", cell.name, seen.at(key), k, key.describe()));
    events[static_cast<int>(k)] = key;
  }
  return events;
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

// SETTLING
std::string unsettled_slots(const ArcPoint& point) {
  const auto& sequence = *point.sequence;
  const int slots = static_cast<int>(sequence.size());
  double quietest = INFINITY, largest = 0;
  for (int k = 2; k < slots; ++k) {
    quietest = std::min(quietest, point.windows.at(k).i_end);
    largest = std::max(largest, std::abs(point.windows.at(k).q_switch));
  }
  std::string out;
  for (int k = 2; k < slots; ++k) {
    const double tail = (point.windows[k].i_end - quietest) * 1e-9;
    if (tail > 1e-3 * largest)
      out += fmt::format("{}slot {} ({}) ends at {:.4g} nA above the quietest slot", out.empty() ? "" : ", ", k,
                         sequence[k].key.empty() ? "unbooked" : sequence[k].key,
                         (point.windows[k].i_end - quietest) * 1e9);
  }
  return out;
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

// SLOT PER CORNER
const std::vector<double>& slot_ladder() {
  static const std::vector<double> ladder = {8e-9, 12e-9, 16e-9, 24e-9, 32e-9};
  return ladder;
}

std::optional<RungProblem> rung_problem(const spice::Values& values, const std::vector<std::optional<bool>>& expected_q,
                                        double slot, double slew, double load, double vdd) {
  try {
    std::string unsettled = unsettled_slots(arc_point(values, expected_q, slew, load, vdd));
    if (unsettled.empty()) return std::nullopt;
    return RungProblem{RungProblem::Cause::unsettled, slot, slew, load, unsettled};
  } catch (const ReadbackError& e) {
    return RungProblem{RungProblem::Cause::readback, slot, slew, load, e.what()};
  }
}

std::string slot_problem(const spice::Values& values, const std::vector<std::optional<bool>>& expected_q, double slew,
                         double load, double vdd) {
  auto problem = rung_problem(values, expected_q, 0, slew, load, vdd);
  return problem ? problem->detail : std::string();
}

std::string ladder_failure(const std::string& cell, const Corner& corner, const std::vector<RungProblem>& rungs) {
  if (rungs.empty()) throw std::runtime_error(cell + " at " + corner.name + ": no rung of the slot ladder was tried");
  const auto& last = rungs.back();
  const std::string point = fmt::format("{} at {}: the arc bench at {:.4g} ns, {:.4g} fF", cell, corner.name,
                                        last.slew * 1e9, last.load * 1e15);
  switch (last.cause) {
    case RungProblem::Cause::readback:
      return fmt::format("{}: the supply {:g} V is below the cell's working range, because Q does not read back at the "
                         "ladder's longest slot, {:g} ns ({})", point, corner.vdd, last.slot * 1e9, last.detail);
    case RungProblem::Cause::unsettled:
      return fmt::format("{}: the supply current has not settled before the next edge at the ladder's longest slot, "
                         "{:g} ns ({})", point, last.slot * 1e9, last.detail);
    case RungProblem::Cause::ramp:
      break;
  }
  return fmt::format("{}: the ladder's longest slot, {:g} ns, is {}", point, last.slot * 1e9, last.detail);
}

std::optional<RungProblem> ramp_problem(const Setup& setup, double slew, double load, double slot) {
  const double ramp = slew / setup.slew_span;
  if (ramp < slot) return std::nullopt;
  return RungProblem{RungProblem::Cause::ramp, slot, slew, load, fmt::format("shorter than the {:.4g} ns ramp", ramp * 1e9)};
}

spice::Table slot_table(const Setup& setup, double slew, double load, double slot) {
  Setup trial = setup;
  trial.slot = slot;
  trial.slews.assign(1, slew);
  auto table = arc_table(trial, 0);
  table.name += ".slot";
  table.points = {{{"slew", num(slew)}, {"load", num(load)}}};
  return table;
}

double choose_slot(const Setup& setup, double slew, double load, const spice::PoolOptions& options,
                   std::vector<std::string>* notes, spice::RunFigures* figures, spice::Values* chosen) {
  const auto expected_q = arc_expected_q(setup.cell);
  std::vector<RungProblem> rungs;
  for (double slot : slot_ladder()) {
    if (auto ramp = ramp_problem(setup, slew, load, slot)) {
      rungs.push_back(*ramp);
      if (notes) notes->push_back(fmt::format("{:g} ns: {}", slot * 1e9, rungs.back().detail));
      continue;
    }
    auto outcome = spice::run_tables({slot_table(setup, slew, load, slot)}, options).front();
    if (figures) figures->add({outcome});
    if (!outcome.ok) throw std::runtime_error("slot run at " + num(slot * 1e9) + " ns failed: " + outcome.error);
    auto problem = rung_problem(outcome.points.front(), expected_q, slot, slew, load, setup.corner.vdd);
    if (!problem) {
      if (chosen) *chosen = outcome.points.front();
      return slot;
    }
    rungs.push_back(*problem);
    if (notes) notes->push_back(fmt::format("{:g} ns: {}", slot * 1e9, problem->detail));
  }
  throw std::runtime_error(ladder_failure(setup.cell.name, setup.corner, rungs));
}

}  // namespace zeflop::cell

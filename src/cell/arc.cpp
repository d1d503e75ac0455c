#include "cell/bench.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "cell/bench_detail.h"

namespace zeflop::cell {


using detail::common_vars;
using detail::pin_of_role;
using detail::lower;
using detail::num;
using detail::table_name;
using detail::value;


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

Stimulus sequence_stimulus(const Cell& cell, const Sequence& sequence) {
  Stimulus stimulus;
  for (std::size_t k = 0; k < sequence.size(); ++k)
    if (!sequence[k].role.empty())
      stimulus.steps.push_back({double(k), pin_of_role(cell, sequence[k].role).name, sequence[k].level ? "1" : "0"});
  for (const auto& role : {"clock", "data"}) stimulus.start[pin_of_role(cell, role).name] = "0";
  return stimulus;
}

std::vector<std::optional<bool>> arc_expected_q(const Cell& cell, const Sequence& sequence) {
  std::vector<double> ends;
  for (std::size_t k = 0; k < sequence.size(); ++k) ends.push_back(double(k + 1));
  return stored_at(cell, sequence_stimulus(cell, sequence), ends);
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
  table.vars["sources"] = source_block(setup.cell, sequence_stimulus(setup.cell, sequence));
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
  check_ports(setup, table);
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

// ONE RUNG OF THE SLOT LADDER
spice::Table slot_table(const Setup& setup, double slew, double load, double slot) {
  Setup trial = setup;
  trial.slot = slot;
  trial.slews.assign(1, slew);
  auto table = arc_table(trial, 0);
  table.name += ".slot";
  table.points = {{{"slew", num(slew)}, {"load", num(load)}}};
  return table;
}

}  // namespace zeflop::cell

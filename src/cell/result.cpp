#include "cell/result.h"

#include <algorithm>

#include <fmt/format.h>

#include "cell/expr.h"

namespace zeflop::cell {

// NAMES
std::string EventKey::label(const Cell& cell) const {
  std::string name;
  if (pin == cell.clocked_on && edge == Edge::rise) {
    name = before == after ? fmt::format("r_h.q{}", after ? 1 : 0) : after ? "e_t.rise" : "e_t.fall";
  } else if (pin == cell.clocked_on && before == after) {
    const int flip = before ? 0 : 1;
    if (prior.toggled && prior.data_moved) name = fmt::format("f_ta.to{}", flip);
    else if (prior.data_moved) name = fmt::format("f_t.to{}", flip);
    else if (prior.toggled) name = fmt::format("f_a.q{}", after ? 1 : 0);
    else name = fmt::format("f_h.q{}", after ? 1 : 0);
  } else if (pin != cell.clocked_on && before == after) {
    name = edge == Edge::rise ? "d_rise" : "d_fall";
  } else {
    throw std::runtime_error(cell.name + ": the event " + describe() + " has no name in the booking");
  }
  return side_state.empty() ? name : name + "[" + side_state + "]";
}

std::string EventKey::describe() const {
  std::string text = fmt::format("{} {}, stored {} to {}", pin, edge == Edge::rise ? "rise" : "fall", before ? 1 : 0,
                                 after ? 1 : 0);
  if (!side_state.empty()) text += ", side state " + side_state;
  if (prior.toggled) text += ", after a clock rise that toggled";
  if (prior.data_moved) text += ", after data moved with the clock high";
  return text;
}

std::string TimingKey::describe() const {
  return fmt::format("timing of {} from {} ({}{})", pin, related_pin, timing_type,
                     side_state.empty() ? "" : ", side state " + side_state);
}

std::string PowerKey::describe() const {
  return fmt::format("internal power of {}{}{}", pin, related_pin.empty() ? "" : " from " + related_pin,
                     when.empty() ? "" : " when " + when);
}

std::string describe(const EventKey& key) { return key.describe(); }
std::string describe(const TimingKey& key) { return key.describe(); }
std::string describe(const PowerKey& key) { return key.describe(); }
std::string describe(const std::string& key) { return key; }

// SLOWEST SIDE STATE
TimingTables slowest(const std::vector<TimingTables>& side_states) {
  if (side_states.empty()) throw std::runtime_error("no side state to take the slowest delay from");
  TimingTables out = side_states.front();
  auto widest = [](Grid& into, const Grid& from) {
    if (from.size() != into.size()) throw std::runtime_error("side states' tables of different sizes");
    for (std::size_t i = 0; i < into.size(); ++i) {
      if (from[i].size() != into[i].size()) throw std::runtime_error("side states' tables of different sizes");
      for (std::size_t j = 0; j < into[i].size(); ++j) into[i][j] = std::max(into[i][j], from[i][j]);
    }
  };
  for (std::size_t n = 1; n < side_states.size(); ++n) {
    widest(out.cell_rise, side_states[n].cell_rise);
    widest(out.cell_fall, side_states[n].cell_fall);
    widest(out.rise_transition, side_states[n].rise_transition);
    widest(out.fall_transition, side_states[n].fall_transition);
  }
  return out;
}

// SIDE STATES
std::vector<std::string> capture_side_states(const Cell& cell, const std::string& data_pin) {
  auto next = Expr::parse(cell.next_state);
  cell.pin(data_pin);
  std::vector<std::string> side;
  for (const auto& input : cell.inputs())
    if (input != cell.clocked_on && input != data_pin) side.push_back(input);
  if (side.empty()) return {""};

  auto depends = [&](const std::map<std::string, bool>& row) {
    for (bool stored : {false, true}) {
      auto values = row;
      values[cell.state] = stored;
      values[data_pin] = false;
      const bool low = next.evaluate(values);
      values[data_pin] = true;
      if (low != next.evaluate(values)) return true;
    }
    return false;
  };

  // Only the side pins that decide whether next_state follows the data pin name a side state; the
  // others are held low
  std::vector<std::string> deciding;
  for (const auto& pin : side) {
    bool decides = false;
    for (auto row : assignments(side)) {
      const bool here = depends(row);
      row[pin] = !row[pin];
      decides = decides || here != depends(row);
    }
    if (decides) deciding.push_back(pin);
  }
  std::vector<std::string> states;
  for (const auto& row : assignments(deciding)) {
    auto values = row;
    for (const auto& pin : side)
      if (!values.count(pin)) values[pin] = false;
    if (!depends(values)) continue;
    std::string when;
    for (const auto& pin : deciding) when += (when.empty() ? "" : "&") + std::string(row.at(pin) ? "" : "!") + pin;
    states.push_back(when);
  }
  if (states.empty()) throw std::runtime_error(cell.name + ": next_state " + cell.next_state + " never depends on " + data_pin);
  return states;
}

}  // namespace zeflop::cell

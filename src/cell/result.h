#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include "cell/cell.h"
#include "cell/leakage.h"
#include "spice/engine.h"

namespace zeflop::cell {

// KEYS
enum class Edge { rise, fall };

// What came before a clock fall: whether the last clock rise changed the stored value, and whether
// data moved while the clock was high
struct Prior {
  bool toggled = false;
  bool data_moved = false;
};

// An event of the arc bench. f_h, f_a, f_t and f_ta differ only in the prior.
struct EventKey {
  std::string pin;
  Edge edge = Edge::rise;
  std::string side_state;             // when string of the side pins; empty for a cell without any
  bool before = false, after = false; // stored value
  Prior prior;

  auto tie() const {
    return std::make_tuple(pin, edge, side_state, before, after, prior.toggled, prior.data_moved);
  }
  bool operator<(const EventKey& other) const { return tie() < other.tie(); }
  bool operator==(const EventKey& other) const { return tie() == other.tie(); }

  // The paper's name for a flip-flop event (r_h.q0, f_a.q1, f_t.to1, e_t.rise, d_rise), with the
  // side state in brackets where there is one
  std::string label(const Cell& cell) const;
  std::string describe() const;
};

struct TimingKey {
  std::string pin, related_pin, timing_type, side_state;
  auto tie() const { return std::tie(pin, related_pin, timing_type, side_state); }
  bool operator<(const TimingKey& other) const { return tie() < other.tie(); }
  bool operator==(const TimingKey& other) const { return tie() == other.tie(); }
  std::string describe() const;
};

struct PowerKey {
  std::string pin, related_pin, when;
  auto tie() const { return std::tie(pin, related_pin, when); }
  bool operator<(const PowerKey& other) const { return tie() < other.tie(); }
  bool operator==(const PowerKey& other) const { return tie() == other.tie(); }
  std::string describe() const;
};

std::string describe(const EventKey& key);
std::string describe(const TimingKey& key);
std::string describe(const PowerKey& key);
std::string describe(const std::string& key);

// Results under unique keys, in the order they were added
template <class Key, class Value>
class Keyed {
 public:
  void add(const Key& key, Value value) {
    if (contains(key)) throw std::runtime_error("two results under one key: " + describe(key));
    items_.emplace_back(key, std::move(value));
  }
  bool contains(const Key& key) const {
    for (const auto& item : items_)
      if (item.first == key) return true;
    return false;
  }
  const Value& at(const Key& key) const {
    for (const auto& item : items_)
      if (item.first == key) return item.second;
    throw std::runtime_error("no result under " + describe(key));
  }
  Value& at(const Key& key) { return const_cast<Value&>(static_cast<const Keyed&>(*this).at(key)); }
  std::size_t size() const { return items_.size(); }
  bool empty() const { return items_.empty(); }
  auto begin() const { return items_.begin(); }
  auto end() const { return items_.end(); }

 private:
  std::vector<std::pair<Key, Value>> items_;
};

using Grid = std::vector<std::vector<double>>;   // [slew][load]

struct TimingTables {
  Grid cell_rise, cell_fall, rise_transition, fall_transition;   // s
};

// Energies in J; an input pin's tables hold one value a slew
struct PowerTables {
  Grid rise, fall;
  bool per_load = false;
};

// Pointwise the slower of several side states' tables, as a delay without a when string is read
TimingTables slowest(const std::vector<TimingTables>& side_states);

// SIDE STATES
// The assignments of the inputs other than the clock and the data pin under which next_state
// depends on the data pin, as when strings; one empty string for a cell without other inputs
std::vector<std::string> capture_side_states(const Cell& cell, const std::string& data_pin);

}  // namespace zeflop::cell

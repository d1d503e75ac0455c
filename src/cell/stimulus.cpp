#include "cell/stimulus.h"

#include <algorithm>
#include <cctype>
#include <set>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "cell/bench.h"
#include "cell/bench_detail.h"

namespace zeflop::cell {

using detail::lower;

namespace {

std::string level_text(const std::string& level) {
  if (level == "0") return "0";
  if (level == "1") return "{vdd}";
  return "'{" + level + "*vdd}'";
}

std::string time_text(const Stimulus& stimulus, double at, bool ramped) {
  if (stimulus.unit == "per") return ramped ? fmt::format("'{}*per+{}'", at, stimulus.ramp) : fmt::format("'{}*per'", at);
  return ramped ? fmt::format("'{}{}+{}'", at, stimulus.unit, stimulus.ramp) : fmt::format("{}{}", at, stimulus.unit);
}

std::string start_of(const Stimulus& stimulus, const std::string& pin) {
  auto found = stimulus.start.find(pin);
  return found == stimulus.start.end() ? "0" : found->second;
}

void check_pins(const Cell& cell, const Stimulus& stimulus) {
  const auto inputs = cell.inputs();
  auto known = [&](const std::string& pin) { return std::find(inputs.begin(), inputs.end(), pin) != inputs.end(); };
  for (const auto& step : stimulus.steps)
    if (!known(step.pin)) throw std::runtime_error(cell.name + ": the stimulus moves " + step.pin + ", which is no input pin");
  for (const auto* levels : {&stimulus.start, &stimulus.dc})
    for (const auto& [pin, level] : *levels)
      if (!known(pin)) throw std::runtime_error(cell.name + ": the stimulus holds " + pin + ", which is no input pin");
}

}  // namespace

// SOURCES
std::string source_block(const Cell& cell, const Stimulus& stimulus) {
  check_pins(cell, stimulus);
  std::string text;
  for (const auto& pin : cell.inputs()) {
    const bool named = stimulus.start.count(pin) || stimulus.dc.count(pin) ||
                       std::any_of(stimulus.steps.begin(), stimulus.steps.end(), [&](const Step& s) { return s.pin == pin; });
    if (!named) continue;
    const std::string net = lower(pin);
    std::string level = start_of(stimulus, pin);
    std::vector<std::string> points{"0 " + level_text(level)};
    double last = -1;
    for (const auto& step : stimulus.steps) {
      if (step.pin != pin) continue;
      if (!(step.at > last)) throw std::runtime_error(fmt::format("{}: the steps of {} are not in time order at {}", cell.name, pin, step.at));
      last = step.at;
      points.push_back(fmt::format("{} {} {} {}", time_text(stimulus, step.at, false), level_text(level),
                                   time_text(stimulus, step.at, true), level_text(step.level)));
      level = step.level;
    }
    text += fmt::format("v{} {} 0 ", net, net);
    auto dc = stimulus.dc.find(pin);
    if (dc != stimulus.dc.end()) text += "dc " + level_text(dc->second) + " ";
    text += "pwl(";
    for (std::size_t n = 0; n < points.size(); ++n) text += (n == 0 ? "" : n % 4 ? " " : "\n+ ") + points[n];
    text += ")\n";
  }
  if (text.empty()) throw std::runtime_error(cell.name + ": the stimulus drives no pin");
  text.pop_back();
  return text;
}

// EXPECTED STATE
std::vector<std::optional<bool>> stored_at(const Cell& cell, const Stimulus& stimulus, const std::vector<double>& times) {
  check_pins(cell, stimulus);
  auto next = Expr::parse(cell.next_state);
  auto steps = stimulus.steps;
  std::stable_sort(steps.begin(), steps.end(), [](const Step& a, const Step& b) { return a.at < b.at; });
  std::map<std::string, std::string> levels;
  for (const auto& pin : cell.inputs()) levels[pin] = start_of(stimulus, pin);

  std::optional<bool> stored;
  std::vector<std::optional<bool>> out;
  std::size_t n = 0;
  for (double time : times) {
    for (; n < steps.size() && steps[n].at < time; ++n) {
      const auto& step = steps[n];
      const bool rise = step.pin == cell.clocked_on && levels[step.pin] == "0" && step.level == "1";
      levels[step.pin] = step.level;
      if (!rise) continue;
      std::map<std::string, bool> values;
      bool known = true;
      for (const auto& [pin, level] : levels) {
        if (level != "0" && level != "1") known = false;
        values[pin] = level == "1";
      }
      values[cell.state] = false;
      const bool if_low = next.evaluate(values);
      values[cell.state] = true;
      const bool if_high = next.evaluate(values);
      if (if_low == if_high && !known)
        throw std::runtime_error(fmt::format("{}: the clock rise at {} captures a level that a deck parameter sets", cell.name, step.at));
      if (if_low == if_high) stored = if_low;
      else if (stored) stored = *stored ? if_high : if_low;
    }
    out.push_back(stored);
  }
  return out;
}

// PORTS
void check_ports(const Setup& setup, const spice::Table& table) {
  const std::string deck = spice::render_table(table);
  std::vector<std::vector<std::string>> elements;
  std::istringstream in(deck);
  for (std::string line; std::getline(in, line);) {
    std::string low = lower(line);
    if (low.rfind(".control", 0) == 0) break;
    std::istringstream words(low);
    std::vector<std::string> items;
    for (std::string word; words >> word;) items.push_back(word);
    if (items.empty() || items.front()[0] == '*') continue;
    if (items.front() == "+" && !elements.empty()) {
      elements.back().insert(elements.back().end(), items.begin() + 1, items.end());
      continue;
    }
    if (items.front()[0] == 'v' || items.front()[0] == 'x') elements.push_back(items);
  }

  const std::vector<std::string>* dut = nullptr;
  for (const auto& element : elements)
    if (element.front() == "xdut") dut = &element;
  if (!dut) throw std::runtime_error(table.name + ": the deck " + table.deck_template.string() + " has no instance xdut");
  const auto ports = subckt_ports(setup.netlist, setup.cell.name);
  if (dut->size() != ports.size() + 2)
    throw std::runtime_error(fmt::format("{}: xdut has {} nets for the {} ports of {}", table.name, dut->size() - 2,
                                         ports.size(), setup.cell.name));

  for (std::size_t n = 0; n < ports.size(); ++n) {
    const std::string& net = (*dut)[n + 1];
    bool output = false;
    for (const auto& pin : setup.cell.pins)
      if (pin.name == ports[n] && pin.direction == "output") output = true;
    if (output || net == "0") continue;
    bool driven = false;
    for (const auto& element : elements) {
      if (&element == dut || element.size() < 3) continue;
      if (element.front()[0] == 'v') driven = driven || element[1] == net || element[2] == net;
      else driven = driven || std::find(element.begin() + 1, element.end() - 1, net) != element.end() - 1;
    }
    if (!driven)
      throw std::runtime_error(fmt::format("{}: port {} of {} (net {}) has no source or supply in {}", table.name, ports[n],
                                           setup.cell.name, net, table.deck_template.string()));
  }
}

}  // namespace zeflop::cell

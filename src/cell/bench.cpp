#include "cell/bench.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

namespace zeflop::cell {

namespace {

std::string num(double value) { return fmt::format("{:.9g}", value); }

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::map<std::string, std::string> common_vars(const Setup& setup) {
  return {
      {"cell", setup.cell.name},
      {"corner", setup.corner.name},
      {"models", setup.kit.models().string()},
      {"process", setup.corner.process},
      {"netlist", fs::absolute(setup.netlist).string()},
      {"temp", num(setup.corner.temp)},
      {"vdd", num(setup.corner.vdd)},
      {"slew_span", num(setup.slew_span)},
      {"instance", instance_line(setup)},
      {"output_net", lower(setup.cell.output().name)},
  };
}

double value(const spice::Values& values, const std::string& name) {
  auto it = values.find(name);
  if (it == values.end()) throw std::runtime_error("result " + name + " is missing");
  return it->second;
}

std::string table_name(const Setup& setup, const std::string& bench) {
  return fmt::format("{}.{}.{}.{}", setup.cell.name, setup.netlist_kind, setup.corner.name, bench);
}

// Q after each arc slot: captured 0 in slot 1, 1 in slot 6 and 0 again in slot 11
bool arc_q_after(int slot) { return slot >= 6 && slot <= 10; }

}  // namespace

// CORNERS
Corner parse_corner(const std::string& name) {
  static const std::regex pattern(R"(^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]+)$)");
  std::smatch m;
  if (!std::regex_match(name, m, pattern)) throw std::runtime_error("corner name not understood: " + name);
  Corner corner;
  corner.name = name;
  corner.process = m[1];
  corner.temp = std::stod(m[3]) * (m[2] == "n" ? -1.0 : 1.0);
  corner.vdd = std::stod(std::string(m[4]) + "." + std::string(m[5]));
  return corner;
}

// SETUP
Setup load_setup(const std::string& kit_name, const std::string& cell_name, const std::string& corner_name,
                       const std::string& netlist_kind, const fs::path& build) {
  Setup setup;
  setup.kit = kit::open_kit(kit_name);
  setup.corner = parse_corner(corner_name);
  setup.cell = load_cell(fs::path("cells") / (cell_name + ".toml"));
  setup.netlist_kind = netlist_kind;
  setup.netlist = build / "netlists" / netlist_kind / (cell_name + ".spice");
  if (!fs::exists(setup.netlist))
    throw std::runtime_error("netlist " + setup.netlist.string() + " is missing; run zeflop extract " + cell_name);

  // Thresholds and grids from the kit corner's Liberty
  auto liberty = setup.kit.liberty(corner_name);
  auto header = kit::read_header(liberty);
  setup.delay_threshold = header.output_threshold_pct_rise / 100.0;
  setup.slew_low = header.slew_lower_threshold_pct_rise / 100.0;
  setup.slew_high = header.slew_upper_threshold_pct_rise / 100.0;
  setup.slew_span = setup.slew_high - setup.slew_low;
  auto tables = kit::read_cell_tables(liberty, cell_name);
  const auto& grid = tables.grids.at(setup.cell.output().name + "/" + setup.cell.clock().name + "/cell_rise");
  for (double s : grid.index_1) setup.slews.push_back(s * 1e-9);
  for (double c : grid.index_2) setup.loads.push_back(c * 1e-12);
  return setup;
}


// NETLIST PORTS
std::vector<std::string> subckt_ports(const fs::path& netlist, const std::string& cell) {
  std::ifstream in(netlist);
  if (!in) throw std::runtime_error("cannot read netlist " + netlist.string());
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string keyword, name;
    words >> keyword >> name;
    if (lower(keyword) != ".subckt" || name != cell) continue;
    std::vector<std::string> ports;
    std::string port;
    while (words >> port) ports.push_back(port);
    return ports;
  }
  throw std::runtime_error(netlist.string() + ": no .subckt " + cell);
}

std::string instance_line(const Setup& setup) {
  std::string line = "xdut";
  for (const auto& port : subckt_ports(setup.netlist, setup.cell.name)) {
    std::string net;
    for (const auto& pg : setup.cell.pg_pins) {
      if (pg.name != port) continue;
      net = (pg.type == "primary_power" || pg.type == "nwell") ? "vpwr" : "0";
    }
    if (net.empty()) {
      setup.cell.pin(port);
      net = lower(port);
    }
    line += " " + net;
  }
  return line + " " + setup.cell.name;
}

// ARC AND EVENT ENERGY
spice::Table arc_table(const Setup& setup, std::size_t slew_index) {
  const double vdd = setup.corner.vdd;
  const double per = arc_period;
  spice::Table table;
  table.name = table_name(setup, fmt::format("arc.slew{}", slew_index));
  table.deck_template = setup.decks / "arc.sp";
  table.vars = common_vars(setup);
  table.vars["slew0"] = num(setup.slews[slew_index]);
  table.vars["load0"] = num(setup.loads.front());
  table.vars["period"] = num(per);
  table.vars["step"] = "5p";
  table.vars["stop"] = num(arc_slots * per);
  table.vars["half"] = num(setup.delay_threshold * vdd);
  table.vars["low"] = num(setup.slew_low * vdd);
  table.vars["high"] = num(setup.slew_high * vdd);
  table.vars["t6"] = num(6 * per);
  table.vars["t11"] = num(11 * per);

  // The end current is averaged over the window's last nanosecond, because the trapezoidal
  // integrator leaves step-to-step ringing of some nA in the instantaneous current
  std::string measures;
  for (int k = 2; k < arc_slots; ++k) {
    measures += fmt::format("meas tran q_{} integ i(vsup) from={} to={}\n", k, num(k * per), num((k + 1) * per));
    measures += fmt::format("meas tran i_{} avg i(vsup) from={} to={}\n", k, num((k + 1) * per - 1e-9), num((k + 1) * per));
    measures += fmt::format("meas tran v_{} find v({}) at={}\n", k, table.vars["output_net"], num((k + 1) * per - 1e-12));
  }
  measures.pop_back();
  table.vars["energy_measures"] = measures;

  table.results = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  for (int k = 2; k < arc_slots; ++k)
    for (const char* prefix : {"q_", "i_", "v_"}) table.results.push_back(prefix + std::to_string(k));
  for (double load : setup.loads)
    table.points.push_back({{"slew", num(setup.slews[slew_index])}, {"load", num(load)}});
  return table;
}

Readback check_levels(const std::map<std::string, double>& volts, const std::map<std::string, bool>& expected, double vdd) {
  Readback readback;
  for (const auto& [node, level] : expected) {
    auto it = volts.find(node);
    if (it == volts.end()) {
      readback.ok = false;
      readback.detail += node + " was not read; ";
      continue;
    }
    double v = it->second;
    bool near = std::isfinite(v) && (level ? v >= 0.9 * vdd : v <= 0.1 * vdd);
    if (!near) {
      readback.ok = false;
      readback.detail += fmt::format("{} reads {:.4g} V, expected {} ; ", node, v, level ? "high" : "low");
    }
  }
  return readback;
}

ArcPoint arc_point(const spice::Values& values, double slew, double load, double vdd) {
  ArcPoint point;
  point.slew = slew;
  point.load = load;
  point.cell_rise = value(values, "cell_rise");
  point.cell_fall = value(values, "cell_fall");
  point.rise_transition = value(values, "rise_transition");
  point.fall_transition = value(values, "fall_transition");
  point.windows.resize(arc_slots);

  std::map<std::string, double> volts;
  std::map<std::string, bool> expected;
  for (int k = 2; k < arc_slots; ++k) {
    point.windows[k].q_switch = -value(values, fmt::format("q_{}", k));
    point.windows[k].i_end = -value(values, fmt::format("i_{}", k));
    volts[fmt::format("Q after slot {}", k)] = value(values, fmt::format("v_{}", k));
    expected[fmt::format("Q after slot {}", k)] = arc_q_after(k);
  }
  auto readback = check_levels(volts, expected, vdd);
  if (!readback.ok)
    throw std::runtime_error(fmt::format("arc point slew {:.4g} ns load {:.4g} fF: {}", slew * 1e9, load * 1e15, readback.detail));
  return point;
}

void book_energies(const Setup& setup, const std::vector<std::vector<ArcPoint>>& grid, Result& result) {
  const double vdd = setup.corner.vdd;
  const std::size_t rows = grid.size();

  // median leakage per slot over every point of the grid
  for (int k = 2; k < arc_slots; ++k) {
    std::vector<Window> windows;
    for (const auto& row : grid)
      for (const auto& point : row) windows.push_back(point.windows[k]);
    result.slot_leakage[k] = leakage_power(windows, vdd);
  }

  auto energy = [&](const ArcPoint& point, int k) {
    Output output = k == 6 ? Output::rises : k == 11 ? Output::falls : Output::none;
    return event_energy(point.windows[k], vdd, result.slot_leakage.at(k), arc_period, point.load, output);
  };
  auto row_median = [&](std::size_t i, int k) {
    std::vector<double> values;
    for (const auto& point : grid[i]) values.push_back(energy(point, k));
    return median(values);
  };

  result.toggle_rise.assign(rows, {});
  result.toggle_fall.assign(rows, {});
  result.output_rise_power.assign(rows, {});
  result.output_fall_power.assign(rows, {});
  for (std::size_t i = 0; i < rows; ++i) {
    result.clock_fall_held_q0.push_back(row_median(i, 2));
    result.clock_rise_held_q0.push_back(row_median(i, 3));
    result.data_rise.push_back(row_median(i, 4));
    result.fall_toggle_to1.push_back(row_median(i, 5));
    result.clock_fall_held_q1.push_back(row_median(i, 7));
    result.clock_rise_held_q1.push_back(row_median(i, 8));
    result.data_fall.push_back(row_median(i, 9));
    result.fall_toggle_to0.push_back(row_median(i, 10));
    const double r_h = 0.5 * (result.clock_rise_held_q0[i] + result.clock_rise_held_q1[i]);
    const double f_h = 0.5 * (result.clock_fall_held_q0[i] + result.clock_fall_held_q1[i]);
    result.rise_held.push_back(r_h);
    result.fall_held.push_back(f_h);

    // The Q arc carries the toggling CLK rise less the held rise, plus the master's flip
    for (const auto& point : grid[i]) {
      const double e_rise = energy(point, 6);
      const double e_fall = energy(point, 11);
      result.toggle_rise[i].push_back(e_rise);
      result.toggle_fall[i].push_back(e_fall);
      result.output_rise_power[i].push_back(
          liberty_energy(e_rise - r_h + (result.fall_toggle_to1[i] - f_h), vdd, point.load, Output::rises));
      result.output_fall_power[i].push_back(
          liberty_energy(e_fall - r_h + (result.fall_toggle_to0[i] - f_h), vdd, point.load, Output::falls));
    }
  }
}

// LEAKAGE
spice::Table leakage_table(const Setup& setup) {
  spice::Table table;
  table.name = table_name(setup, "leakage");
  table.deck_template = setup.decks / "leakage.sp";
  table.vars = common_vars(setup);
  table.vars["edge"] = "100p";
  table.vars["step"] = "10p";
  table.vars["hold"] = "10u";
  table.vars["max_step"] = "500n";

  std::string readback;
  for (std::size_t n = 0; n < setup.cell.storage.size(); ++n)
    readback += fmt::format("meas tran s_{} find v(xdut.{}) at={{{{hold}}}}\n", n, setup.cell.storage[n].node);
  if (!readback.empty()) readback.pop_back();
  table.vars["readback"] = spice::render(readback, {{"hold", table.vars["hold"]}});

  table.results = {"i_supply", "i_clock", "i_data", "v_output"};
  for (std::size_t n = 0; n < setup.cell.storage.size(); ++n) table.results.push_back(fmt::format("s_{}", n));

  const auto& clock = setup.cell.clock().name;
  const auto& output = setup.cell.output().name;
  for (const auto& state : setup.cell.states()) {
    spice::Point point;
    point["clk"] = state.values.at(clock) ? "1" : "0";
    point["q"] = state.values.at(output) ? "1" : "0";
    for (const auto& input : setup.cell.inputs())
      if (input != clock) point["d"] = state.values.at(input) ? "1" : "0";
    table.points.push_back(point);
  }
  return table;
}

LeakageState leakage_state(const Setup& setup, const Cell::State& state, const spice::Values& values) {
  const double vdd = setup.corner.vdd;
  const auto& clock = setup.cell.clock().name;
  double clock_volts = state.values.at(clock) ? vdd : 0.0;
  double data_volts = 0.0;
  for (const auto& input : setup.cell.inputs())
    if (input != clock) data_volts = state.values.at(input) ? vdd : 0.0;

  std::map<std::string, double> volts;
  std::map<std::string, bool> expected;
  volts[setup.cell.output().name] = value(values, "v_output");
  expected[setup.cell.output().name] = state.values.at(setup.cell.output().name);
  auto levels = setup.cell.storage_levels(state.values);
  for (std::size_t n = 0; n < setup.cell.storage.size(); ++n) {
    const auto& node = setup.cell.storage[n].node;
    volts[node] = value(values, fmt::format("s_{}", n));
    expected[node] = levels.at(node);
  }
  auto readback = check_levels(volts, expected, vdd);
  if (!readback.ok) throw std::runtime_error("leakage state " + state.when + " does not read back: " + readback.detail);

  LeakageState result;
  result.when = state.when;
  result.supply_power = -vdd * value(values, "i_supply");
  result.power = result.supply_power - clock_volts * value(values, "i_clock") - data_volts * value(values, "i_data");
  return result;
}

// CAPACITANCE
spice::Table capacitance_table(const Setup& setup) {
  const double slew = setup.slews[setup.slews.size() / 2];
  spice::Table table;
  table.name = table_name(setup, "capacitance");
  table.deck_template = setup.decks / "capacitance.sp";
  table.vars = common_vars(setup);
  table.vars["slew"] = num(slew);
  table.vars["step"] = "2p";
  table.vars["stop"] = num(8e-9 + slew / setup.slew_span + 4e-9);
  table.results = {"q_clock", "q_data"};
  for (const char* pin : {"clock", "data"})
    for (int from : {0, 1})
      for (int side : {0, 1}) {
        spice::Point point;
        bool clock = std::string(pin) == "clock";
        point["ck0"] = std::to_string(clock ? from : side);
        point["ck1"] = std::to_string(clock ? 1 - from : side);
        point["d0"] = std::to_string(clock ? side : from);
        point["d1"] = std::to_string(clock ? side : 1 - from);
        table.points.push_back(point);
      }
  return table;
}

// WINDOWED SEQUENCES
// A fixed stimulus at one slew and load, with the slot edges t1, t2, ... and their last
// nanoseconds t1_tail, t2_tail, ... for the deck's integ and avg measures
spice::Table sequence_table(const Setup& setup, const std::string& bench, double slew, double load, int slots) {
  const double per = arc_period;
  spice::Table table;
  table.name = table_name(setup, bench);
  table.deck_template = setup.decks / (bench + ".sp");
  table.vars = common_vars(setup);
  table.vars["slew"] = num(slew);
  table.vars["load"] = num(load);
  table.vars["period"] = num(per);
  table.vars["step"] = "5p";
  table.vars["stop"] = num(slots * per);
  for (int k = 1; k <= slots; ++k) {
    table.vars[fmt::format("t{}", k)] = num(k * per);
    table.vars[fmt::format("t{}_tail", k)] = num(k * per - 1e-9);
  }
  return table;
}

// The third CLK rise (5 per) and the fall after it (6 per), with D held at 0 and at 1
spice::Table held_table(const Setup& setup, double slew, double load) {
  auto table = sequence_table(setup, "held", slew, load, 8);
  table.results = {"q_rise", "i_rise", "q_fall", "i_fall", "v_output"};
  table.points = {{{"d", "0"}}, {{"d", "1"}}};
  return table;
}

spice::Table data_low_table(const Setup& setup, double slew, double load) {
  auto table = sequence_table(setup, "data_low", slew, load, 5);
  table.results = {"q_clock_fall", "i_clock_fall", "q_data", "i_data", "q_clock_rise", "i_clock_rise", "v_output"};
  table.points = {{}};
  return table;
}

// CHARACTERISATION
Result characterise(const Setup& setup, const spice::PoolOptions& options) {
  Result result;
  result.slews = setup.slews;
  result.loads = setup.loads;
  const double vdd = setup.corner.vdd;

  std::vector<spice::Table> tables;
  for (std::size_t i = 0; i < setup.slews.size(); ++i) tables.push_back(arc_table(setup, i));
  tables.push_back(leakage_table(setup));
  tables.push_back(capacitance_table(setup));

  auto start = std::chrono::steady_clock::now();
  auto outcomes = spice::run_tables(tables, options);

  // Grid extension where a measured transition passes the last slew index
  Setup grown = setup;
  double largest = 0.0;
  for (std::size_t i = 0; i < setup.slews.size(); ++i)
    if (outcomes[i].ok)
      for (const auto& values : outcomes[i].points)
        largest = std::max({largest, value(values, "rise_transition"), value(values, "fall_transition")});
  if (largest > setup.slews.back()) {
    double added = std::ceil(largest * 1.05 / 0.1e-9) * 0.1e-9;
    grown.slews.push_back(added);
    result.slews = grown.slews;
    result.added_slews.push_back(fmt::format("slew {:.3g} ns added, because the largest measured transition is {:.4g} ns",
                                             added * 1e9, largest * 1e9));
    auto extra = arc_table(grown, grown.slews.size() - 1);
    outcomes.insert(outcomes.begin() + setup.slews.size(), spice::run_tables({extra}, options).front());
    tables.insert(tables.begin() + setup.slews.size(), extra);
  }
  result.run.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

  std::string errors = result.run.add(outcomes);
  if (!errors.empty()) throw std::runtime_error("characterisation of " + setup.cell.name + " failed:\n" + errors);

  // timing and energies
  const std::size_t rows = grown.slews.size();
  std::vector<std::vector<ArcPoint>> grid(rows);
  result.cell_rise.assign(rows, {});
  result.cell_fall.assign(rows, {});
  result.rise_transition.assign(rows, {});
  result.fall_transition.assign(rows, {});
  for (std::size_t i = 0; i < rows; ++i) {
    for (std::size_t j = 0; j < setup.loads.size(); ++j) {
      auto point = arc_point(outcomes[i].points[j], grown.slews[i], setup.loads[j], vdd);
      result.cell_rise[i].push_back(point.cell_rise);
      result.cell_fall[i].push_back(point.cell_fall);
      result.rise_transition[i].push_back(point.rise_transition);
      result.fall_transition[i].push_back(point.fall_transition);
      grid[i].push_back(point);
    }
  }
  book_energies(grown, grid, result);

  // leakage states
  const auto& leakage = outcomes[rows];
  auto states = setup.cell.states();
  double sum = 0.0;
  for (std::size_t n = 0; n < states.size(); ++n) {
    result.leakage.push_back(leakage_state(setup, states[n], leakage.points[n]));
    sum += result.leakage.back().power;
  }
  result.cell_leakage = sum / static_cast<double>(states.size());

  // capacitance: charge over swing, the largest over the side states
  const auto& capacitance = outcomes[rows + 1];
  const auto& points = tables[rows + 1].points;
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
    auto& entry = result.capacitance[pin];
    (to > from ? entry.rise_samples : entry.fall_samples).push_back(c);
  }
  for (auto& [pin, entry] : result.capacitance) {
    entry.rise = *std::max_element(entry.rise_samples.begin(), entry.rise_samples.end());
    entry.fall = *std::max_element(entry.fall_samples.begin(), entry.fall_samples.end());
  }
  return result;
}

}  // namespace zeflop::cell

#include "cell/bench.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "cell/bench_detail.h"
#include "kit/netlist.h"

namespace zeflop::cell {

namespace detail {

std::string num(double value) { return fmt::format("{:.9g}", value); }

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::map<std::string, std::string> common_vars(const Setup& setup) {
  return {
      {"cell", setup.cell.name},
      {"corner", setup.corner.name},
      {"models", setup.kit.fet_models(setup.corner.process)},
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

}  // namespace detail

using detail::lower;
using detail::num;
using detail::value;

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
  kit::check_supply(corner.vdd, "corner " + name);
  kit::check_temperature(corner.temp, "corner " + name);
  return corner;
}

std::string grid_corner(const Corner& corner, const std::vector<std::string>& kit_corners) {
  std::string best;
  std::tuple<long, double, double, bool, std::string> best_key;
  for (const auto& name : kit_corners) {
    Corner c;
    try {
      c = parse_corner(name);
    } catch (const std::runtime_error&) {
      continue;
    }
    // distances in microvolts, so that two corners equally near compare equal (1.5 V: 1.44 and 1.56 V)
    const long distance = std::lround(std::abs(c.vdd - corner.vdd) * 1e6);
    auto key = std::make_tuple(distance, c.vdd, std::abs(c.temp - corner.temp), c.process != corner.process, name);
    if (best.empty() || key < best_key) {
      best = name;
      best_key = key;
    }
  }
  if (best.empty()) throw std::runtime_error("no kit corner to take the index grids of " + corner.name + " from");
  return best;
}

// SETUP
fs::path description_path(const std::string& cell_name) { return fs::path("cells") / (cell_name + ".toml"); }

fs::path netlist_path(const fs::path& build, const std::string& netlist_kind, const std::string& cell_name) {
  return build / "netlists" / netlist_kind / (cell_name + ".spice");
}

Setup load_setup(const std::string& kit_name, const std::string& cell_name, const std::string& corner_name,
                       const std::string& netlist_kind, const fs::path& build) {
  Setup setup;
  setup.kit = kit::open_kit(kit_name);
  setup.corner = parse_corner(corner_name);
  const fs::path description = description_path(cell_name);
  if (!fs::exists(description))
    throw std::runtime_error("cell description " + description.string() + " is missing (cell " + cell_name + ")");
  setup.cell = load_cell(description);
  if (setup.cell.name != cell_name)
    throw std::runtime_error(description.string() + ": describes " + setup.cell.name + ", not " + cell_name);
  setup.netlist_kind = netlist_kind;
  setup.netlist = netlist_path(build, netlist_kind, cell_name);
  if (!fs::exists(setup.netlist))
    throw std::runtime_error("netlist " + setup.netlist.string() + " is missing; run zeflop extract " + cell_name);

  // Pins of the description against the ports of the netlist, both ways
  const auto ports = subckt_ports(setup.netlist, cell_name);
  std::vector<std::string> described;
  for (const auto& p : setup.cell.pins) described.push_back(p.name);
  for (const auto& p : setup.cell.pg_pins) described.push_back(p.name);
  for (const auto& name : described)
    if (std::find(ports.begin(), ports.end(), name) == ports.end())
      throw std::runtime_error(fmt::format("{}: pin {} is not a port of {} in netlist {}", description.string(), name,
                                           cell_name, setup.netlist.string()));
  for (const auto& port : ports)
    if (std::find(described.begin(), described.end(), port) == described.end())
      throw std::runtime_error(fmt::format("{}: port {} of netlist {} is not a pin of the description",
                                           description.string(), port, setup.netlist.string()));

  take_grid(setup);
  return setup;
}

void take_grid(Setup& setup) {
  // Thresholds from the header corner's Liberty, grids from the nearest kit corner's
  const std::string& cell_name = setup.cell.name;
  setup.grid_corner = grid_corner(setup.corner, setup.kit.liberty_corners());
  auto header = kit::read_header(setup.kit.liberty(kit::header_corner));
  auto liberty = setup.kit.liberty(setup.grid_corner);
  setup.delay_threshold = header.output_threshold_pct_rise / 100.0;
  setup.slew_low = header.slew_lower_threshold_pct_rise / 100.0;
  setup.slew_high = header.slew_upper_threshold_pct_rise / 100.0;
  setup.slew_span = setup.slew_high - setup.slew_low;
  auto tables = kit::read_cell_tables(liberty, cell_name);
  const std::string arc = setup.cell.output().name + "/" + setup.cell.clock().name + "/cell_rise";
  auto found = tables.grids.find(arc);
  if (found == tables.grids.end())
    throw std::runtime_error(fmt::format("{}: {} has no cell_rise table of {} from {}, which {} names",
                                         liberty.string(), cell_name, setup.cell.output().name,
                                         setup.cell.clock().name, "cells/" + cell_name + ".toml"));
  const auto& grid = found->second;
  // The kit prints some slews with fewer digits in its cell tables than in its driver waveform
  // (0.122474 against 0.1224745 ns); the grid takes the longer value, so that every written index
  // holds one value
  setup.slews.clear();
  setup.loads.clear();
  for (double s : grid.index_1) {
    for (double w : header.driver_waveform.slews)
      if (std::abs(w - s) <= 1e-5 * std::abs(w)) s = w;
    setup.slews.push_back(s * 1e-9);
  }
  for (double c : grid.index_2) setup.loads.push_back(c * 1e-12);
}


// NETLIST PORTS
std::vector<std::string> subckt_ports(const fs::path& netlist, const std::string& cell) {
  return kit::read_subckt(netlist, cell).ports;
}

std::string instance_line(const Setup& setup) {
  const auto ports = subckt_ports(setup.netlist, setup.cell.name);
  std::vector<std::string> described;
  for (const auto& p : setup.cell.pins) described.push_back(p.name);
  for (const auto& p : setup.cell.pg_pins) described.push_back(p.name);
  for (const auto& name : described)
    if (std::find(ports.begin(), ports.end(), name) == ports.end())
      throw std::runtime_error(fmt::format("description of {}: pin {} is not a port of netlist {}", setup.cell.name,
                                           name, setup.netlist.string()));

  std::string line = "xdut";
  for (const auto& port : ports) {
    std::string net;
    for (const auto& pg : setup.cell.pg_pins) {
      if (pg.name != port) continue;
      net = (pg.type == "primary_power" || pg.type == "nwell") ? "vpwr" : "0";
    }
    if (net.empty()) {
      if (std::find(described.begin(), described.end(), port) == described.end())
        throw std::runtime_error(fmt::format("netlist {}: port {} is not a pin of the description of {}",
                                             setup.netlist.string(), port, setup.cell.name));
      net = lower(port);
    }
    line += " " + net;
  }
  return line + " " + setup.cell.name;
}

// READBACK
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
  result.cell_rise.assign(rows, {});
  result.cell_fall.assign(rows, {});
  result.rise_transition.assign(rows, {});
  result.fall_transition.assign(rows, {});
  for (std::size_t i = 0; i < rows; ++i) {
    for (std::size_t j = 0; j < setup.loads.size(); ++j) {
      auto point = arc_point(grid_outcomes[i].points[j], expected_q, grown.slews[i], setup.loads[j], vdd, sequence);
      result.cell_rise[i].push_back(point.cell_rise);
      result.cell_fall[i].push_back(point.cell_fall);
      result.rise_transition[i].push_back(point.rise_transition);
      result.fall_transition[i].push_back(point.fall_transition);
      grid[i].push_back(point);
    }
  }
  book_energies(grown, grid, one_load, plan.events, result);

  // leakage states
  const auto& leakage = outcome("leakage", 0, 0);
  auto states = setup.cell.states();
  double sum = 0.0;
  for (std::size_t n = 0; n < states.size(); ++n) {
    result.leakage.push_back(leakage_state(setup, states[n], leakage.points[n]));
    sum += result.leakage.back().power;
  }
  result.cell_leakage = sum / static_cast<double>(states.size());

  // capacitance: charge over swing, the largest over the side states
  const auto& capacitance = outcome("capacitance", 0, 0);
  const auto& points = capacitance_table(setup).points;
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

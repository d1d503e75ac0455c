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
  return corner;
}

std::string grid_corner(const Corner& corner, const std::vector<std::string>& kit_corners) {
  std::string best;
  std::tuple<double, double, bool, std::string> best_key;
  for (const auto& name : kit_corners) {
    Corner c;
    try {
      c = parse_corner(name);
    } catch (const std::runtime_error&) {
      continue;
    }
    auto key = std::make_tuple(std::abs(c.vdd - corner.vdd), std::abs(c.temp - corner.temp), c.process != corner.process, name);
    if (best.empty() || key < best_key) {
      best = name;
      best_key = key;
    }
  }
  if (best.empty()) throw std::runtime_error("no kit corner to take the index grids of " + corner.name + " from");
  return best;
}

// SETUP
Setup load_setup(const std::string& kit_name, const std::string& cell_name, const std::string& corner_name,
                       const std::string& netlist_kind, const fs::path& build) {
  Setup setup;
  setup.kit = kit::open_kit(kit_name);
  setup.corner = parse_corner(corner_name);
  const fs::path description = fs::path("cells") / (cell_name + ".toml");
  if (!fs::is_regular_file(description))
    throw std::runtime_error("cell description " + description.string() + " is missing (cell " + cell_name + ")");
  setup.cell = load_cell(description);
  if (setup.cell.name != cell_name)
    throw std::runtime_error(description.string() + ": describes " + setup.cell.name + ", not " + cell_name);
  setup.netlist_kind = netlist_kind;
  setup.netlist = build / "netlists" / netlist_kind / (cell_name + ".spice");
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

  // Thresholds from the header corner's Liberty, grids from the nearest kit corner's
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
                                         setup.cell.clock().name, description.string()));
  const auto& grid = found->second;
  // The kit prints some slews with fewer digits in its cell tables than in its driver waveform
  // (0.122474 against 0.1224745 ns); the grid takes the longer value, so that every written index
  // holds one value
  for (double s : grid.index_1) {
    for (double w : header.driver_waveform.slews)
      if (std::abs(w - s) <= 1e-5 * std::abs(w)) s = w;
    setup.slews.push_back(s * 1e-9);
  }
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
Result characterise(const Setup& given, const spice::PoolOptions& options) {
  Result result;
  Setup setup = given;
  setup.slot = choose_slot(given, given.slews.back(), given.loads.back(), options, &result.slot_notes);
  result.slot = setup.slot;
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
    // the slot was chosen at the kit's slowest slew, so the added row must settle in it too
    const auto& added_row = outcomes[setup.slews.size()];
    if (added_row.ok) {
      std::string problem = slot_problem(added_row.points.back(), arc_expected_q(setup.cell), grown.slews.back(),
                                         setup.loads.back(), vdd);
      if (!problem.empty())
        throw std::runtime_error(fmt::format("characterisation of {} at {} failed: the added slew's row does not settle in "
                                             "the {:g} ns slot: {}", setup.cell.name, setup.corner.name, setup.slot * 1e9,
                                             problem));
    }
  }
  result.run.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

  std::string errors = result.run.add(outcomes);
  if (!errors.empty()) throw std::runtime_error("characterisation of " + setup.cell.name + " failed:\n" + errors);

  // timing and energies
  const std::size_t rows = grown.slews.size();
  std::vector<std::vector<ArcPoint>> grid(rows);
  const auto expected_q = arc_expected_q(setup.cell);
  result.cell_rise.assign(rows, {});
  result.cell_fall.assign(rows, {});
  result.rise_transition.assign(rows, {});
  result.fall_transition.assign(rows, {});
  for (std::size_t i = 0; i < rows; ++i) {
    for (std::size_t j = 0; j < setup.loads.size(); ++j) {
      auto point = arc_point(outcomes[i].points[j], expected_q, grown.slews[i], setup.loads[j], vdd);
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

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

const Pin& pin_of_role(const Cell& cell, const std::string& role) {
  for (const auto& pin : cell.pins)
    if (pin.role == role) return pin;
  throw std::runtime_error(cell.name + ": no pin with the role " + role);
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

}  // namespace zeflop::cell

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include "kit/kit.h"
#include "liberty/table.h"
#include "register/check.h"
#include "register/hand.h"
#include "register/register.h"
#include "register/sta.h"
#include "spice/process.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace zeflop;
using namespace zeflop::shift_register;

namespace {

using support::Run;

fs::path scratch(const std::string& name) { return support::scratch("register", name); }
fs::path project_copy(const std::string& name) { return support::project_copy("register", name); }
Run run_zeflop(const fs::path& folder, const std::string& arguments) { return support::run_zeflop(folder, arguments); }


const fs::path sample = "liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib";

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

using support::read_text;

// The committed sample with one line replaced
fs::path edited_sample(const fs::path& dir, const std::string& from, const std::string& to) {
  std::string text = read_text(sample);
  auto at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("the sample Liberty has no '" + from + "'");
  text.replace(at, from.size(), to);
  auto path = dir / "edited.lib";
  std::ofstream(path) << text;
  return path;
}

liberty::Table table_1d(std::vector<double> index, std::vector<double> values) { return {index, {}, {values}}; }

}  // namespace

// GATES
TEST(RegisterGate, JustPastTenPercentInBothDirections) {
  EXPECT_TRUE((Comparison{"p", 109.999, 100.0, 0.10}).pass());
  EXPECT_FALSE((Comparison{"p", 110.001, 100.0, 0.10}).pass());
  EXPECT_TRUE((Comparison{"p", 90.001, 100.0, 0.10}).pass());
  EXPECT_FALSE((Comparison{"p", 89.999, 100.0, 0.10}).pass());
  EXPECT_FALSE((Comparison{"p", NAN, 100.0, 0.10}).pass());
}

TEST(RegisterGate, WorstPickInBothOrders) {
  Comparison small{"small", 105, 100, 0.1}, large{"large", 93, 100, 0.1};
  EXPECT_EQ(worst({small, large}).name, "large");
  EXPECT_EQ(worst({large, small}).name, "large");
  Comparison over{"over", 108, 100, 0.1};
  EXPECT_EQ(worst({large, over}).name, "over");
  EXPECT_EQ(worst({over, large}).name, "over");
}

TEST(RegisterGate, MissLineNamesBothFiguresAndTheBound) {
  Comparison c{"power at 100%", 66.2e-6, 85.9e-6, 0.10};
  EXPECT_EQ(describe(c, 1e6, "uW", 3), "power at 100%: OpenSTA 66.200 uW, ngspice 85.900 uW, error -22.93%, bound 10%");
}

// PATTERNS
TEST(RegisterPattern, EighthTogglesOnceInEightAndTheChainShifts) {
  auto data = captured_data(8);
  for (int m = 0; m < flush_edges; ++m) EXPECT_FALSE(data[m]);
  int changes = 0;
  for (int m = window_first; m < window_first + window_edges; ++m) changes += data[m] != data[m - 1];
  EXPECT_EQ(changes, window_edges / 8);
  for (int k = 0; k < flop_count; ++k) {
    int rises = 0, falls = 0;
    for (int m = window_first; m < window_first + window_edges; ++m) {
      bool before = output_after(k, m - 1, 8), after = output_after(k, m, 8);
      rises += !before && after;
      falls += before && !after;
      EXPECT_EQ(after, data[m - k]);
    }
    EXPECT_EQ(rises, 1) << "ff" << k;
    EXPECT_EQ(falls, 1) << "ff" << k;
  }
  // FF3 has toggled before the window starts
  bool toggled = false;
  for (int m = flop_count; m < window_first; ++m) toggled = toggled || output_after(3, m, 8) != output_after(3, m - 1, 8);
  EXPECT_TRUE(toggled);
}

TEST(RegisterPattern, EveryCycleToggles) {
  for (int m = window_first; m < window_first + window_edges; ++m)
    for (int k = 0; k < flop_count; ++k) EXPECT_NE(output_after(k, m, 1), output_after(k, m - 1, 1));
}

// FF0.D's phase against CK at FF0: an eighth of the period after the rise and before the next, just
// inside and past both limits; 53 ps, as the 0.5 ns source delay gave at 1.2 V, fails
TEST(RegisterPattern, DataPhaseAwayFromTheClockEdges) {
  EXPECT_EQ(data_phase_problem(0.51e-9), "");
  EXPECT_EQ(data_phase_problem(3.49e-9), "");
  EXPECT_TRUE(contains(data_phase_problem(0.49e-9), "FF0.D moves 490.0 ps after CK"));
  EXPECT_NE(data_phase_problem(3.51e-9), "");
  EXPECT_NE(data_phase_problem(53e-12), "");
  EXPECT_NE(data_phase_problem(-0.2e-9), "");
  EXPECT_NE(data_phase_problem(NAN), "");
  EXPECT_EQ(data_phase_problem(data_delay), "");
}

// ONE DESCRIPTION OF THE PARASITICS
TEST(RegisterNets, SpefAndDeckAgree) {
  auto nets = register_nets();
  using Element = std::tuple<std::string, std::string, std::string, double>;   // net, kind and nodes, value
  std::set<Element> spef, deck;
  auto spice_name = [](std::string node) {
    for (char& c : node) c = c == ':' ? '_' : static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return node;
  };

  // SPEF: R in ohm, C in fF, nodes net:k, instance:PIN or a port
  std::istringstream spef_text(write_spef(nets));
  std::string line, net, part;
  double wire = 0, declared = 0;
  std::map<std::string, double> totals;
  while (std::getline(spef_text, line)) {
    std::istringstream words(line);
    std::vector<std::string> w;
    for (std::string x; words >> x;) w.push_back(x);
    if (w.empty()) continue;
    if (w[0] == "*D_NET") {
      net = w[1];
      declared = std::stod(w[2]);
      wire = 0;
    } else if (w[0] == "*CAP" || w[0] == "*RES" || w[0] == "*CONN") {
      part = w[0];
    } else if (w[0] == "*END") {
      EXPECT_NEAR(wire, declared, 1e-9) << net;
      totals[net] = wire;
      net.clear();
    } else if (!net.empty() && part == "*CAP") {
      ASSERT_EQ(w.size(), 3u) << line;
      spef.insert({net, "c " + spice_name(w[1]), "", std::stod(w[2]) * 1e-15});
      wire += std::stod(w[2]);
    } else if (!net.empty() && part == "*RES") {
      ASSERT_EQ(w.size(), 4u) << line;
      spef.insert({net, "r " + spice_name(w[1]), spice_name(w[2]), std::stod(w[3])});
    }
  }

  // deck: a comment line names the net, then r_NET_K A B OHMS and c_NET_K A 0 FARADS; a net that
  // OpenSTA does not see is marked on its comment line
  std::set<std::string> ngspice_only;
  bool marked = false;
  std::istringstream deck_text(spice_parasitics(nets));
  while (std::getline(deck_text, line)) {
    std::istringstream words(line);
    std::vector<std::string> w;
    for (std::string x; words >> x;) w.push_back(x);
    if (!w.empty() && w[0] == "*") {
      ASSERT_TRUE(w.size() == 2 || line == "* " + w[1] + " (ngspice only)") << line;
      net = w[1];
      marked = w.size() > 2;
      if (marked) ngspice_only.insert(net);
      continue;
    }
    ASSERT_EQ(w.size(), 4u) << line;
    if (marked) continue;
    if (w[0][0] == 'r') deck.insert({net, "r " + w[1], w[2], std::stod(w[3])});
    if (w[0][0] == 'c') {
      EXPECT_EQ(w[2], "0") << line;
      deck.insert({net, "c " + w[1], "", std::stod(w[3])});
    }
  }

  EXPECT_EQ(spef.size(), deck.size());
  for (const auto& e : spef) {
    bool matched = false;
    for (const auto& d : deck)
      matched = matched || (std::get<0>(d) == std::get<0>(e) && std::get<1>(d) == std::get<1>(e) && std::get<2>(d) == std::get<2>(e) &&
                            std::abs(std::get<3>(d) - std::get<3>(e)) <= 1e-9 * std::abs(std::get<3>(e)));
    EXPECT_TRUE(matched) << std::get<0>(e) << " " << std::get<1>(e) << " " << std::get<2>(e);
  }

  // every net that OpenSTA sees is in both, the load inverter's output in the deck alone, and the
  // clock net carries several fF
  std::set<std::string> both, marked_in_nets;
  for (const auto& n : nets) (n.ngspice_only ? marked_in_nets : both).insert(n.name);
  EXPECT_EQ(ngspice_only, marked_in_nets);
  EXPECT_EQ(ngspice_only, std::set<std::string>{"q_bar"});
  EXPECT_EQ(totals.size(), both.size());
  for (const auto& name : both) EXPECT_TRUE(totals.count(name)) << name << " is not in the SPEF";
  EXPECT_GE(totals.at("clk"), 5.0);
  EXPECT_NEAR(totals.at("q3"), 1.5, 1e-9);
}

TEST(RegisterNets, VerilogConnectsWhatTheNetsName) {
  auto verilog = write_verilog();
  for (const auto& net : register_nets()) {
    if (net.ngspice_only) continue;
    std::vector<Node> nodes{net.driver};
    nodes.insert(nodes.end(), net.loads.begin(), net.loads.end());
    for (const auto& node : nodes) {
      if (node.instance.empty()) {
        EXPECT_TRUE(std::regex_search(verilog, std::regex("(input|output) " + node.pin + ";"))) << node.pin;
        continue;
      }
      std::regex pin(" " + node.instance + " \\([^;]*\\." + node.pin + "\\(" + net.name + "\\)");
      EXPECT_TRUE(std::regex_search(verilog, pin)) << node.instance << "." << node.pin << " on " << net.name;
    }
  }
}

// OpenSTA sees the four flops alone, and FF3.Q's net ends at an output port in the Verilog, the SPEF
// and the deck; the deck's load inverter hangs from that port's node through vload
TEST(RegisterNets, NoInverterForOpenStaAndQ3EndsAtAPort) {
  auto nets = register_nets();
  auto verilog = write_verilog();
  EXPECT_FALSE(contains(verilog, inverter_cell)) << verilog;
  EXPECT_FALSE(contains(verilog, "q_bar")) << verilog;
  const std::regex flop_instance(flop_cell + " ff[0-3] \\(");
  EXPECT_EQ(std::distance(std::sregex_iterator(verilog.begin(), verilog.end(), flop_instance), std::sregex_iterator()), flop_count);
  EXPECT_TRUE(contains(verilog, "module register (clk, d, q3);")) << verilog;
  EXPECT_TRUE(contains(verilog, "  output q3;\n")) << verilog;
  EXPECT_TRUE(contains(verilog, "ff3 (.CLK(clk), .D(q2), .Q(q3));")) << verilog;

  const Net& q3 = output_net(nets);
  EXPECT_EQ(q3.name, "q3");
  ASSERT_EQ(q3.loads.size(), 1u);
  EXPECT_TRUE(q3.loads.front().instance.empty() && q3.loads.front().index == 0);
  EXPECT_EQ(q3.loads.front().pin, "q3");

  auto spef = write_spef(nets);
  EXPECT_TRUE(contains(spef, "*PORTS\nclk I\nd I\nq3 O\n\n")) << spef;
  EXPECT_TRUE(contains(spef, "*D_NET q3 1.5\n*CONN\n*I ff3:Q O *D " + flop_cell + "\n*P q3 O\n")) << spef;
  EXPECT_TRUE(contains(spef, "3 q3:2 q3 10\n*END")) << spef;
  EXPECT_FALSE(contains(spef, "load")) << spef;
  EXPECT_FALSE(contains(spef, inverter_cell)) << spef;

  auto setup = cell::load_setup("sky130A", flop_cell, "tt_025C_1v40", "extracted", "build");
  auto table = bench_table(setup, "build/netlists/extracted/sky130_fd_sc_hd__inv_1.spice", nets, patterns().back());
  EXPECT_EQ(table.vars.at("output_port"), "q3");
  EXPECT_EQ(table.vars.at("load_pin"), "load_a");
  EXPECT_TRUE(contains(table.vars.at("instances"), "xload load_a 0 0 vdrv vdrv load_y " + inverter_cell))
      << table.vars.at("instances");
  EXPECT_TRUE(contains(table.vars.at("parasitics"), "r_q3_3 q3_2 q3 10\n")) << table.vars.at("parasitics");
  EXPECT_TRUE(contains(table.vars.at("parasitics"), "r_q_bar_1 load_y q_bar_1 10\n")) << table.vars.at("parasitics");
  EXPECT_TRUE(contains(read_text("decks/register.sp"), "\nvload {{output_port}} {{load_pin}} 0\n"));
  EXPECT_EQ(table.vars.at("vdd"), "1.4");
}

// LOAD ON FF3.Q
TEST(RegisterLoad, ChargeOverSwing) {
  // 2.42 fF at 1.8 V is 4.356 fC, and 2.28 fF at 1.4 V 3.192 fC
  EXPECT_NEAR(load_capacitance(4.356e-15, 1.8), 2.42e-15, 1e-24);
  EXPECT_NEAR(load_capacitance(3.192e-15, 1.4), 2.28e-15, 1e-24);
  EXPECT_NEAR(load_capacitance(1.8e-15, 1.2), 1.5e-15, 1e-24);
  for (double charge : {0.0, -4.356e-15, double(NAN), double(INFINITY)})
    EXPECT_THROW(load_capacitance(charge, 1.8), std::runtime_error) << charge;
  for (double vdd : {0.0, -1.8, double(NAN)}) EXPECT_THROW(load_capacitance(4.356e-15, vdd), std::runtime_error) << vdd;
}

// The window holds the first Q3 rise of the power window alone: it starts a quarter period before
// the edge after which Q3 rises, with Q3 low, and ends a period later, before the next edge
TEST(RegisterLoad, WindowAroundTheFirstQ3RiseOfThePowerWindow) {
  const double power_from = edge_time(window_first) - period / 4;
  for (const auto& pattern : patterns()) {
    SCOPED_TRACE(pattern.name);
    auto w = load_window(pattern);
    EXPECT_GE(w.from, power_from);
    EXPECT_NEAR(w.to - w.from, period, 1e-18);
    int edge = static_cast<int>(std::lround((w.from + period / 4) / period)) - 1;
    EXPECT_NEAR(edge_time(edge) - period / 4, w.from, 1e-18);
    EXPECT_FALSE(output_after(flop_count - 1, edge - 1, pattern.every));
    EXPECT_TRUE(output_after(flop_count - 1, edge, pattern.every));
    for (int e = window_first; e < edge; ++e)
      EXPECT_FALSE(output_after(flop_count - 1, e, pattern.every) && !output_after(flop_count - 1, e - 1, pattern.every))
          << "an earlier rise after edge " << e;
  }
  EXPECT_NEAR(load_window(patterns().back()).from, edge_time(window_first + 1) - period / 4, 1e-18);
}

namespace {

// Values of every measure of a bench table, at levels that pass the Q read-back
spice::Values bench_values(const spice::Table& table, const Pattern& pattern, double vdd) {
  spice::Values values;
  for (const auto& name : table.results) values[name] = 1e-10;
  for (int k = 0; k < flop_count; ++k)
    for (int e = flop_count; e <= last_edge; ++e) values[fmt::format("q_{}_{}", k, e)] = output_after(k, e, pattern.every) ? vdd : 0.0;
  for (int k = 0; k < flop_count; ++k) values[fmt::format("i_{}", k)] = -20e-6 / vdd;
  values["load_charge"] = 2.42e-15 * vdd;
  return values;
}

}  // namespace

TEST(RegisterLoad, MissingOrGarbledChargeFails) {
  auto setup = cell::load_setup("sky130A", flop_cell, "tt_025C_1v80", "extracted", "build");
  const Pattern& full = patterns().back();
  auto table = bench_table(setup, "build/netlists/extracted/sky130_fd_sc_hd__inv_1.spice", register_nets(), full);
  ASSERT_EQ(std::count(table.results.begin(), table.results.end(), "load_charge"), 1);
  EXPECT_TRUE(contains(table.vars.at("measures"), "meas tran load_charge integ i(vload) from=6.3e-08 to=6.7e-08\n"))
      << table.vars.at("measures");

  auto values = bench_values(table, full, 1.8);
  auto bench = read_bench(values, full, 1.8);
  EXPECT_NEAR(bench.load_charge, 4.356e-15, 1e-24);
  EXPECT_NEAR(bench.load, 2.42e-15, 1e-24);

  auto missing = values;
  missing.erase("load_charge");
  try {
    read_bench(missing, full, 1.8);
    ADD_FAILURE() << "a missing charge was accepted";
  } catch (const std::runtime_error& e) {
    EXPECT_TRUE(contains(e.what(), "load_charge is missing")) << e.what();
  }
  for (double garbled : {0.0, -4.356e-15, double(NAN)}) {
    auto bad = values;
    bad["load_charge"] = garbled;
    try {
      read_bench(bad, full, 1.8);
      ADD_FAILURE() << "a charge of " << garbled << " C was accepted";
    } catch (const std::runtime_error& e) {
      EXPECT_TRUE(contains(e.what(), "not a positive figure")) << e.what();
    }
  }
}

TEST(RegisterLoad, LibraryUnits) {
  kit::Units units;
  units.capacitance = 1.0;
  units.capacitance_unit = "pf";
  EXPECT_NEAR(library_capacitance(2.42e-15, units), 0.00242, 1e-15);
  units.capacitance_unit = "ff";
  EXPECT_NEAR(library_capacitance(2.42e-15, units), 2.42, 1e-12);
  units.capacitance = 10.0;
  EXPECT_NEAR(library_capacitance(2.42e-15, units), 0.242, 1e-12);
  units.capacitance_unit = "nf";
  EXPECT_THROW(library_capacitance(2.42e-15, units), std::runtime_error);
  units.capacitance_unit = "pf";
  units.capacitance = 0;
  EXPECT_THROW(library_capacitance(2.42e-15, units), std::runtime_error);
  // the written samples are in pF
  for (const auto& corner : {"tt_025C_1v20", "tt_025C_1v40", "tt_025C_1v60", "tt_025C_1v80"}) {
    auto written = kit::read_units(fs::path("liberty/extracted") / corner / "sky130_fd_sc_hd__dfxtp_1.lib");
    EXPECT_NEAR(library_capacitance(2.42e-15, written), 0.00242, 1e-15) << corner;
  }
}

// OPENSTA OUTPUT
namespace {

// q3 ends at the port, whose pin load is the 2.42 fF set on it
std::string sta_output(const std::string& q3_total = "0.003920000") {
  std::string text = "zeflop_section power\n"
                     "       Internal      Switching        Leakage          Total\n"
                     "          Power          Power          Power          Power (Watts)\n"
                     "------------------------------------------------------------\n";
  for (int k = 0; k < flop_count; ++k) text += fmt::format(" 1.0e-05 2.0e-06 1.0e-11 1.200001e-05 ff{}\n", k);
  text += "zeflop_section paths\n";
  for (int k = 1; k < flop_count; ++k) {
    for (const char* edge : {"rise", "fall"}) {
      const char* mark = std::string(edge) == "rise" ? "^" : "v";
      text += fmt::format("zeflop_path ff{}/D {}\n", k, edge);
      text += fmt::format("               0.190000    0.000000    0.000000 ^ ff{}/CLK (sky130_fd_sc_hd__dfxtp_1)\n", k - 1);
      text += fmt::format("   0.003328    0.051026    0.349047    0.349047 {} ff{}/Q (sky130_fd_sc_hd__dfxtp_1)\n", mark, k - 1);
      text += fmt::format("               0.051026    0.000077    0.349124 {} ff{}/D (sky130_fd_sc_hd__dfxtp_1)\n", mark, k);
      text += "                                       0.349124   data arrival time\n";
    }
  }
  text += "zeflop_section slews\n";
  for (int k = 0; k < flop_count; ++k) text += fmt::format("ff{}/D ^ 0.051026:0.051026 v 0.029190:0.029190\n", k);
  text += "zeflop_section nets\n";
  for (int k = 0; k + 1 < flop_count; ++k)
    text += fmt::format("zeflop_net q{}\nNet q{}\n Pin capacitance: 0.001828-0.002390\n Total capacitance: 0.003328-0.003890\n", k, k);
  text += "zeflop_net q3\nNet q3\n Pin capacitance: 0.002420000\n Wire capacitance: 0.001500000\n Total capacitance: " + q3_total +
          "\n Number of drivers: 1\n\nLoad pins\n q3 output port pin 0.002420000\n";
  text += "zeflop_section links\nzeflop_library zeflop_extracted build/a.lib\n";
  for (int k = 0; k < flop_count; ++k) text += fmt::format("zeflop_link ff{} sky130_fd_sc_hd__dfxtp_1 zeflop_extracted build/a.lib\n", k);
  text += "zeflop_section annotation\nFound 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n";
  return text + "zeflop_end\n";
}

const std::vector<std::string> all_sections = {"power", "paths", "slews", "nets", "links", "annotation"};

std::string parse_failure(const std::string& text, const std::vector<std::string>& sections = all_sections) {
  try {
    parse_sta_output(text, sections);
  } catch (const std::runtime_error& e) {
    return e.what();
  }
  ADD_FAILURE() << "the parser accepted the output";
  return {};
}

}  // namespace

TEST(RegisterSta, ParsesEverySection) {
  auto report = parse_sta_output(sta_output(), all_sections);
  EXPECT_NEAR(report.power.at("ff2").internal, 1e-5, 1e-15);
  EXPECT_NEAR(report.power.at("ff2").total(), 1.200001e-5, 1e-12);
  EXPECT_NEAR(report.rise[1].arrival, 0.349124, 1e-9);
  EXPECT_NEAR(report.fall[2].wire, 0.000077, 1e-9);
  EXPECT_NEAR(report.rise[0].clock_slew, 0.19, 1e-9);
  EXPECT_NEAR(report.data_fall[3], 0.02919, 1e-9);
  EXPECT_NEAR(report.load[0], 0.00389, 1e-12);
  EXPECT_NEAR(report.load[3], 0.00392, 1e-12);
  EXPECT_EQ(report.links.at(0).file, "build/a.lib");
  ASSERT_EQ(report.libraries.size(), 1u);
  EXPECT_EQ(report.libraries.front().name, "zeflop_extracted");
  EXPECT_EQ(report.unannotated, 0);
}

// The larger of an input pin's rise and fall capacitance, whichever comes first
TEST(RegisterSta, LargerLoadInBothOrders) {
  for (const auto& [from, to] : {std::pair<std::string, std::string>{"0.003328-0.003890", "0.003890-0.003328"},
                                 {"Total capacitance: 0.003328-0.003890", "Total capacitance: 0.003328:0.003890"}}) {
    auto text = sta_output();
    text.replace(text.find(from), from.size(), to);
    EXPECT_NEAR(parse_sta_output(text, all_sections).load[0], 0.00389, 1e-12) << to;
  }
  auto text = sta_output();
  text.replace(text.find("0.003328-0.003890"), 17, "0.003890-0.003990");
  EXPECT_NEAR(parse_sta_output(text, all_sections).load[0], 0.00399, 1e-12);
}

// q3's total capacitance in report_net must hold its 1.5 fF of wire and the 2.42 fF set on the port
TEST(RegisterSta, Q3TotalWithoutThePortLoadFails) {
  auto with = parse_sta_output(sta_output(), all_sections);
  EXPECT_EQ(output_load_failure(with.load[3], 0.0015, 0.00242), "");
  auto without = parse_sta_output(sta_output("0.001500000"), all_sections);
  auto line = output_load_failure(without.load[3], 0.0015, 0.00242);
  EXPECT_TRUE(contains(line, "total capacitance of 0.0015, not its wire capacitance 0.0015 and the load inverter's 0.00242 on "
                             "the port, 0.00392")) << line;

  // just inside and just past the relative tolerance, on both sides
  const double expected = 0.00392;
  for (double factor : {1.0, -1.0}) {
    EXPECT_EQ(output_load_failure(expected * (1 + factor * 0.9e-5), 0.0015, 0.00242), "") << factor;
    EXPECT_NE(output_load_failure(expected * (1 + factor * 1.1e-5), 0.0015, 0.00242), "") << factor;
  }
  EXPECT_NE(output_load_failure(NAN, 0.0015, 0.00242), "");
}

TEST(RegisterSta, LinksOnlyToTheLibertyUnderTest) {
  auto dir = scratch("links");
  std::ofstream(dir / "a.lib") << "library (a) {}\n";
  std::ofstream(dir / "b.lib") << "library (b) {}\n";
  auto report = parse_sta_output(sta_output(), all_sections);
  for (auto& link : report.links) link.file = (dir / "a.lib").string();
  report.libraries.front().file = (dir / "a.lib").string();
  EXPECT_TRUE(link_failures(report, dir / "a.lib").empty());

  auto second = report;
  second.libraries.push_back({"kit", (dir / "b.lib").string()});
  ASSERT_EQ(link_failures(second, dir / "a.lib").size(), 1u);
  EXPECT_TRUE(contains(link_failures(second, dir / "a.lib").front(), "read library kit")) << link_failures(second, dir / "a.lib").front();

  auto inverter = report;
  inverter.links.push_back({"load", inverter_cell, "kit", (dir / "b.lib").string()});
  auto lines = link_failures(inverter, dir / "a.lib");
  ASSERT_EQ(lines.size(), 2u);
  EXPECT_TRUE(contains(lines[0], "links 5 instances, not the 4 flops")) << lines[0];
  EXPECT_TRUE(contains(lines[1], "load is linked to " + inverter_cell)) << lines[1];

  auto elsewhere = report;
  elsewhere.links[2].file = (dir / "b.lib").string();
  lines = link_failures(elsewhere, dir / "a.lib");
  ASSERT_EQ(lines.size(), 1u);
  EXPECT_TRUE(contains(lines[0], "ff2 is linked to")) << lines[0];

  auto missing = report;
  missing.links.pop_back();
  EXPECT_EQ(link_failures(missing, dir / "a.lib").size(), 1u);
}

TEST(RegisterSta, WarningLineFails) {
  auto text = sta_output();
  text.insert(text.find("zeflop_section paths"), "Warning 1111: cell a/dfxtp_1 CLK -> D timing group setup not found in cell b/dfxtp_1.\n");
  EXPECT_TRUE(contains(parse_failure(text), "Warning 1111")) << parse_failure(text);
  EXPECT_TRUE(contains(parse_failure("Error: cannot read file x.spef.\n" + sta_output()), "cannot read file"));
}

TEST(RegisterSta, MissingSectionFails) {
  auto text = sta_output();
  auto from = text.find("zeflop_section slews"), to = text.find("zeflop_section nets");
  text.erase(from, to - from);
  EXPECT_TRUE(contains(parse_failure(text), "lacks section slews")) << parse_failure(text);
  EXPECT_TRUE(contains(parse_failure(sta_output().substr(0, sta_output().find("zeflop_end"))), "end marker"));
  auto short_paths = sta_output();
  short_paths.erase(short_paths.find("zeflop_path ff3/D fall"), short_paths.find("zeflop_section slews") - short_paths.find("zeflop_path ff3/D fall"));
  EXPECT_TRUE(contains(parse_failure(short_paths), "ff3/D fall")) << parse_failure(short_paths);
}

TEST(RegisterSta, PathOnTheWrongEdgeFails) {
  auto text = sta_output();
  auto at = text.find("^ ff1/D");
  text.replace(at, 1, "v");
  EXPECT_TRUE(contains(parse_failure(text), "other edge")) << parse_failure(text);
}

// HAND CALCULATION
// A flop whose tables are small enough for a hand calculation, at a 4 ns period (library units: ns, pF, pJ)
TEST(RegisterHand, SyntheticFlop) {
  FlopModel model;
  model.vdd = 1.8;
  model.leakage = 0.02;
  WeightedTables clock{"", 0.5, table_1d({0.1, 0.3}, {0.010, 0.014}), table_1d({0.1, 0.3}, {0.020, 0.030})};
  model.clock = {clock, clock};
  model.output = {{"", 1.0, {{0.1, 0.3}, {0.001, 0.005}, {{0.03, 0.04}, {0.05, 0.06}}},
                   {{0.1, 0.3}, {0.001, 0.005}, {{0.01, 0.02}, {0.03, 0.04}}}}};
  model.data = {{"", 1.0, table_1d({0.1, 0.3}, {-0.001, 0.003}), table_1d({0.1, 0.3}, {0.004, 0.006})}};
  FlopConditions at{0.2, 0.15, 0.05, 0.02, 0.002};

  // CK: rise 0.012 at 0.2 ns, fall 0.0225 at 0.15 ns, mean 0.01725 pJ, weights 0.5 + 0.5, 2 per 4 ns: 8.625 uW
  // Q arc: rise at (0.2 ns, 2 fF) 0.0425, fall at (0.15 ns, 2 fF) 0.0175, mean 0.03 pJ, 1 per 4 ns: 7.5 uW
  // D: rise -0.002 and fall 0.0032, extrapolated below 0.1 ns, mean 0.0006 pJ, 1 per 4 ns: 0.15 uW
  // switching: 2 fF * 1.8^2 / 2 = 3.24 fJ, 1 per 4 ns: 0.81 uW; leakage 20 pW
  auto p = hand_power(model, at, 1.0, 4e-9);
  EXPECT_NEAR(p.clock, 8.625e-6, 1e-15);
  EXPECT_NEAR(p.output, 7.5e-6, 1e-15);
  EXPECT_NEAR(p.data, 0.15e-6, 1e-15);
  EXPECT_NEAR(p.switching, 0.81e-6, 1e-15);
  EXPECT_NEAR(p.leakage, 20e-12, 1e-20);
  EXPECT_NEAR(p.total(), 8.625e-6 + 7.5e-6 + 0.15e-6 + 0.81e-6 + 20e-12, 1e-14);

  // at one change in eight only the data side scales
  auto eighth = hand_power(model, at, 0.125, 4e-9);
  EXPECT_NEAR(eighth.clock, 8.625e-6, 1e-15);
  EXPECT_NEAR(eighth.output, 7.5e-6 / 8, 1e-15);
  EXPECT_NEAR(eighth.data, 0.15e-6 / 8, 1e-15);
  EXPECT_NEAR(eighth.switching, 0.81e-6 / 8, 1e-15);
}

TEST(RegisterHand, ReadsTheWrittenTables) {
  auto model = read_flop_model(sample, flop_cell, FlopPins{}, {{"CLK", 0.5}, {"D", 0.5}, {"Q", 0.5}});
  ASSERT_EQ(model.clock.size(), 2u);
  for (const auto& g : model.clock) EXPECT_NEAR(g.weight, 0.5, 1e-12) << g.when;
  ASSERT_EQ(model.output.size(), 1u);
  EXPECT_NEAR(model.output.front().weight, 1.0, 1e-12);
  EXPECT_EQ(model.vdd, 1.8);
  // eight states of probability one eighth: the mean, which the writer also gives as cell_leakage_power
  auto leakage = kit::read_leakage(sample, flop_cell);
  double sum = 0;
  for (const auto& g : leakage.groups) sum += g.value;
  EXPECT_NEAR(model.leakage, sum / leakage.groups.size(), 1e-12);
}

// OPENSTA SESSIONS
namespace {

StaSettings read_settings(const fs::path& dir, const fs::path& liberty = sample) {
  StaSettings s;
  s.liberty = fs::absolute(liberty);
  s.verilog = dir / "register.v";
  s.spef = dir / "register.spef";
  std::ofstream(s.verilog) << write_verilog();
  std::ofstream(s.spef) << write_spef(register_nets());
  return s;
}

}  // namespace

TEST(RegisterSta, InstancesLinkToTheWrittenLiberty) {
  auto dir = scratch("read");
  auto settings = read_settings(dir);
  auto report = run_sta("read", settings, "sta/register_read.tcl", dir, {"links", "annotation"});
  ASSERT_EQ(report.links.size(), 4u);
  for (const auto& link : report.links) EXPECT_TRUE(fs::equivalent(link.file, settings.liberty)) << link.instance << " " << link.file;
  ASSERT_EQ(report.libraries.size(), 1u);
  EXPECT_TRUE(fs::equivalent(report.libraries.front().file, settings.liberty));
  EXPECT_TRUE(link_failures(report, settings.liberty).empty());
  EXPECT_EQ(report.unannotated, 0);
  EXPECT_EQ(report.partially_unannotated, 0);
}

TEST(RegisterSta, SettingsCarryTheLoad) {
  StaSettings s;
  s.liberty = "a.lib";
  s.output_load = 0.00242326111;
  auto text = settings_tcl(s, "sta/register_power.tcl");
  EXPECT_TRUE(contains(text, "set zeflop(output_load) 0.00242326111\n")) << text;
  EXPECT_FALSE(contains(text, "inverter_liberty")) << text;
  EXPECT_TRUE(contains(read_text("sta/register_common.tcl"), "set_load -pin_load $zeflop(output_load) [get_ports q3]"));
  EXPECT_FALSE(contains(read_text("sta/register_common.tcl"), "inverter_liberty"));
}

// A power session at 1.4 V with 2.42 fF on the port: report_net gives q3 its wire and that load, and
// the flop that drives it books the larger load
TEST(RegisterSta, PortLoadReachesReportNet) {
  auto dir = scratch("port_load");
  auto settings = read_settings(dir, "liberty/extracted/tt_025C_1v40/sky130_fd_sc_hd__dfxtp_1.lib");
  settings.period = 4;
  settings.clock_rise = settings.clock_fall = 0.1;
  settings.data_rise = settings.data_fall = 0.05;
  settings.activity = 1;
  settings.output_load = 0.00242;
  auto report = run_sta("power", settings, "sta/register_power.tcl", dir, {"power", "paths", "slews", "nets", "links", "annotation"});
  const double wire = output_net(register_nets()).wire_capacitance() * 1e12;
  EXPECT_NEAR(report.load[3], 0.00392, 1e-9);
  EXPECT_EQ(output_load_failure(report.load[3], wire, settings.output_load), "");
  EXPECT_NE(output_load_failure(report.load[3], wire, 2 * settings.output_load), "");
  EXPECT_GT(report.power.at("ff3").switching, report.power.at("ff2").switching);
  EXPECT_TRUE(link_failures(report, settings.liberty).empty());
  EXPECT_EQ(report.unannotated, 0);
}

TEST(RegisterSta, MissingSpefFails) {
  auto dir = scratch("no_spef");
  auto settings = read_settings(dir);
  settings.spef = dir / "missing.spef";
  try {
    run_sta("read", settings, "sta/register_read.tcl", dir, {"links", "annotation"});
    ADD_FAILURE() << "a missing SPEF was accepted";
  } catch (const std::runtime_error& e) {
    EXPECT_TRUE(contains(e.what(), "missing.spef")) << e.what();
  }
}

// Of two libraries holding dfxtp_1, the instances link to the first read, and power takes the
// cell of the last read, with a warning for every arc that the written Liberty lacks
TEST(RegisterSta, LibraryChoiceOfOpenSta) {
  auto dir = scratch("choice");
  auto kit_lib = kit::open_kit("sky130A").liberty("tt_025C_1v80");
  std::ofstream(dir / "register.v") << write_verilog();

  // every leakage state of the written cell at 1 nW, far from the kit's, so that power shows which cell it read
  auto ours_lib = dir / "ours.lib";
  std::ofstream(ours_lib) << std::regex_replace(read_text(sample), std::regex(R"((leakage_power \(\) \{\s*value : )[0-9.eE+-]+)"),
                                                "$011.0");
  const std::map<std::string, double> duties{{"CLK", 0.5}, {"D", 0.5}, {"Q", 0.5}};
  const double ours = liberty::weighted_leakage(kit::read_leakage(ours_lib, flop_cell), duties) * 1e-9;
  const double kits = liberty::weighted_leakage(kit::read_leakage(kit_lib, flop_cell), duties) * 1e-9;
  ASSERT_NEAR(ours, 1e-9, 1e-15);
  ASSERT_GT(std::abs(ours - kits), 0.1 * kits);

  for (bool ours_first : {true, false}) {
    fs::path first = ours_first ? ours_lib : kit_lib, second = ours_first ? kit_lib : ours_lib;
    std::ofstream(dir / "choice.tcl") << "set zeflop(order) {" << first.string() << " " << second.string() << "}\n"
                                      << "set zeflop(verilog) " << (dir / "register.v").string() << "\n"
                                      << "source " << fs::absolute("tests/cases/register_library_choice.tcl").string() << "\n";
    auto sta = spice::find_on_path("sta");
    ASSERT_TRUE(sta.has_value());
    auto process = spice::run_process({sta->string(), "-no_init", "-no_splash", "-exit", "choice.tcl"}, dir, {}, dir / "choice.log");
    ASSERT_EQ(process.exit_code, 0);
    auto text = read_text(dir / "choice.log");

    std::string first_library = ours_first ? "zeflop_" : "sky130_fd_sc_hd__tt_025C_1v80";
    EXPECT_TRUE(contains(text, "zeflop_link ff0 " + first_library)) << text;
    EXPECT_TRUE(contains(text, "Warning 1111")) << text;
    std::smatch m;
    ASSERT_TRUE(std::regex_search(text, m, std::regex(R"(\S+ \S+ (\S+) \S+ ff0)")));
    EXPECT_NEAR(std::stod(m[1]), ours_first ? kits : ours, 1e-3 * kits) << "ours first: " << ours_first;
  }
}

// BAD INPUT TO THE COMMAND
TEST(RegisterCommand, MissingLibertyFails) {
  auto dir = project_copy("missing_liberty");
  auto run = run_zeflop(dir, "register --lib nowhere.lib --corner tt_025C_1v80 --jobs 1 --report out.md");
  EXPECT_NE(run.status, 0);
  EXPECT_TRUE(contains(run.output, "nowhere.lib is missing")) << run.output;
  EXPECT_FALSE(fs::exists(dir / "out.md"));
}

TEST(RegisterCommand, GarbledLibertyFails) {
  auto dir = project_copy("garbled_liberty");
  auto lib = edited_sample(dir, "            direction : \"input\";", "            direction : \"input\" ; {{");
  auto run = run_zeflop(dir, "register --lib " + lib.string() + " --corner tt_025C_1v80 --jobs 1 --report out.md");
  EXPECT_NE(run.status, 0);
  EXPECT_TRUE(std::regex_search(run.output, std::regex("edited\\.lib:[0-9]+: unexpected '\\{'"))) << run.output;
  EXPECT_FALSE(fs::exists(dir / "out.md"));
  EXPECT_FALSE(fs::exists(dir / "build/cache")) << "nothing may be simulated for a garbled Liberty";
}

TEST(RegisterCommand, OpenStaWarningFails) {
  auto dir = project_copy("sta_warning");
  auto lib = edited_sample(dir, "timing_type : \"rising_edge\";", "timing_type : \"rising_edgy\";");
  auto run = run_zeflop(dir, "register --lib " + lib.string() + " --corner tt_025C_1v80 --jobs 1 --report out.md");
  EXPECT_NE(run.status, 0);
  EXPECT_TRUE(contains(run.output, "Warning")) << run.output;
  EXPECT_TRUE(contains(run.output, "rising_edgy")) << run.output;
  EXPECT_FALSE(fs::exists(dir / "out.md"));
  EXPECT_FALSE(fs::exists(dir / "build/cache")) << "an OpenSTA warning on reading must stop the check before ngspice";
}

// EVERY COMMITTED CORNER
namespace {

std::set<std::string> committed_corners() {
  std::set<std::string> corners;
  for (const auto& entry : fs::directory_iterator("liberty/extracted"))
    if (fs::exists(entry.path() / "sky130_fd_sc_hd__dfxtp_1.lib")) corners.insert(entry.path().filename().string());
  return corners;
}

// The commands that make -n prints for a target, continuation lines joined
std::string make_dry_run(const std::string& target) {
  auto dir = scratch("make_" + target);
  const std::string command = "env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -n --no-print-directory " + target + " > '" +
                              (dir / "out.txt").string() + "' 2>&1";
  if (std::system(command.c_str()) != 0) throw std::runtime_error("make -n " + target + " failed: " + read_text(dir / "out.txt"));
  return std::regex_replace(read_text(dir / "out.txt"), std::regex("\\\\\n\\s*"), "");
}

std::set<std::string> corners_run(const std::string& text, const std::string& report) {
  std::set<std::string> corners;
  const std::regex line("zeflop register --lib build/liberty/extracted/(\\S+)/sky130_fd_sc_hd__dfxtp_1\\.lib --corner (\\S+) --jobs \\S+" + report);
  for (std::sregex_iterator it(text.begin(), text.end(), line), end; it != end; ++it) {
    EXPECT_EQ((*it)[1], (*it)[2]) << it->str();
    corners.insert((*it)[2]);
  }
  return corners;
}

}  // namespace

TEST(RegisterCorners, EveryCommittedCornerHasARegisterCheck) {
  auto committed = committed_corners();
  ASSERT_EQ(committed, (std::set<std::string>{"tt_025C_1v20", "tt_025C_1v40", "tt_025C_1v60", "tt_025C_1v80"}));
  EXPECT_EQ(corners_run(make_dry_run("register"), "\n"), committed);
  EXPECT_EQ(corners_run(make_dry_run("register-reports"), " --report reports/register_\\2\\.md\n"), committed);

  // each corner's check is a part that CI's budget table must hold, and no part is named register alone
  auto ci = std::regex_replace(read_text(".ci/run"), std::regex("\\\\\n\\s*"), "");
  std::smatch budget;
  ASSERT_TRUE(std::regex_search(ci, budget, std::regex("\n\\.ci/budget [^\n]*\n")));
  for (const auto& corner : committed) EXPECT_TRUE(contains(budget.str(), " register:" + corner + " ")) << budget.str();
  EXPECT_FALSE(contains(budget.str(), " register ")) << budget.str();
}

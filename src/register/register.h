#pragma once

#include <array>
#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include "cell/bench.h"
#include "cell/step.h"
#include "spice/engine.h"

namespace zeflop::shift_register {

namespace fs = std::filesystem;

constexpr int flop_count = 4;
const std::string flop_cell = "sky130_fd_sc_hd__dfxtp_1";
const std::string inverter_cell = "sky130_fd_sc_hd__inv_1";
const std::string design = "register";

// PARASITICS
// A node of a net: an instance pin, a top-level port (no instance) or an inner node (index > 0)
struct Node {
  std::string instance, pin;
  int index = 0;
};

struct Resistor {
  Node from, to;
  double ohms = 0;
};

struct Capacitor {
  Node node;
  double farads = 0;   // to ground
};

struct Net {
  std::string name;
  Node driver;
  std::vector<Node> loads;
  std::vector<Capacitor> capacitors;
  std::vector<Resistor> resistors;
  bool ngspice_only = false;   // beyond OpenSTA's ports: in the deck, not in the SPEF or the Verilog
  double wire_capacitance() const;
};

// The register's nets, the one description that both the SPEF and the deck are written from. FF3.Q's
// net q3 ends at an output port; in the deck the load inverter hangs from that port's node.
std::vector<Net> register_nets();
const Net& output_net(const std::vector<Net>& nets);   // the net that FF3.Q drives to its port

std::string spef_node(const Net& net, const Node& node);    // ff0:Q, clk, q0:1
std::string spice_node(const Net& net, const Node& node);   // ff0_q, clk, q0_1
std::string write_spef(const std::vector<Net>& nets);
std::string spice_parasitics(const std::vector<Net>& nets);

// Gate-level netlist for OpenSTA: the four flops alone. The clock and data drivers are left out,
// because OpenSTA takes the clock as ideal and D from an input port, and the load inverter is
// given as a pin load on FF3.Q's port, because the kit ships inv_1 tables at 1.8 V only.
std::string write_verilog();

// BENCH
// The ideal clock rises at edge m at (m + 1) period. D holds 0 through the flush edges, then
// changes after edge flush_edges - 1 and every `every` edges after it; power is averaged over
// window_edges periods from a quarter period before edge window_first
constexpr double period = 4e-9;
// FF0.D's pattern source moves this long after the clock source. The two clock inverters delay CK
// by nearly 0.5 ns at 1.2 V, so a source 0.5 ns after the clock's put FF0.D inside FF0's hold
// window (53 ps after CK, measured) and pushed its CK to Q out by about 0.37 ns
constexpr double data_delay = 3 * period / 8;
constexpr double data_margin = period / 8;   // FF0.D moves at least this long after CK at FF0 and before the next
constexpr double source_edge = 20e-12;  // 0 to 100% of the ideal clock and pattern sources
constexpr int flush_edges = 6;
constexpr int window_first = 14;
constexpr int window_edges = 16;
constexpr int last_edge = window_first + window_edges - 1;

struct Pattern {
  std::string name;      // "12.5%"
  std::string tag;       // "12_5", for file and table names
  int every = 0;         // D changes on one cycle in `every`
  double activity = 0;   // transitions per clock period
};
const std::vector<Pattern>& patterns();

double edge_time(int edge);                        // the ideal clock source's rising edge
bool data_changes_after(int edge, int every);
std::vector<bool> captured_data(int every);        // D at FF0 as edge m captures it, m = 0 .. last_edge
bool output_after(int flop, int edge, int every);  // Q of a flop after an edge, for edge >= flop

spice::Table bench_table(const cell::Setup& setup, const fs::path& inverter_netlist, const std::vector<Net>& nets,
                         const Pattern& pattern);

struct BenchResult {
  std::array<double, flop_count> power{};                  // W, each flop's supply
  double total = 0;                                        // W
  std::array<double, flop_count> clock_rise{}, clock_fall{};   // s, 20% to 80% at each CK pin
  double data_rise = 0, data_fall = 0;                     // s, at FF0.D
  std::array<double, flop_count - 1> arrival_rise{}, arrival_fall{};   // s, CK at FF k - 1 to D at FF k
  double data_phase = 0;                                   // s, CK at FF0 to FF0.D, both at 50%
  double load_charge = 0;                                  // C, into the load inverter's A over a Q3 rise
  double load = 0;                                         // F, that charge over the supply
  double end_current = 0;                                  // A, largest flop supply current at a half period's end
  int samples = 0;                                         // Q samples read back
};

// The register bench in the transient step study: the 100% pattern, its power, slews, arrivals and load
cell::StudyBench study_bench(const fs::path& inverter_netlist);

// The load inverter's input charge is integrated from a quarter period before the first edge in
// the power window that makes FF3.Q rise to a quarter period before the next edge
struct Window {
  double from = 0, to = 0;   // s
};
Window load_window(const Pattern& pattern);

// Charge over swing; throws unless the charge and the supply are positive figures
double load_capacitance(double charge, double vdd);

// Throws when a Q sample misses the level the pattern names
BenchResult read_bench(const spice::Values& values, const Pattern& pattern, double vdd);

double mean(const std::array<double, flop_count>& values);

// Why FF0.D's phase against CK at FF0 is not usable (within data_margin of either CK rise, or
// not finite); empty when it is
std::string data_phase_problem(double phase);

// GATES
struct Comparison {
  std::string name;
  double value = 0, reference = 0;   // OpenSTA, ngspice
  double bound = 0;                  // relative
  double error() const { return (value - reference) / reference; }
  bool pass() const { return std::abs(error()) <= bound; }
};

// The comparison with the largest error magnitude; the first of equal ones
const Comparison& worst(const std::vector<Comparison>& comparisons);

}  // namespace zeflop::shift_register

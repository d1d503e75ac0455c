#include <algorithm>
#include <sstream>

#include <fmt/format.h>

#include "register/check.h"
#include "report/report.h"

namespace zeflop::shift_register {

namespace {

using report::table_row;
using report::table_rule;

constexpr double ps = 1e12, uw = 1e6, pw = 1e12, ff = 1e15;

std::string percent(double value) { return fmt::format("{:+.2f}%", 100 * value); }
std::string fixed(double value, int digits) { return fmt::format("{:.{}f}", value, digits); }

std::string node_list(const Net& net, const std::vector<Node>& nodes) {
  std::string out;
  for (const auto& n : nodes) out += (out.empty() ? "" : ", ") + spef_node(net, n);
  return out;
}

std::string resistors(const Net& net) {
  std::string out;
  for (const auto& r : net.resistors) out += (out.empty() ? "" : ", ") + fmt::format("{:g}", r.ohms);
  return out;
}

}  // namespace

std::string register_report(const CheckResult& r, const std::string& command, const std::string& commit) {
  std::ostringstream out;
  const PatternOutcome& full = r.outcomes.back();
  const PatternOutcome& eighth = r.outcomes.front();

  out << fmt::format("# 4-bit register of {} at {}\n\n", flop_cell, r.corner);
  out << fmt::format("Made by `{}` at commit {}. Every figure below is from that run.\n\n", command, commit);
  out << fmt::format("The register is four extracted {} in a chain (FF0.Q to FF1.D and so on), each on its own supply source "
                     "at the corner's {:.2f} V, so that each flop's supply current is measured alone. An ideal clock source "
                     "drives the CK pins through two kit {} (extracted netlist), an ideal pattern source drives FF0.D through "
                     "a third, and a fourth hangs at the end of FF3.Q's net as its load. The drivers and the load inverter "
                     "share a supply of their own, also at {:.2f} V. ngspice power is each flop's supply current times VDD, "
                     "averaged over whole pattern repeats and summed over the four flops.\n\n",
                     flop_cell, r.vdd, inverter_cell, r.vdd);
  const StaLibrary& library = full.sta.libraries.front();
  out << fmt::format("OpenSTA reads one Liberty, the one under test ({}, library {}), and a gate-level netlist of the four "
                     "flops alone, in which FF3.Q's net q3 ends at an output port. Its clock is ideal and D comes from an "
                     "input port wired to FF0.D, so the netlist leaves out the clock inverters and the data driver. The slews "
                     "that ngspice measures at the flop pins are given to OpenSTA, the CK slews through set_clock_transition "
                     "and D's through set_input_transition. The load inverter is given as set_load -pin_load on the port q3, "
                     "at its input capacitance measured in the same run ({:.4f} fF at 100%, below).\n\n",
                     fs::proximate(r.liberty).string(), library.name, full.bench.load * ff);

  // BENCH
  double mean_current = 0;
  for (const auto& o : r.outcomes)
    for (double p : o.bench.power) mean_current = std::max(mean_current, p / r.vdd);
  double end_current = std::max(eighth.bench.end_current, full.bench.end_current);
  out << "## Bench\n\n";
  out << table_row({"choice", "value", "reason"}) << table_rule(3);
  const std::string tail = fmt::format("The largest flop supply current in the last 0.1 ns of a half period is {:.1f} nA, "
                                       "{:.3f}% of the largest flop's mean current.",
                                       end_current * 1e9, 100 * end_current / mean_current);
  const bool settled = end_current < 0.01 * mean_current;
  out << table_row({"clock period", fmt::format("{:g} ns", period * 1e9),
                    settled ? "the same at every corner. Every edge's supply current settles within its half period, as in the "
                              "arc bench's event windows. " + tail
                            : "the same at every corner. At this corner the supply current has not settled at the end of a "
                              "half period, so events overlap as they never do in the arc bench's slots. The power figures "
                              "are averages over whole pattern repeats and hold either way. " + tail});
  out << table_row({"data phase",
                    fmt::format("FF0.D moves {:.0f} ps after CK at FF0", full.bench.data_phase * ps),
                    fmt::format("D changes while CK is high, at least an eighth of a period from either CK rise at FF0, as "
                                "the chain's own D pins do (FF1.D moves "
                                "{:.0f} to {:.0f} ps after CK at FF0)",
                                std::min(full.bench.arrival_rise[0], full.bench.arrival_fall[0]) * ps,
                                std::max(full.bench.arrival_rise[0], full.bench.arrival_fall[0]) * ps)});
  out << table_row({"patterns", "D changes on one cycle in eight (12.5%) and on every cycle (100%)",
                    "the two data activities of the power gate"});
  out << table_row({"flush", fmt::format("D holds 0 for the first {} edges", flush_edges),
                    "every flop holds a defined value before the pattern starts"});
  out << table_row({"window", fmt::format("{} periods from a quarter period before edge {}", window_edges, window_first),
                    "whole pattern repeats (at 12.5% two repeats of eight cycles, one rise and one fall of every D), after "
                    "FF3 has toggled in the pattern"});
  out << table_row({"transient step", r.step, "the step study's setting of the register bench in decks/steps.toml"});
  out << fmt::format("\nQ of every flop is read back just before every edge from edge {} on ({} samples a run), and every "
                     "sample lies within 10% of the rail that the pattern names.\n\n",
                     flop_count, full.bench.samples);

  out << "### Nets and parasitics\n\n";
  out << "The SPEF that OpenSTA reads and the deck's resistors and capacitors are written from one table of nets. The "
         "load inverter's output net is in the deck alone, and in the deck its A pin hangs from q3's port node through "
         "a zero-volt source, vload.\n\n";
  out << table_row({"net", "driver", "loads", "wire capacitance (fF)", "resistors (ohm)", "read by"}) << table_rule(6);
  for (const auto& net : r.nets)
    out << table_row({net.name, spef_node(net, net.driver), node_list(net, net.loads), fmt::format("{:g}", net.wire_capacitance() * ff),
                      resistors(net), net.ngspice_only ? "ngspice" : "ngspice and OpenSTA"});

  // LOAD
  out << "\n### Load on FF3.Q\n\n";
  out << "The load inverter's input capacitance is the charge through vload over a Q3 rise divided by the supply. The "
         "charge is integrated from a quarter period before the first edge in the power window that makes Q3 rise to a "
         "quarter period before the next edge, so Q3 is settled at both ends. Each pattern's OpenSTA session takes its own "
         "run's figure, and report_net must give q3 a total capacitance of its SPEF wire capacitance and that pin load.\n\n";
  out << table_row({"pattern", "window (ns)", "charge (fC)", "capacitance (fF)", "set_load -pin_load (library units)",
                    "q3 wire (fF)", "q3 total in report_net (fF)"});
  out << table_rule(7);
  const double q3_wire = output_net(r.nets).wire_capacitance();
  for (const auto& o : r.outcomes) {
    const Window w = load_window(o.pattern);
    out << table_row({o.pattern.name, fmt::format("{:g} to {:g}", w.from * 1e9, w.to * 1e9), fixed(o.bench.load_charge * 1e15, 4),
                      fixed(o.bench.load * ff, 4), fmt::format("{:.9g}", o.settings.output_load), fmt::format("{:g}", q3_wire * ff),
                      fixed(o.sta.load[flop_count - 1] / library_capacitance(1.0, r.units) * ff, 4)});
  }

  // POWER
  out << "\n## Power\n\n";
  out << "OpenSTA's figures are the sum of the four flops' report_power, with set_power_activity on the data input at "
         "0.125 and 1.0 transitions per clock period.\n\n";
  out << table_row({"pattern", "ngspice (uW)", "OpenSTA internal (uW)", "switching (uW)", "leakage (pW)", "OpenSTA total (uW)",
                    "error", fmt::format("gate ({:g}%)", 100 * power_bound)});
  out << table_rule(8);
  for (const auto& o : r.outcomes) {
    InstancePower sum;
    for (const auto& [name, p] : o.sta.power) {
      if (name.rfind("ff", 0) != 0) continue;
      sum.internal += p.internal;
      sum.switching += p.switching;
      sum.leakage += p.leakage;
    }
    out << table_row({o.pattern.name, fixed(o.bench.total * uw, 3), fixed(sum.internal * uw, 3), fixed(sum.switching * uw, 3),
                      fixed(sum.leakage * pw, 2), fixed(sum.total() * uw, 3), percent(o.power.error()),
                      o.power.pass() ? "pass" : "miss"});
  }
  out << "\nPer flop, in uW:\n\n";
  std::vector<std::string> head{"pattern"};
  for (int k = 0; k < flop_count; ++k) {
    head.push_back(fmt::format("FF{} ngspice", k));
    head.push_back(fmt::format("FF{} OpenSTA", k));
  }
  out << table_row(head) << table_rule(head.size());
  for (const auto& o : r.outcomes) {
    std::vector<std::string> cells{o.pattern.name};
    for (int k = 0; k < flop_count; ++k) {
      cells.push_back(fixed(o.bench.power[k] * uw, 3));
      cells.push_back(fixed(o.sta.power.at(fmt::format("ff{}", k)).total() * uw, 3));
    }
    out << table_row(cells);
  }

  // ARRIVALS
  out << "\n## Arrivals\n\n";
  out << "CK at the launching flop's pin to D at the next flop, both at 50%, from the 100% run. OpenSTA's clock is ideal, "
         "so its arrival at D is the launching flop's CK-to-Q delay and the Q net's wire delay. The SDF is written by the "
         "OpenSTA session that read the SPEF and read back by a second session without it.\n\n";
  out << table_row({"path", "ngspice (ps)", "OpenSTA with SPEF (ps)", "error", fmt::format("gate ({:g}%)", 100 * arrival_bound),
                    "OpenSTA from SDF (ps)", "SDF less SPEF (ps)"});
  out << table_rule(7);
  for (std::size_t i = 0; i < r.arrivals.size(); ++i) {
    const auto& c = r.arrivals[i];
    out << table_row({c.name.substr(std::string("arrival at ").size()), fixed(c.reference * ps, 2), fixed(c.value * ps, 2),
                      percent(c.error()), c.pass() ? "pass" : "miss", fixed(r.sdf_arrivals[i] * ps, 3),
                      fixed((r.sdf_arrivals[i] - c.value) * ps, 4)});
  }
  const Comparison& worst_arrival = worst(r.arrivals);
  out << fmt::format("\nThe worst is {}, {} from ngspice. The Q nets' wire delay in OpenSTA's timed paths is {:.3f} "
                     "ps, from the SPEF, and OpenSTA finds {} drivers without parasitics. The 12.5% run gives arrivals within "
                     "{:.2f} ps of the 100% run.\n",
                     worst_arrival.name.substr(std::string("arrival at ").size()), percent(worst_arrival.error()), full.sta.rise[0].wire * 1e3, full.sta.unannotated,
                     [&] {
                       double most = 0;
                       for (int k = 0; k < flop_count - 1; ++k)
                         most = std::max({most, std::abs(eighth.bench.arrival_rise[k] - full.bench.arrival_rise[k]),
                                          std::abs(eighth.bench.arrival_fall[k] - full.bench.arrival_fall[k])});
                       return most * ps;
                     }());

  // SLEWS
  out << "\n## Slews given to OpenSTA\n\n";
  out << "Slews are 20% to 80% times, which is what the Liberty's transition means with its 20/80 thresholds. The CK "
         "slew given is the mean over the four CK pins.\n\n";
  out << table_row({"pattern", "CK rise (ps)", "CK fall (ps)", "CK spread over the pins (ps)", "D rise at FF0 (ps)",
                    "D fall at FF0 (ps)"});
  out << table_rule(6);
  for (const auto& o : r.outcomes) {
    double spread = 0;
    for (int k = 0; k < flop_count; ++k)
      for (int j = 0; j < flop_count; ++j)
        spread = std::max({spread, std::abs(o.bench.clock_rise[k] - o.bench.clock_rise[j]),
                           std::abs(o.bench.clock_fall[k] - o.bench.clock_fall[j])});
    out << table_row({o.pattern.name, fixed(o.settings.clock_rise * 1e3, 2), fixed(o.settings.clock_fall * 1e3, 2),
                      fixed(spread * ps, 3), fixed(o.settings.data_rise * 1e3, 2), fixed(o.settings.data_fall * 1e3, 2)});
  }

  // HAND CALCULATION
  out << "\n## Hand calculation at 100%\n\n";
  out << "Each flop's OpenSTA power is rebuilt from the Liberty tables with OpenSTA's own slews and loads. The CK internal "
         "power is the held and toggling groups' rise table at the CK rise slew and fall table at the CK fall slew, "
         "averaged, each group weighted by the probability of its when string (one half each), times two transitions "
         "per period. The Q arc's rise table is read at the CK rise slew and its fall table at the CK fall slew, both at "
         "the Q net's load, averaged and taken once per Q transition. D's tables are read at D's own rise and fall slews. "
         "Switching is CL VDD^2 / 2 per transition of Q, and leakage is the mean of the eight states, each of which has "
         "probability one eighth. Tables are interpolated linearly in each axis and extrapolated from the last interval, as "
         "OpenSTA does.\n\n";
  out << table_row({"flop", "D slews (ps)", "Q load (fF)", "CK (uW)", "Q arc (uW)", "D (uW)", "internal, hand / OpenSTA (uW)",
                    "error", "switching, hand / OpenSTA (uW)", "error", "leakage, hand / OpenSTA (pW)", "error"});
  out << table_rule(12);
  for (const auto& h : r.hand) {
    auto err = [](double a, double b) { return fmt::format("{:+.4f}%", 100 * (a - b) / b); };
    out << table_row({h.instance, fmt::format("{:.2f} / {:.2f}", h.at.data_rise * 1e3, h.at.data_fall * 1e3),
                      fixed(h.at.load * 1e3, 4), fixed(h.hand.clock * uw, 4), fixed(h.hand.output * uw, 4), fixed(h.hand.data * uw, 4),
                      fmt::format("{:.4f} / {:.4f}", h.hand.internal() * uw, h.sta.internal * uw), err(h.hand.internal(), h.sta.internal),
                      fmt::format("{:.4f} / {:.4f}", h.hand.switching * uw, h.sta.switching * uw), err(h.hand.switching, h.sta.switching),
                      fmt::format("{:.4f} / {:.4f}", h.hand.leakage * pw, h.sta.leakage * pw), err(h.hand.leakage, h.sta.leakage)});
  }
  out << fmt::format(
      "\nThe CK slews are those set on the clock ({:.2f} ps rise, {:.2f} ps fall). A factor of 2 in one activity moves its "
      "part by the whole part, so the tolerance must lie below the smallest part's share of its component. That is {}, "
      "{:.2f}% of the internal power, so we compare every component within {:g}%. The hand calculation reads OpenSTA's "
      "figures to nine digits, so rounding stays far below that.\n",
      full.settings.clock_rise * 1e3, full.settings.clock_fall * 1e3, r.smallest_part, 100 * r.smallest_share,
      100 * hand_tolerance);

  // CONVENTIONS
  out << "\n## OpenSTA conventions\n\n";
  out << "- set_power_activity -activity counts transitions per clock period (of the fastest clock when none is named), "
         "so one D change on one cycle in eight is 0.125 and a change on every cycle is 1.0. The duty is the probability "
         "of the high level, 0.5 here. A register's Q takes D's activity and duty.\n";
  out << "- An input pin's internal power reads each edge's table at the pin's own slew of that edge, averages the two "
         "edges and multiplies by the pin's transitions per second and the when string's probability. For a pin on an "
         "ideal clock the slew is the clock's set_clock_transition of that edge, not a propagated one.\n";
  out << "- An output pin's internal power reads each output edge's table at the related pin's slew of the matching edge "
         "for a positive-unate or non-unate arc (the opposite edge for a negative-unate one) and the output's total net "
         "capacitance, averages the two edges and multiplies by the output's transitions per second. The Q fall table is "
         "therefore read at the CK fall slew, although Q falls on a CK rise.\n";
  out << "- The load of the Q arc's power and of switching is the net's pin capacitance plus the SPEF's wire "
         "capacitance, with the larger of an input pin's rise and fall capacitance. On q3 the pin capacitance is the "
         "pin load set on the port.\n";
  out << "- Of two libraries that hold the same cell, the instances link to the one read first, but timing and power use "
         "the one read last, and each remap warns about every arc that one cell lacks (the kit's dfxtp_1 has setup, hold and "
         "width arcs that the written Liberty lacks). The kit ships typical tables at 1.8 V only, so the check reads no kit "
         "Liberty at all, and the load inverter stands in OpenSTA as a pin load on the port.\n";

  out << "\n## Library links\n\n";
  out << fmt::format("Every session read the Liberty under test alone, library {} ({}), and linked every instance to it.\n\n",
                     library.name, fs::proximate(library.file).string());
  out << table_row({"instance", "cell", "library", "file"}) << table_rule(4);
  for (const auto& link : full.sta.links)
    out << table_row({link.instance, link.cell, link.library, fs::proximate(link.file).string()});

  // FIGURES
  out << "\n## Benchmark\n\n";
  out << fmt::format("Figures of the last check whose {} ngspice tables all started from an empty cache, run with --jobs {}. "
                     "CPU time is that of the child processes as the operating system counts it.\n\n",
                     r.tables, r.benchmark.jobs);
  out << table_row({"figure", "value"}) << table_rule(2);
  out << table_row({"ngspice CPU time (s)", fixed(r.benchmark.ngspice_cpu, 1)});
  out << table_row({"OpenSTA CPU time (s)", fixed(r.benchmark.sta_cpu, 1)});
  out << table_row({"wall time (s)", fixed(r.benchmark.wall, 1)});
  return out.str();
}

}  // namespace zeflop::shift_register

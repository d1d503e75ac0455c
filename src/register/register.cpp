#include "register/register.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <set>
#include <stdexcept>

#include <fmt/format.h>

namespace zeflop::shift_register {

namespace {

std::string num(double value) { return fmt::format("{:.9g}", value); }

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

Node pin(const std::string& instance, const std::string& name) { return {instance, name, 0}; }
Node port(const std::string& name) { return {"", name, 0}; }
Node inner(int index) { return {"", "", index}; }

std::string flop(int k) { return fmt::format("ff{}", k); }

const std::string load_instance = "load";   // the deck's load inverter on FF3.Q
const std::string load_pin = "load_a";       // its A pin, behind vload

// Instances of the gate-level netlist
std::vector<std::string> flops() {
  std::vector<std::string> list;
  for (int k = 0; k < flop_count; ++k) list.push_back(flop(k));
  return list;
}

bool is_port(const Node& node) { return node.instance.empty() && node.index == 0; }

}  // namespace

// PARASITICS
double Net::wire_capacitance() const {
  double sum = 0;
  for (const auto& c : capacitors) sum += c.farads;
  return sum;
}

std::vector<Net> register_nets() {
  std::vector<Net> nets;

  // The clock trunk passes the four CK pins in turn, a tap to each
  Net clock{"clk", port("clk"), {}, {}, {}};
  for (int k = 0; k < flop_count; ++k) {
    clock.loads.push_back(pin(flop(k), "CLK"));
    clock.capacitors.push_back({inner(k + 1), 2e-15});
    clock.resistors.push_back({k == 0 ? port("clk") : inner(k), inner(k + 1), 25});
    clock.resistors.push_back({inner(k + 1), pin(flop(k), "CLK"), 10});
  }
  nets.push_back(clock);

  nets.push_back({"d", port("d"), {pin("ff0", "D")}, {{inner(1), 1e-15}},
                  {{port("d"), inner(1), 10}, {inner(1), pin("ff0", "D"), 10}}});

  for (int k = 0; k < flop_count; ++k) {
    std::string name = fmt::format("q{}", k);
    Node load = k + 1 < flop_count ? pin(flop(k + 1), "D") : port(name);
    nets.push_back({name, pin(flop(k), "Q"), {load}, {{inner(1), 0.75e-15}, {inner(2), 0.75e-15}},
                    {{pin(flop(k), "Q"), inner(1), 10}, {inner(1), inner(2), 10}, {inner(2), load, 10}}});
  }

  Net q_bar{"q_bar", pin(load_instance, "Y"), {port("q_bar")}, {{inner(1), 0.5e-15}},
            {{pin(load_instance, "Y"), inner(1), 10}, {inner(1), port("q_bar"), 10}}};
  q_bar.ngspice_only = true;
  nets.push_back(q_bar);
  return nets;
}

const Net& output_net(const std::vector<Net>& nets) {
  for (const auto& net : nets)
    if (net.driver.instance == flop(flop_count - 1) && net.driver.pin == "Q") {
      if (net.ngspice_only || net.loads.size() != 1 || !is_port(net.loads.front()))
        throw std::runtime_error("net " + net.name + " of FF3.Q does not end at a port alone");
      return net;
    }
  throw std::runtime_error("no net of the register is driven by FF3.Q");
}

std::string spef_node(const Net& net, const Node& node) {
  if (node.index > 0) return fmt::format("{}:{}", net.name, node.index);
  if (node.instance.empty()) return node.pin;
  return node.instance + ":" + node.pin;
}

std::string spice_node(const Net& net, const Node& node) {
  if (node.index > 0) return fmt::format("{}_{}", net.name, node.index);
  if (node.instance.empty()) return node.pin;
  return lower(node.instance + "_" + node.pin);
}

std::string write_spef(const std::vector<Net>& nets) {
  std::string out;
  out += "*SPEF \"IEEE 1481-1998\"\n";
  out += "*DESIGN \"" + design + "\"\n";
  out += "*DATE \"\"\n*VENDOR \"zeflop\"\n*PROGRAM \"zeflop register\"\n*VERSION \"1\"\n";
  out += "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n";
  out += "*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n";

  out += "*PORTS\n";
  for (const auto& net : nets) {
    if (net.ngspice_only) continue;
    if (is_port(net.driver)) out += net.driver.pin + " I\n";
    for (const auto& load : net.loads)
      if (is_port(load)) out += load.pin + " O\n";
  }

  auto cell_of = [](const std::string& instance) {
    for (const auto& name : flops())
      if (name == instance) return flop_cell;
    throw std::runtime_error("no instance " + instance + " in the register's netlist");
  };
  auto connection = [&](const Net& net, const Node& node, bool driver) {
    if (is_port(node)) return fmt::format("*P {} {}\n", node.pin, driver ? "I" : "O");
    return fmt::format("*I {} {} *D {}\n", spef_node(net, node), driver ? "O" : "I", cell_of(node.instance));
  };

  for (const auto& net : nets) {
    if (net.ngspice_only) continue;
    out += fmt::format("\n*D_NET {} {:.6g}\n*CONN\n", net.name, net.wire_capacitance() * 1e15);
    out += connection(net, net.driver, true);
    for (const auto& load : net.loads) out += connection(net, load, false);
    out += "*CAP\n";
    for (std::size_t i = 0; i < net.capacitors.size(); ++i)
      out += fmt::format("{} {} {:.6g}\n", i + 1, spef_node(net, net.capacitors[i].node), net.capacitors[i].farads * 1e15);
    out += "*RES\n";
    for (std::size_t i = 0; i < net.resistors.size(); ++i) {
      const auto& r = net.resistors[i];
      out += fmt::format("{} {} {} {:.6g}\n", i + 1, spef_node(net, r.from), spef_node(net, r.to), r.ohms);
    }
    out += "*END\n";
  }
  return out;
}

std::string spice_parasitics(const std::vector<Net>& nets) {
  std::string out;
  for (const auto& net : nets) {
    out += fmt::format("* {}{}\n", net.name, net.ngspice_only ? " (ngspice only)" : "");
    for (std::size_t i = 0; i < net.resistors.size(); ++i) {
      const auto& r = net.resistors[i];
      out += fmt::format("r_{}_{} {} {} {}\n", net.name, i + 1, spice_node(net, r.from), spice_node(net, r.to), num(r.ohms));
    }
    for (std::size_t i = 0; i < net.capacitors.size(); ++i)
      out += fmt::format("c_{}_{} {} 0 {}\n", net.name, i + 1, spice_node(net, net.capacitors[i].node),
                         num(net.capacitors[i].farads));
  }
  if (!out.empty()) out.pop_back();
  return out;
}

std::string write_verilog() {
  const auto nets = register_nets();
  std::map<std::string, std::map<std::string, std::string>> pins;   // instance, pin, net
  std::vector<std::pair<std::string, bool>> ports;                   // name, input
  auto connect = [&](const Net& net, const Node& node, bool driver) {
    if (is_port(node))
      ports.push_back({node.pin, driver});
    else
      pins[node.instance][node.pin] = net.name;
  };
  for (const auto& net : nets) {
    if (net.ngspice_only) continue;
    connect(net, net.driver, true);
    for (const auto& load : net.loads) connect(net, load, false);
  }

  std::string out = "module " + design + " (";
  for (std::size_t i = 0; i < ports.size(); ++i) out += (i ? ", " : "") + ports[i].first;
  out += ");\n";
  for (const auto& [name, input] : ports) out += fmt::format("  {} {};\n", input ? "input" : "output", name);
  std::set<std::string> port_names;
  for (const auto& p : ports) port_names.insert(p.first);
  for (const auto& net : nets)
    if (!net.ngspice_only && !port_names.count(net.name)) out += "  wire " + net.name + ";\n";
  for (const auto& name : flops()) {
    out += fmt::format("  {} {} (", flop_cell, name);
    std::string list;
    for (const auto& [pin_name, net] : pins.at(name)) list += fmt::format("{}.{}({})", list.empty() ? "" : ", ", pin_name, net);
    out += list + ");\n";
  }
  return out + "endmodule\n";
}

// BENCH
const std::vector<Pattern>& patterns() {
  static const std::vector<Pattern> list = {{"12.5%", "12_5", 8, 0.125}, {"100%", "100", 1, 1.0}};
  return list;
}

double edge_time(int edge) { return (edge + 1) * period; }

bool data_changes_after(int edge, int every) {
  int first = flush_edges - 1;
  return edge >= first && (edge - first) % every == 0;
}

std::vector<bool> captured_data(int every) {
  std::vector<bool> data;
  bool level = false;
  for (int m = 0; m <= last_edge; ++m) {
    data.push_back(level);
    if (data_changes_after(m, every)) level = !level;
  }
  return data;
}

bool output_after(int flop_index, int edge, int every) {
  if (edge < flop_index || edge > last_edge) throw std::out_of_range("no defined Q at that edge");
  return captured_data(every)[edge - flop_index];
}

Window load_window(const Pattern& pattern) {
  const int last = flop_count - 1;
  for (int e = window_first; e < last_edge; ++e)
    if (output_after(last, e, pattern.every) && !output_after(last, e - 1, pattern.every))
      return {edge_time(e) - period / 4, edge_time(e + 1) - period / 4};
  throw std::runtime_error(fmt::format("pattern {} makes FF3.Q rise at no edge of the window", pattern.name));
}

double load_capacitance(double charge, double vdd) {
  if (!(vdd > 0) || !std::isfinite(vdd)) throw std::runtime_error(fmt::format("supply {} V is not a positive figure", vdd));
  if (!(charge > 0) || !std::isfinite(charge))
    throw std::runtime_error(fmt::format("the load inverter's input charge over a Q3 rise, {} C, is not a positive figure", charge));
  return charge / vdd;
}

spice::Table bench_table(const cell::Setup& setup, const fs::path& inverter_netlist, const std::vector<Net>& nets,
                         const Pattern& pattern) {
  const double vdd = setup.corner.vdd;
  spice::Table table;
  table.name = fmt::format("{}.{}.{}.register.{}", flop_cell, setup.netlist_kind, setup.corner.name, pattern.tag);
  table.deck_template = setup.decks / "register.sp";
  table.vars = {
      {"cell", flop_cell},
      {"corner", setup.corner.name},
      {"models", setup.kit.fet_models(setup.corner.process)},
      {"process", setup.corner.process},
      {"netlist", fs::absolute(setup.netlist).string()},
      {"inverter_netlist", fs::absolute(inverter_netlist).string()},
      {"inverter", inverter_cell},
      {"temp", num(setup.corner.temp)},
      {"vdd", num(vdd)},
      {"period", num(period)},
      {"edge", num(source_edge)},
      {"step", num(cell::bench_step(setup, "register").cap(source_edge))},
      {"step_options", cell::bench_step(setup, "register").options()},
      {"stop", num(edge_time(last_edge + 1))},
  };

  // SUPPLIES AND INSTANCES
  std::map<std::string, std::string> node_of;   // "ff0:CLK" -> spice node
  for (const auto& net : nets) {
    node_of[spef_node(net, net.driver)] = spice_node(net, net.driver);
    for (const auto& load : net.loads) node_of[spef_node(net, load)] = spice_node(net, load);
  }
  node_of[load_instance + ":A"] = load_pin;
  const Net& output = output_net(nets);
  table.vars["output_port"] = spice_node(output, output.loads.front());
  table.vars["load_pin"] = load_pin;
  auto instance_line = [&](const std::string& name, const std::string& cell, const fs::path& netlist, const std::string& supply) {
    std::string line = "x" + name;
    for (const auto& p : cell::subckt_ports(netlist, cell)) {
      std::string node;
      if (p == "VPWR" || p == "VPB") {
        node = supply;
      } else if (p == "VGND" || p == "VNB") {
        node = "0";
      } else {
        auto it = node_of.find(name + ":" + p);
        if (it == node_of.end()) throw std::runtime_error(fmt::format("pin {} of {} is on no net of the register", p, name));
        node = it->second;
      }
      line += " " + node;
    }
    return line + " " + cell;
  };
  std::string supplies, lines;
  for (int k = 0; k < flop_count; ++k) {
    supplies += fmt::format("vsup{} vpwr{} 0 {{vdd}}\n", k, k);
    lines += instance_line(flop(k), flop_cell, setup.netlist, fmt::format("vpwr{}", k)) + "\n";
  }
  lines += instance_line(load_instance, inverter_cell, inverter_netlist, "vdrv");
  supplies.pop_back();
  table.vars["supplies"] = supplies;
  table.vars["instances"] = lines;
  table.vars["parasitics"] = spice_parasitics(nets);

  // DATA PATTERN
  // The source drives FF0.D through a kit inverter, so it starts high for D = 0
  std::string pwl = "0 {vdd}";
  bool high = true;
  for (int m = 0; m <= last_edge; ++m) {
    if (!data_changes_after(m, pattern.every)) continue;
    double t = edge_time(m) + data_delay;
    pwl += fmt::format(" {} {} {} {}", num(t), high ? "{vdd}" : "0", num(t + 20e-12), high ? "0" : "{vdd}");
    high = !high;
  }
  table.vars["pattern"] = pwl;

  // MEASURES
  const double from = edge_time(window_first) - period / 4, to = from + window_edges * period;
  const std::string low = num(setup.slew_low * vdd), high_level = num(setup.slew_high * vdd);
  const std::string half = num(setup.delay_threshold * vdd);
  std::string m;
  auto add = [&](const std::string& name, const std::string& body) {
    m += "meas tran " + name + " " + body + "\n";
    table.results.push_back(name);
  };
  for (int k = 0; k < flop_count; ++k) add(fmt::format("i_{}", k), fmt::format("avg i(vsup{}) from={} to={}", k, num(from), num(to)));

  // supply current at the end of both half periods of a cycle inside the window
  const int settle_edge = window_first + 8;
  for (int k = 0; k < flop_count; ++k) {
    double high_end = edge_time(settle_edge) + period / 2, low_end = edge_time(settle_edge + 1);
    add(fmt::format("end_high_{}", k), fmt::format("avg i(vsup{}) from={} to={}", k, num(high_end - 0.1e-9), num(high_end)));
    add(fmt::format("end_low_{}", k), fmt::format("avg i(vsup{}) from={} to={}", k, num(low_end - 0.1e-9), num(low_end)));
  }

  auto slew = [&](const std::string& name, const std::string& node, bool rise) {
    const std::string& a = rise ? low : high_level;
    const std::string& b = rise ? high_level : low;
    const char* dir = rise ? "rise" : "fall";
    add(name, fmt::format("trig v({}) val={} {}=1 td={} targ v({}) val={} {}=1 td={}", node, a, dir, num(from), node, b, dir, num(from)));
  };
  // the load inverter's input charge over a Q3 rise
  const Window load = load_window(pattern);
  add("load_charge", fmt::format("integ i(vload) from={} to={}", num(load.from), num(load.to)));

  const Net& clock_net = nets.front();
  for (int k = 0; k < flop_count; ++k) {
    std::string node = spice_node(clock_net, pin(flop(k), "CLK"));
    slew(fmt::format("ck_rise_{}", k), node, true);
    slew(fmt::format("ck_fall_{}", k), node, false);
  }
  slew("d_rise", "ff0_d", true);
  slew("d_fall", "ff0_d", false);

  // CK at the launching flop to D at the next, at the first edge in the window that launches each direction
  for (int k = 1; k < flop_count; ++k) {
    for (bool rise : {true, false}) {
      int edge = -1;
      for (int e = window_first; e <= last_edge && edge < 0; ++e)
        if (output_after(k - 1, e, pattern.every) == rise && output_after(k - 1, e - 1, pattern.every) != rise) edge = e;
      if (edge < 0) throw std::runtime_error(fmt::format("pattern {} launches no {} at ff{} in the window", pattern.name, rise ? "rise" : "fall", k - 1));
      double t = edge_time(edge) - period / 4;
      add(fmt::format("arrival_{}_{}", rise ? "rise" : "fall", k),
          fmt::format("trig v(ff{}_clk) val={} rise=1 td={} targ v(ff{}_d) val={} {}=1 td={}", k - 1, half, num(t), k, half,
                      rise ? "rise" : "fall", num(t)));
    }
  }
  for (int e = window_first; e <= last_edge; ++e) {
    if (!data_changes_after(e, pattern.every)) continue;
    double t = edge_time(e) - period / 4;
    add("data_phase", fmt::format("trig v(ff0_clk) val={} rise=1 td={} targ v(ff0_d) val={} cross=1 td={}", half, num(t), half, num(t)));
    break;
  }

  // Q of every flop just before the edge after the one it follows
  for (int k = 0; k < flop_count; ++k)
    for (int e = flop_count; e <= last_edge; ++e)
      add(fmt::format("q_{}_{}", k, e), fmt::format("find v(ff{}_q) at={}", k, num(edge_time(e + 1) - 10e-12)));
  m.pop_back();
  table.vars["measures"] = m;
  table.points = {{}};
  return table;
}

std::string data_phase_problem(double phase) {
  if (std::isfinite(phase) && phase >= data_margin && phase <= period - data_margin) return "";
  return fmt::format("FF0.D moves {:.1f} ps after CK at FF0, not between {:.0f} ps and {:.0f} ps, so FF0 may capture it "
                     "inside its setup or hold window",
                     phase * 1e12, data_margin * 1e12, (period - data_margin) * 1e12);
}

double mean(const std::array<double, flop_count>& values) {
  double sum = 0;
  for (double v : values) sum += v;
  return sum / flop_count;
}

BenchResult read_bench(const spice::Values& values, const Pattern& pattern, double vdd) {
  auto value = [&](const std::string& name) {
    auto it = values.find(name);
    if (it == values.end()) throw std::runtime_error("register bench result " + name + " is missing");
    return it->second;
  };

  std::map<std::string, double> volts;
  std::map<std::string, bool> expected;
  for (int k = 0; k < flop_count; ++k)
    for (int e = flop_count; e <= last_edge; ++e) {
      std::string name = fmt::format("Q of ff{} after edge {}", k, e);
      volts[name] = value(fmt::format("q_{}_{}", k, e));
      expected[name] = output_after(k, e, pattern.every);
    }
  auto readback = cell::check_levels(volts, expected, vdd);
  if (!readback.ok) throw std::runtime_error("register at " + pattern.name + ": the chain does not shift: " + readback.detail);

  BenchResult r;
  r.samples = static_cast<int>(volts.size());
  for (int k = 0; k < flop_count; ++k) {
    r.power[k] = -vdd * value(fmt::format("i_{}", k));
    r.total += r.power[k];
    r.clock_rise[k] = value(fmt::format("ck_rise_{}", k));
    r.clock_fall[k] = value(fmt::format("ck_fall_{}", k));
    r.end_current = std::max({r.end_current, std::abs(value(fmt::format("end_high_{}", k))),
                              std::abs(value(fmt::format("end_low_{}", k)))});
  }
  r.data_rise = value("d_rise");
  r.data_fall = value("d_fall");
  for (int k = 1; k < flop_count; ++k) {
    r.arrival_rise[k - 1] = value(fmt::format("arrival_rise_{}", k));
    r.arrival_fall[k - 1] = value(fmt::format("arrival_fall_{}", k));
  }
  r.data_phase = value("data_phase");
  r.load_charge = value("load_charge");
  r.load = load_capacitance(r.load_charge, vdd);
  return r;
}

// GATES
const Comparison& worst(const std::vector<Comparison>& comparisons) {
  if (comparisons.empty()) throw std::runtime_error("no comparison to pick the worst from");
  const Comparison* found = &comparisons.front();
  for (const auto& c : comparisons)
    if (std::abs(c.error()) > std::abs(found->error())) found = &c;
  return *found;
}

// STEP STUDY
cell::StudyBench study_bench(const fs::path& inverter_netlist) {
  const Pattern full = patterns().back();
  return {"register",
          [=](const cell::Setup& setup) { return std::vector<spice::Table>{bench_table(setup, inverter_netlist, register_nets(), full)}; },
          [=](const cell::Setup& setup, const spice::Table&, const spice::Values& values) {
            auto bench = read_bench(values, full, setup.corner.vdd);
            std::vector<cell::Figure> figures{{"power", bench.total, false},
                                              {"clock rise", mean(bench.clock_rise), true},
                                              {"clock fall", mean(bench.clock_fall), true},
                                              {"data rise", bench.data_rise, true},
                                              {"data fall", bench.data_fall, true},
                                              {"load", bench.load, false}};
            for (int k = 0; k < flop_count - 1; ++k) {
              figures.push_back({fmt::format("FF{}.D rise", k + 1), bench.arrival_rise[k], true});
              figures.push_back({fmt::format("FF{}.D fall", k + 1), bench.arrival_fall[k], true});
            }
            return figures;
          }};
}

}  // namespace zeflop::shift_register

#include "cell/thesis.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <set>
#include <stdexcept>

#include <fmt/format.h>

#include "cell/bench_detail.h"
#include "kit/netlist.h"

namespace zeflop::cell {

namespace {

using detail::lower;
using detail::num;

// Time of Q sample i: just before the clock edge that follows it
double sample_time(int i, double period) { return (thesis_settle_cycles + 1 + i) * period - 1e-12; }

bool same_clock(double a, double b) { return std::abs(a - b) <= 1e-9 * std::max(std::abs(a), std::abs(b)); }

const char* mode_name(DataMode mode) {
  switch (mode) {
    case DataMode::toggle: return "toggle";
    case DataMode::held_low: return "held0";
    case DataMode::held_high: return "held1";
    case DataMode::one_in_eight: return "direct";
  }
  return "";
}

// Edges at which the direct run's Q toggles: the second measured edge and every eighth after it
bool direct_toggles_at(int edge) {
  int relative = edge - thesis_settle_cycles - 1;
  return relative >= 0 && relative % thesis_blend_period == 0 && edge < thesis_settle_cycles + thesis_cycles;
}

}  // namespace

// TABLES
namespace {

// The per-point block of one clock: period, stop, measure window and the Q samples, and with
// probes the CK slews and internal clock levels, and in toggle mode D's slews and the load charge
spice::Point clock_point(const Setup& setup, double vdd, double frequency, DataMode mode, const std::vector<std::string>* probes) {
  const double per = 1.0 / frequency;
  const int first = thesis_settle_cycles, count = thesis_cycles;
  spice::Point point{
      {"period", num(per)},
      {"stop", num((first + count + 2) * per)},
      {"window_from", num((first + 1) * per)},
      {"window_to", num((first + count + 1) * per)},
  };

  // edge m of the ideal clock rises at (m + 1) per; Q after edge m is sampled just before edge m + 1
  std::string samples;
  for (int i = 0; i <= count; ++i) samples += fmt::format("meas tran q_{} find v(q) at={}\n", i, num(sample_time(i, per)));
  samples.pop_back();
  point["samples"] = samples;
  point["measures"] = "";
  if (!probes) return point;

  // a slew is taken on the first edge after sample 0, while every node is settled
  const std::string low = num(setup.slew_low * vdd), high = num(setup.slew_high * vdd), from = num(sample_time(0, per));
  auto slew = [&](const std::string& name, const std::string& node, bool rise) {
    const char* sense = rise ? "rise" : "fall";
    return fmt::format("meas tran {} trig v({}) val={} {}=1 td={} targ v({}) val={} {}=1 td={}\n", name, node,
                       rise ? low : high, sense, from, node, rise ? high : low, sense, from);
  };
  std::string measures = slew("ck_rise", "clk", true) + slew("ck_fall", "clk", false);
  for (std::size_t k = 0; k < probes->size(); ++k)
    for (const char* level : {"high", "low"})
      measures += fmt::format("meas tran clock_{}_{} {} v(xdut.{}) from={} to={}\n", level, k,
                              std::string(level) == "high" ? "max" : "min", (*probes)[k], point.at("window_from"),
                              point.at("window_to"));

  // the load inverter's input charge over the two cycles after sample 0, one Q rise and one Q fall
  if (mode == DataMode::toggle) {
    measures += slew("d_rise", "d", true) + slew("d_fall", "d", false);
    for (int i = 0; i < 2; ++i)
      measures += fmt::format("meas tran load_charge_{} integ i(vload) from={} to={}\n", i, num(sample_time(i, per)),
                              num(sample_time(i + 1, per)));
  }
  measures.pop_back();
  point["measures"] = measures;
  return point;
}

spice::Table bench_table(const Setup& setup, const fs::path& inverter_netlist, double vdd, double frequency, DataMode mode) {
  const double per = 1.0 / frequency;
  const int first = thesis_settle_cycles, count = thesis_cycles;
  const std::string inverter = "sky130_fd_sc_hd__inv_1";

  spice::Table table;
  table.name = fmt::format("{}.{}.thesis.{}.{:.4f}V.{:.6g}Hz", setup.cell.name, setup.netlist_kind, mode_name(mode), vdd, frequency);
  table.deck_template = setup.decks / "thesis.sp";
  table.vars = {
      {"cell", setup.cell.name},
      {"corner", setup.corner.name},
      {"models", setup.kit.fet_models(setup.corner.process)},
      {"process", setup.corner.process},
      {"netlist", fs::absolute(setup.netlist).string()},
      {"inverter_netlist", fs::absolute(inverter_netlist).string()},
      {"inverter", inverter},
      {"temp", num(setup.corner.temp)},
      {"vdd", num(vdd)},
      {"period", num(per)},
      {"edge", num(thesis_edge)},
      {"instance", instance_line(setup)},
      {"output_net", "q"},
      {"step", num(bench_step(setup, "thesis").cap(thesis_edge))},
      {"step_options", bench_step(setup, "thesis").options()},
  };

  switch (mode) {
    case DataMode::toggle:
      table.vars["data"] = "vlink q_bar d 0";
      break;
    case DataMode::held_low:
      table.vars["data"] = "vdata d 0 0";
      break;
    case DataMode::held_high:
      table.vars["data"] = "vdata d 0 {vdd}";
      break;
    case DataMode::one_in_eight: {
      // the pattern moves a quarter period after edge m - 1, so that edge m captures it
      std::string pwl = "0 {vdd}";
      bool high = true;
      for (int m = 0; m < first + count; ++m) {
        if (!direct_toggles_at(m)) continue;
        double t = m * per + per / 4;
        pwl += fmt::format(" {} {} {} {}", num(t), high ? "{vdd}" : "0", num(t + 20e-12), high ? "0" : "{vdd}");
        high = !high;
      }
      table.vars["data"] = "vpattern pattern 0 pwl(" + pwl + ")\nxpattern pattern 0 0 vdrv vdrv d " + inverter;
      break;
    }
  }

  table.results = {"i_supply"};
  for (int i = 0; i <= count; ++i) table.results.push_back(fmt::format("q_{}", i));
  check_ports(setup, table);
  return table;
}

}  // namespace

spice::Table thesis_table(const Setup& setup, const fs::path& inverter_netlist, double vdd, double frequency, DataMode mode) {
  auto table = bench_table(setup, inverter_netlist, vdd, frequency, mode);
  table.points = {clock_point(setup, vdd, frequency, mode, nullptr)};
  return table;
}

spice::Table power_table(const Setup& setup, const fs::path& inverter_netlist, double vdd, const std::vector<double>& frequencies,
                         DataMode mode, const std::vector<std::string>& clock_nodes) {
  if (frequencies.empty()) throw std::runtime_error("a power table needs at least one clock");
  if (mode == DataMode::one_in_eight) throw std::runtime_error("the direct run's pattern is fixed to one clock");
  auto table = bench_table(setup, inverter_netlist, vdd, frequencies.front(), mode);
  table.name = fmt::format("{}.{}.thesis.power.{}.{:.4f}V.{:.6g}Hz.{}", setup.cell.name, setup.netlist_kind, mode_name(mode),
                           vdd, frequencies.front(), frequencies.size());
  for (double f : frequencies) table.points.push_back(clock_point(setup, vdd, f, mode, &clock_nodes));

  table.results.push_back("ck_rise");
  table.results.push_back("ck_fall");
  for (std::size_t k = 0; k < clock_nodes.size(); ++k)
    for (const char* level : {"high", "low"}) table.results.push_back(fmt::format("clock_{}_{}", level, k));
  if (mode == DataMode::toggle)
    for (const char* name : {"d_rise", "d_fall", "load_charge_0", "load_charge_1"}) table.results.push_back(name);
  return table;
}

std::vector<std::string> clock_nodes(const fs::path& netlist, const Cell& cell) {
  const kit::Subckt block = kit::read_subckt(netlist, cell.name);

  std::string power, ground;
  for (const auto& pg : cell.pg_pins) {
    if (pg.type == "primary_power") power = lower(pg.name);
    if (pg.type == "primary_ground") ground = lower(pg.name);
  }
  if (power.empty() || ground.empty()) throw std::runtime_error(cell.name + " has no primary power or ground pin");

  // transistors as drain, gate, source and the kind of their model
  struct Device {
    std::string drain, gate, source;
    bool p = false;
  };
  std::vector<Device> devices;
  for (const auto& instance : block.instances) {
    const std::string name = lower(instance.name), model = lower(instance.model);
    if ((name[0] != 'x' && name[0] != 'm') || instance.nets.size() < 3) continue;
    bool p = model.find("pfet") != std::string::npos, n = model.find("nfet") != std::string::npos;
    if (p || n) devices.push_back({lower(instance.nets[0]), lower(instance.nets[1]), lower(instance.nets[2]), p});
  }

  // a net is an inverter's output when a pfet from power and an nfet from ground, both gated by
  // the input, meet on it
  auto outputs = [&](const std::string& input) {
    std::set<std::string> up, down, both;
    for (const auto& d : devices) {
      if (d.gate != input) continue;
      const std::string& rail = d.p ? power : ground;
      std::string other = d.drain == rail ? d.source : d.source == rail ? d.drain : "";
      if (!other.empty()) (d.p ? up : down).insert(other);
    }
    for (const auto& net : up)
      if (down.count(net)) both.insert(net);
    return both;
  };

  std::vector<std::string> found;
  std::set<std::string> stage{lower(cell.clock().name)};
  for (int depth = 0; depth < 4 && !stage.empty(); ++depth) {
    std::set<std::string> next;
    for (const auto& net : stage)
      for (const auto& out : outputs(net))
        if (std::find(found.begin(), found.end(), out) == found.end() && out != lower(cell.clock().name)) next.insert(out);
    found.insert(found.end(), next.begin(), next.end());
    stage = next;
  }
  if (found.empty())
    throw std::runtime_error(fmt::format("{}: no inverter of {} is driven by its clock pin {}", netlist.string(), cell.name,
                                         cell.clock().name));
  return found;
}

std::vector<bool> expected_levels(DataMode mode, bool first) {
  std::vector<bool> levels;
  bool level = first;
  for (int m = thesis_settle_cycles - 1; m < thesis_settle_cycles + thesis_cycles; ++m) {
    if (m >= thesis_settle_cycles) {
      if (mode == DataMode::toggle) level = !level;
      if (mode == DataMode::one_in_eight && direct_toggles_at(m)) level = !level;
    }
    levels.push_back(level);
  }
  return levels;
}

// PASS/FAIL
SequenceCheck check_sequence(const std::vector<double>& samples, const std::vector<bool>& expected, double vdd) {
  SequenceCheck check;
  if (samples.size() != expected.size()) {
    check.pass = false;
    check.reason = fmt::format("{} samples where {} are expected", samples.size(), expected.size());
    return check;
  }
  for (std::size_t i = 0; i < samples.size(); ++i) {
    double v = samples[i];
    bool near = std::isfinite(v) && (expected[i] ? v >= 0.9 * vdd : v <= 0.1 * vdd);
    if (!near) {
      check.pass = false;
      check.cycle = static_cast<int>(i);
      check.reason = fmt::format("sample {} reads {:.4g} V, expected {}", i, v, expected[i] ? "high" : "low");
      return check;
    }
  }
  return check;
}

SequenceCheck inverts_every_cycle(const std::vector<double>& samples, double vdd) {
  if (samples.size() < 2) return {false, -1, "fewer than two samples"};
  bool first = samples[0] >= 0.9 * vdd;
  if (!first && !(samples[0] <= 0.1 * vdd)) return {false, 0, fmt::format("sample 0 reads {:.4g} V, neither rail", samples[0])};
  std::vector<bool> expected;
  for (std::size_t i = 0; i < samples.size(); ++i) expected.push_back(i % 2 ? !first : first);
  return check_sequence(samples, expected, vdd);
}

std::vector<double> q_samples(const spice::Values& values) {
  std::vector<double> samples;
  for (int i = 0; i <= thesis_cycles; ++i) {
    auto it = values.find(fmt::format("q_{}", i));
    if (it == values.end()) throw std::runtime_error(fmt::format("Q sample q_{} is missing", i));
    samples.push_back(it->second);
  }
  return samples;
}

// POWER RUNS
PowerRun read_power_run(const spice::Values& values, DataMode mode, double vdd, double frequency, std::size_t clock_nodes) {
  const double per = 1.0 / frequency;
  auto get = [&](const std::string& name) {
    auto it = values.find(name);
    if (it == values.end()) throw std::runtime_error("power run figure " + name + " is missing");
    if (!std::isfinite(it->second)) throw std::runtime_error(fmt::format("power run figure {} is {}", name, it->second));
    return it->second;
  };
  auto slew = [&](const std::string& name) {
    double t = get(name);
    if (!(t > 0 && t < 0.5 * per))
      throw std::runtime_error(fmt::format("{} of {:.4g} ps lies outside (0, {:.4g} ps), half the period", name, t * 1e12,
                                           0.5 * per * 1e12));
    return t;
  };

  PowerRun run;
  run.power = -vdd * get("i_supply");
  run.ck_rise = slew("ck_rise");
  run.ck_fall = slew("ck_fall");
  for (std::size_t k = 0; k < clock_nodes; ++k) {
    run.clock_high.push_back(get(fmt::format("clock_high_{}", k)));
    run.clock_low.push_back(get(fmt::format("clock_low_{}", k)));
  }
  if (mode != DataMode::toggle) return run;

  run.d_rise = slew("d_rise");
  run.d_fall = slew("d_fall");
  const double swing[2] = {get("q_1") - get("q_0"), get("q_2") - get("q_1")};
  const double charge[2] = {get("load_charge_0"), get("load_charge_1")};
  for (int i = 0; i < 2; ++i) {
    if (!(std::abs(swing[i]) >= 0.8 * vdd))
      throw std::runtime_error(fmt::format("Q moves {:.4g} V in cycle {} of the load measure, not a full swing", swing[i], i));
    if (!(charge[i] * swing[i] > 0))
      throw std::runtime_error(fmt::format("load charge {:.4g} C against a Q swing of {:.4g} V in cycle {}", charge[i],
                                           swing[i], i));
  }
  if (!(swing[0] * swing[1] < 0)) throw std::runtime_error("Q moves the same way in both cycles of the load measure");
  run.q_load = (charge[0] - charge[1]) / (swing[0] - swing[1]);
  return run;
}

std::size_t settled_rung(const std::vector<LadderRung>& ladder, double tolerance) {
  if (ladder.empty()) throw std::runtime_error("an empty ladder cannot settle");
  std::size_t best = ladder.size();
  std::string figures;
  for (std::size_t n = 0; n < ladder.size(); ++n) {
    const auto& r = ladder[n];
    figures += fmt::format("\n  {:.4g} GHz: P_clk/f {:.3f} fJ, P_toggle/f {:.3f} fJ", r.frequency * 1e-9,
                           r.clk_per_cycle() * 1e15, r.toggle_per_cycle() * 1e15);
    if (!r.on_plan) continue;
    auto half = std::find_if(ladder.begin(), ladder.end(), [&](const LadderRung& h) { return same_clock(h.frequency, 0.5 * r.frequency); });
    if (half == ladder.end()) {
      figures += ", no half measured";
      continue;
    }
    double clk = halving_change(r.clk_per_cycle(), half->clk_per_cycle());
    double toggle = halving_change(r.toggle_per_cycle(), half->toggle_per_cycle());
    figures += fmt::format(", halving changes them by {:+.2f}% and {:+.2f}%", 100 * clk, 100 * toggle);
    bool settled = std::abs(clk) < tolerance && std::abs(toggle) < tolerance;
    if (settled && (best == ladder.size() || r.frequency > ladder[best].frequency)) best = n;
  }
  if (best == ladder.size())
    throw std::runtime_error(fmt::format("the ladder never settles within {:g}%:{}", 100 * tolerance, figures));
  return best;
}

// SEARCH
std::vector<SearchResult> bisect(const std::vector<SearchSpec>& specs, const BatchEvaluate& evaluate) {
  if (specs.empty()) return {};
  auto middle = [](const SearchSpec& s, double x, double y) { return s.log_scale ? std::sqrt(x * y) : 0.5 * (x + y); };

  std::vector<std::pair<std::size_t, double>> first;
  for (std::size_t n = 0; n < specs.size(); ++n) {
    if (specs[n].log_scale && (specs[n].a <= 0 || specs[n].b <= 0))
      throw std::runtime_error(specs[n].name + ": a log-scale bracket needs positive ends");
    first.push_back({n, specs[n].a});
    first.push_back({n, specs[n].b});
    first.push_back({n, middle(specs[n], specs[n].a, specs[n].b)});
  }
  auto outcome = evaluate(first);
  if (outcome.size() != first.size()) throw std::runtime_error("search evaluation gave the wrong number of results");

  // pass holds the passing end, fail the failing one
  std::vector<double> pass(specs.size()), fail(specs.size());
  for (std::size_t n = 0; n < specs.size(); ++n) {
    const auto& s = specs[n];
    bool at_a = outcome[3 * n], at_b = outcome[3 * n + 1], at_mid = outcome[3 * n + 2];
    double mid = first[3 * n + 2].second;
    if (at_a == at_b) {
      throw std::runtime_error(fmt::format(
          "{}: {} at both ends ({:.6g} and {:.6g}) and {} at {:.6g}; {}", s.name, at_a ? "passes" : "fails", s.a, s.b,
          at_mid ? "passes" : "fails", mid,
          at_mid == at_a ? "the boundary is not inside the bracket" : "pass and fail are not monotonic there"));
    }
    pass[n] = at_a ? s.a : s.b;
    fail[n] = at_a ? s.b : s.a;
    (at_mid ? pass[n] : fail[n]) = mid;
  }

  int steps = 0;
  for (const auto& s : specs) steps = std::max(steps, s.steps);
  for (int step = 0; step < steps; ++step) {
    std::vector<std::pair<std::size_t, double>> probes;
    for (std::size_t n = 0; n < specs.size(); ++n)
      if (step < specs[n].steps) probes.push_back({n, middle(specs[n], pass[n], fail[n])});
    auto results = evaluate(probes);
    if (results.size() != probes.size()) throw std::runtime_error("search evaluation gave the wrong number of results");
    for (std::size_t k = 0; k < probes.size(); ++k) (results[k] ? pass : fail)[probes[k].first] = probes[k].second;
  }

  std::vector<SearchResult> found;
  for (std::size_t n = 0; n < specs.size(); ++n) found.push_back({pass[n], fail[n]});
  return found;
}

// THE WHOLE METHOD
ThesisResult run_thesis(const Setup& setup, const fs::path& inverter_netlist, const ThesisPlan& plan,
                        const spice::PoolOptions& options) {
  for (double vdd : plan.supplies) kit::check_supply(vdd, "thesis supply");
  for (const auto& [f, vdd] : plan.clock_points) kit::check_supply(vdd, fmt::format("clock point {:g}@{:g}", f, vdd));

  ThesisResult result;
  auto start = std::chrono::steady_clock::now();
  result.clock_nodes = clock_nodes(setup.netlist, setup.cell);

  auto run = [&](const std::vector<spice::Table>& tables) {
    auto outcomes = spice::run_tables(tables, options);
    std::string errors = result.run.add(outcomes);
    if (!errors.empty()) throw std::runtime_error("thesis bench of " + setup.cell.name + " failed:\n" + errors);
    return outcomes;
  };
  auto toggles = [&](const std::vector<std::pair<double, double>>& runs) {   // (vdd, frequency)
    std::vector<spice::Table> tables;
    for (const auto& [vdd, f] : runs) tables.push_back(thesis_table(setup, inverter_netlist, vdd, f, DataMode::toggle));
    auto outcomes = run(tables);
    std::vector<bool> passes;
    for (std::size_t k = 0; k < runs.size(); ++k)
      passes.push_back(inverts_every_cycle(q_samples(outcomes[k].points[0]), runs[k].first).pass);
    return passes;
  };

  // maximum toggle frequency at each supply
  std::vector<SearchSpec> fmax_specs;
  for (double vdd : plan.supplies)
    fmax_specs.push_back({fmt::format("fmax at {:.3g} V", vdd), plan.fmax_low, plan.fmax_high, plan.fmax_steps, true});
  auto fmax = bisect(fmax_specs, [&](const std::vector<std::pair<std::size_t, double>>& probes) {
    std::vector<std::pair<double, double>> runs;
    for (const auto& [n, f] : probes) runs.push_back({plan.supplies[n], f});
    return toggles(runs);
  });

  // clock points, with the fallback frequencies where the set one does not toggle
  for (const auto& [f, vdd] : plan.clock_points) {
    ThesisPoint point;
    point.name = fmt::format("{:.3g} GHz as set at {:.3g} V", f * 1e-9, vdd);
    point.set_frequency = f;
    point.set_vdd = vdd;
    std::vector<double> candidates{f};
    for (double g : plan.fallback)
      if (g < f) candidates.push_back(g);
    for (double g : candidates) {
      bool ok = toggles({{vdd, g}}).front();
      point.tried.push_back({g, ok});
      if (ok) {
        point.frequency = g;
        break;
      }
    }
    if (point.frequency == 0)
      throw std::runtime_error(fmt::format("{} cannot toggle at {:.3g} V at any clock tried", setup.cell.name, vdd));
    result.points.push_back(point);
  }

  // minimum operating voltage at each clock point
  std::vector<SearchSpec> vmin_specs;
  for (const auto& point : result.points)
    vmin_specs.push_back({"Vmin at " + point.name, plan.vmin_low, plan.vmin_high, plan.vmin_steps, false});
  auto vmin = bisect(vmin_specs, [&](const std::vector<std::pair<std::size_t, double>>& probes) {
    std::vector<std::pair<double, double>> runs;
    for (const auto& [n, v] : probes) runs.push_back({v, result.points[n].frequency});
    return toggles(runs);
  });
  for (std::size_t n = 0; n < result.points.size(); ++n) result.points[n].vmin = vmin[n];

  // every run's Q sequence must pass before its figures are read
  auto checked = [&](const spice::TableResult& outcome, std::size_t point, DataMode mode, double vdd, double f) -> const spice::Values& {
    const auto& values = outcome.points.at(point);
    auto samples = q_samples(values);
    auto check = mode == DataMode::toggle ? inverts_every_cycle(samples, vdd)
                                          : check_sequence(samples, expected_levels(mode, mode == DataMode::held_high), vdd);
    if (!check.pass)
      throw std::runtime_error(fmt::format("{} at {:.3g} V, {:.4g} Hz, {}: {}", setup.cell.name, vdd, f, mode_name(mode), check.reason));
    return values;
  };

  // The three power runs at some clocks of each supply, one table per mode, run together with the
  // extra tables given; the rungs join the supply's ladder, which stays sorted by falling clock
  const DataMode power_modes[] = {DataMode::toggle, DataMode::held_low, DataMode::held_high};
  using Batch = std::vector<std::pair<std::size_t, std::vector<LadderRung>>>;
  auto measure = [&](Batch batch, std::vector<spice::Table> tables) {
    const std::size_t extra = tables.size();
    for (const auto& [n, rungs] : batch) {
      std::vector<double> clocks;
      for (const auto& rung : rungs) clocks.push_back(rung.frequency);
      for (auto mode : power_modes)
        tables.push_back(power_table(setup, inverter_netlist, result.supplies[n].vdd, clocks, mode, result.clock_nodes));
    }
    auto outcomes = run(tables);
    std::size_t table = extra;
    for (auto& [n, rungs] : batch) {
      auto& s = result.supplies[n];
      for (std::size_t k = 0; k < 3; ++k, ++table) {
        for (std::size_t point = 0; point < rungs.size(); ++point) {
          auto& rung = rungs[point];
          PowerRun& figures = k == 0 ? rung.toggle : k == 1 ? rung.held_low : rung.held_high;
          const auto& values = checked(outcomes[table], point, power_modes[k], s.vdd, rung.frequency);
          try {
            figures = read_power_run(values, power_modes[k], s.vdd, rung.frequency, result.clock_nodes.size());
          } catch (const std::runtime_error& e) {
            throw std::runtime_error(fmt::format("{} at {:.3g} V, {:.4g} Hz, {}: {}", setup.cell.name, s.vdd, rung.frequency,
                                                 mode_name(power_modes[k]), e.what()));
          }
        }
      }
      s.ladder.insert(s.ladder.end(), rungs.begin(), rungs.end());
      std::sort(s.ladder.begin(), s.ladder.end(), [](const LadderRung& a, const LadderRung& b) { return a.frequency > b.frequency; });
    }
    outcomes.resize(extra);
    return outcomes;
  };

  // power on the ladder at each supply: every clock of the plan at or below fmax, the highest being
  // the power clock, with the direct run at the power clock
  std::vector<double> rungs = plan.ladder;
  std::sort(rungs.rbegin(), rungs.rend());
  Batch batch;
  std::vector<spice::Table> direct;
  for (std::size_t n = 0; n < plan.supplies.size(); ++n) {
    ThesisSupply s;
    s.vdd = plan.supplies[n];
    s.fmax = fmax[n];
    std::vector<LadderRung> planned;
    for (double f : rungs)
      if (f <= s.fmax.last_pass) planned.push_back({f, true, {}, {}, {}});
    if (planned.empty())
      throw std::runtime_error(fmt::format("no power clock at {:.3g} V: fmax is {:.4g} Hz", s.vdd, s.fmax.last_pass));
    s.frequency = planned.front().frequency;
    direct.push_back(thesis_table(setup, inverter_netlist, s.vdd, s.frequency, DataMode::one_in_eight));
    result.supplies.push_back(s);
    batch.push_back({n, planned});
  }
  auto direct_outcomes = measure(batch, direct);
  for (std::size_t n = 0; n < result.supplies.size(); ++n) {
    auto& s = result.supplies[n];
    s.p_direct = -s.vdd * checked(direct_outcomes[n], 0, DataMode::one_in_eight, s.vdd, s.frequency).at("i_supply");
    const auto& top = s.power_rung();
    s.p_toggle = top.toggle.power;
    s.p_clk_low = top.held_low.power;
    s.p_clk_high = top.held_high.power;
    s.p_clk = top.p_clk();
  }

  // Where no clock settles against a half on the ladder, the halves that the ladder lacks (for the
  // plan's ladder, half the lowest clock) are run too, for the change only
  auto settles = [&](const ThesisSupply& s) {
    try {
      settled_rung(s.ladder, plan.settle_tolerance);
      return true;
    } catch (const std::runtime_error&) {
      return false;
    }
  };
  Batch halves;
  for (std::size_t n = 0; n < result.supplies.size(); ++n) {
    const auto& s = result.supplies[n];
    if (settles(s)) continue;
    std::vector<LadderRung> missing;
    for (const auto& rung : s.ladder) {
      double half = 0.5 * rung.frequency;
      bool known = std::any_of(s.ladder.begin(), s.ladder.end(), [&](const LadderRung& r) { return same_clock(r.frequency, half); });
      if (rung.on_plan && !known) missing.push_back({half, false, {}, {}, {}});
    }
    if (!missing.empty()) halves.push_back({n, missing});
  }
  if (!halves.empty()) measure(halves, {});

  for (auto& s : result.supplies) {
    try {
      s.settled = settled_rung(s.ladder, plan.settle_tolerance);
    } catch (const std::runtime_error& e) {
      throw std::runtime_error(fmt::format("{} at {:.3g} V: {}", setup.cell.name, s.vdd, e.what()));
    }
  }

  result.run.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  return result;
}

// STEP STUDY
StudyBench thesis_study_bench(const fs::path& inverter_netlist) {
  const double vdd = 1.8, frequency = 1e9;
  return {"thesis",
          [=](const Setup& setup) {
            return std::vector<spice::Table>{
                power_table(setup, inverter_netlist, vdd, {frequency}, DataMode::toggle, clock_nodes(setup.netlist, setup.cell))};
          },
          [=](const Setup& setup, const spice::Table&, const spice::Values& values) {
            auto run = read_power_run(values, DataMode::toggle, vdd, frequency, clock_nodes(setup.netlist, setup.cell).size());
            return std::vector<Figure>{{"power", run.power, false},   {"CK rise", run.ck_rise, true},
                                       {"CK fall", run.ck_fall, true}, {"D rise", run.d_rise, true},
                                       {"D fall", run.d_fall, true},   {"Q load", run.q_load, false}};
          }};
}

}  // namespace zeflop::cell

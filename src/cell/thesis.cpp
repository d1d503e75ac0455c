#include "cell/thesis.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

namespace zeflop::cell {

namespace {

std::string num(double value) { return fmt::format("{:.9g}", value); }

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
spice::Table thesis_table(const Setup& setup, const fs::path& inverter_netlist, double vdd, double frequency, DataMode mode) {
  const double per = 1.0 / frequency;
  const int first = thesis_settle_cycles, count = thesis_cycles;
  const std::string inverter = "sky130_fd_sc_hd__inv_1";

  spice::Table table;
  table.name = fmt::format("{}.{}.thesis.{}.{:.4f}V.{:.6g}Hz", setup.cell.name, setup.netlist_kind, mode_name(mode), vdd, frequency);
  table.deck_template = setup.decks / "thesis.sp";
  table.vars = {
      {"cell", setup.cell.name},
      {"corner", setup.corner.name},
      {"models", setup.kit.models().string()},
      {"process", setup.corner.process},
      {"netlist", fs::absolute(setup.netlist).string()},
      {"inverter_netlist", fs::absolute(inverter_netlist).string()},
      {"inverter", inverter},
      {"temp", num(setup.corner.temp)},
      {"vdd", num(vdd)},
      {"period", num(per)},
      {"edge", "20p"},
      {"instance", instance_line(setup)},
      {"output_net", "q"},
      {"step", "5p"},
      {"stop", num((first + count + 2) * per)},
      {"window_from", num((first + 1) * per)},
      {"window_to", num((first + count + 1) * per)},
  };

  // edge m of the ideal clock rises at (m + 1) per; Q after edge m is sampled just before edge m + 1
  std::string samples;
  for (int m = first - 1, i = 0; m < first + count; ++m, ++i)
    samples += fmt::format("meas tran q_{} find v(q) at={}\n", i, num((m + 2) * per - 1e-12));
  samples.pop_back();
  table.vars["samples"] = samples;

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
  table.points = {{}};
  return table;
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

// SEARCH
std::vector<SearchResult> bisect(const std::vector<SearchSpec>& specs, const BatchEvaluate& evaluate) {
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
  ThesisResult result;
  auto start = std::chrono::steady_clock::now();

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

  // power at each supply, at the highest ladder clock the supply toggles at
  std::vector<spice::Table> tables;
  for (std::size_t n = 0; n < plan.supplies.size(); ++n) {
    ThesisSupply s;
    s.vdd = plan.supplies[n];
    s.fmax = fmax[n];
    for (double f : plan.ladder)
      if (f <= s.fmax.last_pass) {
        s.frequency = f;
        break;
      }
    if (s.frequency == 0)
      throw std::runtime_error(fmt::format("no power clock at {:.3g} V: fmax is {:.4g} Hz", s.vdd, s.fmax.last_pass));
    for (auto mode : {DataMode::toggle, DataMode::held_low, DataMode::held_high, DataMode::one_in_eight})
      tables.push_back(thesis_table(setup, inverter_netlist, s.vdd, s.frequency, mode));
    result.supplies.push_back(s);
  }
  auto outcomes = run(tables);
  for (std::size_t n = 0; n < result.supplies.size(); ++n) {
    auto& s = result.supplies[n];
    const DataMode modes[] = {DataMode::toggle, DataMode::held_low, DataMode::held_high, DataMode::one_in_eight};
    double power[4];
    for (int k = 0; k < 4; ++k) {
      const auto& values = outcomes[4 * n + k].points[0];
      auto samples = q_samples(values);
      auto check = modes[k] == DataMode::toggle ? inverts_every_cycle(samples, s.vdd)
                                                : check_sequence(samples, expected_levels(modes[k], modes[k] == DataMode::held_high), s.vdd);
      if (!check.pass)
        throw std::runtime_error(fmt::format("{} at {:.3g} V, {:.4g} Hz, {}: {}", setup.cell.name, s.vdd, s.frequency,
                                             mode_name(modes[k]), check.reason));
      power[k] = -s.vdd * values.at("i_supply");
    }
    s.p_toggle = power[0];
    s.p_clk_low = power[1];
    s.p_clk_high = power[2];
    s.p_clk = 0.5 * (power[1] + power[2]);
    s.p_direct = power[3];
  }

  result.run.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  return result;
}

}  // namespace zeflop::cell

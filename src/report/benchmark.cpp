#include "report/benchmark.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <map>
#include <stdexcept>

#include <fmt/format.h>

#include "cell/leakage.h"
#include "report/report.h"

namespace zeflop::report {

namespace {

using Clock = std::chrono::steady_clock;

double seconds_since(Clock::time_point start) { return std::chrono::duration<double>(Clock::now() - start).count(); }

std::string num(double value) { return fmt::format("{:.9g}", value); }

// An emptied build folder with a copy of the setup's netlist, and the setup that uses it
cell::Setup in_folder(const cell::Setup& given, const fs::path& build) {
  fs::remove_all(build);
  const fs::path netlist = fs::absolute(build / "netlists" / given.netlist_kind / given.netlist.filename());
  fs::create_directories(netlist.parent_path());
  fs::copy_file(given.netlist, netlist);
  cell::Setup setup = given;
  setup.netlist = netlist;
  return setup;
}

spice::PoolOptions pool(const fs::path& build, int jobs) {
  spice::PoolOptions options;
  options.jobs = jobs;
  options.build_dir = build;
  return options;
}

// Figures of results that must all have run, none from the cache
spice::RunFigures figures_of(const std::vector<spice::TableResult>& results, const std::string& bench) {
  spice::RunFigures figures;
  std::string errors = figures.add(results);
  if (!errors.empty()) throw std::runtime_error("benchmark: the " + bench + " failed:\n" + errors);
  if (figures.cache_hits != 0) throw std::runtime_error("benchmark: the " + bench + " hit a cache");
  return figures;
}

double point_value(const spice::Values& values, const std::string& name) {
  auto it = values.find(name);
  if (it == values.end()) throw std::runtime_error("benchmark: an arc point has no " + name);
  return it->second;
}

std::string seconds(double value) { return fmt::format("{:.1f}", value); }

std::string bench_rows(const MethodRun& run) {
  std::string text = table_row({"bench", "tables", "sessions", "transients", "CPU (s)"}) + table_rule(5);
  for (const auto& [bench, figures] : run.benches)
    text += table_row({bench, std::to_string(figures.tables), std::to_string(figures.sessions),
                       std::to_string(figures.transients), seconds(figures.cpu_seconds)});
  text += table_row({"whole run", std::to_string(run.total.tables), std::to_string(run.total.sessions),
                     std::to_string(run.total.transients), seconds(run.total.cpu_seconds)});
  return text;
}

std::string slew_list(const std::vector<double>& slews) {
  std::string text;
  for (double slew : slews) text += (text.empty() ? "" : ", ") + fmt::format("{:.4g}", slew * 1e9);
  return text + " ns";
}

}  // namespace

// SLOT COSTS
spice::Table costing_table(spice::Table table, double slot, std::size_t slots) {
  std::string lines;
  for (std::size_t k = 0; k < slots; ++k) {
    const std::string window = k + 1 < slots ? fmt::format("(time ge {}) * (time lt {})", num(k * slot), num((k + 1) * slot))
                                             : fmt::format("time ge {}", num(k * slot));
    lines += fmt::format("\nlet w_{0} = {1}\nlet n_{0} = mean(w_{0}) * length(w_{0})\nprint n_{0}", k, window);
    table.results.push_back(fmt::format("n_{}", k));
  }
  table.vars.at("energy_measures") += lines;
  table.results.push_back("tran_points");
  table.name += ".costing";
  return table;
}

std::vector<double> slot_points(const spice::Values& values, std::size_t slots) {
  auto count = [&](const std::string& name) {
    auto it = values.find(name);
    if (it == values.end()) throw std::runtime_error("benchmark: the costing point has no count " + name);
    const double value = it->second;
    if (!(std::isfinite(value) && value >= 0 && std::fabs(value - std::round(value)) < 1e-6))
      throw std::runtime_error(fmt::format("benchmark: {} = {} is not a count of time points", name, value));
    return std::round(value);
  };
  std::vector<double> points;
  double sum = 0;
  for (std::size_t k = 0; k < slots; ++k) {
    points.push_back(count(fmt::format("n_{}", k)));
    sum += points.back();
  }
  const double total = count("tran_points");
  if (sum != total)
    throw std::runtime_error(fmt::format("benchmark: the slots' time points add up to {}, not to the transient's {}", sum, total));
  return points;
}

std::vector<SlotCost> slot_kinds(const cell::Cell& cell) {
  const auto& sequence = cell::arc_sequence();
  const auto q = cell::arc_expected_q(cell);
  std::vector<SlotCost> kinds;
  for (std::size_t k = 0; k < sequence.size(); ++k) {
    const auto& slot = sequence[k];
    SlotCost cost;
    cost.slot = static_cast<int>(k);
    if (slot.role.empty()) {
      cost.kind = "first slot, no edge";
      kinds.push_back(cost);
      continue;
    }
    for (const auto& pin : cell.pins)
      if (pin.role == slot.role) cost.edge = pin.name + (slot.level ? " rise" : " fall");
    if (cost.edge.empty()) throw std::runtime_error(cell.name + ": no pin with the role " + slot.role);
    const bool toggles = q[k] && q[k - 1] && *q[k] != *q[k - 1];
    if (!slot.key.empty()) {
      const std::string group = slot.key.substr(0, slot.key.find('.'));
      cost.kind = group.rfind("d_", 0) == 0 ? "D edge with " + cell.clock().name + " high (d_rise, d_fall)" : group;
    } else {
      cost.kind = "not booked: " + cost.edge.substr(0, cost.edge.find(' ')) + (slot.role == "clock" ? (slot.level ? " rise" : " fall") : " edge");
      if (toggles) cost.kind += ", Q toggles";
    }
    kinds.push_back(cost);
  }
  return kinds;
}

// A CELL-CORNER BEFORE AND AFTER
CellCorner run_cell_corner(const cell::Setup& given, const fs::path& folder, int jobs) {
  CellCorner corner;
  const std::size_t slots = cell::arc_sequence().size();

  // BEFORE
  {
    const auto options = pool(folder / "before", jobs);
    cell::Setup setup = in_folder(given, options.build_dir);
    MethodRun& run = corner.before;
    const auto start = Clock::now();

    spice::RunFigures slot_run;
    auto stage = Clock::now();
    setup.slot = cell::choose_slot(setup, setup.slews.back(), setup.loads.back(), options, nullptr, &slot_run);
    run.stages.push_back({"slot run", seconds_since(stage)});
    if (slot_run.cache_hits != 0) throw std::runtime_error("benchmark: the slot run hit a cache");
    run.benches.push_back({"slot run", slot_run});
    run.slot = setup.slot;

    const std::size_t rows = setup.slews.size();
    std::vector<spice::Table> tables;
    for (std::size_t i = 0; i < rows; ++i) tables.push_back(costing_table(cell::arc_table(setup, i), setup.slot, slots));
    tables.push_back(cell::leakage_table(setup));
    tables.push_back(cell::capacitance_table(setup));
    stage = Clock::now();
    const auto outcomes = spice::run_tables(tables, options);
    run.stages.push_back({"arc tables, leakage and capacitance in one pool", seconds_since(stage)});
    std::vector<spice::TableResult> arc(outcomes.begin(), outcomes.begin() + static_cast<long>(rows));
    run.benches.push_back({"arc tables", figures_of(arc, "arc tables")});
    run.benches.push_back({"leakage", figures_of({outcomes[rows]}, "leakage table")});
    run.benches.push_back({"capacitance", figures_of({outcomes[rows + 1]}, "capacitance table")});

    // The added row, by the rule the characterisation uses
    double widest = 0;
    for (const auto& outcome : arc)
      for (const auto& values : outcome.points)
        widest = std::max({widest, point_value(values, "rise_transition"), point_value(values, "fall_transition")});
    run.slews = setup.slews;
    if (widest > setup.slews.back()) {
      cell::Setup grown = setup;
      grown.slews.push_back(cell::added_slew(widest));
      run.slews = grown.slews;
      stage = Clock::now();
      const auto added = spice::run_tables({costing_table(cell::arc_table(grown, rows), setup.slot, slots)}, options);
      run.stages.push_back({"added row", seconds_since(stage)});
      run.benches.push_back({"added row", figures_of(added, "added row")});
      arc.push_back(added.front());
    }
    run.total.wall_seconds = seconds_since(start);
    for (const auto& bench : run.benches) run.total.add_figures(bench.second);

    // CPU per slot, each arc table's apportioned by its time points
    corner.slots = slot_kinds(setup.cell);
    for (const auto& outcome : arc) {
      std::vector<double> counts(slots, 0.0);
      for (const auto& values : outcome.points) {
        const auto points = slot_points(values, slots);
        for (std::size_t k = 0; k < slots; ++k) counts[k] += points[k];
      }
      double all = 0;
      for (double count : counts) all += count;
      for (std::size_t k = 0; k < slots; ++k) {
        corner.slots[k].points += counts[k];
        corner.slots[k].cpu_seconds += outcome.cpu_seconds * counts[k] / all;
      }
    }
  }

  // AFTER
  {
    const auto options = pool(folder / "after", jobs);
    const cell::Setup setup = in_folder(given, options.build_dir);
    MethodRun& run = corner.after;
    const auto start = Clock::now();
    const auto result = cell::characterise(setup, options);
    run.total = result.run;
    run.total.wall_seconds = seconds_since(start);
    if (run.total.cache_hits != 0) throw std::runtime_error("benchmark: the characterisation hit a cache");
    run.slot = result.slot;
    run.slews = result.slews;

    std::vector<std::string> order{"slot", "toggle", "one load", "load ends", "arc", "leakage", "capacitance"};
    for (const auto& entry : result.benches)
      if (std::find(order.begin(), order.end(), entry.first) == order.end()) order.push_back(entry.first);
    double cpu = 0;
    for (const auto& bench : order) {
      auto it = result.benches.find(bench);
      if (it == result.benches.end()) continue;
      run.benches.push_back({bench == "slot" ? "slot run" : bench, it->second});
      cpu += it->second.cpu_seconds;
    }
    if (std::fabs(cpu - run.total.cpu_seconds) > 1e-6 * run.total.cpu_seconds)
      throw std::runtime_error(fmt::format("benchmark: the benches' CPU ({} s) is not the run's ({} s)", cpu, run.total.cpu_seconds));
    const double slot_wall = result.benches.at("slot").wall_seconds;
    run.stages.push_back({"slot run", slot_wall});
    run.stages.push_back({"the other benches, in the pool after the slot run", run.total.wall_seconds - slot_wall});
  }
  return corner;
}

Ratio method_ratio(const MethodRun& before, const MethodRun& after) {
  for (const auto* run : {&before, &after})
    if (!(run->total.cpu_seconds > 0 && run->total.wall_seconds > 0 && std::isfinite(run->total.cpu_seconds) &&
          std::isfinite(run->total.wall_seconds)))
      throw std::runtime_error("benchmark: a characterisation has no CPU or wall time to compare");
  return {before.total.cpu_seconds / after.total.cpu_seconds, before.total.wall_seconds / after.total.wall_seconds};
}

// THE ENGINE AGAINST ONE PROCESS A POINT
std::string section_models(const cell::Setup& setup) {
  return ".lib " + setup.kit.models().string() + " " + setup.corner.process;
}

std::vector<spice::Table> way_tables(const cell::Setup& setup, const std::string& way) {
  if (way != engine_way && way != point_way && way != section_way) throw std::runtime_error("benchmark: no way " + way);
  std::vector<spice::Table> tables;
  for (std::size_t i = 0; i < setup.slews.size(); ++i) {
    auto table = cell::toggle_table(setup, i);
    if (way == section_way) {
      table.vars.at("models") = section_models(setup);
      table.name += ".section";
    }
    if (way == engine_way) {
      tables.push_back(table);
      continue;
    }
    for (std::size_t j = 0; j < table.points.size(); ++j) {
      auto one = table;
      one.points = {table.points[j]};
      one.name += fmt::format(".point{}", j);
      tables.push_back(one);
    }
  }
  return tables;
}

std::vector<WayRun> run_ways(const cell::Setup& given, const fs::path& folder, int jobs) {
  std::vector<WayRun> runs;
  const std::vector<std::string> order{engine_way, point_way, section_way, section_way, point_way, engine_way};
  for (std::size_t n = 0; n < order.size(); ++n) {
    const auto options = pool(folder / fmt::format("way{}", n + 1), jobs);
    const cell::Setup setup = in_folder(given, options.build_dir);
    const auto tables = way_tables(setup, order[n]);

    const auto start = Clock::now();
    const auto figures = figures_of(spice::run_tables(tables, options), order[n] + " run");
    WayRun run;
    run.way = order[n];
    run.wall_seconds = seconds_since(start);
    for (const auto& table : tables) run.points += table.points.size();
    run.sessions = figures.sessions;
    run.cpu_seconds = figures.cpu_seconds;
    runs.push_back(run);
  }
  return runs;
}

WayRatios way_ratios(const std::vector<WayRun>& runs) {
  std::map<std::string, Ratio> sums{{engine_way, {}}, {point_way, {}}, {section_way, {}}};
  for (const auto& run : runs) {
    auto it = sums.find(run.way);
    if (it == sums.end()) throw std::runtime_error("benchmark: a run of no known way: " + run.way);
    if (!(run.cpu_seconds > 0 && run.wall_seconds > 0 && std::isfinite(run.cpu_seconds) && std::isfinite(run.wall_seconds)))
      throw std::runtime_error("benchmark: a run of the " + run.way + " way has no CPU or wall time");
    it->second.cpu += run.cpu_seconds;
    it->second.wall += run.wall_seconds;
  }
  for (const auto& [way, sum] : sums)
    if (!(sum.cpu > 0)) throw std::runtime_error("benchmark: the " + way + " way has no run");
  const Ratio& engine = sums.at(engine_way);
  auto over = [&](const Ratio& way) { return Ratio{way.cpu / engine.cpu, way.wall / engine.wall}; };
  return {over(sums.at(point_way)), over(sums.at(section_way))};
}

// REPORT
std::string benchmark_report(const cell::Setup& setup, const CellCorner& corner, const std::vector<WayRun>& ways,
                             int jobs, const std::string& command, const std::string& commit) {
  const Ratio method = method_ratio(corner.before, corner.after);
  const WayRatios ratios = way_ratios(ways);
  if (corner.slots.size() != cell::arc_sequence().size())
    throw std::runtime_error("benchmark: the slot split does not cover the arc sequence");

  std::string text = fmt::format("# Engine benchmark: {} at {}\n\n", setup.cell.name, setup.corner.name);
  text += fmt::format("Made by `{}` at commit {}. Every figure below is from that run.\n\n", command, commit);
  text += fmt::format(
      "Every run below starts from an empty cache, in an emptied build folder of its own under build/benchmark that "
      "holds a copy of the extracted netlist, with --jobs {}. CPU is that of the ngspice processes, user plus system, "
      "from the operating system's accounting of each child. Wall time is that of the pool.\n\n",
      jobs);

  // CELL-CORNER
  text += "## A cell-corner before and after the toggle bench\n\n";
  text += fmt::format(
      "Before, the characterisation ran as at commit 4fcc104. The slot run (cell::choose_slot at the slowest kit slew "
      "and the largest load) came first. The 27-slot arc bench (arc_sequence) then ran at every load of each kit slew, "
      "with the leakage and capacitance tables in the same pool, and last the row added past the kit grid. Each arc "
      "table ran as a costing copy, whose control block also counts the accepted time points of every slot after each "
      "transient. The product decks are unchanged. The slot was {:g} ns, and the slews were {}.\n\n",
      corner.before.slot * 1e9, slew_list(corner.before.slews));
  text += bench_rows(corner.before);
  text += fmt::format(
      "\nAfter, cell::characterise ran as it stands at this commit: the slot run, the toggle bench (toggle_sequence, {} "
      "slots) at every load, arc_sequence at the middle load of each slew and at both ends of the load axis at the "
      "fastest and the slowest slew, leakage and capacitance. The slot was {:g} ns, and the slews were {}.\n\n",
      cell::toggle_sequence().size(), corner.after.slot * 1e9, slew_list(corner.after.slews));
  text += bench_rows(corner.after);
  text += "\nBenches that share the pool share its wall time, so wall time is given per pool run.\n\n";
  text += table_row({"method", "pool run", "wall (s)"}) + table_rule(3);
  for (const auto* run : {&corner.before, &corner.after}) {
    const std::string name = run == &corner.before ? "before" : "after";
    for (const auto& [stage, wall] : run->stages) text += table_row({name, stage, seconds(wall)});
    text += table_row({name, "whole run", seconds(run->total.wall_seconds)});
  }
  text += fmt::format("\nThe method before took {:.2f} times the CPU of the method after and {:.2f} times its wall time.\n\n",
                      method.cpu, method.wall);

  // SLOTS
  double points = 0, cpu = 0;
  for (const auto& slot : corner.slots) {
    points += slot.points;
    cpu += slot.cpu_seconds;
  }
  text += "### Where the time went before\n\n";
  text += fmt::format(
      "The CPU of each 27-slot arc table (the kit rows and the added row, {:.1f} s together) is apportioned to its "
      "slots by their accepted time points, summed over the table's points. Slot k spans k to k + 1 times the slot "
      "length, and its edge opens it.\n\n",
      cpu);
  text += table_row({"slot", "edge", "kind", "time points", "share", "CPU (s)"}) + table_rule(6);
  for (const auto& slot : corner.slots)
    text += table_row({std::to_string(slot.slot), slot.edge, slot.kind, fmt::format("{:.0f}", slot.points),
                       fmt::format("{:.1f}%", 100 * slot.points / points), seconds(slot.cpu_seconds)});
  std::vector<std::string> kinds;
  for (const auto& slot : corner.slots)
    if (std::find(kinds.begin(), kinds.end(), slot.kind) == kinds.end()) kinds.push_back(slot.kind);
  text += "\nBy kind:\n\n" + table_row({"kind", "slots", "share", "CPU (s)"}) + table_rule(4);
  for (const auto& kind : kinds) {
    std::string list;
    double kind_points = 0, kind_cpu = 0;
    for (const auto& slot : corner.slots) {
      if (slot.kind != kind) continue;
      list += (list.empty() ? "" : ", ") + std::to_string(slot.slot);
      kind_points += slot.points;
      kind_cpu += slot.cpu_seconds;
    }
    text += table_row({kind, list, fmt::format("{:.1f}%", 100 * kind_points / points), seconds(kind_cpu)});
  }

  // WAYS
  text += "\n## The engine against one process a point and the whole tt section\n\n";
  text += fmt::format(
      "The arc points are the toggle tables of the kit grid ({} slews by {} loads, the {:g} ns slot of the run after). "
      "They run three ways. The engine splits every table into sessions of {} points, each of which loads the models "
      "once. One process a point runs each point as an ngspice session of its own on the same deck. The whole section "
      "runs each point as a session of its own whose deck loads the corner's whole section of the kit's combined "
      "model library (`{}`) in place of the FET models alone. The runs alternate (engine, one process a point, whole "
      "section, whole section, one process a point, engine) so that a change in the machine's load falls on every "
      "way.\n\n",
      setup.slews.size(), setup.loads.size(), corner.after.slot * 1e9, spice::session_points,
      fmt::format(".lib $PDK_ROOT/{}/{} {}", setup.kit.name, fs::relative(setup.kit.models(), setup.kit.root).string(),
                  setup.corner.process));
  text += table_row({"run", "way", "points", "sessions", "wall (s)", "CPU (s)"}) + table_rule(6);
  for (std::size_t n = 0; n < ways.size(); ++n) {
    const auto& run = ways[n];
    text += table_row({std::to_string(n + 1), run.way, std::to_string(run.points), std::to_string(run.sessions),
                       seconds(run.wall_seconds), seconds(run.cpu_seconds)});
  }
  text += fmt::format(
      "\nOver both runs of each way, one process a point took {:.2f} times the engine's CPU and {:.2f} times its wall "
      "time. The whole section a point took {:.2f} times the engine's CPU and {:.2f} times its wall time.\n",
      ratios.point.cpu, ratios.point.wall, ratios.section.cpu, ratios.section.wall);
  return text;
}

}  // namespace zeflop::report

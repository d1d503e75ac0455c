#include "report/benchmark.h"

#include <chrono>
#include <stdexcept>

#include <fmt/format.h>

#include "report/report.h"

namespace zeflop::report {

std::vector<spice::Table> benchmark_tables(const cell::Setup& setup, bool per_point) {
  std::vector<spice::Table> tables;
  for (std::size_t i = 0; i < setup.slews.size(); ++i) {
    auto table = cell::arc_table(setup, i);
    if (!per_point) {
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

std::vector<BenchmarkRun> run_benchmark(const cell::Setup& setup, const fs::path& folder, int jobs) {
  std::vector<BenchmarkRun> runs;
  int order = 0;
  for (bool per_point : {false, true, true, false}) {
    const fs::path build = folder / fmt::format("run{}", order++);
    fs::remove_all(build);
    spice::PoolOptions options;
    options.jobs = jobs;
    options.build_dir = build;
    const auto tables = benchmark_tables(setup, per_point);

    auto start = std::chrono::steady_clock::now();
    auto results = spice::run_tables(tables, options);
    spice::RunFigures figures;
    std::string errors = figures.add(results);
    figures.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    if (!errors.empty()) throw std::runtime_error("benchmark run failed:\n" + errors);
    if (figures.cache_hits != 0) throw std::runtime_error("benchmark run in " + build.string() + " hit a cache");

    BenchmarkRun run;
    run.way = per_point ? "one process a point" : "engine";
    for (const auto& table : tables) run.points += table.points.size();
    run.sessions = figures.sessions;
    run.wall_seconds = figures.wall_seconds;
    run.cpu_seconds = figures.cpu_seconds;
    runs.push_back(run);
  }
  return runs;
}

std::string benchmark_report(const cell::Setup& setup, const std::vector<BenchmarkRun>& runs, int jobs,
                             const std::string& command, const std::string& commit) {
  double engine_wall = 0, engine_cpu = 0, point_wall = 0, point_cpu = 0;
  for (const auto& run : runs) {
    bool engine = run.way == "engine";
    (engine ? engine_wall : point_wall) += run.wall_seconds;
    (engine ? engine_cpu : point_cpu) += run.cpu_seconds;
  }
  if (!(engine_wall > 0 && engine_cpu > 0)) throw std::runtime_error("the benchmark has no engine run to compare");

  std::string text = fmt::format("# Engine benchmark: the arc points of {} at {}\n\n", setup.cell.name, setup.corner.name);
  text += fmt::format("Made by `{}` at commit {}. Every figure below is from that run.\n\n", command, commit);
  text += fmt::format(
      "The arc points of the kit's grid ({} slews by {} loads) run two ways in one sitting, each from an empty "
      "cache in a build folder of its own, with --jobs {}: through the engine, which splits every table into sessions "
      "of {} points that load the models once, and as one ngspice process a point. The runs alternate (engine, one "
      "process a point, one process a point, engine) so that a change in the machine's load falls on both ways. CPU "
      "is that of the ngspice processes, from the operating system's accounting of each child; wall time is that of "
      "the whole pool.\n\n",
      setup.slews.size(), setup.loads.size(), jobs, spice::session_points);
  text += table_row({"run", "way", "points", "sessions", "wall (s)", "CPU (s)"}) + table_rule(6);
  for (std::size_t n = 0; n < runs.size(); ++n) {
    const auto& run = runs[n];
    text += table_row({std::to_string(n + 1), run.way, std::to_string(run.points), std::to_string(run.sessions),
                       fmt::format("{:.1f}", run.wall_seconds), fmt::format("{:.1f}", run.cpu_seconds)});
  }
  text += fmt::format(
      "\nOver both runs of each way, one process a point took {:.2f} times the engine's wall time and {:.2f} times its "
      "CPU. The plan aimed at five times or more.\n",
      point_wall / engine_wall, point_cpu / engine_cpu);
  return text;
}

}  // namespace zeflop::report

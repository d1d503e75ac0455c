#include <stdlib.h>
#include <unistd.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <CLI/CLI.hpp>

#include "spice/engine.h"

namespace fs = std::filesystem;
using namespace zeflop::spice;

namespace {

// Tables of 9, 5 and 2 points on the small RC deck
const std::vector<std::pair<std::string, std::size_t>> table_sizes = {{"nine", 9}, {"five", 5}, {"two", 2}};

std::vector<Table> rc_tables(const std::string& step) {
  std::vector<Table> tables;
  for (std::size_t index = 0; index < table_sizes.size(); ++index) {
    Table table;
    table.name = table_sizes[index].first;
    table.deck_template = fs::path(ZEFLOP_ROOT) / "tests" / "cases" / "engine_rc.sp";
    table.vars = {{"cap", std::to_string(index + 1) + "p"}, {"step", step}};
    for (std::size_t r = 1; r <= table_sizes[index].second; ++r) table.points.push_back({{"r", std::to_string(r) + "k"}});
    table.results = {"tau"};
    tables.push_back(std::move(table));
  }
  return tables;
}

// Written under a temporary name beside it and renamed, as zeflop writes its products
void write_values(const fs::path& out, const std::vector<Table>& tables, const std::vector<TableResult>& results) {
  std::string text;
  for (std::size_t index = 0; index < tables.size(); ++index) {
    for (std::size_t point = 0; point < results[index].points.size(); ++point) {
      for (const auto& [name, value] : results[index].points[point]) {
        char number[64];
        std::snprintf(number, sizeof number, "%.17g", value);
        text += tables[index].name + " " + std::to_string(point) + " " + name + " " + number + "\n";
      }
    }
  }

  std::string pattern = (fs::absolute(out).parent_path() / ("." + out.filename().string() + ".XXXXXX")).string();
  int fd = ::mkstemp(pattern.data());
  if (fd < 0) throw std::runtime_error("cannot write " + out.string());
  ::close(fd);
  std::ofstream file(pattern, std::ios::binary | std::ios::trunc);
  file << text;
  file.close();
  if (!file) {
    fs::remove(pattern);
    throw std::runtime_error("cannot write " + out.string());
  }
  fs::rename(pattern, out);
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"runs small RC tables through the engine with zeflop's signal handling"};
  int jobs = 1;
  std::string out, step = "1p";
  app.add_option("--jobs", jobs, "ngspice sessions at once (0: the number of cores it may run on)")
      ->check(CLI::NonNegativeNumber);
  app.add_option("--out", out, "values of every point")->required();
  app.add_option("--step", step, "transient step of the RC deck (default 1p)");
  CLI11_PARSE(app, argc, argv);

  try {
    std::vector<Table> tables = rc_tables(step);
    PoolOptions options;
    options.jobs = jobs;
    options.build_dir = "build";
    std::vector<TableResult> results = run_tables(tables, options);
    RunFigures figures;
    std::string errors = figures.add(results);
    if (!errors.empty()) {
      std::cerr << errors;
      return 1;
    }
    write_values(out, tables, results);
  } catch (const std::exception& e) {
    std::cerr << "engine_driver: " << e.what() << "\n";
    return 1;
  }
  return 0;
}

#include <cstdlib>
#include <fstream>
#include <iostream>
#include <thread>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "cell/bench.h"
#include "kit/kit.h"
#include "liberty/writer.h"
#include "report/pending.h"
#include "report/report.h"
#include "spice/engine.h"

namespace fs = std::filesystem;
using namespace zeflop;

namespace {

void write_file(const fs::path& path, const std::string& text) {
  if (path.has_parent_path()) fs::create_directories(path.parent_path());
  fs::path temporary = path;
  temporary += ".tmp";
  {
    std::ofstream out(temporary, std::ios::binary);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path.string());
  }
  fs::rename(temporary, path);
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"Zeflop: sky130_fd_sc_hd sequential cells characterised with ngspice"};
  app.require_subcommand(1);

  std::string kit_name = "sky130A";
  std::string build = "build";
  app.add_option("--kit", kit_name, "kit folder under PDK_ROOT");
  app.add_option("--build", build, "build folder");

  // EXTRACT
  auto* extract = app.add_subcommand("extract", "write the extracted and plain netlists of a cell");
  std::string extract_cell;
  extract->add_option("cell", extract_cell)->required();

  // LIB
  auto* lib = app.add_subcommand("lib", "characterise a cell at a corner and write its Liberty");
  std::string cell_name, corner_name = "tt_025C_1v80", netlist_kind = "extracted", out, report_path, signoff_json;
  int jobs = 0;
  lib->add_option("--cell", cell_name)->required();
  lib->add_option("--corner", corner_name);
  lib->add_option("--netlist", netlist_kind)->check(CLI::IsMember({"extracted", "plain"}));
  lib->add_option("--jobs", jobs, "sessions at once (default: the number of cores)");
  lib->add_option("--out", out, "Liberty file")->required();
  lib->add_option("--report", report_path, "Markdown report");
  lib->add_option("--signoff", signoff_json, "signoff report.json whose verdict the report gives");

  // PENDING
  auto* pending = app.add_subcommand("pending", "print the pending list; fails when an accuracy gate stands on it");
  std::string pending_path = "signoff/pending";
  pending->add_option("file", pending_path);

  CLI11_PARSE(app, argc, argv);

  try {
    if (extract->parsed()) {
      auto kit = kit::open_kit(kit_name);
      auto extracted = kit::extract_netlist(kit, extract_cell, fs::path(build) / "netlists" / "extracted");
      auto plain = kit::plain_netlist(kit, extract_cell, fs::path(build) / "netlists" / "plain");
      std::cout << extracted.string() << "\n" << plain.string() << "\n";
      return 0;
    }

    if (pending->parsed()) {
      auto rows = report::read_pending(pending_path);
      int gates = 0;
      for (const auto& row : rows) {
        bool gate = report::is_gate(row);
        gates += gate;
        std::cout << (gate ? "GATE  " : "      ") << row.key << "  " << row.reason << "\n";
      }
      std::cout << rows.size() << " pending rows, " << gates << " of them accuracy gates\n";
      if (gates) {
        std::cerr << "zeflop: an accuracy gate may never stand on the pending list\n";
        return 1;
      }
      return 0;
    }

    if (lib->parsed()) {
      auto setup = cell::load_setup(kit_name, cell_name, corner_name, netlist_kind, build);
      spice::PoolOptions options;
      options.jobs = jobs > 0 ? jobs : static_cast<int>(std::thread::hardware_concurrency());
      options.build_dir = build;
      auto result = cell::characterise(setup, options);

      const std::string command = fmt::format("zeflop lib --cell {} --corner {} --netlist {} --out {}", cell_name,
                                              corner_name, netlist_kind, out);
      auto header = kit::read_header(setup.kit.liberty(corner_name));
      auto tables = kit::read_cell_tables(setup.kit.liberty(corner_name), cell_name);
      auto size = kit::read_lef_size(setup.kit.lef(cell_name), cell_name);

      liberty::Library library;
      library.name = fmt::format("zeflop_{}_{}", netlist_kind, corner_name);
      library.command = command;
      library.header = header;
      library.corner = setup.corner;
      library.cells.push_back(liberty::cell_model(setup, result, size.area(), tables.max_capacitance * 1e-12));
      write_file(out, liberty::write(library));
      std::cerr << "wrote " << out << "\n";

      fs::path stats_path = fs::path(build) / "stats" / fmt::format("{}.{}.{}.toml", cell_name, netlist_kind, corner_name);
      // the benchmark is that of a run from an empty cache
      if (result.cache_hits == 0) {
        report::RunStats stats{result.tables, result.cache_hits, result.transients, result.analysis_seconds,
                               result.wall_seconds, options.jobs};
        report::save_stats(stats_path, stats);
      }
      if (!report_path.empty()) {
        auto stats = report::load_stats(stats_path);
        std::string verdict = signoff_json.empty() ? "signoff was not run for this report" : report::signoff_verdict(signoff_json);
        write_file(report_path, report::cell_report(setup, result, stats, command, report::git_commit(), verdict));
        std::cerr << "wrote " << report_path << "\n";
      }
      return 0;
    }
  } catch (const std::exception& e) {
    std::cerr << "zeflop: " << e.what() << "\n";
    return 1;
  }
  return 0;
}

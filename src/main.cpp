#include <cstdlib>
#include <fstream>
#include <iostream>
#include <thread>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "cell/bench.h"
#include "cell/thesis.h"
#include "kit/kit.h"
#include "liberty/writer.h"
#include "register/check.h"
#include "report/pending.h"
#include "report/report.h"
#include "report/thesis_report.h"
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

  // THESIS
  auto* thesis = app.add_subcommand("thesis", "the thesis power method: P_toggle, P_clk, blend, Vmin, fmax and PDP");
  std::string thesis_cell, thesis_csv, thesis_report, thesis_plots;
  std::vector<double> supplies;
  std::vector<std::string> clock_points;
  int thesis_jobs = 0;
  thesis->add_option("--cell", thesis_cell)->required();
  thesis->add_option("--supplies", supplies, "supplies for fmax, power and the blend (V)")->delimiter(',')->required();
  thesis->add_option("--clock", clock_points, "a Vmin clock point FREQUENCY@VDD, e.g. 2e9@1.8")->required();
  thesis->add_option("--jobs", thesis_jobs, "sessions at once (default: the number of cores)");
  thesis->add_option("--csv", thesis_csv, "measured powers per supply")->required();
  thesis->add_option("--report", thesis_report, "Markdown report");
  thesis->add_option("--plots", thesis_plots, "folder for the gnuplot scripts, beside the report");

  // PENDING
  auto* pending = app.add_subcommand("pending", "print the pending list; fails when an accuracy gate stands on it");
  std::string pending_path = "signoff/pending";
  pending->add_option("file", pending_path);

  // REGISTER
  auto* reg = app.add_subcommand("register", "the 4-bit register check: OpenSTA power and arrivals against ngspice");
  shift_register::CheckOptions register_options;
  std::string register_liberty, register_report;
  reg->add_option("--lib", register_liberty, "the written Liberty whose dfxtp_1 is checked")->required();
  reg->add_option("--corner", register_options.corner);
  reg->add_option("--report", register_report, "Markdown report");
  reg->add_option("--jobs", register_options.jobs, "sessions at once (default: the number of cores)");
  reg->add_option("--build", build, "build folder");

  CLI11_PARSE(app, argc, argv);

  try {
    if (reg->parsed()) {
      register_options.kit = kit_name;
      register_options.liberty = register_liberty;
      register_options.build = build;
      auto result = shift_register::run_check(register_options);
      for (const auto& line : result.failures) std::cerr << "zeflop: " << line << "\n";
      if (!result.failures.empty()) return 1;
      std::cout << fmt::format("register check passed: power {:+.2f}% at 12.5% and {:+.2f}% at 100%, worst {} {:+.2f}%\n",
                               100 * result.outcomes.front().power.error(), 100 * result.outcomes.back().power.error(),
                               shift_register::worst(result.arrivals).name,
                               100 * shift_register::worst(result.arrivals).error());
      if (!register_report.empty()) {
        result.benchmark = shift_register::load_stats(shift_register::stats_path(build, register_options.corner));
        std::string command = fmt::format("zeflop register --lib {} --corner {} --report {}", register_liberty,
                                          register_options.corner, register_report);
        write_file(register_report, shift_register::register_report(result, command, report::git_commit()));
        std::cerr << "wrote " << register_report << "\n";
      }
      return 0;
    }

    if (extract->parsed()) {
      auto kit = kit::open_kit(kit_name);
      auto extracted = kit::extract_netlist(kit, extract_cell, fs::path(build) / "netlists" / "extracted");
      auto plain = kit::plain_netlist(kit, extract_cell, fs::path(build) / "netlists" / "plain");
      std::cout << extracted.string() << "\n" << plain.string() << "\n";
      return 0;
    }

    if (thesis->parsed()) {
      auto setup = cell::load_setup(kit_name, thesis_cell, "tt_025C_1v80", "extracted", build);
      fs::path inverter = fs::path(build) / "netlists" / "extracted" / "sky130_fd_sc_hd__inv_1.spice";
      if (!fs::exists(inverter))
        throw std::runtime_error("netlist " + inverter.string() + " is missing; run zeflop extract sky130_fd_sc_hd__inv_1");
      cell::ThesisPlan plan;
      plan.supplies = supplies;
      for (const auto& text : clock_points) {
        auto at = text.find('@');
        if (at == std::string::npos) throw std::runtime_error("clock point " + text + " is not FREQUENCY@VDD");
        plan.clock_points.push_back({std::stod(text.substr(0, at)), std::stod(text.substr(at + 1))});
      }
      spice::PoolOptions options;
      options.jobs = thesis_jobs > 0 ? thesis_jobs : static_cast<int>(std::thread::hardware_concurrency());
      options.build_dir = build;
      auto result = cell::run_thesis(setup, inverter, plan, options);
      report::write_thesis_csv(thesis_csv, result);
      std::cerr << "wrote " << thesis_csv << "\n";

      std::string command = "zeflop thesis --cell " + thesis_cell + " --supplies ";
      for (std::size_t n = 0; n < supplies.size(); ++n) command += fmt::format("{}{:g}", n ? "," : "", supplies[n]);
      for (const auto& c : clock_points) command += " --clock " + c;
      if (!thesis_report.empty()) {
        std::vector<std::string> plots;
        if (!thesis_plots.empty()) {
          auto report_dir = fs::path(thesis_report).parent_path();
          auto folder = fs::relative(thesis_plots, report_dir.empty() ? fs::path(".") : report_dir);
          std::string stem = fs::path(thesis_report).stem().string();
          for (const auto& [name, script] : {std::pair<std::string, int>{stem + "_power", 0}, {stem + "_fmax", 1}}) {
            auto png = (fs::path(thesis_plots) / (name + ".png")).string();
            write_file(fs::path(thesis_plots) / (name + ".gp"),
                       script == 0 ? report::power_plot(result, png, command) : report::fmax_plot(result, png, command));
            plots.push_back((folder / (name + ".png")).string());
          }
        }
        write_file(thesis_report, report::thesis_report(setup, result, command, report::git_commit(), plots, options.jobs));
        std::cerr << "wrote " << thesis_report << "\n";
      }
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
      auto size = kit::read_lef_size(setup.kit.lef(cell_name), cell_name);

      liberty::Library library;
      library.name = fmt::format("zeflop_{}_{}", netlist_kind, corner_name);
      library.command = command;
      library.header = header;
      library.corner = setup.corner;
      library.cells.push_back(liberty::cell_model(setup, result, size.area()));
      write_file(out, liberty::write(library));
      std::cerr << "wrote " << out << "\n";

      fs::path stats_path = fs::path(build) / "stats" / fmt::format("{}.{}.{}.toml", cell_name, netlist_kind, corner_name);
      // the benchmark is that of a run from an empty cache
      if (result.run.cache_hits == 0) {
        report::RunStats stats{result.run, options.jobs};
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

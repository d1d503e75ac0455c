#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <functional>
#include <iostream>
#include <optional>
#include <regex>
#include <sstream>

#include <sys/stat.h>
#include <unistd.h>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "cell/bench.h"
#include "cell/step.h"
#include "cell/thesis.h"
#include "device/playback.h"
#include "kit/kit.h"
#include "liberty/writer.h"
#include "register/check.h"
#include "report/benchmark.h"
#include "report/device_report.h"
#include "report/pending.h"
#include "report/report.h"
#include "report/scaling_report.h"
#include "report/thesis_report.h"
#include "scaling/scaling.h"
#include "spice/engine.h"

namespace fs = std::filesystem;
using namespace zeflop;

namespace {

// COMMAND LINE
std::string shell_word(const std::string& word) {
  static const std::regex plain(R"(^[A-Za-z0-9_@%+=:,./-]+$)");
  if (std::regex_match(word, plain)) return word;
  std::string quoted = "'";
  for (char c : word) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return quoted + "'";
}

// The command as it would be typed again from the same folder. A control character would break the
// comment line that carries it in a product, so it is refused.
std::string command_line(int argc, char** argv) {
  std::string line = "zeflop";
  for (int n = 1; n < argc; ++n) {
    std::string word = argv[n];
    for (unsigned char c : word)
      if (c < 0x20 || c == 0x7f) {
        std::string shown;
        for (unsigned char d : word) shown += d < 0x20 || d == 0x7f ? fmt::format("\\x{:02x}", d) : std::string(1, d);
        throw std::runtime_error("argument '" + shown + "' holds a control character");
      }
    line += " " + shell_word(word);
  }
  return line;
}

const CLI::Validator session_count(
    [](std::string& text) -> std::string {
      static const std::regex digits("^[0-9]{1,6}$");
      if (std::regex_match(text, digits)) return {};
      return "'" + text + "' is not a count of sessions (a whole number, 0 for the number of cores zeflop may run on)";
    },
    "COUNT");

const CLI::Validator not_empty(
    [](std::string& text) { return text.empty() ? std::string("the value is empty") : std::string(); }, "");

int pool_size(int jobs) { return jobs > 0 ? jobs : static_cast<int>(spice::allowed_cores()); }

// A decimal number with nothing before or after it, positive and finite
double positive_number(const std::string& text, const std::string& what) {
  static const std::regex decimal(R"(^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$)");
  if (!std::regex_match(text, decimal)) throw std::runtime_error(what + " '" + text + "' is not a number");
  double value = std::strtod(text.c_str(), nullptr);
  if (!std::isfinite(value) || value <= 0)
    throw std::runtime_error(what + " '" + text + "' is not positive and finite");
  return value;
}

std::pair<double, double> clock_point(const std::string& text) {
  auto at = text.find('@');
  if (at == std::string::npos || text.find('@', at + 1) != std::string::npos)
    throw std::runtime_error("--clock '" + text + "' is not FREQUENCY@VDD (e.g. 2e9@1.8)");
  return {positive_number(text.substr(0, at), "--clock '" + text + "': frequency"),
          positive_number(text.substr(at + 1), "--clock '" + text + "': supply")};
}

// A report names the commit it was made at
std::string report_commit(const std::string& option) {
  try {
    return report::git_commit();
  } catch (const std::exception& e) {
    throw std::runtime_error(option + " names the git commit of the working folder, and " + e.what());
  }
}

void require_project_root(const std::vector<std::string>& folders) {
  for (const auto& folder : folders)
    if (!fs::is_directory(folder))
      throw std::runtime_error(fmt::format("{}/ is not in the working folder {}; run zeflop from the project root (the "
                                           "folder that holds cells/ and decks/)",
                                           folder, fs::current_path().string()));
}

// OUTPUTS
// Every product of a command is written under a unique temporary name in its own folder, and all
// of them are renamed only once every one has been written. A failure before the renames removes
// the temporaries and the folders made for them, so the older files stay as they were.
class Outputs {
 public:
  using Writer = std::function<void(const fs::path&)>;

  // Checks a path before any simulation: not a folder, in a folder that exists or can be made
  void plan(const fs::path& path, const std::string& option) {
    const std::string name = option + " " + path.string();
    if (path.empty()) throw std::runtime_error(option + " is empty");
    auto file = path.filename().string();
    if (file.empty() || file == "." || file == ".." || fs::is_directory(path))
      throw std::runtime_error(name + " is a folder, not a file");
    if (fs::exists(path) && !fs::is_regular_file(path)) throw std::runtime_error(name + " is not a regular file");

    fs::path folder = fs::absolute(path).parent_path();
    fs::path existing = folder;
    while (!fs::exists(existing) && existing.has_relative_path()) existing = existing.parent_path();
    if (!fs::is_directory(existing))
      throw std::runtime_error(fmt::format("{}: folder {} cannot be made, because {} is not a folder", name,
                                           folder.string(), existing.string()));
    if (::access(existing.c_str(), W_OK | X_OK) != 0)
      throw std::runtime_error(fmt::format("{}: folder {} cannot be written", name, existing.string()));

    auto key = fs::weakly_canonical(fs::absolute(path));
    for (const auto& [what, input] : inputs_)
      if (same_file(key, input)) throw std::runtime_error(name + " is the " + what + ", an input of the command");
    auto inside = [](const fs::path& inner, const fs::path& outer) {
      auto parts = std::mismatch(outer.begin(), outer.end(), inner.begin(), inner.end());
      return parts.first == outer.end() && parts.second != inner.end();
    };
    for (const auto& [other, other_key] : planned_) {
      if (other_key == key) throw std::runtime_error(name + " is also given to " + other);
      if (inside(key, other_key) || inside(other_key, key))
        throw std::runtime_error(name + " and the path of " + other + " lie one inside the other");
    }
    planned_.emplace_back(option, key);
  }

  // A file that the command reads, which no output may name under any alias (a symlink, a hard link,
  // ./a/../a); what names it in the message, with its path
  void input(const fs::path& path, const std::string& what) {
    auto key = fs::weakly_canonical(fs::absolute(path));
    for (const auto& [option, output] : planned_)
      if (same_file(key, output))
        throw std::runtime_error(option + " " + output.string() + " is the " + what + " " + path.string() +
                                 ", an input of the command");
    inputs_.emplace_back(what + " " + path.string(), key);
  }

  void add(const fs::path& path, const std::string& text) {
    add(path, [text](const fs::path& temporary) {
      std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
      out << text;
      out.close();
      if (!out) throw std::runtime_error("its temporary " + temporary.string() + " was not written in full");
    });
  }
  void add(const fs::path& path, Writer writer) { pending_.push_back({path, std::move(writer), {}}); }

  void commit() {
    for (auto& output : pending_) {
      make_folders(output.path);
      output.temporary = temporary_name(output.path);
      try {
        output.writer(output.temporary);
      } catch (const std::exception& e) {
        throw std::runtime_error("cannot write " + output.path.string() + ": " + e.what());
      }
    }
    for (auto& output : pending_) {
      fs::rename(output.temporary, output.path);
      output.temporary.clear();
      std::cerr << "wrote " << output.path.string() << "\n";
    }
    pending_.clear();
    made_.clear();
  }

  ~Outputs() {
    std::error_code ignored;
    for (const auto& output : pending_)
      if (!output.temporary.empty()) fs::remove(output.temporary, ignored);
    for (auto folder = made_.rbegin(); folder != made_.rend(); ++folder) fs::remove(*folder, ignored);
  }

 private:
  struct Output {
    fs::path path;
    Writer writer;
    fs::path temporary;
  };

  void make_folders(const fs::path& path) {
    std::vector<fs::path> missing;
    for (fs::path folder = fs::absolute(path).parent_path(); !fs::exists(folder) && folder.has_relative_path();
         folder = folder.parent_path())
      missing.push_back(folder);
    for (auto folder = missing.rbegin(); folder != missing.rend(); ++folder) {
      fs::create_directory(*folder);
      made_.push_back(*folder);
    }
  }

  // mkstemp opens the file 0600; a product gets the mode that the umask gives any new file
  static fs::path temporary_name(const fs::path& path) {
    std::string pattern = (fs::absolute(path).parent_path() / ("." + path.filename().string() + ".XXXXXX")).string();
    int fd = ::mkstemp(pattern.data());
    if (fd < 0) throw std::runtime_error("cannot write " + path.string() + ": " + std::strerror(errno));
    mode_t mask = ::umask(0);
    ::umask(mask);
    ::fchmod(fd, 0666 & ~mask);
    ::close(fd);
    return pattern;
  }

  static bool same_file(const fs::path& one, const fs::path& other) {
    std::error_code error;
    return one == other || fs::equivalent(one, other, error);
  }

  std::vector<std::pair<std::string, fs::path>> planned_;
  std::vector<std::pair<std::string, fs::path>> inputs_;
  std::vector<Output> pending_;
  std::vector<fs::path> made_;
};

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"Zeflop: sky130_fd_sc_hd sequential cells characterised with ngspice"};
  app.require_subcommand(1);

  // Kit and build folder, before or after the subcommand
  std::string kit_name = "sky130A";
  std::string build = "build";
  const std::string kit_help = "kit folder under PDK_ROOT (default sky130A)";
  const std::string build_help = "build folder (default build)";
  std::vector<CLI::Option*> kit_options{app.add_option("--kit", kit_name, kit_help)->check(not_empty)};
  std::vector<CLI::Option*> build_options{app.add_option("--build", build, build_help)->check(not_empty)};
  auto add_common = [&](CLI::App* sub) {
    kit_options.push_back(sub->add_option("--kit", kit_name, kit_help)->check(not_empty));
    build_options.push_back(sub->add_option("--build", build, build_help)->check(not_empty));
  };
  const std::string jobs_help = "ngspice sessions at once (0 or left out: the number of cores zeflop may run on)";

  // EXTRACT
  auto* extract = app.add_subcommand("extract", "write the extracted and plain netlists of a cell");
  std::string extract_cell;
  extract->add_option("cell", extract_cell, "kit cell name, e.g. sky130_fd_sc_hd__dfxtp_1")
      ->check(not_empty)
      ->required();
  add_common(extract);

  // LIB
  auto* lib = app.add_subcommand("lib", "characterise a cell at a corner and write its Liberty");
  std::string cell_name, corner_name = "tt_025C_1v80", netlist_kind = "extracted", out, report_path, signoff_output;
  int jobs = 0;
  lib->add_option("--cell", cell_name, "cell with a description in cells/, e.g. sky130_fd_sc_hd__dfxtp_1")
      ->check(not_empty)
      ->required();
  lib->add_option("--corner", corner_name, "kit corner (default tt_025C_1v80)")->check(not_empty);
  lib->add_option("--netlist", netlist_kind, "netlist under BUILD/netlists: extracted (default) or plain")
      ->check(CLI::IsMember({"extracted", "plain"}));
  lib->add_option("--jobs", jobs, jobs_help)->check(session_count);
  lib->add_option("--out", out, "Liberty file")->check(not_empty)->required();
  auto* lib_report = lib->add_option("--report", report_path, "Markdown report")->check(not_empty);
  lib->add_option("--signoff", signoff_output, "saved signoff run output whose verdict the report gives")
      ->check(not_empty)
      ->needs(lib_report);
  add_common(lib);

  // THESIS
  auto* thesis = app.add_subcommand("thesis", "the thesis power method: P_toggle, P_clk, blend, Vmin, fmax and PDP");
  std::string thesis_cell, thesis_csv, thesis_report, thesis_plots, thesis_against;
  std::vector<std::string> supply_texts, clock_texts;
  int thesis_jobs = 0;
  thesis->add_option("--cell", thesis_cell, "cell with a description in cells/, e.g. sky130_fd_sc_hd__dfxtp_1")
      ->check(not_empty)
      ->required();
  thesis->add_option("--supplies", supply_texts, "supplies for fmax, power and the blend (V), e.g. 1.8,1.4")
      ->required();
  thesis->add_option("--clock", clock_texts,
                     "a Vmin clock point FREQUENCY@VDD (Hz@V), e.g. 2e9@1.8; may be repeated; without one no Vmin is "
                     "searched, and --report needs one");
  thesis->add_option("--jobs", thesis_jobs, jobs_help)->check(session_count);
  thesis->add_option("--csv", thesis_csv, "CSV of the measured powers per supply")->check(not_empty)->required();
  auto* thesis_report_option = thesis->add_option("--report", thesis_report, "Markdown report")->check(not_empty);
  thesis->add_option("--plots", thesis_plots, "folder for the report's gnuplot scripts")
      ->check(not_empty)
      ->needs(thesis_report_option);
  thesis->add_option("--against", thesis_against,
                     "CELL=FILE: another cell's thesis CSV, by which the report divides P_clk and P_toggle at the same "
                     "supply and clock; every supply must have a row")
      ->check(not_empty)
      ->needs(thesis_report_option);
  add_common(thesis);

  // PENDING
  auto* pending = app.add_subcommand("pending", "print the pending list; fails when an accuracy gate stands on it");
  std::string pending_path = "signoff/pending";
  auto* pending_file =
      pending->add_option("file", pending_path, "pending list (default signoff/pending)")->check(not_empty);
  add_common(pending);

  // REGISTER
  auto* reg = app.add_subcommand("register", "the 4-bit register check: OpenSTA power and arrivals against ngspice");
  shift_register::CheckOptions register_options;
  std::string register_liberty, register_report;
  reg->add_option("--lib", register_liberty, "the written Liberty whose dfxtp_1 is checked")
      ->check(not_empty)
      ->required();
  reg->add_option("--corner", register_options.corner, "kit corner (default tt_025C_1v80)")->check(not_empty);
  reg->add_option("--report", register_report, "Markdown report")->check(not_empty);
  reg->add_option("--jobs", register_options.jobs, jobs_help)->check(session_count);
  add_common(reg);

  // STEP STUDY
  auto* study = app.add_subcommand("step-study", "the transient step study of every bench: its settings file and report");
  std::string study_cell = "sky130_fd_sc_hd__dfxtp_1", study_settings = "decks/steps.toml", study_report;
  int study_jobs = 0;
  study->add_option("--cell", study_cell, "cell with a description in cells/ (default sky130_fd_sc_hd__dfxtp_1)")
      ->check(not_empty);
  study->add_option("--settings", study_settings, "settings file written with the choices (default decks/steps.toml)")
      ->check(not_empty);
  study->add_option("--report", study_report, "Markdown report")->check(not_empty)->required();
  study->add_option("--jobs", study_jobs, jobs_help)->check(session_count);
  add_common(study);

  // BENCHMARK
  auto* bench = app.add_subcommand("bench", "a cell-corner before and after the toggle bench, and the arc points through the "
                                   "engine, one ngspice process a point and the whole model section a point");
  std::string bench_cell = "sky130_fd_sc_hd__dfxtp_1", bench_report;
  int bench_jobs = 0;
  bench->add_option("--cell", bench_cell, "cell with a description in cells/ (default sky130_fd_sc_hd__dfxtp_1)")
      ->check(not_empty);
  bench->add_option("--report", bench_report, "Markdown report")->check(not_empty)->required();
  bench->add_option("--jobs", bench_jobs, jobs_help)->check(session_count);
  add_common(bench);

  // DEVICES
  auto* devices = app.add_subcommand("devices", "device sweeps, drive and off-current fits and their playback");
  std::string device_corner = "tt_025C", devices_out, devices_report, devices_plots;
  std::vector<std::string> device_list;
  int devices_jobs = 0;
  devices->add_option("--corner", device_corner, "process and temperature (default tt_025C)")->check(not_empty);
  devices->add_option("--device", device_list, "device to sweep (default nfet_01v8 and pfet_01v8_hvt); may be repeated")
      ->check(not_empty);
  devices->add_option("--out", devices_out, "folder for the tables and fits (default BUILD/devices/CORNER)")
      ->check(not_empty);
  auto* devices_report_option = devices->add_option("--report", devices_report, "Markdown report")->check(not_empty);
  devices->add_option("--plots", devices_plots, "folder for the report's gnuplot scripts")
      ->check(not_empty)
      ->needs(devices_report_option);
  devices->add_option("--jobs", devices_jobs, jobs_help)->check(session_count);
  add_common(devices);

  // SCALING
  auto* scale = app.add_subcommand("scaling", "energies and leakage over supply, their scaling laws and the prediction at unseen supplies");
  std::string scaling_cell = "sky130_fd_sc_hd__dfxtp_1", scaling_corner = "tt_025C_1v80", scaling_report, scaling_plots;
  int scaling_jobs = 0;
  scale->add_option("--cell", scaling_cell, "cell with a description in cells/ (default sky130_fd_sc_hd__dfxtp_1)")
      ->check(not_empty);
  scale->add_option("--corner", scaling_corner, "corner whose process, temperature and grid the supplies take (default tt_025C_1v80)")
      ->check(not_empty);
  auto* scaling_report_option = scale->add_option("--report", scaling_report, "Markdown report")->check(not_empty);
  std::string scaling_csv;
  scale->add_option("--csv", scaling_csv, "CSV of every supply's energies per cycle and the full-rate run")->check(not_empty);
  scale->add_option("--plots", scaling_plots, "folder for the report's gnuplot scripts")
      ->check(not_empty)
      ->needs(scaling_report_option);
  scale->add_option("--jobs", scaling_jobs, jobs_help)->check(session_count);
  add_common(scale);

  CLI11_PARSE(app, argc, argv);

  try {
    for (const auto* given : {&kit_options, &build_options}) {
      int count = 0;
      for (const auto* option : *given) count += static_cast<int>(option->count());
      if (count > 1) throw std::runtime_error(given->front()->get_name() + " is given more than once");
    }
    const std::string command = command_line(argc, argv);
    Outputs outputs;
    auto folder_inputs = [&](const fs::path& folder, const std::string& extension, const std::string& what) {
      std::error_code error;
      for (const auto& entry : fs::directory_iterator(folder, error))
        if (entry.path().extension() == extension) outputs.input(entry.path(), what);
    };
    auto cell_inputs = [&](const std::string& cell_name, const std::string& netlist_kind) {
      outputs.input(cell::description_path(cell_name), "cell description");
      outputs.input(cell::netlist_path(build, netlist_kind, cell_name), "netlist");
      folder_inputs("decks", ".sp", "deck template");
    };

    if (reg->parsed()) {
      require_project_root({"cells", "decks", "sta"});
      if (fs::is_directory(register_liberty)) throw std::runtime_error("--lib " + register_liberty + " is a folder");
      outputs.input(register_liberty, "Liberty of --lib");
      cell_inputs(shift_register::flop_cell, "extracted");
      folder_inputs("sta", ".tcl", "OpenSTA script");
      outputs.input(cell::netlist_path(build, "extracted", shift_register::inverter_cell), "netlist");
      if (!register_report.empty()) outputs.plan(register_report, "--report");
      register_options.kit = kit_name;
      register_options.liberty = register_liberty;
      register_options.build = build;
      auto result = shift_register::run_check(register_options);
      std::cout << fmt::format("register check {} at {}: power {:+.2f}% at 12.5% and {:+.2f}% at 100%, worst {} {:+.2f}%, "
                               "load on FF3.Q {:.4f} fF at 100%\n",
                               result.failures.empty() ? "passed" : "failed", result.corner,
                               100 * result.outcomes.front().power.error(), 100 * result.outcomes.back().power.error(),
                               shift_register::worst(result.arrivals).name,
                               100 * shift_register::worst(result.arrivals).error(), result.outcomes.back().bench.load * 1e15);
      for (const auto& line : result.failures) std::cerr << "zeflop: " << line << "\n";
      if (!result.failures.empty()) return 1;
      if (!register_report.empty()) {
        result.benchmark = shift_register::load_stats(shift_register::stats_path(build, register_options.corner));
        outputs.add(register_report, shift_register::register_report(result, command, report_commit("--report")));
        outputs.commit();
      }
      return 0;
    }

    if (scale->parsed()) {
      require_project_root({"cells", "decks"});
      cell_inputs(scaling_cell, "extracted");
      outputs.input(fs::path(build) / "devices" / scaling::device_corner(scaling_corner) / "fits.toml", "device fits");
      std::string commit;
      std::vector<std::pair<std::string, fs::path>> scripts;
      if (!scaling_report.empty()) {
        outputs.plan(scaling_report, "--report");
        commit = report_commit("--report");
        if (!scaling_plots.empty()) {
          if (fs::exists(scaling_plots) && !fs::is_directory(scaling_plots))
            throw std::runtime_error("--plots " + scaling_plots + " is not a folder");
          const std::string stem = fs::path(scaling_report).stem().string();
          for (const auto& name : {stem + "_energy", stem + "_leakage"}) {
            scripts.emplace_back(name, fs::path(scaling_plots) / (name + ".gp"));
            outputs.plan(scripts.back().second, "--plots");
          }
        }
      }
      if (!scaling_csv.empty()) outputs.plan(scaling_csv, "--csv");
      auto setup = cell::load_setup(kit_name, scaling_cell, scaling_corner, "extracted", build);
      const std::string device_corner = scaling::device_corner(scaling_corner);
      spice::PoolOptions options;
      options.jobs = pool_size(scaling_jobs);
      options.build_dir = build;
      auto result = scaling::run_scaling(setup, fs::path(build) / "devices" / device_corner, options);
      for (const auto& s : result.supplies)
        std::cout << fmt::format("{:.2f} V: grid of {}, slot {:g} ns{}\n", s.vdd, s.grid_corner, s.slot * 1e9,
                                 s.slot_notes.empty() ? "" : " (" + s.slot_notes + ")");
      const auto& d = result.direct;
      std::cout << fmt::format("full-rate run at {:g} V: {:.4f} fJ per cycle against the toggle figure {:.4f} fJ ({:+.3f}%)\n", d.vdd,
                               d.measured * 1e15, d.figure * 1e15, 100 * d.error());
      for (const auto& figure : result.figures) {
        const auto& row = scaling::worst({figure});
        std::cout << fmt::format("{}: worst at a check supply {:+.2f}% at {:g} V\n", figure.name, 100 * row.error(), row.vdd);
      }
      const auto& worst = scaling::worst(result.figures);
      std::cout << fmt::format("scaling of {}: worst prediction at a check supply {:+.2f}% ({} at {:g} V)\n", result.cell,
                               100 * worst.error(), worst.figure, worst.vdd);
      auto misses = scaling::gate_misses(result.figures);
      if (!scaling::direct_miss(d).empty()) misses.push_back(scaling::direct_miss(d));
      for (const auto& line : misses) std::cerr << "zeflop: " << line << "\n";
      if (!misses.empty()) return 1;
      if (!scaling_csv.empty()) outputs.add(scaling_csv, scaling::scaling_csv(result));
      if (!scaling_report.empty()) {
        std::vector<std::string> plots;
        auto report_dir = fs::path(scaling_report).parent_path();
        for (const auto& [name, script] : scripts) {
          auto relative = fs::relative(scaling_plots, report_dir.empty() ? fs::path(".") : report_dir);
          const std::string png = (fs::path(scaling_plots) / (name + ".png")).string();
          bool energy = name == scripts.front().first;
          outputs.add(script, energy ? report::scaling_energy_plot(result, png, command)
                                     : report::scaling_leakage_plot(result, png, command));
          plots.push_back((relative / (name + ".png")).string());
        }
        outputs.add(scaling_report, report::scaling_report(result, command, commit, plots, options.jobs));
      }
      outputs.commit();
      return 0;
    }

    if (devices->parsed()) {
      require_project_root({"cells", "decks"});
      auto corner = device::parse_corner(device_corner);
      for (const auto& cell_name : device::specification_cells())
        outputs.input(cell::netlist_path(build, "plain", cell_name), "netlist");
      folder_inputs("decks", ".sp", "deck template");
      if (device_list.empty()) device_list = device::device_names();
      fs::path folder = devices_out.empty() ? fs::path(build) / "devices" / corner.name : fs::path(devices_out);
      if (fs::exists(folder) && !fs::is_directory(folder)) throw std::runtime_error("--out " + folder.string() + " is not a folder");
      const fs::path fits = folder / "fits.toml";
      outputs.plan(fits, "--out");

      // A run for some of the devices keeps the other devices' fits of the file it replaces
      device::FitsFile kept;
      bool every = true;
      for (const auto& name : device::device_names())
        every = every && std::find(device_list.begin(), device_list.end(), name) != device_list.end();
      if (!every && fs::exists(fits)) {
        kept = device::read_fits(fits);
        if (kept.corner != corner.name)
          throw std::runtime_error(fmt::format("{} holds the fits of {}, not of {}", fits.string(), kept.corner, corner.name));
      }
      std::string commit;
      if (!devices_report.empty()) {
        outputs.plan(devices_report, "--report");
        commit = report_commit("--report");
        if (!devices_plots.empty() && fs::exists(devices_plots) && !fs::is_directory(devices_plots))
          throw std::runtime_error("--plots " + devices_plots + " is not a folder");
      }
      auto plot_name = [&](const std::string& device_name, const std::string& kind) {
        return fs::path(devices_report).stem().string() + "_" + device_name + "_" + kind;
      };
      if (!devices_report.empty() && !devices_plots.empty())
        for (const auto& name : device_list)
          for (const std::string kind : {"id", "ioff"})
            outputs.plan(fs::path(devices_plots) / (plot_name(name, kind) + ".gp"), "--plots");

      auto kit = kit::open_kit(kit_name);
      spice::PoolOptions options;
      options.jobs = pool_size(devices_jobs);
      options.build_dir = build;
      auto run = device::run_devices(kit, corner, device_list, build, options, command);

      std::vector<device::Playback> playback;
      for (const auto& d : run.devices) {
        playback.insert(playback.end(), d.playback.begin(), d.playback.end());
        const device::Playback* worst = &d.playback.front();
        for (const auto& p : d.playback)
          if (std::abs(p.errors.worst) > std::abs(worst->errors.worst)) worst = &p;
        std::cout << fmt::format("{}: K {:.4g} A, Vth {:.4f} V, alpha {:.4f}; worst playback {:+.2f}% ({})\n",
                                 d.device.name, d.drive.k, d.drive.vth, d.drive.alpha, 100 * worst->errors.worst,
                                 worst->item);
      }
      auto misses = device::gate_misses(playback);
      for (const auto& line : misses) std::cerr << "zeflop: " << line << "\n";
      if (!misses.empty()) return 1;

      for (const auto& [name, text] : run.id_csv) {
        outputs.plan(folder / name, "--out");
        outputs.add(folder / name, text);
      }
      for (const auto& [name, text] : run.bias_csv) {
        outputs.plan(folder / name, "--out");
        outputs.add(folder / name, text);
      }
      device::merge_fits(kept, run, command);
      outputs.add(fits, device::fits_text(kept, command));
      if (!devices_report.empty()) {
        std::vector<std::string> plots;
        if (!devices_plots.empty()) {
          auto report_dir = fs::path(devices_report).parent_path();
          auto relative = fs::relative(devices_plots, report_dir.empty() ? fs::path(".") : report_dir);
          for (const auto& d : run.devices) {
            for (const std::string kind : {"id", "ioff"}) {
              const std::string name = plot_name(d.device.name, kind);
              const fs::path script = fs::path(devices_plots) / (name + ".gp");
              const std::string png = (fs::path(devices_plots) / (name + ".png")).string();
              outputs.add(script, kind == "id" ? report::drive_plot(d, png, command) : report::off_plot(d, png, command));
              plots.push_back((relative / (name + ".png")).string());
            }
          }
        }
        outputs.add(devices_report, report::device_report(run, command, commit, plots, options.jobs));
      }
      outputs.commit();
      return 0;
    }

    if (bench->parsed()) {
      require_project_root({"cells", "decks"});
      cell_inputs(bench_cell, "extracted");
      outputs.plan(bench_report, "--report");
      const std::string commit = report_commit("--report");
      auto setup = cell::load_setup(kit_name, bench_cell, "tt_025C_1v80", "extracted", build);
      const int jobs_used = pool_size(bench_jobs);
      const fs::path folder = fs::path(build) / "benchmark";
      auto corner = report::run_cell_corner(setup, folder, jobs_used);
      setup.slot = corner.after.slot;
      auto ways = report::run_ways(setup, folder, jobs_used);
      outputs.add(bench_report, report::benchmark_report(setup, corner, ways, jobs_used, command, commit));
      outputs.commit();
      return 0;
    }

    if (study->parsed()) {
      require_project_root({"cells", "decks"});
      cell_inputs(study_cell, "extracted");
      outputs.input(cell::netlist_path(build, "extracted", "sky130_fd_sc_hd__inv_1"), "netlist");
      outputs.plan(study_settings, "--settings");
      outputs.plan(study_report, "--report");
      const std::string commit = report_commit("--report");
      auto setup = cell::load_setup(kit_name, study_cell, "tt_025C_1v80", "extracted", build);
      fs::path inverter = fs::path(build) / "netlists" / "extracted" / "sky130_fd_sc_hd__inv_1.spice";
      if (!fs::exists(inverter))
        throw std::runtime_error("netlist " + inverter.string() + " is missing; run zeflop extract sky130_fd_sc_hd__inv_1");
      auto benches = cell::study_benches();
      benches.push_back(shift_register::study_bench(inverter));
      benches.push_back(cell::thesis_study_bench(inverter));
      spice::PoolOptions options;
      options.jobs = pool_size(study_jobs);
      options.build_dir = build;
      auto result = cell::run_step_study(setup, benches, options);
      std::map<std::string, cell::StepSetting> chosen;
      for (const auto& bench : result) chosen[bench.bench] = bench.candidates[bench.chosen].setting;
      outputs.add(study_settings, cell::step_settings_text(chosen, command));
      outputs.add(study_report, cell::step_study_report(setup, result, command, commit));
      outputs.commit();
      return 0;
    }

    if (extract->parsed()) {
      require_project_root({"cells", "decks"});
      auto kit = kit::open_kit(kit_name);
      auto extracted = kit::extract_netlist(kit, extract_cell, fs::path(build) / "netlists" / "extracted");
      auto plain = kit::plain_netlist(kit, extract_cell, fs::path(build) / "netlists" / "plain");
      std::cout << extracted.string() << "\n" << plain.string() << "\n";
      return 0;
    }

    if (thesis->parsed()) {
      require_project_root({"cells", "decks"});
      cell::ThesisPlan plan;
      for (const auto& list : supply_texts) {
        std::stringstream items(list + ",");
        for (std::string item; std::getline(items, item, ',');)
          plan.supplies.push_back(positive_number(item, "--supplies '" + list + "':"));
      }
      for (const auto& text : clock_texts) plan.clock_points.push_back(clock_point(text));
      if (plan.clock_points.empty() && !thesis_report.empty())
        throw std::runtime_error("--report gives Vmin, so it needs at least one --clock point");

      cell_inputs(thesis_cell, "extracted");
      outputs.input(cell::netlist_path(build, "extracted", "sky130_fd_sc_hd__inv_1"), "netlist");
      std::optional<report::ThesisAgainst> against;
      if (!thesis_against.empty()) {
        against = report::read_against(thesis_against, plan.supplies);
        outputs.input(against->csv, "thesis results of --against");
      }
      outputs.plan(thesis_csv, "--csv");
      std::string commit;
      std::vector<std::pair<std::string, fs::path>> scripts;   // plot name, gnuplot script
      if (!thesis_report.empty()) {
        outputs.plan(thesis_report, "--report");
        commit = report_commit("--report");
        std::string stem = fs::path(thesis_report).stem().string();
        if (!thesis_plots.empty()) {
          if (fs::exists(thesis_plots) && !fs::is_directory(thesis_plots))
            throw std::runtime_error("--plots " + thesis_plots + " is not a folder");
          for (const auto& name : {stem + "_power", stem + "_fmax"}) {
            scripts.emplace_back(name, fs::path(thesis_plots) / (name + ".gp"));
            outputs.plan(scripts.back().second, "--plots");
          }
        }
      }

      auto setup = cell::load_setup(kit_name, thesis_cell, "tt_025C_1v80", "extracted", build);
      fs::path inverter = fs::path(build) / "netlists" / "extracted" / "sky130_fd_sc_hd__inv_1.spice";
      if (!fs::exists(inverter))
        throw std::runtime_error("netlist " + inverter.string() + " is missing; run zeflop extract sky130_fd_sc_hd__inv_1");
      spice::PoolOptions options;
      options.jobs = pool_size(thesis_jobs);
      options.build_dir = build;
      auto result = cell::run_thesis(setup, inverter, plan, options);

      outputs.add(thesis_csv, [&result](const fs::path& temporary) { report::write_thesis_csv(temporary, result); });
      if (!thesis_report.empty()) {
        std::vector<std::string> plots;
        if (!scripts.empty()) {
          auto report_dir = fs::path(thesis_report).parent_path();
          auto folder = fs::relative(thesis_plots, report_dir.empty() ? fs::path(".") : report_dir);
          for (const auto& [name, script] : scripts) {
            auto png = (fs::path(thesis_plots) / (name + ".png")).string();
            bool power = name == scripts.front().first;
            outputs.add(script,
                        power ? report::power_plot(result, png, command) : report::fmax_plot(result, png, command));
            plots.push_back((folder / (name + ".png")).string());
          }
        }
        outputs.add(thesis_report, report::thesis_report(setup, result, command, commit, plots, options.jobs,
                                                         against ? &*against : nullptr));
      }
      outputs.commit();
      return 0;
    }

    if (pending->parsed()) {
      if (!pending_file->count()) require_project_root({"cells", "decks"});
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
      require_project_root({"cells", "decks"});
      cell_inputs(cell_name, netlist_kind);
      if (!signoff_output.empty()) outputs.input(signoff_output, "signoff output of --signoff");
      outputs.plan(out, "--out");
      if (command.find("*/") != std::string::npos)
        throw std::runtime_error("the command holds */, which would end the Liberty's first comment");
      std::string commit, verdict = "signoff was not run for this report";
      if (!report_path.empty()) {
        outputs.plan(report_path, "--report");
        commit = report_commit("--report");
        if (!signoff_output.empty()) verdict = report::signoff_verdict(signoff_output);
      }

      auto setup = cell::load_setup(kit_name, cell_name, corner_name, netlist_kind, build);
      auto header = kit::read_header(setup.kit.liberty(kit::header_corner));
      auto size = kit::read_lef_size(setup.kit.lef(cell_name), cell_name);
      spice::PoolOptions options;
      options.jobs = pool_size(jobs);
      options.build_dir = build;
      auto result = cell::characterise(setup, options);

      // The benchmark is that of a run from an empty cache; it is kept even when a product fails
      fs::path stats_path = fs::path(build) / "stats" / fmt::format("{}.{}.{}.toml", cell_name, netlist_kind, corner_name);
      if (result.run.cache_hits == 0) report::save_stats(stats_path, {result.run, options.jobs});

      liberty::Library library;
      library.name = fmt::format("zeflop_{}_{}_{}", cell_name, netlist_kind, corner_name);
      library.command = command;
      library.header = header;
      // the header's default limit, raised to the grid's last slew (ns) where the grid runs past it
      library.header.default_max_transition = std::max(header.default_max_transition, result.slews.back() * 1e9);
      library.corner = setup.corner;
      library.cells.push_back(liberty::cell_model(setup, result, size.area()));
      outputs.add(out, liberty::write(library));
      if (!report_path.empty()) {
        auto stats = report::load_stats(stats_path);
        outputs.add(report_path, report::cell_report(setup, result, stats, command, commit, verdict));
      }
      outputs.commit();
      return 0;
    }
  } catch (const std::exception& e) {
    std::cerr << "zeflop: " << e.what() << "\n";
    return 1;
  }
  return 0;
}

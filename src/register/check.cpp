#include "register/check.h"

#include <sys/resource.h>

#include <cctype>
#include <chrono>
#include <cmath>
#include <fstream>
#include <stdexcept>
#include <tuple>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "cell/step.h"
#include "kit/kit.h"

namespace zeflop::shift_register {

namespace {

constexpr double ns = 1e9;

double children_cpu() {
  rusage usage{};
  getrusage(RUSAGE_CHILDREN, &usage);
  return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

void write_text(const fs::path& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path.string());
}

bool same_file(const fs::path& a, const fs::path& b) {
  std::error_code error;
  return fs::equivalent(a, b, error);
}

}  // namespace

// RUN FIGURES
fs::path stats_path(const fs::path& build, const std::string& corner) { return build / "stats" / ("register." + corner + ".toml"); }

void save_stats(const fs::path& path, const RunStats& stats) {
  fs::create_directories(path.parent_path());
  write_text(path, fmt::format("ngspice_cpu = {:.3f}\nsta_cpu = {:.3f}\nwall = {:.3f}\njobs = {}\n", stats.ngspice_cpu,
                               stats.sta_cpu, stats.wall, stats.jobs));
}

RunStats load_stats(const fs::path& path) {
  if (!fs::exists(path)) throw std::runtime_error("run figures " + path.string() + " are missing; run the check from an empty cache first");
  toml::table table;
  try {
    table = toml::parse_file(path.string());
  } catch (const toml::parse_error& e) {
    throw std::runtime_error(path.string() + ": " + std::string(e.description()));
  }
  auto real = [&](const char* key) {
    auto v = table[key].value<double>();
    if (!v) throw std::runtime_error(path.string() + ": missing " + key);
    return *v;
  };
  auto jobs = table["jobs"].value<int64_t>();
  if (!jobs) throw std::runtime_error(path.string() + ": missing jobs");
  return {real("ngspice_cpu"), real("sta_cpu"), real("wall"), static_cast<int>(*jobs)};
}

double library_capacitance(double farads, const kit::Units& units) {
  std::string unit = units.capacitance_unit;
  for (char& c : unit) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  const double scale = unit == "pf" ? 1e-12 : unit == "ff" ? 1e-15 : 0.0;
  if (!(scale > 0) || !(units.capacitance > 0))
    throw std::runtime_error(fmt::format("capacitive_load_unit ({:g}, {}) is neither in pf nor in ff", units.capacitance,
                                         units.capacitance_unit));
  return farads / (units.capacitance * scale);
}

std::string output_load_failure(double reported, double wire, double pin_load) {
  const double expected = wire + pin_load;
  if (std::abs(reported - expected) <= output_load_tolerance * expected) return {};
  return fmt::format("OpenSTA's report_net gives q3 a total capacitance of {:.9g}, not its wire capacitance {:.9g} and the "
                     "load inverter's {:.9g} on the port, {:.9g} (library units)",
                     reported, wire, pin_load, expected);
}

std::vector<std::string> link_failures(const StaReport& report, const fs::path& liberty) {
  std::vector<std::string> lines;
  for (const auto& library : report.libraries)
    if (!same_file(library.file, liberty))
      lines.push_back(fmt::format("OpenSTA read library {} ({}) beside {}", library.name, library.file, liberty.string()));
  if (report.links.size() != flop_count)
    lines.push_back(fmt::format("OpenSTA links {} instances, not the {} flops", report.links.size(), flop_count));
  for (const auto& link : report.links)
    if (link.cell != flop_cell || !same_file(link.file, liberty))
      lines.push_back(fmt::format("{} is linked to {} of {} ({}), not to {} of {}", link.instance, link.cell, link.library,
                                  link.file, flop_cell, liberty.string()));
  return lines;
}

std::string describe(const Comparison& c, double scale, const std::string& unit, int digits) {
  return fmt::format("{}: OpenSTA {:.{}f} {}, ngspice {:.{}f} {}, error {:+.2f}%, bound {:g}%", c.name, c.value * scale,
                     digits, unit, c.reference * scale, digits, unit, 100 * c.error(), 100 * c.bound);
}

CheckResult run_check(const CheckOptions& o) {
  const auto start = std::chrono::steady_clock::now();
  CheckResult r;
  r.corner = o.corner;
  r.liberty = fs::absolute(o.liberty);

  // INPUTS
  if (!fs::exists(o.liberty)) throw std::runtime_error("Liberty " + o.liberty.string() + " is missing");
  auto setup = cell::load_setup(o.kit, flop_cell, o.corner, "extracted", o.build);
  r.vdd = setup.corner.vdd;
  r.units = kit::read_units(o.liberty);
  const fs::path inverter = o.build / "netlists" / "extracted" / (inverter_cell + ".spice");
  if (!fs::exists(inverter))
    throw std::runtime_error("netlist " + inverter.string() + " is missing; run zeflop extract " + inverter_cell);

  // OpenSTA's duties: D as set, Q as D, CK from its waveform
  const std::map<std::string, double> duties = {{"CLK", 0.5}, {"D", 0.5}, {"Q", 0.5}};
  const FlopPins pins{setup.cell.clock().name, "D", setup.cell.output().name};
  const FlopModel model = read_flop_model(o.liberty, flop_cell, pins, duties);

  // FILES FOR OPENSTA
  r.folder = o.build / "register" / o.corner;
  fs::create_directories(r.folder);
  r.nets = register_nets();
  StaSettings base;
  base.liberty = r.liberty;
  base.verilog = r.folder / "register.v";
  base.spef = r.folder / "register.spef";
  write_text(base.verilog, write_verilog());
  write_text(base.spef, write_spef(r.nets));

  double sta_before = children_cpu();
  r.read = run_sta("read", base, o.scripts / "register_read.tcl", r.folder, {"links", "annotation"});
  r.sta_cpu += children_cpu() - sta_before;

  // NGSPICE
  std::vector<spice::Table> tables;
  for (const auto& p : patterns()) tables.push_back(bench_table(setup, inverter, r.nets, p));
  const cell::StepSetting step = cell::bench_step(setup, "register");
  r.step = fmt::format("at most {:g} ps, {}", step.cap(source_edge) * 1e12, cell::error_control_text(step));
  spice::PoolOptions pool;
  pool.jobs = o.jobs > 0 ? o.jobs : static_cast<int>(spice::allowed_cores());
  pool.build_dir = o.build;
  auto results = spice::run_tables(tables, pool);
  spice::RunFigures figures;
  std::string errors = figures.add(results);
  r.ngspice_cpu = figures.cpu_seconds;
  if (!errors.empty()) throw std::runtime_error("register bench failed:\n" + errors);
  r.tables = figures.tables;
  r.cache_hits = figures.cache_hits;

  // OPENSTA AT EACH PATTERN
  sta_before = children_cpu();
  const fs::path sdf = r.folder / "register.sdf";
  fs::remove(sdf);
  for (std::size_t n = 0; n < patterns().size(); ++n) {
    PatternOutcome out;
    out.pattern = patterns()[n];
    out.bench = read_bench(results[n].points.at(0), out.pattern, r.vdd);
    out.settings = base;
    out.settings.period = period * ns;
    out.settings.clock_rise = mean(out.bench.clock_rise) * ns;
    out.settings.clock_fall = mean(out.bench.clock_fall) * ns;
    out.settings.data_rise = out.bench.data_rise * ns;
    out.settings.data_fall = out.bench.data_fall * ns;
    out.settings.activity = out.pattern.activity;
    out.settings.output_load = library_capacitance(out.bench.load, r.units);
    if (out.pattern.every == 1) out.settings.sdf = sdf;
    out.sta = run_sta("power_" + out.pattern.tag, out.settings, o.scripts / "register_power.tcl", r.folder,
                      {"power", "paths", "slews", "nets", "links", "annotation"});
    double total = 0;
    for (int k = 0; k < flop_count; ++k) total += out.sta.power.at(fmt::format("ff{}", k)).total();
    out.power = {"power at " + out.pattern.name, total, out.bench.total, power_bound};
    r.outcomes.push_back(out);
  }
  const PatternOutcome& full = r.outcomes.back();
  if (full.pattern.every != 1) throw std::runtime_error("the last register pattern must toggle D on every cycle");

  StaSettings from_sdf = full.settings;
  from_sdf.spef.clear();
  from_sdf.sdf = sdf;
  r.sdf = run_sta("sdf", from_sdf, o.scripts / "register_sdf.tcl", r.folder, {"sdf", "paths", "links"});
  r.sta_cpu += children_cpu() - sta_before;

  // GATES
  auto fail = [&](const std::string& line) { r.failures.push_back(line); };
  for (const auto& out : r.outcomes)
    if (auto problem = data_phase_problem(out.bench.data_phase); !problem.empty()) fail("at " + out.pattern.name + ": " + problem);
  for (const auto& out : r.outcomes)
    if (!out.power.pass()) fail("gate missed: " + describe(out.power, 1e6, "uW", 3));

  for (int k = 1; k < flop_count; ++k) {
    for (bool rise : {true, false}) {
      const auto& path = (rise ? full.sta.rise : full.sta.fall)[k - 1];
      const auto& from_file = (rise ? r.sdf.rise : r.sdf.fall)[k - 1];
      Comparison c{fmt::format("arrival at FF{}.D, {}", k, rise ? "rise" : "fall"), path.arrival / ns,
                   (rise ? full.bench.arrival_rise : full.bench.arrival_fall)[k - 1], arrival_bound};
      r.arrivals.push_back(c);
      r.sdf_arrivals.push_back(from_file.arrival / ns);
      if (!c.pass()) fail("gate missed: " + describe(c, 1e9, "ns", 4));
      double apart = std::abs(from_file.arrival - path.arrival) / ns;
      if (apart > sdf_bound)
        fail(fmt::format("SDF round trip: {} is {:.6f} ns from the SDF and {:.6f} ns with the SPEF, {:.3f} ps apart, bound {:g} ps",
                         c.name, from_file.arrival, path.arrival, apart * 1e12, sdf_bound * 1e12));
      if (!(path.wire > 0))
        fail(fmt::format("the timed path to FF{}.D, {}, has no wire delay, so it does not use the SPEF", k, rise ? "rise" : "fall"));
    }
  }
  if (std::abs(full.sta.rise[0].clock_slew - full.settings.clock_rise) > 1e-6)
    fail(fmt::format("OpenSTA times FF0.CK with a {:.6f} ns slew, not the {:.6f} ns set on the clock",
                     full.sta.rise[0].clock_slew, full.settings.clock_rise));

  for (const StaReport* report : std::vector<const StaReport*>{&r.read, &full.sta, &r.outcomes.front().sta}) {
    if (report->unannotated != 0 || report->partially_unannotated != 0)
      fail(fmt::format("OpenSTA finds {} drivers without parasitics and {} partly without in the SPEF", report->unannotated,
                       report->partially_unannotated));
  }
  if (r.sdf.sdf_not_annotated != 0) fail(fmt::format("the SDF leaves {} arcs unannotated", r.sdf.sdf_not_annotated));

  const double q3_wire = library_capacitance(output_net(r.nets).wire_capacitance(), r.units);
  for (const auto& out : r.outcomes) {
    std::string line = output_load_failure(out.sta.load[flop_count - 1], q3_wire, out.settings.output_load);
    if (!line.empty()) fail("at " + out.pattern.name + ": " + line);
  }

  for (const StaReport* report : std::vector<const StaReport*>{&r.read, &r.outcomes.front().sta, &full.sta, &r.sdf})
    for (const auto& line : link_failures(*report, r.liberty)) fail(line);

  // HAND CALCULATION AT 100%
  for (int k = 0; k < flop_count; ++k) {
    HandRow row;
    row.instance = fmt::format("ff{}", k);
    row.at = {full.settings.clock_rise, full.settings.clock_fall, full.sta.data_rise[k], full.sta.data_fall[k], full.sta.load[k]};
    row.hand = hand_power(model, row.at, full.pattern.activity, full.settings.period / ns);
    row.sta = full.sta.power.at(row.instance);
    r.hand.push_back(row);

    for (const auto& [part, hand, sta] : {std::tuple<const char*, double, double>{"internal", row.hand.internal(), row.sta.internal},
                                          {"switching", row.hand.switching, row.sta.switching},
                                          {"leakage", row.hand.leakage, row.sta.leakage}}) {
      double error = (hand - sta) / sta;
      if (!(std::abs(error) <= hand_tolerance))
        fail(fmt::format("hand calculation of {} {} power: {:.6g} W against OpenSTA's {:.6g} W, {:+.3f}%, tolerance {:g}%",
                         row.instance, part, hand, sta, 100 * error, 100 * hand_tolerance));
    }
    for (const auto& [part, share] : {std::pair<const char*, double>{"CK internal power", row.hand.clock / row.hand.internal()},
                                      {"Q arc internal power", row.hand.output / row.hand.internal()},
                                      {"D internal power", row.hand.data / row.hand.internal()},
                                      {"switching power", 1.0}}) {
      if (r.smallest_part.empty() || std::abs(share) < r.smallest_share) {
        r.smallest_part = part;
        r.smallest_share = std::abs(share);
      }
    }
  }
  if (!(hand_tolerance < r.smallest_share))
    fail(fmt::format("the hand calculation's tolerance of {:g}% cannot catch a factor 2 in the activity of {}, which is {:.2f}% of "
                     "its component",
                     100 * hand_tolerance, r.smallest_part, 100 * r.smallest_share));

  r.wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  r.jobs = pool.jobs;
  if (r.cache_hits == 0) save_stats(stats_path(o.build, o.corner), {r.ngspice_cpu, r.sta_cpu, r.wall, r.jobs});
  return r;
}

}  // namespace zeflop::shift_register

#include "report/thesis_report.h"
#include "report/report.h"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

namespace zeflop::report {

namespace {

const std::vector<double> rates = {0.0, 0.125, 0.25, 0.5, 0.75, 1.0};

std::string row(const std::vector<std::string>& cells) { return table_row(cells); }
std::string rule(std::size_t n) { return table_rule(n); }

std::string ghz(double f) { return fmt::format("{:.4g}", f * 1e-9); }

}  // namespace

// CSV
void write_thesis_csv(const fs::path& path, const cell::ThesisResult& result) {
  fs::create_directories(path.parent_path());
  std::ofstream out(path);
  out << "vdd_v,frequency_hz,p_toggle_w,p_clk_w,p_direct_w\n";
  for (const auto& s : result.supplies)
    out << fmt::format("{:.4f},{:.6g},{:.9g},{:.9g},{:.9g}\n", s.vdd, s.frequency, s.p_toggle, s.p_clk, s.p_direct);
  if (!out) throw std::runtime_error("cannot write " + path.string());
}

std::vector<ThesisRow> read_thesis_csv(const fs::path& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("thesis results " + path.string() + " are missing");
  std::string line;
  if (!std::getline(in, line) || line != "vdd_v,frequency_hz,p_toggle_w,p_clk_w,p_direct_w")
    throw std::runtime_error(path.string() + ":1: not the thesis results header");
  std::vector<ThesisRow> rows;
  for (int n = 2; std::getline(in, line); ++n) {
    std::stringstream fields(line);
    std::string field;
    std::vector<double> values;
    while (std::getline(fields, field, ',')) {
      std::size_t used = 0;
      double v = 0;
      try {
        v = std::stod(field, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used != field.size() || field.empty() || !std::isfinite(v))
        throw std::runtime_error(fmt::format("{}:{}: not a number: {}", path.string(), n, field));
      values.push_back(v);
    }
    if (values.size() != 5) throw std::runtime_error(fmt::format("{}:{}: expected 5 fields", path.string(), n));
    rows.push_back({values[0], values[1], values[2], values[3], values[4]});
  }
  if (rows.empty()) throw std::runtime_error(path.string() + ": no supply rows");
  return rows;
}

// REPORT
std::string thesis_report(const cell::Setup& setup, const cell::ThesisResult& r, const std::string& command,
                          const std::string& commit, const std::vector<std::string>& plots, int jobs) {
  std::ostringstream out;
  out << fmt::format("# Thesis power method on {}, {} netlist\n\n", setup.cell.name, setup.netlist_kind);
  out << fmt::format("Made by `{}` at commit {}. Every figure below is from that run (tt models, 25 C).\n\n", command, commit);
  out << "The bench follows the thesis on low-power DFFs and scan FFs, section 3.5 and appendix D. The clock comes from "
         "an ideal source through two kit inverters (sky130_fd_sc_hd__inv_1) on the drivers' own supply, and only the "
         "cell's supply is measured. Q drives one kit inverter in every run. For P_toggle that inverter drives D, so Q "
         "inverts every cycle; for P_clk, D is held at 0 and at 1 and the two powers are averaged. "
         + fmt::format("Power is the mean supply current times VDD over {} cycles after {} settling cycles. ",
                       cell::thesis_cycles, cell::thesis_settle_cycles)
      << "Q is sampled once per cycle, just before the next clock edge, and a run passes when every sample lies within "
         "10% of the rail it should hold.\n\n";

  out << "## Power per supply\n\n";
  out << "Power is measured at the highest of 2 GHz, 1 GHz, 500 MHz, 250 MHz and 125 MHz that does not exceed the "
         "supply's measured fmax.\n\n";
  out << row({"VDD (V)", "clock (GHz)", "P_toggle (uW)", "P_clk, D = 0 (uW)", "P_clk, D = 1 (uW)", "P_clk (uW)",
              "direct run at 12.5% (uW)", "blend at 12.5% (uW)", "blend error"})
      << rule(9);
  for (const auto& s : r.supplies) {
    double b = cell::blend(0.125, s.p_toggle, s.p_clk);
    out << row({fmt::format("{:.2f}", s.vdd), ghz(s.frequency), fmt::format("{:.3f}", s.p_toggle * 1e6),
                fmt::format("{:.3f}", s.p_clk_low * 1e6), fmt::format("{:.3f}", s.p_clk_high * 1e6),
                fmt::format("{:.3f}", s.p_clk * 1e6), fmt::format("{:.3f}", s.p_direct * 1e6), fmt::format("{:.3f}", b * 1e6),
                fmt::format("{:+.2f}%", 100.0 * (b - s.p_direct) / s.p_direct)});
  }
  out << "\nThe direct run drives D from a fixed pattern through a kit inverter, toggling it on exactly one cycle in "
         "eight. The blend must agree with it within 5%.\n\n";

  out << "## Blend\n\n";
  out << "P(a) = a P_toggle + (1 - a) P_clk (thesis appendix D.3), in uW.\n\n";
  std::vector<std::string> head{"VDD (V)"};
  for (double a : rates) head.push_back(fmt::format("a = {:g}%", 100 * a));
  out << row(head) << rule(head.size());
  for (const auto& s : r.supplies) {
    std::vector<std::string> cells{fmt::format("{:.2f}", s.vdd)};
    for (double a : rates) cells.push_back(fmt::format("{:.3f}", cell::blend(a, s.p_toggle, s.p_clk) * 1e6));
    out << row(cells);
  }

  out << "\n## Minimum operating voltage\n\n";
  out << fmt::format("VDD is lowered at a fixed clock until Q no longer inverts on every one of {} cycles, by a bisection "
                     "with a fixed step count. The drivers' supply follows VDD.\n\n",
                     cell::thesis_cycles);
  out << row({"clock point", "clocks tried at the set supply", "clock used (GHz)", "last passing VDD (V)", "first failing VDD (V)"})
      << rule(5);
  for (const auto& p : r.points) {
    std::string tried;
    for (const auto& [f, ok] : p.tried) tried += (tried.empty() ? "" : ", ") + ghz(f) + (ok ? " GHz toggles" : " GHz fails");
    out << row({p.name, tried, ghz(p.frequency), fmt::format("{:.4f}", p.vmin.last_pass), fmt::format("{:.4f}", p.vmin.first_fail)});
  }

  out << "\n## Maximum toggle frequency and PDP\n\n";
  out << "The clock is raised at a fixed VDD until Q no longer inverts on every cycle, by a bisection on a log scale. "
         "PDP = P / fmax (thesis appendix D.6), with fmax the last passing clock and P the blend at the power clock above.\n\n";
  out << row({"VDD (V)", "last passing fmax (GHz)", "first failing (GHz)", "PDP at 12.5% (fJ)", "PDP at 100% (fJ)"}) << rule(5);
  for (const auto& s : r.supplies) {
    double f = s.fmax.last_pass;
    out << row({fmt::format("{:.2f}", s.vdd), ghz(f), ghz(s.fmax.first_fail),
                fmt::format("{:.2f}", cell::blend(0.125, s.p_toggle, s.p_clk) / f * 1e15),
                fmt::format("{:.2f}", cell::blend(1.0, s.p_toggle, s.p_clk) / f * 1e15)});
  }
  out << "\nThe thesis used a 180 nm process and HSPICE, so its numbers are not expected to match. It gives its toggle "
         "frequencies (its figure 4.10) and PDP (its figure 4.11) as plots without tabulated values, so only their shape "
         "is compared here: in the thesis every design's toggle frequency falls as the supply drops from 1.8 V to 1.0 V, "
         "and the dual-edge design stops working below 1.4 V.\n";

  if (!plots.empty()) {
    out << "\n## Plots\n\n";
    for (const auto& p : plots) out << "![" << p << "](" << p << ")\n\n";
  }

  out << "## Benchmark\n\n";
  out << benchmark_table(r.run, jobs);
  return out.str();
}

// PLOTS
std::string power_plot(const cell::ThesisResult& r, const std::string& png, const std::string& command) {
  std::ostringstream out;
  out << "# Generated by zeflop: " << command << "\n";
  out << "set terminal pngcairo size 640,420 font 'sans,10'\nset output '" << png << "'\n";
  out << "set xlabel 'toggle rate (%)'\nset ylabel 'power (uW)'\nset key top left\nset grid\n";
  std::string plot = "plot";
  for (const auto& s : r.supplies) {
    if (std::abs(s.vdd - 1.8) > 1e-6 && std::abs(s.vdd - 1.4) > 1e-6) continue;
    std::string block = fmt::format("$v{:03.0f}", s.vdd * 100);
    out << block << " << EOD\n";
    for (double a : rates) out << fmt::format("{:g} {:.6f}\n", 100 * a, cell::blend(a, s.p_toggle, s.p_clk) * 1e6);
    out << "EOD\n";
    plot += fmt::format("{} {} using 1:2 with linespoints title '{:.1f} V, {} GHz'", plot == "plot" ? "" : ",", block, s.vdd, ghz(s.frequency));
  }
  if (plot == "plot") throw std::runtime_error("no 1.8 V or 1.4 V supply to plot");
  out << plot << "\n";
  return out.str();
}

std::string fmax_plot(const cell::ThesisResult& r, const std::string& png, const std::string& command) {
  std::ostringstream out;
  out << "# Generated by zeflop: " << command << "\n";
  out << "set terminal pngcairo size 640,420 font 'sans,10'\nset output '" << png << "'\n";
  out << "set xlabel 'VDD (V)'\nset ylabel 'maximum toggle frequency (GHz)'\nset key off\nset grid\n";
  out << "$fmax << EOD\n";
  for (const auto& s : r.supplies) out << fmt::format("{:.3f} {:.6f}\n", s.vdd, s.fmax.last_pass * 1e-9);
  out << "EOD\nplot $fmax using 1:2 with linespoints\n";
  return out.str();
}

}  // namespace zeflop::report

#include "report/thesis_report.h"
#include "report/report.h"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "kit/kit.h"

namespace zeflop::report {

namespace {

const std::vector<double> rates = {0.0, 0.125, 0.25, 0.5, 0.75, 1.0};

std::string row(const std::vector<std::string>& cells) { return table_row(cells); }
std::string rule(std::size_t n) { return table_rule(n); }

std::string ghz(double f) { return fmt::format("{:.4g}", f * 1e-9); }
std::string fj(double e) { return fmt::format("{:.2f}", e * 1e15); }
std::string ps(double t) { return fmt::format("{:.1f}", t * 1e12); }
std::string volts(double v) { return fmt::format("{:.3f}", v); }
std::string percent(double x) {
  std::string text = fmt::format("{:+.2f}%", 100 * x);
  return text == "-0.00%" ? "+0.00%" : text;
}

const cell::LadderRung* half_of(const cell::ThesisSupply& s, const cell::LadderRung& rung) {
  for (const auto& r : s.ladder)
    if (std::abs(r.frequency - 0.5 * rung.frequency) <= 1e-9 * rung.frequency) return &r;
  return nullptr;
}

double held_high(const cell::LadderRung& r, std::size_t node) {
  return std::max(r.held_low.clock_high.at(node), r.held_high.clock_high.at(node));
}
double held_low(const cell::LadderRung& r, std::size_t node) {
  return std::min(r.held_low.clock_low.at(node), r.held_high.clock_low.at(node));
}

// SETTLED CLOCK
std::string ladder_section(const cell::ThesisResult& r, const std::string& cell) {
  std::ostringstream out;
  out << "## Energy per cycle on the ladder\n\n";
  out << "At every supply, P_clk and P_toggle are measured at each clock of the ladder that does not exceed the "
         "supply's fmax. Where no clock settles against its half on the ladder, half the lowest clock is run as well, "
         "so that the lowest can settle. The energy per cycle is P/f, in fJ. The change on halving is the figure at "
         "half the clock less the figure at the clock, relative to the figure at half the clock. The settled clock is "
         "the highest clock of the ladder at which halving changes both P_clk/f and P_toggle/f by less than 1%, and a "
         "supply whose ladder never settles fails the run.\n\n";
  out << row({"VDD (V)", "clock (GHz)", "P_clk/f (fJ)", "halving changes P_clk/f", "P_toggle/f (fJ)",
              "halving changes P_toggle/f", "role"})
      << rule(7);
  for (const auto& s : r.supplies) {
    for (std::size_t k = 0; k < s.ladder.size(); ++k) {
      const auto& rung = s.ladder[k];
      const auto* half = rung.on_plan ? half_of(s, rung) : nullptr;
      std::string role = rung.on_plan ? "" : "half of " + ghz(2 * rung.frequency) + " GHz, for its change only";
      if (k == 0) role = "power clock";
      if (k == s.settled) role += role.empty() ? "settled clock" : ", settled clock";
      out << row({fmt::format("{:.2f}", s.vdd), ghz(rung.frequency), fj(rung.clk_per_cycle()),
                  half ? percent(cell::halving_change(rung.clk_per_cycle(), half->clk_per_cycle())) : "",
                  fj(rung.toggle_per_cycle()),
                  half ? percent(cell::halving_change(rung.toggle_per_cycle(), half->toggle_per_cycle())) : "", role});
    }
  }

  out << "\n## Slews and load at the settled clock\n\n";
  out << "The settled clock's runs also measure what the cell sees, so that the Liberty can be read at the bench's own "
         "conditions. CK slews are taken at the cell's CLK pin, from 20% to 80% of VDD, on the first edges after the "
         "settling cycles, in the toggle run and in both runs with D held (averaged). D's slews are taken the same way "
         "in the toggle run, where the load inverter drives D. The Q load is the charge into the load inverter's input "
         "over one Q rise and one Q fall, divided by Q's swing in the same two cycles.\n\n";
  out << row({"VDD (V)", "settled clock (GHz)", "CK rise (ps)", "CK fall (ps)", "CK rise, D held (ps)",
              "CK fall, D held (ps)", "D rise (ps)", "D fall (ps)", "Q load (fF)"})
      << rule(9);
  for (const auto& s : r.supplies) {
    const auto& c = s.settled_clock();
    out << row({fmt::format("{:.2f}", s.vdd), ghz(c.frequency), ps(c.toggle.ck_rise), ps(c.toggle.ck_fall),
                ps(0.5 * (c.held_low.ck_rise + c.held_high.ck_rise)), ps(0.5 * (c.held_low.ck_fall + c.held_high.ck_fall)),
                ps(c.toggle.d_rise), ps(c.toggle.d_fall), fmt::format("{:.3f}", c.toggle.q_load * 1e15)});
  }
  out << "\nThe load inverter is a kit sky130_fd_sc_hd__inv_1 on the drivers' supply.";
  const std::string test = cell == "sky130_fd_sc_hd__dfxtp_1" ? "ThesisPower.AgainstLibertyEventEnergies"
                                                              : "ThesisPower.Dfxtp4AgainstItsLibrary";
  const std::string sample = cell == "sky130_fd_sc_hd__dfxtp_1" ? "`make thesis-sample`" : "`make cell-theses`";
  if (cell == "sky130_fd_sc_hd__dfxtp_1" || cell == "sky130_fd_sc_hd__dfxtp_4")
    out << " Its measured input capacitance is the load at which the Liberty's Q arc is read in the comparison below.\n\n"
        << "The test " << test << " reads the written Liberty at these slews and this load as "
           "OpenSTA does, and compares P_clk/f with r_h + f_h of the CLK groups, and P_toggle/f with the CLK groups, the Q "
           "arc (rise and fall averaged), the D edge and CL VDD^2 / 2 per cycle, within 2%. It runs on the 1.8 V figures "
           "of " << sample << " and is not part of this report's run.\n\n";
  else
    out << "\n\nNo test holds these figures against " << cell << "'s Liberty.\n\n";
  return out.str();
}

std::string clock_section(const cell::ThesisResult& r) {
  std::ostringstream out;
  out << "## The internal clock\n\n";
  std::string nodes;
  for (std::size_t k = 0; k < r.clock_nodes.size(); ++k)
    nodes += (k == 0 ? "" : k + 1 == r.clock_nodes.size() ? " and " : ", ") + r.clock_nodes[k];
  out << "The cell's internal clock nodes are found in the extracted netlist as the outputs of the inverters that CLK "
         "drives, and of the inverters those drive (" + nodes + "). Every power run records each node's highest and "
         "lowest level over the measured cycles. With D held, the figure is the highest (or lowest) of the two runs. "
         "Levels beyond the rails come from the clock edges coupling into the nodes.\n\n";
  out << row({"VDD (V)", "clock (GHz)", "node", "highest, D held (V)", "highest, toggling (V)", "lowest, D held (V)",
              "lowest, toggling (V)"})
      << rule(7);
  for (const auto& s : r.supplies) {
    std::vector<std::size_t> shown{0};
    if (s.settled != 0) shown.push_back(s.settled);
    for (std::size_t k : shown) {
      const auto& rung = s.ladder[k];
      for (std::size_t n = 0; n < r.clock_nodes.size(); ++n)
        out << row({fmt::format("{:.2f}", s.vdd), ghz(rung.frequency), r.clock_nodes[n], volts(held_high(rung, n)),
                    volts(rung.toggle.clock_high.at(n)), volts(held_low(rung, n)), volts(rung.toggle.clock_low.at(n))});
    }
  }
  out << "\n";

  // each supply whose power clock has not settled, with the node that falls furthest short of its settled level
  bool first = true;
  for (const auto& s : r.supplies) {
    if (s.settled == 0) continue;
    if (first)
      out << "Each paragraph below is a supply whose power clock has not settled. It names the internal clock node "
             "whose highest level with D held falls furthest below its level at the settled clock.\n\n";
    first = false;
    const auto& top = s.power_rung();
    const auto& c = s.settled_clock();
    std::size_t worst = 0;
    for (std::size_t n = 1; n < r.clock_nodes.size(); ++n)
      if (held_high(c, n) - held_high(top, n) > held_high(c, worst) - held_high(top, worst)) worst = n;
    out << fmt::format(
        "At {:.2f} V and the power clock of {} GHz, P_clk/f is {} fJ against {} fJ at the settled clock of {} GHz ({}), "
        "and P_toggle/f is {} fJ against {} fJ ({}). With D held, node {} peaks at {} V ({:.1f}% of VDD) against {} V at "
        "the settled clock.\n\n",
        s.vdd, ghz(top.frequency), fj(top.clk_per_cycle()), fj(c.clk_per_cycle()), ghz(c.frequency),
        percent(top.clk_per_cycle() / c.clk_per_cycle() - 1), fj(top.toggle_per_cycle()), fj(c.toggle_per_cycle()),
        percent(top.toggle_per_cycle() / c.toggle_per_cycle() - 1), r.clock_nodes[worst], volts(held_high(top, worst)),
        100 * held_high(top, worst) / s.vdd, volts(held_high(c, worst)));
  }
  return out.str();
}

}  // namespace

// CSV
const char* const thesis_csv_header =
    "vdd_v,frequency_hz,p_toggle_w,p_clk_w,p_direct_w,settled_hz,p_toggle_settled_w,p_clk_settled_w,"
    "ck_rise_s,ck_fall_s,ck_rise_held_s,ck_fall_held_s,d_rise_s,d_fall_s,q_load_f";

void write_thesis_csv(const fs::path& path, const cell::ThesisResult& result) {
  if (path.has_parent_path()) fs::create_directories(path.parent_path());
  std::ofstream out(path);
  out << thesis_csv_header << "\n";
  for (const auto& s : result.supplies) {
    const auto& r = s.settled_clock();
    out << fmt::format("{:.4f},{:.6g},{:.9g},{:.9g},{:.9g},{:.6g},{:.9g},{:.9g},{:.6g},{:.6g},{:.6g},{:.6g},{:.6g},{:.6g},{:.6g}\n",
                       s.vdd, s.frequency, s.p_toggle, s.p_clk, s.p_direct, r.frequency, r.toggle.power, r.p_clk(),
                       r.toggle.ck_rise, r.toggle.ck_fall, 0.5 * (r.held_low.ck_rise + r.held_high.ck_rise),
                       0.5 * (r.held_low.ck_fall + r.held_high.ck_fall), r.toggle.d_rise, r.toggle.d_fall, r.toggle.q_load);
  }
  if (!out) throw std::runtime_error("cannot write " + path.string());
}

std::vector<ThesisRow> read_thesis_csv(const fs::path& path) {
  std::istringstream in(kit::read_input(path, "thesis results"));
  std::string line;
  if (!std::getline(in, line) || line != thesis_csv_header)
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
    if (values.size() != 15 || (!line.empty() && line.back() == ','))
      throw std::runtime_error(fmt::format("{}:{}: expected 15 fields", path.string(), n));
    ThesisRow row;
    double* targets[] = {&row.vdd, &row.frequency, &row.p_toggle, &row.p_clk, &row.p_direct, &row.settled,
                         &row.p_toggle_settled, &row.p_clk_settled, &row.ck_rise, &row.ck_fall, &row.ck_rise_held,
                         &row.ck_fall_held, &row.d_rise, &row.d_fall, &row.q_load};
    for (std::size_t k = 0; k < values.size(); ++k) *targets[k] = values[k];
    rows.push_back(row);
  }
  if (rows.empty()) throw std::runtime_error(path.string() + ": no supply rows");
  return rows;
}

// AGAINST ANOTHER CELL
namespace {

std::string short_name(const std::string& cell) {
  const std::string prefix = "sky130_fd_sc_hd__";
  return cell.rfind(prefix, 0) == 0 ? cell.substr(prefix.size()) : cell;
}

bool same(double a, double b, double relative) { return std::abs(a - b) <= relative * std::max(std::abs(a), std::abs(b)); }

const ThesisRow& row_at(const ThesisAgainst& against, double vdd) {
  for (const auto& row : against.rows)
    if (same(row.vdd, vdd, 1e-6)) return row;
  throw std::runtime_error(fmt::format("{}'s thesis results {} hold no row at {:g} V", against.cell,
                                       against.csv.string(), vdd));
}

}  // namespace

ThesisAgainst read_against(const std::string& value, const std::vector<double>& supplies) {
  auto at = value.find('=');
  if (at == std::string::npos || at == 0 || at + 1 == value.size())
    throw std::runtime_error("--against '" + value + "' is not CELL=FILE");
  ThesisAgainst against{value.substr(0, at), value.substr(at + 1), {}};
  against.rows = read_thesis_csv(against.csv);
  for (double vdd : supplies) row_at(against, vdd);
  return against;
}

std::string against_section(const cell::Setup& setup, const cell::ThesisResult& r, const ThesisAgainst& against) {
  const std::string other = short_name(against.cell);
  std::ostringstream out;
  out << "## Against " << other << "\n\n";
  out << fmt::format("P_clk and P_toggle of this run are divided by {}'s at the same supply and clock. {}'s figures "
                     "are read from {}, the CSV of its own thesis run, at the power clock and at the settled clock. A "
                     "clock appears below only where both cells were measured at it.\n\n",
                     other, other, against.csv.string());
  out << row({"VDD (V)", "clock (GHz)", "role", "P_clk (uW)", other + "'s P_clk (uW)", "P_clk ratio", "P_toggle (uW)",
              other + "'s P_toggle (uW)", "P_toggle ratio"})
      << rule(9);
  std::string skipped;
  for (const auto& s : r.supplies) {
    const auto& ref = row_at(against, s.vdd);
    const auto& settled = s.settled_clock();
    struct Clock {
      std::string role;
      double frequency, p_clk, p_toggle, ref_frequency, ref_clk, ref_toggle;
    };
    const Clock clocks[] = {
        {"power clock", s.frequency, s.p_clk, s.p_toggle, ref.frequency, ref.p_clk, ref.p_toggle},
        {"settled clock", settled.frequency, settled.p_clk(), settled.toggle.power, ref.settled, ref.p_clk_settled,
         ref.p_toggle_settled}};
    int shown = 0;
    for (const auto& c : clocks) {
      if (!same(c.frequency, c.ref_frequency, 1e-9)) {
        skipped += fmt::format("{}At {:.2f} V the {} is {} GHz here and {} GHz for {}.", skipped.empty() ? "" : " ",
                               s.vdd, c.role, ghz(c.frequency), ghz(c.ref_frequency), other);
        continue;
      }
      ++shown;
      out << row({fmt::format("{:.2f}", s.vdd), ghz(c.frequency), c.role, fmt::format("{:.3f}", c.p_clk * 1e6),
                  fmt::format("{:.3f}", c.ref_clk * 1e6), fmt::format("{:.3f}", c.p_clk / c.ref_clk),
                  fmt::format("{:.3f}", c.p_toggle * 1e6), fmt::format("{:.3f}", c.ref_toggle * 1e6),
                  fmt::format("{:.3f}", c.p_toggle / c.ref_toggle)});
    }
    if (shown == 0)
      throw std::runtime_error(fmt::format("at {:g} V {} and {} share neither the power clock nor the settled clock",
                                           s.vdd, setup.cell.name, against.cell));
  }
  if (!skipped.empty()) out << "\n" << skipped << "\n";
  out << "\n";
  return out.str();
}

// REPORT
std::string thesis_report(const cell::Setup& setup, const cell::ThesisResult& r, const std::string& command,
                          const std::string& commit, const std::vector<std::string>& plots, int jobs,
                          const ThesisAgainst* against) {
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
  out << "Power is measured at the power clock, the highest of 2 GHz, 1 GHz, 500 MHz, 250 MHz and 125 MHz that does "
         "not exceed the supply's measured fmax. P, the blend and PDP below are taken at this clock.\n\n";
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

  out << "\n" << ladder_section(r, setup.cell.name) << clock_section(r);
  if (against) out << against_section(setup, r, *against);

  out << "## Minimum operating voltage\n\n";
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
  out << row({"VDD (V)", "last passing fmax (GHz)", "first failing (GHz)", "P measured at (GHz)", "PDP at 12.5% (fJ)",
              "PDP at 100% (fJ)"})
      << rule(6);
  std::string mixed;
  for (const auto& s : r.supplies) {
    double f = s.fmax.last_pass;
    out << row({fmt::format("{:.2f}", s.vdd), ghz(f), ghz(s.fmax.first_fail), ghz(s.frequency),
                fmt::format("{:.2f}", cell::blend(0.125, s.p_toggle, s.p_clk) / f * 1e15),
                fmt::format("{:.2f}", cell::blend(1.0, s.p_toggle, s.p_clk) / f * 1e15)});
    if (std::abs(s.frequency - f) > 1e-9 * f)
      mixed += fmt::format("{}{:.2f} V ({} GHz and {} GHz)", mixed.empty() ? "" : ", ", s.vdd, ghz(s.frequency), ghz(f));
  }
  if (!mixed.empty())
    out << "\nPDP mixes two clocks. P is measured at the power clock and divided by fmax, and the two differ at "
        << mixed << ".\n";
  out << "\nThe thesis used a 180 nm process and HSPICE, so its numbers are not expected to match. It gives its toggle "
         "frequencies (its figure 4.10) and PDP (its figure 4.11) as plots without tabulated values, so only their shape "
         "is compared here: in the thesis every design's toggle frequency falls as the supply drops from 1.8 V to 1.0 V, "
         "and the dual-edge design stops working below 1.4 V.\n";

  if (!plots.empty()) {
    out << "\n## Plots\n\n";
    for (const auto& p : plots) out << "![" << p << "](" << p << ")\n\n";
  }

  out << (plots.empty() ? "\n" : "") << "## Benchmark\n\n";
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

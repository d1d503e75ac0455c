#include "report/scaling_report.h"

#include <cmath>
#include <sstream>
#include <tuple>

#include <fmt/format.h>

#include "device/playback.h"
#include "report/report.h"

namespace zeflop::report {

namespace {

std::string pct(double value) { return fmt::format("{:+.2f}%", 100 * value); }

bool is_check(double v) {
  for (double c : scaling::check_supplies())
    if (std::abs(c - v) < 1e-9) return true;
  return false;
}

double scale_of(const scaling::Figure& figure) { return figure.is_leakage ? 1e12 : 1e15; }

std::string join(const std::vector<std::string>& words) {
  std::string out;
  for (std::size_t i = 0; i < words.size(); ++i) out += (i == 0 ? "" : i + 1 == words.size() ? " and " : ", ") + words[i];
  return out;
}

}  // namespace

std::string scaling_report(const scaling::ScalingResult& r, const std::string& command, const std::string& commit,
                           const std::vector<std::string>& plots, int jobs) {
  std::ostringstream out;
  out << "# Supply scaling of " << r.cell << ", extracted netlist\n\n";
  out << "Made by `" << command << "` at commit " << commit << ". Every figure below is from that run, at the process "
      << "and temperature of " << r.base_corner << ", with the device fits of " << r.device_corner
      << " (reports/devices_" << r.device_corner << ".md).\n\n";

  out << "We measure the cell's energies and leakage at the training supplies and at the check supplies, fit one "
         "law per figure on the training supplies alone, and predict every supply. Every supply is set up as a library "
         "at that supply would be. It takes the index grid and thresholds of the kit corner nearest in supply (of two "
         "equally near, the lower), and its slot from the ladder at that grid's slowest slew and largest load. The arc "
         "bench then runs two points at the supply's slot, the "
      << fmt::format("{:.4g} ns", r.supplies.front().points.front().slew * 1e9) << " CK slew with the "
      << fmt::format("{:.4g} fF", r.supplies.front().points.front().load * 1e15) << " load (the light point) and with the "
      << fmt::format("{:.4g} fF", r.supplies.front().points.back().load * 1e15)
      << " load (the heavy point, the largest load that every training supply's grid holds). The leakage bench runs "
         "every state, clocked in and read back as in the library. Each figure is an energy per cycle as the written "
         "Liberty sums it. The clock-only cycle is r_h + f_h, and a cycle in which Q toggles adds the Q arc (rise and "
         "fall averaged), the D edge (averaged) and CL VDD^2 / 2 of switching.\n\n";

  out << "| Supplies | V |\n|---|---|\n";
  auto list = [](const std::vector<double>& v) {
    std::string s;
    for (double x : v) s += (s.empty() ? "" : ", ") + fmt::format("{:g}", x);
    return s;
  };
  out << table_row({"training (the fits see these alone)", list(scaling::training_supplies())});
  out << table_row({"check (the gate)", list(scaling::check_supplies())});

  // SLOTS
  out << "\n## Grids and slots\n\nThe slot is the shortest rung of the ladder ("
      << list([] {
           std::vector<double> ns;
           for (double s : cell::slot_ladder()) ns.push_back(s * 1e9);
           return ns;
         }())
      << " ns) at which the arc bench reads Q back within 10% of its rails and the supply current has settled before "
         "the next edge (the end current above the quietest slot's, carried on for 1 ns, adds less than 0.1% of the "
         "largest slot charge), at the grid's slowest slew and largest load. A rung shorter than that slew's ramp is "
         "passed over. Each slot's leakage, taken off its event energy, is the median end-of-slot current over the "
         "supply's three arc points (the slot run and the two scaling points), all at the supply's slot.\n\n"
         "An earlier rule took every supply's grid from the base corner, set its slot at the two scaling points "
         "themselves and put the heavy point at the base grid's largest load (162.1 fF). At 1.4 V it chose a 12 ns "
         "slot, in which the 162.1 fF point's Q rise had not settled, and the median of two end currents in that slot "
         "(57 nA against 1.5 nA settled) took about 0.3 fJ off the toggle figure at the light point. A scratch program "
         "(not committed) ran the scaling points through that code (commit 5101599) and gave 51.608 fJ at 1.4 V. Through "
         "the code of 83791b7 the same points with a 93.85 fF heavy point gave 51.938 fJ, and at the library's 32 ns slot "
         "51.985 fJ, against 51.999 fJ that the tt_025C_1v40 library of e3aeed3 sums to at the light point.\n\n";
  out << "| VDD (V) | grid corner | slowest slew (ns) | largest load (fF) | slot (ns) | shorter slots rejected |\n"
      << table_rule(6);
  for (const auto& s : r.supplies)
    out << table_row({fmt::format("{:.2f}", s.vdd), s.grid_corner, fmt::format("{:.4g}", s.slot_slew * 1e9),
                      fmt::format("{:.4g}", s.slot_load * 1e15), fmt::format("{:g}", s.slot * 1e9),
                      s.slot_notes.empty() ? "none" : s.slot_notes});

  // DIRECT RUN
  const auto& d = r.direct;
  out << "\n## Full-rate run\n\nThe toggle figure is a sum of events booked slot by slot. A direct run checks it at "
      << fmt::format("{:g} V", d.vdd)
      << ", a check supply. CLK runs with half periods of the supply's slot (" << fmt::format("{:g} ns", d.slot * 1e9)
      << "), and D moves in the middle of every high phase, so Q toggles on every cycle. Both inputs ramp at the light "
         "point's slew into the light point's load. The same run at half the clock must give the same energy per cycle "
         "within "
      << fmt::format("{:g}%", 100 * scaling::settle_bound)
      << ", which shows the clock settled. The energy per cycle is the cell's supply charge times VDD over "
      << cell::full_rate_cycles << " whole cycles, less the mean state leakage ("
      << fmt::format("{:.4g} pW", d.leakage * 1e12) << ") over each cycle. It must agree with the toggle figure within "
      << fmt::format("{:g}%", 100 * scaling::direct_bound) << ", or the command fails.\n\n";
  out << "| VDD (V) | slew (ns) | load (fF) | full-rate run (fJ) | at half the clock (fJ) | toggle figure (fJ) | difference |\n"
      << table_rule(7);
  out << table_row({fmt::format("{:.2f}", d.vdd), fmt::format("{:.4g}", d.slew * 1e9), fmt::format("{:.4g}", d.load * 1e15),
                    fmt::format("{:.4f}", d.measured * 1e15), fmt::format("{:.4f}", d.half_clock * 1e15),
                    fmt::format("{:.4f}", d.figure * 1e15), pct(d.error())});
  out << "\nThe tests hold the figures at 1.2, 1.4, 1.6 and 1.8 V against each written library's own sum at the same "
         "point, read as OpenSTA reads it, within "
      << fmt::format("{:g}%", 100 * scaling::library_bound) << ".\n\n";

  // LAWS
  out << "\n## Laws\n\nEach energy is fitted as E(V) = a Cg(V)/Cg(1.8) V^2 + b V max(0, V - Vtn - |Vtp|)^(alpha + 1), and "
         "each state's leakage as P(V) = V (c_n In(V) + c_p Ip(V)), by least squares on relative errors. From the device "
         "fits: Vtn = "
      << fmt::format("{:.4f}", r.facts.vtn) << " V, |Vtp| = " << fmt::format("{:.4f}", r.facts.vtp)
      << " V and alpha = " << fmt::format("{:.4f}", r.facts.alpha)
      << " (the mean of the two devices' drive laws), so the second term is zero below "
      << fmt::format("{:.3f}", r.facts.vtn + r.facts.vtp)
      << " V, where the base is clamped at zero.\n\n"
      << "Cg(V), In and Ip come from the cell's own " << r.facts.nfet_count + r.facts.pfet_count
      << " transistors (" << r.facts.nfet_count << " nfets and " << r.facts.pfet_count << " pfets of "
      << join(r.facts.models) << "), each swept alone with the sizes and diffusions (ad, as, pd, ps) that the "
         "extracted netlist draws for it. Cg(V) is their summed Cgg at Vgs = V, Vds = 0. In is the off-current law "
         "fitted to the nfets' summed current at Vgs = 0 over Vds, and Ip the same for the pfets, both over "
      << fmt::format("{:g} to {:g} V", device::off_vmin, device::off_vmax)
      << ". The diffusions change the off-current, and the kit subcircuit's default of zero for ad, as, pd and ps "
         "gives another, so laws of the devices without diffusions predicted seven of the eight states 5.2% to 6.2% "
         "high at 1.1 V (the run at commit c66b20c, before this sweep). The leakage coefficients are held at zero or "
         "above.\n\n";
  out << "| Law | devices | total W (um) | I0 (fA) | s (1/V) | A (fA/V) | B (V) | E (V) | worst residual | at | median |\n"
      << table_rule(11);
  for (auto [name, law, count] : {std::tuple{"In", &r.facts.nfet_law, r.facts.nfet_count},
                                  std::tuple{"Ip", &r.facts.pfet_law, r.facts.pfet_count}})
    out << table_row({name, fmt::format("{}", count), fmt::format("{:g}", law->width), fmt::format("{:.4g}", law->i0 * 1e15),
                      fmt::format("{:.4g}", law->slope), fmt::format("{:.4g}", law->a * 1e15), fmt::format("{:.4g}", law->b),
                      fmt::format("{:.4g}", law->e), pct(law->residuals.worst), law->residuals.worst_at,
                      pct(law->residuals.median)});
  out << "\n";
  out << "| Figure | a (fJ/V^2) or c_n | b (fJ/V^(alpha+2)) or c_p |\n|---|---|---|\n";
  for (const auto& f : r.figures) {
    if (f.is_leakage)
      out << table_row({f.name, fmt::format("{:.4g}", f.leakage.c_n), fmt::format("{:.4g}", f.leakage.c_p)});
    else
      out << table_row({f.name, fmt::format("{:.4f}", f.energy.a * 1e15), fmt::format("{:.4f}", f.energy.b * 1e15)});
  }

  // PREDICTIONS
  out << "\n## Measured and predicted\n\nThe error is predicted over measured, less one. At a check supply it must be "
         "within "
      << fmt::format("{:g}%", 100 * scaling::prediction_bound)
      << " with no absolute floor, and CI fails otherwise. Rows at training supplies are residuals of the fit.\n\n";
  for (const auto& f : r.figures) {
    out << "### " << f.name << "\n\n| VDD (V) | role | measured (" << f.unit << ") | predicted (" << f.unit
        << ") | error |\n|---|---|---|---|---|\n";
    for (const auto& row : f.rows)
      out << table_row({fmt::format("{:.2f}", row.vdd), is_check(row.vdd) ? "check" : "training",
                        fmt::format("{:.4f}", row.measured * scale_of(f)), fmt::format("{:.4f}", row.predicted * scale_of(f)),
                        pct(row.error())});
    out << "\n";
  }
  const auto& worst = scaling::worst(r.figures);
  auto misses = scaling::gate_misses(r.figures);
  out << "The worst error at a check supply is " << pct(worst.error()) << " (" << worst.figure << " at "
      << fmt::format("{:g}", worst.vdd) << " V). "
      << (misses.empty() ? "Every prediction is within the bound.\n" : fmt::format("{} predictions miss the bound.\n", misses.size()));

  // ENERGY PARTS
  out << "\n## Energy per cycle by part\n\nThe parts of the toggle energy per cycle, in fJ.\n\n";
  out << "| VDD (V) | load (fF) | r_h | f_h | Q arc | D edge | CL VDD^2 / 2 | clock-only | toggle |\n";
  out << table_rule(9);
  for (const auto& s : r.supplies)
    for (const auto& p : s.points)
      out << table_row({fmt::format("{:.2f}", s.vdd), fmt::format("{:.2f}", p.load * 1e15),
                        fmt::format("{:.3f}", p.cycle.rise_held * 1e15), fmt::format("{:.3f}", p.cycle.fall_held * 1e15),
                        fmt::format("{:.3f}", p.cycle.output * 1e15), fmt::format("{:.3f}", p.cycle.data * 1e15),
                        fmt::format("{:.3f}", p.cycle.switching * 1e15), fmt::format("{:.3f}", p.cycle.clock() * 1e15),
                        fmt::format("{:.3f}", p.cycle.toggle() * 1e15)});

  if (!plots.empty()) {
    out << "\n## Plots\n\n";
    for (const auto& plot : plots) out << "![" << fs::path(plot).stem().string() << "](" << plot << ")\n\n";
  }
  out << "\n## Run\n\n" << benchmark_table(r.run, jobs);
  return out.str();
}

// PLOTS
std::string scaling_energy_plot(const scaling::ScalingResult& r, const std::string& png, const std::string& command) {
  std::ostringstream out;
  out << "# Generated by zeflop: " << command << "\n";
  out << "set terminal pngcairo size 640,420 font 'sans,10'\nset output '" << png << "'\n";
  out << "set title '" << r.cell << ": energy per cycle against supply' noenhanced\n";
  out << "set xlabel 'VDD (V)'\nset ylabel 'energy per cycle (fJ)'\nset key top left\nset grid\n";
  std::string plot = "plot";
  int index = 0;
  for (const auto& f : r.figures) {
    if (f.is_leakage) continue;
    std::string measured = fmt::format("$m{}", index), law = fmt::format("$p{}", index);
    out << measured << " << EOD\n";
    for (const auto& row : f.rows) out << fmt::format("{:.3f} {:.6g} {}\n", row.vdd, row.measured * 1e15, is_check(row.vdd) ? 1 : 0);
    out << "EOD\n" << law << " << EOD\n";
    for (double v = 1.1; v <= 1.95 + 1e-9; v += 0.025) out << fmt::format("{:.3f} {:.6g}\n", v, f.energy.predict(r.facts, v) * 1e15);
    out << "EOD\n";
    plot += fmt::format("{} {} using 1:2 with points pt 7 ps 0.7 lc {} title '{}', {} using 1:2 with lines lc {} notitle",
                        index ? "," : "", measured, index + 1, f.name, law, index + 1);
    ++index;
  }
  out << plot << "\n";
  return out.str();
}

std::string scaling_leakage_plot(const scaling::ScalingResult& r, const std::string& png, const std::string& command) {
  std::ostringstream out;
  out << "# Generated by zeflop: " << command << "\n";
  out << "set terminal pngcairo size 640,420 font 'sans,10'\nset output '" << png << "'\n";
  out << "set title '" << r.cell << ": leakage of each state against supply' noenhanced\n";
  out << "set xlabel 'VDD (V)'\nset ylabel 'leakage (pW)'\nset logscale y\nset key top left noenhanced\nset grid\n";
  std::string plot = "plot";
  int index = 0;
  for (const auto& f : r.figures) {
    if (!f.is_leakage) continue;
    std::string measured = fmt::format("$m{}", index), law = fmt::format("$p{}", index);
    out << measured << " << EOD\n";
    for (const auto& row : f.rows) out << fmt::format("{:.3f} {:.6g}\n", row.vdd, row.measured * 1e12);
    out << "EOD\n" << law << " << EOD\n";
    for (double v = 1.1; v <= 1.95 + 1e-9; v += 0.025) out << fmt::format("{:.3f} {:.6g}\n", v, f.leakage.predict(r.facts, v) * 1e12);
    out << "EOD\n";
    plot += fmt::format("{} {} using 1:2 with points pt 7 ps 0.6 lc {} title '{}', {} using 1:2 with lines lc {} notitle",
                        index ? "," : "", measured, index + 1, f.name.substr(f.name.find(' ', 8) + 1), law, index + 1);
    ++index;
  }
  out << plot << "\n";
  return out.str();
}

}  // namespace zeflop::report

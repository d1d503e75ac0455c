#include "report/device_report.h"

#include <cmath>
#include <sstream>

#include <fmt/format.h>

#include "report/report.h"

namespace zeflop::report {

namespace {

std::string pct(double value) { return fmt::format("{:+.2f}%", 100 * value); }
std::string size_pct(double value) { return fmt::format("{:.2f}%", 100 * std::abs(value)); }

std::string width_list(const std::vector<double>& widths) {
  std::string out;
  for (double w : widths) out += (out.empty() ? "" : ", ") + fmt::format("{:g}", w);
  return out;
}

std::size_t index_of(const std::vector<double>& v, double value) {
  for (std::size_t i = 0; i < v.size(); ++i)
    if (std::abs(v[i] - value) < 1e-9) return i;
  throw std::runtime_error(fmt::format("{:g} V is not on the sweep grid", value));
}

}  // namespace

// REPORT
std::string device_report(const device::DeviceRun& run, const std::string& command, const std::string& commit,
                          const std::vector<std::string>& plots, int jobs) {
  std::ostringstream out;
  out << "# Device sweeps and fits at " << run.corner.name << "\n\n";
  out << "Made by `" << command << "` at commit " << commit << ". Every figure below is from that run ("
      << run.corner.process << " models, " << fmt::format("{:g}", run.corner.temp) << " C).\n\n";

  out << "We sweep nfet_01v8 and pfet_01v8_hvt, the hd cells' main devices, at every width that the six cells of the "
         "specification use at L = 0.15 um. The widths are read from the cells' plain netlists (the kit's own "
         "subcircuits). The cells' special_nfet_01v8 (W = 0.36 um) is not swept here. Each device is a kit subcircuit "
         "with no drain or source diffusion (ad, as, pd and ps at the subcircuit's default of zero) and its source tied "
         "to its bulk, and the pfet's source sits at 1.95 V, so its voltages are source minus gate and source minus "
         "drain. The supply scaling does not use these off-current laws. It sweeps the cell's own transistors with "
         "their drawn diffusions instead (reports/scaling_dfxtp_1.md). Every deck carries "
         "`.option gmin=1e-15 abstol=1e-18` in its body, because off-currents are tens of fA and ngspice's default "
         "abstol is 1 pA.\n\n";
  out << "| Table | Sweep | Measured |\n|---|---|---|\n";
  out << "| drain current | Vgs and Vds from 0 to 1.95 V in 50 mV steps, one nested DC sweep | Id |\n";
  out << "| off-current | the Vgs = 0 row of the drain-current table | Ioff |\n";
  out << "| gate capacitance | Vgs from 0 to 1.95 V, at Vds = 0 and at Vds = Vgs | Cgg from the model's operating point (BSIM4's cgg, which is the intrinsic part, plus the overlap capacitances cgso, cgdo and cgbo) |\n\n";
  out << "The direct points of the playback are DC sweeps of the same decks on the halfway grid (25 mV to 1.925 V in "
         "50 mV steps), each point an operating point that no fit and no table holds. One width of each device, the "
         "middle one, is kept out of every fit and predicted from the widths on either side.\n\n";

  out << "| Device | Widths (um) | Left out (um) |\n|---|---|---|\n";
  for (const auto& d : run.devices)
    out << table_row({d.device.name, width_list(d.widths), fmt::format("{:g}", d.left_out)});

  // DRIVE LAW
  out << "\n## Drive law\n\nId = K (W/L) (V - Vth)^alpha at Vgs = Vds = V, fitted by least squares on ln Id over every "
         "fitted width (ln K and alpha are linear at each Vth, and Vth is found by a scan and a golden-section search of "
         "fixed counts). The domain is V from "
      << fmt::format("{:g} to {:g}", device::drive_vmin, device::drive_vmax)
      << " V, the supplies that the scaling study visits, 1.1 V being its lowest unseen supply. The residuals are "
         "model over table, less one, at the fitted points.\n\n";
  out << "| Device | K (uA) | Vth (V) | alpha | points | worst residual | at | median | rms |\n|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& d : run.devices)
    out << table_row({d.device.name, fmt::format("{:.4f}", d.drive.k * 1e6), fmt::format("{:.4f}", d.drive.vth),
                      fmt::format("{:.4f}", d.drive.alpha), std::to_string(d.drive.residuals.count),
                      pct(d.drive.residuals.worst), d.drive.residuals.worst_at, size_pct(d.drive.residuals.median),
                      size_pct(d.drive.residuals.rms)});

  // OFF-CURRENT LAW
  out << "\n## Off-current law\n\nI0 (W/L) exp(s Vds) (1 - exp(-Vds / vT)) + A (W/L) (Vds - E) exp(-B / (Vds - E)) above "
         "E, zero below, with s = eta / (n vT) (one sweep over Vds cannot split eta from n) and vT = kT/q = "
      << fmt::format("{:.3f}", run.devices.empty() ? 0.0 : run.devices.front().off.front().vt * 1e3)
      << " mV. The two amplitudes are linear least squares on relative errors at each (s, B, E), which a damped "
         "Gauss-Newton search of fixed counts finds from 56 starts. The kit's models are binned by width, and the "
         "off-current per um differs from width to width (table below), so the law is fitted at each width and the "
         "left-out width takes the currents of the widths on either side, linear in width.\n\n";
  out << "| Device | W (um) | Ioff at 1.8 V (pA/um) | I0 (fA) | s (1/V) | A (fA/V) | B (V) | E (V) | worst residual | median | subthreshold term alone, worst | both terms from 50 mV, worst |\n";
  out << table_rule(12);
  for (const auto& d : run.devices) {
    for (std::size_t k = 0; k < d.off.size(); ++k) {
      const auto& law = d.off[k];
      const device::Tables* t = nullptr;
      for (const auto& table : d.tables)
        if (table.width == law.width) t = &table;
      double per_um = t ? t->ioff[index_of(t->v, 1.8)] / law.width * 1e12 : NAN;
      out << table_row({d.device.name, fmt::format("{:g}", law.width), fmt::format("{:.4f}", per_um),
                        fmt::format("{:.4g}", law.i0 * 1e15), fmt::format("{:.4f}", law.slope),
                        fmt::format("{:.4g}", law.a * 1e15), fmt::format("{:.4f}", law.b), fmt::format("{:.4f}", law.e),
                        pct(law.residuals.worst), size_pct(law.residuals.median), pct(d.single[k].residuals.worst),
                        pct(d.from_50mv[k].residuals.worst)});
    }
  }
  out << "\nThe domain is Vds from " << fmt::format("{:g} to {:g}", device::off_vmin, device::off_vmax)
      << " V. Fitted from 50 mV, the law misses by the last column's figure, because below about 4 vT its "
         "drain-voltage factor departs from the model's. The column before it is the fit without the drain-leakage "
         "term, which pfet_01v8_hvt needs: its off-current is nearly flat to about 1 V and then rises by two decades.\n";

  // PLAYBACK
  out << "\n## Playback\n\nEach law and each table against the direct points: the halfway voltages at the fitted widths "
         "(for the tables, at every width), and at the left-out width both its own sweep and its halfway points. The "
         "error is prediction over direct point, less one, over the law's domain; the tables are read from Vds = 50 mV "
         "for currents (at Vds = 0 the current is zero). Every worst error must be within "
      << fmt::format("{:g}%", 100 * device::playback_bound) << ", and CI fails otherwise.\n\n";
  out << "| Device | Comparison | points | worst | at | median |\n|---|---|---|---|---|---|\n";
  std::vector<device::Playback> all;
  for (const auto& d : run.devices)
    for (const auto& p : d.playback) {
      all.push_back(p);
      out << table_row({p.device, p.item, std::to_string(p.errors.count), pct(p.errors.worst), p.errors.worst_at,
                        size_pct(p.errors.median)});
    }
  auto misses = device::gate_misses(all);
  out << "\n" << (misses.empty() ? "Every comparison is within the bound.\n" : fmt::format("{} comparisons miss the bound.\n", misses.size()));

  out << "\n## Reading the tables\n\nA table is read between points with a Lagrange cubic through the four grid points "
         "around the wanted voltage (a quadratic through three in the first and last interval), on each axis in turn. "
         "Currents are read in their logarithm, so that the subthreshold exponential is followed, and capacitances as "
         "they are. A left-out width is read from the tables on either side, linear in width.\n";

  if (!plots.empty()) {
    out << "\n## Plots\n\n";
    for (const auto& plot : plots) out << "![" << fs::path(plot).stem().string() << "](" << plot << ")\n\n";
  }

  out << "\n## Run\n\n" << benchmark_table(run.run, jobs);
  return out.str();
}

// PLOTS
std::string drive_plot(const device::DeviceResult& d, const std::string& png, const std::string& command) {
  std::ostringstream out;
  out << "# Generated by zeflop: " << command << "\n";
  out << "set terminal pngcairo size 640,420 font 'sans,10'\nset output '" << png << "'\n";
  out << "set title '" << d.device.name << ": drain current at Vgs = Vds' noenhanced\n";
  out << "set xlabel 'Vgs = Vds (V)'\nset ylabel 'Id (uA)'\nset key top left\nset grid\n";
  std::string plot = "plot";
  int index = 0;
  for (const auto& t : d.tables) {
    std::string table = fmt::format("$t{}", index), law = fmt::format("$f{}", index);
    out << table << " << EOD\n";
    for (std::size_t i = 0; i < t.v.size(); ++i)
      if (t.v[i] >= 0.6) out << fmt::format("{:.3f} {:.6g}\n", t.v[i], t.id[i][i] * 1e6);
    out << "EOD\n" << law << " << EOD\n";
    for (double v = d.drive.vmin; v <= d.drive.vmax + 1e-9; v += 0.025)
      out << fmt::format("{:.3f} {:.6g}\n", v, d.drive.current(t.width, v) * 1e6);
    out << "EOD\n";
    const std::string note = t.width == d.left_out ? ", left out" : "";
    plot += fmt::format("{} {} using 1:2 with points pt 7 ps 0.6 lc {} title 'W = {:g} um{}', {} using 1:2 with lines lc {} notitle",
                        index ? "," : "", table, index + 1, t.width, note, law, index + 1);
    ++index;
  }
  out << plot << "\n";
  return out.str();
}

std::string off_plot(const device::DeviceResult& d, const std::string& png, const std::string& command) {
  std::ostringstream out;
  out << "# Generated by zeflop: " << command << "\n";
  out << "set terminal pngcairo size 640,420 font 'sans,10'\nset output '" << png << "'\n";
  out << "set title '" << d.device.name << ": off-current at Vgs = 0' noenhanced\n";
  out << "set xlabel 'Vds (V)'\nset ylabel 'Ioff (A)'\nset logscale y\nset format y '%.0e'\nset key top left\nset grid\n";
  std::string plot = "plot";
  int index = 0;
  for (const auto& t : d.tables) {
    const device::OffLaw* law = nullptr;
    for (const auto& l : d.off)
      if (l.width == t.width) law = &l;
    std::string table = fmt::format("$t{}", index);
    out << table << " << EOD\n";
    for (std::size_t i = 1; i < t.v.size(); ++i) out << fmt::format("{:.3f} {:.6e}\n", t.v[i], t.ioff[i]);
    out << "EOD\n";
    plot += fmt::format("{} {} using 1:2 with points pt 7 ps 0.6 lc {} title 'W = {:g} um{}'", index ? "," : "", table,
                        index + 1, t.width, law ? "" : ", left out");
    if (law) {
      std::string fit = fmt::format("$f{}", index);
      out << fit << " << EOD\n";
      for (double v = law->vmin; v <= law->vmax + 1e-9; v += 0.025) out << fmt::format("{:.3f} {:.6e}\n", v, law->current(v));
      out << "EOD\n";
      plot += fmt::format(", {} using 1:2 with lines lc {} notitle", fit, index + 1);
    }
    ++index;
  }
  out << plot << "\n";
  return out.str();
}

}  // namespace zeflop::report

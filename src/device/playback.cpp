#include "device/playback.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

namespace zeflop::device {

namespace {

bool in_domain(double v, double lo, double hi) { return v >= lo - 1e-9 && v <= hi + 1e-9; }

std::string at(double width, double vgs, double vds) {
  return fmt::format("W = {:g} um, Vgs = {:.3f} V, Vds = {:.3f} V", width, vgs, vds);
}

const Tables& table_of(const std::vector<Tables>& tables, double width) {
  for (const auto& t : tables)
    if (std::abs(t.width - width) < 1e-9) return t;
  throw std::runtime_error(fmt::format("no table at W = {:g} um", width));
}

// The fitted widths on either side of the left-out one
std::pair<std::size_t, std::size_t> neighbours(const std::vector<double>& fitted, double width) {
  for (std::size_t i = 0; i + 1 < fitted.size(); ++i)
    if (fitted[i] < width && width < fitted[i + 1]) return {i, i + 1};
  throw std::runtime_error(fmt::format("W = {:g} um has no fitted width on both sides", width));
}

}  // namespace

double left_out_width(const std::vector<double>& widths) {
  if (widths.size() < 3)
    throw std::runtime_error(fmt::format("{} widths; one left out of the fits needs a fitted width on each side",
                                         widths.size()));
  std::vector<double> sorted = widths;
  std::sort(sorted.begin(), sorted.end());
  return sorted[(sorted.size() - 1) / 2];
}

DeviceResult fit_device(const Device& device, const std::vector<Tables>& tables, const std::vector<Direct>& direct,
                        double temp) {
  DeviceResult r;
  r.device = device;
  r.tables = tables;
  r.direct = direct;
  for (const auto& t : tables) r.widths.push_back(t.width);
  std::sort(r.widths.begin(), r.widths.end());
  r.left_out = left_out_width(r.widths);
  std::vector<double> fitted;
  for (double w : r.widths)
    if (w != r.left_out) fitted.push_back(w);
  const Tables& out = table_of(tables, r.left_out);
  const Direct* out_direct = nullptr;
  for (const auto& d : direct)
    if (std::abs(d.width - r.left_out) < 1e-9) out_direct = &d;
  if (out_direct == nullptr || direct.size() != tables.size())
    throw std::runtime_error(device.name + ": the direct points do not cover every width");

  // FITS
  std::vector<DriveSample> drive_samples;
  for (double w : fitted) {
    const Tables& t = table_of(tables, w);
    for (std::size_t i = 0; i < t.v.size(); ++i) drive_samples.push_back({w, t.v[i], t.id[i][i]});
  }
  r.drive = fit_drive(drive_samples, drive_vmin, drive_vmax, channel_length);
  for (double w : fitted) {
    const Tables& t = table_of(tables, w);
    std::vector<OffSample> samples;
    for (std::size_t i = 0; i < t.v.size(); ++i) samples.push_back({t.v[i], t.ioff[i]});
    r.off.push_back(fit_off(samples, w, channel_length, temp, off_vmin, off_vmax));
    r.single.push_back(fit_off(samples, w, channel_length, temp, off_vmin, off_vmax, false));
    r.from_50mv.push_back(fit_off(samples, w, channel_length, temp, off_vmin_tried, off_vmax));
  }

  // PLAYBACK AT THE HALFWAY VOLTAGES OF THE FITTED WIDTHS
  auto add = [&](const std::string& item, const std::vector<ErrorPoint>& points) {
    r.playback.push_back({device.name, item, summarise(points)});
  };
  std::vector<ErrorPoint> drive_half, off_half;
  for (std::size_t k = 0; k < fitted.size(); ++k) {
    const Direct& d = *std::find_if(direct.begin(), direct.end(), [&](auto& x) { return x.width == fitted[k]; });
    for (std::size_t i = 0; i < d.v.size(); ++i) {
      if (in_domain(d.v[i], drive_vmin, drive_vmax))
        drive_half.push_back({r.drive.current(d.width, d.v[i]) / d.id[i][i] - 1, at(d.width, d.v[i], d.v[i])});
      if (in_domain(d.v[i], off_vmin, off_vmax))
        off_half.push_back({r.off[k].current(d.v[i]) / d.ioff[i] - 1, at(d.width, 0, d.v[i])});
    }
  }
  add("drive law, halfway voltages", drive_half);
  add("off-current law, halfway voltages", off_half);

  // PLAYBACK AT THE LEFT-OUT WIDTH
  // The off-current law of the left-out width is the currents of the fitted laws on either side,
  // linear in width as the tables are: the kit's models are binned by width, so the off-current per
  // um differs from one width to the next and one law with W/L scaling cannot hold every width
  auto [lower, upper] = neighbours(fitted, r.left_out);
  auto off_between = [&](double vds) { return off_current_at(r.off, r.left_out, vds); };
  std::vector<ErrorPoint> drive_out, off_out;
  auto left_out_points = [&](const std::vector<double>& v, const std::vector<std::vector<double>>& id,
                             const std::vector<double>& ioff) {
    for (std::size_t i = 0; i < v.size(); ++i) {
      if (in_domain(v[i], drive_vmin, drive_vmax))
        drive_out.push_back({r.drive.current(r.left_out, v[i]) / id[i][i] - 1, at(r.left_out, v[i], v[i])});
      if (in_domain(v[i], off_vmin, off_vmax)) off_out.push_back({off_between(v[i]) / ioff[i] - 1, at(r.left_out, 0, v[i])});
    }
  };
  left_out_points(out.v, out.id, out.ioff);
  left_out_points(out_direct->v, out_direct->id, out_direct->ioff);
  add(fmt::format("drive law, left-out W = {:g} um", r.left_out), drive_out);
  add(fmt::format("off-current law, left-out W = {:g} um", r.left_out), off_out);

  // TABLES READ BETWEEN POINTS
  std::vector<ErrorPoint> id_half, off_table_half, cg0_half, cg1_half;
  for (const auto& d : direct) {
    const Tables& t = table_of(tables, d.width);
    for (std::size_t i = 0; i < d.v.size(); ++i) {
      for (std::size_t j = 0; j < d.v.size(); ++j)
        if (d.v[j] >= table_vds_min)
          id_half.push_back({drain_current(t, d.v[i], d.v[j]) / d.id[i][j] - 1, at(d.width, d.v[i], d.v[j])});
      if (d.v[i] >= table_vds_min)
        off_table_half.push_back({off_current(t, d.v[i]) / d.ioff[i] - 1, at(d.width, 0, d.v[i])});
      cg0_half.push_back({gate_capacitance(t, d.v[i], false) / d.cgg_vds0[i] - 1, at(d.width, d.v[i], 0)});
      cg1_half.push_back({gate_capacitance(t, d.v[i], true) / d.cgg_diode[i] - 1, at(d.width, d.v[i], d.v[i])});
    }
  }
  add("drain-current table, halfway voltages", id_half);
  add("off-current table, halfway voltages", off_table_half);
  add("Cgg table at Vds = 0, halfway voltages", cg0_half);
  add("Cgg table at Vds = Vgs, halfway voltages", cg1_half);

  // The left-out width's table is its neighbours', linear in width
  Tables between = between_widths(table_of(tables, fitted[lower]), table_of(tables, fitted[upper]), r.left_out);
  std::vector<ErrorPoint> id_out, off_table_out, cg0_out, cg1_out;
  auto table_points = [&](const std::vector<double>& v, const std::vector<std::vector<double>>& id,
                          const std::vector<double>& ioff, const std::vector<double>& cg0,
                          const std::vector<double>& cg1) {
    for (std::size_t i = 0; i < v.size(); ++i) {
      for (std::size_t j = 0; j < v.size(); ++j)
        if (v[j] >= table_vds_min) id_out.push_back({drain_current(between, v[i], v[j]) / id[i][j] - 1, at(r.left_out, v[i], v[j])});
      if (v[i] >= table_vds_min)
        off_table_out.push_back({off_current(between, v[i]) / ioff[i] - 1, at(r.left_out, 0, v[i])});
      cg0_out.push_back({gate_capacitance(between, v[i], false) / cg0[i] - 1, at(r.left_out, v[i], 0)});
      cg1_out.push_back({gate_capacitance(between, v[i], true) / cg1[i] - 1, at(r.left_out, v[i], v[i])});
    }
  };
  table_points(out.v, out.id, out.ioff, out.cgg_vds0, out.cgg_diode);
  table_points(out_direct->v, out_direct->id, out_direct->ioff, out_direct->cgg_vds0, out_direct->cgg_diode);
  const std::string left = fmt::format("left-out W = {:g} um", r.left_out);
  add("drain-current table, " + left, id_out);
  add("off-current table, " + left, off_table_out);
  add("Cgg table at Vds = 0, " + left, cg0_out);
  add("Cgg table at Vds = Vgs, " + left, cg1_out);
  return r;
}

std::vector<std::string> gate_misses(const std::vector<Playback>& playback, double bound) {
  if (playback.empty()) throw std::runtime_error("the playback compared nothing");
  std::vector<std::string> misses;
  for (const auto& p : playback) {
    if (!std::isfinite(p.errors.worst) || p.errors.count == 0 || std::abs(p.errors.worst) > bound)
      misses.push_back(fmt::format("gate missed: playback of {} {}: worst {:+.2f}% at {} (bound {:g}%)", p.device,
                                   p.item, 100 * p.errors.worst, p.errors.worst_at, 100 * bound));
  }
  return misses;
}

// THE WHOLE RUN
DeviceRun run_devices(const kit::Kit& kit, const Corner& corner, const std::vector<std::string>& names,
                      const fs::path& build, const spice::PoolOptions& options, const std::string& command) {
  DeviceRun run;
  run.corner = corner;
  if (names.empty()) throw std::runtime_error("no device to sweep");
  std::vector<Device> devices;
  for (const auto& name : names) devices.push_back(find_device(kit, name));

  // WIDTHS FROM THE PLAIN NETLISTS
  std::vector<fs::path> netlists;
  for (const auto& cell : specification_cells())
    netlists.push_back(kit::plain_netlist(kit, cell, build / "netlists" / "plain"));
  std::vector<std::vector<double>> widths;
  std::vector<spice::Table> sessions;
  for (const auto& device : devices) {
    widths.push_back(netlist_widths(netlists, device));
    left_out_width(widths.back());
    sessions.push_back(sweep_table(kit, corner, device, widths.back()));
    sessions.push_back(direct_table(kit, corner, device, widths.back()));
  }

  auto start = std::chrono::steady_clock::now();
  auto results = spice::run_tables(sessions, options);
  run.run.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::string failed = run.run.add(results);
  if (!failed.empty()) throw std::runtime_error("device sweeps failed:\n" + failed);

  // TABLES, WRITTEN AND READ BACK, THEN FITTED
  for (std::size_t k = 0; k < devices.size(); ++k) {
    const auto& sweep = results[2 * k];
    const auto& points = results[2 * k + 1];
    std::vector<Tables> tables;
    std::vector<Direct> direct;
    for (std::size_t p = 0; p < widths[k].size(); ++p) {
      Tables made = tables_from(devices[k], widths[k][p], sweep.points[p]);
      const std::string stem = table_stem(devices[k].name, widths[k][p]);
      const std::string id_text = id_csv(made, command), bias_text = bias_csv(made, command);
      run.id_csv[stem + "_id.csv"] = id_text;
      run.bias_csv[stem + "_bias.csv"] = bias_text;
      tables.push_back(parse_tables(devices[k].name, widths[k][p], id_text, stem + "_id.csv", bias_text, stem + "_bias.csv"));
      direct.push_back(direct_from(devices[k], widths[k][p], points.points[p]));
    }
    run.devices.push_back(fit_device(devices[k], tables, direct, corner.temp));
  }
  return run;
}

}  // namespace zeflop::device

#include "device/playback.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <regex>
#include <set>
#include <stdexcept>

#include <fmt/format.h>
#include <toml++/toml.hpp>

namespace zeflop::device {

namespace {

// FITS FILE KEYS
[[noreturn]] void fits_failure(const std::string& name, const std::string& key, const std::string& problem) {
  throw std::runtime_error(name + ": '" + key + "' " + problem);
}

void only_keys(const toml::table& table, const std::string& prefix, const std::set<std::string>& known,
               const std::string& name) {
  for (const auto& [key, node] : table)
    if (!known.count(std::string(key.str()))) fits_failure(name, prefix + std::string(key.str()), "is an unknown key");
}

double fits_number(const toml::table& table, const std::string& prefix, const std::string& key, const std::string& name) {
  const toml::node* node = table.get(key);
  if (!node) fits_failure(name, prefix + key, "is missing");
  if (!node->is_number()) fits_failure(name, prefix + key, "is not a number");
  const double value = *node->value<double>();
  if (!std::isfinite(value)) fits_failure(name, prefix + key, "is not finite");
  return value;
}

std::string fits_string(const toml::table& table, const std::string& prefix, const std::string& key,
                        const std::string& name) {
  const toml::node* node = table.get(key);
  if (!node) fits_failure(name, prefix + key, "is missing");
  if (!node->is_string()) fits_failure(name, prefix + key, "is not a string");
  return *node->value<std::string>();
}

const toml::table& fits_table(const toml::table& table, const std::string& prefix, const std::string& key,
                              const std::string& name) {
  const toml::node* node = table.get(key);
  if (!node) fits_failure(name, prefix + key, "is missing");
  if (!node->is_table()) fits_failure(name, prefix + key, "is not a table");
  return *node->as_table();
}

std::string quoted(const std::string& text) {
  std::string out = "\"";
  for (char c : text) out += c == '"' || c == '\\' ? std::string("\\") + c : std::string(1, c);
  return out + "\"";
}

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

// FITS FILE
std::string fits_text(const FitsFile& fits, const std::string& command) {
  std::string out = "# Generated by zeflop: " + command + "\n";
  out += fmt::format("# Laws fitted to the device tables at {}; currents in A, voltages in V, widths in um\n", fits.corner);
  out += "corner = " + quoted(fits.corner) + "\n";
  for (const auto& [device, d] : fits.devices) {
    out += fmt::format("\n[{}]\ncommand = {}\n", device, quoted(d.command));
    out += fmt::format("\n[{}.drive]\nk = {:.9e}\nvth = {:.9g}\nalpha = {:.9g}\nlength = {:g}\nvmin = {:g}\nvmax = {:g}\n",
                       device, d.drive.k, d.drive.vth, d.drive.alpha, d.drive.length, d.drive.vmin, d.drive.vmax);
    for (const auto& law : d.off)
      out += fmt::format(
          "\n[[{}.off]]\nwidth = {:g}\nlength = {:g}\ni0 = {:.9e}\nslope = {:.9g}\na = {:.9e}\nb = {:.9g}\ne = {:.9g}\n"
          "vt = {:.9g}\nvmin = {:g}\nvmax = {:g}\n",
          device, law.width, law.length, law.i0, law.slope, law.a, law.b, law.e, law.vt, law.vmin, law.vmax);
  }
  out += "\n";
  return out + "# sha256 " + spice::sha256_hex(out) + "\n";
}

FitsFile parse_fits(const std::string& text, const std::string& name) {
  // The seal: a last line with the digest of everything before it
  static const std::regex seal(R"(^# sha256 ([0-9a-f]{64})$)");
  const std::size_t end = text.size() && text.back() == '\n' ? text.rfind('\n', text.size() - 2) : std::string::npos;
  std::smatch match;
  const std::string last = end == std::string::npos ? std::string() : text.substr(end + 1, text.size() - end - 2);
  if (end == std::string::npos || !std::regex_match(last, match, seal))
    throw std::runtime_error(name + " does not end with its sha256 line, so it may be cut; run zeflop devices again");
  const std::string body = text.substr(0, end + 1);
  if (spice::sha256_hex(body) != match[1].str())
    throw std::runtime_error(name + " does not match its sha256 line, so it was changed after it was written; run "
                             "zeflop devices again");

  toml::table doc;
  try {
    doc = toml::parse(body, name);
  } catch (const toml::parse_error& e) {
    throw std::runtime_error(name + ":" + std::to_string(e.source().begin.line) + ": " + std::string(e.description()));
  }
  FitsFile fits;
  fits.corner = fits_string(doc, "", "corner", name);
  for (const auto& [key, node] : doc) {
    const std::string device(key.str());
    if (device == "corner") continue;
    const auto& entry = fits_table(doc, "", device, name);
    only_keys(entry, device + ".", {"command", "drive", "off"}, name);
    DeviceFits d;
    d.command = fits_string(entry, device + ".", "command", name);
    const auto& drive = fits_table(entry, device + ".", "drive", name);
    const std::string drive_prefix = device + ".drive.";
    only_keys(drive, drive_prefix, {"k", "vth", "alpha", "length", "vmin", "vmax"}, name);
    d.drive.k = fits_number(drive, drive_prefix, "k", name);
    d.drive.vth = fits_number(drive, drive_prefix, "vth", name);
    d.drive.alpha = fits_number(drive, drive_prefix, "alpha", name);
    d.drive.length = fits_number(drive, drive_prefix, "length", name);
    d.drive.vmin = fits_number(drive, drive_prefix, "vmin", name);
    d.drive.vmax = fits_number(drive, drive_prefix, "vmax", name);
    const toml::node* off = entry.get("off");
    if (!off) fits_failure(name, device + ".off", "is missing");
    if (!off->is_array_of_tables()) fits_failure(name, device + ".off", "is not an array of tables");
    const auto& laws = *off->as_array();
    for (std::size_t n = 0; n < laws.size(); ++n) {
      const auto& t = *laws[n].as_table();
      const std::string prefix = fmt::format("{}.off[{}].", device, n);
      only_keys(t, prefix, {"width", "length", "i0", "slope", "a", "b", "e", "vt", "vmin", "vmax"}, name);
      OffLaw law;
      law.width = fits_number(t, prefix, "width", name);
      law.length = fits_number(t, prefix, "length", name);
      law.i0 = fits_number(t, prefix, "i0", name);
      law.slope = fits_number(t, prefix, "slope", name);
      law.a = fits_number(t, prefix, "a", name);
      law.b = fits_number(t, prefix, "b", name);
      law.e = fits_number(t, prefix, "e", name);
      law.vt = fits_number(t, prefix, "vt", name);
      law.vmin = fits_number(t, prefix, "vmin", name);
      law.vmax = fits_number(t, prefix, "vmax", name);
      d.off.push_back(law);
    }
    fits.devices[device] = d;
  }
  return fits;
}

FitsFile read_fits(const fs::path& path) { return parse_fits(kit::read_input(path, "device fits"), path.string()); }

void merge_fits(FitsFile& fits, const DeviceRun& run, const std::string& command) {
  if (!fits.corner.empty() && fits.corner != run.corner.name)
    throw std::runtime_error(fmt::format("the fits of {} cannot join those of {}", run.corner.name, fits.corner));
  fits.corner = run.corner.name;
  for (const auto& d : run.devices) fits.devices[d.device.name] = {command, d.drive, d.off};
}

}  // namespace zeflop::device

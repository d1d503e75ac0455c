#include "scaling/scaling.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <stdexcept>

#include <Eigen/Dense>
#include <fmt/format.h>

#include "cell/leakage.h"
#include "device/playback.h"
#include "kit/kit.h"

namespace zeflop::scaling {

namespace {

void require_finite(double value, const std::string& what) {
  if (!std::isfinite(value)) throw std::runtime_error(fmt::format("{} is not finite ({})", what, value));
}

// Least squares of a two-column basis on relative errors (each row divided by its measured value)
Eigen::Vector2d relative_fit(const Eigen::MatrixXd& basis, const Eigen::VectorXd& measured, bool non_negative) {
  Eigen::MatrixXd rows = basis;
  for (Eigen::Index i = 0; i < rows.rows(); ++i) {
    if (!(measured(i) > 0)) throw std::runtime_error(fmt::format("a measured figure of {:g} is not positive", measured(i)));
    rows.row(i) /= measured(i);
  }
  const Eigen::VectorXd ones = Eigen::VectorXd::Ones(rows.rows());
  Eigen::Vector2d c = rows.colPivHouseholderQr().solve(ones);
  if (non_negative && (c(0) < 0 || c(1) < 0)) {
    Eigen::Vector2d only_first(rows.col(0).dot(ones) / rows.col(0).squaredNorm(), 0);
    Eigen::Vector2d only_second(0, rows.col(1).dot(ones) / rows.col(1).squaredNorm());
    c = (rows * only_first - ones).squaredNorm() <= (rows * only_second - ones).squaredNorm() ? only_first : only_second;
  }
  return c;
}

}  // namespace

std::string device_corner(const std::string& corner) {
  cell::parse_corner(corner);
  return corner.substr(0, corner.rfind('_'));
}

const std::vector<double>& training_supplies() {
  static const std::vector<double> supplies = {1.2, 1.4, 1.6, 1.8, 1.95};
  return supplies;
}

const std::vector<double>& check_supplies() {
  static const std::vector<double> supplies = {1.1, 1.3, 1.5, 1.7};
  return supplies;
}

std::string supply_corner(const std::string& base, double vdd) {
  cell::parse_corner(base);
  kit::check_supply(vdd, "the scaling supply of " + base);
  const int hundredths = static_cast<int>(std::lround(vdd * 100));
  if (!(vdd > 0) || std::abs(hundredths - vdd * 100) > 1e-6 || hundredths >= 1000)
    throw std::runtime_error(fmt::format("supply {:g} V has no corner name", vdd));
  return base.substr(0, base.rfind('_') + 1) + fmt::format("{}v{:02d}", hundredths / 100, hundredths % 100);
}

// DEVICE FACTS
double DeviceFacts::gate_capacitance(double v) const { return device::read_1d(cg_v, cg, v, device::Scale::linear); }

DeviceFacts read_device_facts(const fs::path& folder) {
  const fs::path fits_path = folder / "fits.toml";
  const std::string corner = folder.filename().string();
  if (!fs::exists(fits_path))
    throw std::runtime_error(fmt::format("no device fits at {} ({} is missing); run zeflop devices --corner {}", corner,
                                         fits_path.string(), corner));
  const auto fits = device::read_fits(fits_path);
  if (fits.corner != corner)
    throw std::runtime_error(fmt::format("{} holds the fits of {}, not of {}", fits_path.string(), fits.corner, corner));

  DeviceFacts facts;
  std::vector<double> alphas;
  for (const std::string name : {"nfet_01v8", "pfet_01v8_hvt"}) {
    auto found = fits.devices.find(name);
    if (found == fits.devices.end())
      throw std::runtime_error(fmt::format("{} has no fits of {}; run zeflop devices --corner {} --device {}",
                                           fits_path.string(), name, corner, name));
    (name == "nfet_01v8" ? facts.vtn : facts.vtp) = found->second.drive.vth;
    alphas.push_back(found->second.drive.alpha);
  }
  facts.alpha = 0.5 * (alphas[0] + alphas[1]);
  return facts;
}

void add_drawn(DeviceFacts& facts, const std::vector<device::DrawnSweep>& sweeps, double temp) {
  if (sweeps.empty()) throw std::runtime_error("no drawn device was swept");
  facts.cg_v = sweeps.front().vgs;
  facts.cg.assign(facts.cg_v.size(), 0.0);
  facts.models.clear();
  facts.nfet_count = facts.pfet_count = 0;
  std::vector<device::OffSample> nfet, pfet;
  double nfet_width = 0, pfet_width = 0;
  for (const auto& s : sweeps) {
    if (s.vgs != facts.cg_v || s.vds != sweeps.front().vds || s.cgg.size() != s.vgs.size() || s.ioff.size() != s.vds.size())
      throw std::runtime_error(s.drawn.instance + ": its sweep is not on the grid of the others");
    for (std::size_t i = 0; i < s.cgg.size(); ++i) facts.cg[i] += s.cgg[i];
    auto& samples = s.drawn.device.pfet ? pfet : nfet;
    if (samples.empty())
      for (double v : s.vds) samples.push_back({v, 0.0});
    for (std::size_t i = 0; i < s.ioff.size(); ++i) samples[i].id += s.ioff[i];
    (s.drawn.device.pfet ? pfet_width : nfet_width) += s.drawn.width;
    ++(s.drawn.device.pfet ? facts.pfet_count : facts.nfet_count);
    if (std::find(facts.models.begin(), facts.models.end(), s.drawn.device.model) == facts.models.end())
      facts.models.push_back(s.drawn.device.model);
  }
  if (nfet.empty() || pfet.empty())
    throw std::runtime_error(fmt::format("the drawn devices hold no {}, so In or Ip has no law", nfet.empty() ? "nfet" : "pfet"));
  facts.nfet_law = device::fit_off(nfet, nfet_width, device::channel_length, temp, device::off_vmin, device::off_vmax);
  facts.pfet_law = device::fit_off(pfet, pfet_width, device::channel_length, temp, device::off_vmin, device::off_vmax);
}

// LAWS
double EnergyLaw::predict(const DeviceFacts& f, double v) const {
  const double ratio = f.gate_capacitance(v) / f.gate_capacitance(reference_supply);
  const double base = std::max(0.0, v - f.vtn - f.vtp);
  const double e = a * ratio * v * v + b * v * std::pow(base, f.alpha + 1);
  require_finite(e, fmt::format("the predicted energy at {:g} V", v));
  return e;
}

double LeakageLaw::predict(const DeviceFacts& f, double v) const {
  const double p = v * (c_n * f.nfet_off(v) + c_p * f.pfet_off(v));
  require_finite(p, fmt::format("the predicted leakage at {:g} V", v));
  return p;
}

EnergyLaw fit_energy(const DeviceFacts& facts, const std::vector<double>& v, const std::vector<double>& energy) {
  if (v.size() != energy.size() || v.size() < 3) throw std::runtime_error("the energy fit needs three supplies or more");
  Eigen::MatrixXd basis(v.size(), 2);
  Eigen::VectorXd measured(v.size());
  for (std::size_t i = 0; i < v.size(); ++i) {
    EnergyLaw unit_a{1, 0}, unit_b{0, 1};
    basis(i, 0) = unit_a.predict(facts, v[i]);
    basis(i, 1) = unit_b.predict(facts, v[i]);
    measured(i) = energy[i];
  }
  // With no training supply above Vtn + |Vtp| the second term has nothing to fit and stays zero
  Eigen::Vector2d c;
  if (basis.col(1).squaredNorm() == 0) {
    Eigen::MatrixXd one = basis;
    one.col(1).setZero();
    c = relative_fit(one, measured, true);
  } else {
    c = relative_fit(basis, measured, false);
  }
  EnergyLaw law{c(0), c(1)};
  require_finite(law.a, "the energy law's a");
  require_finite(law.b, "the energy law's b");
  return law;
}

LeakageLaw fit_leakage(const DeviceFacts& facts, const std::vector<double>& v, const std::vector<double>& power) {
  if (v.size() != power.size() || v.size() < 3) throw std::runtime_error("the leakage fit needs three supplies or more");
  Eigen::MatrixXd basis(v.size(), 2);
  Eigen::VectorXd measured(v.size());
  for (std::size_t i = 0; i < v.size(); ++i) {
    basis(i, 0) = v[i] * facts.nfet_off(v[i]);
    basis(i, 1) = v[i] * facts.pfet_off(v[i]);
    measured(i) = power[i];
  }
  auto c = relative_fit(basis, measured, true);
  LeakageLaw law{c(0), c(1)};
  require_finite(law.c_n, "the leakage law's c_n");
  require_finite(law.c_p, "the leakage law's c_p");
  return law;
}

// THE CHECK
bool is_check(double v) {
  for (double c : check_supplies())
    if (std::abs(c - v) < 1e-9) return true;
  return false;
}

const Prediction& worst(const std::vector<Figure>& figures) {
  const Prediction* found = nullptr;
  for (const auto& figure : figures)
    for (const auto& row : figure.rows) {
      if (!is_check(row.vdd)) continue;
      const double size = std::isfinite(row.error()) ? std::abs(row.error()) : INFINITY;
      if (!found || size > (std::isfinite(found->error()) ? std::abs(found->error()) : INFINITY)) found = &row;
    }
  if (!found) throw std::runtime_error("no prediction at a check supply");
  return *found;
}

std::vector<std::string> gate_misses(const std::vector<Figure>& figures, double bound) {
  std::vector<std::string> misses;
  std::size_t checked = 0;
  for (const auto& figure : figures)
    for (const auto& row : figure.rows) {
      if (!is_check(row.vdd)) continue;
      ++checked;
      if (!std::isfinite(row.error()) || std::abs(row.error()) > bound)
        misses.push_back(fmt::format("gate missed: prediction of {} at {:g} V: {:+.2f}% (bound {:g}%)", row.figure,
                                     row.vdd, 100 * row.error(), 100 * bound));
    }
  if (checked == 0) misses.push_back("gate missed: no prediction at a check supply");
  return misses;
}

std::vector<Figure> fit_figures(const DeviceFacts& facts, const std::vector<SupplyResult>& supplies,
                                const std::vector<std::string>& state_names) {
  if (supplies.empty()) throw std::runtime_error("no supply was measured");
  std::vector<Figure> figures;
  auto training = [](double v) {
    for (double t : training_supplies())
      if (std::abs(t - v) < 1e-9) return true;
    return false;
  };

  // ENERGIES
  const std::size_t points = supplies.front().points.size();
  for (std::size_t p = 0; p < points; ++p)
    for (bool toggle : {false, true}) {
      Figure figure;
      const auto& first = supplies.front().points[p];
      figure.name = fmt::format("{} energy per cycle at {:.4g} ns, {:.4g} fF", toggle ? "toggle" : "clock-only",
                                first.slew * 1e9, first.load * 1e15);
      figure.unit = "fJ";
      std::vector<double> v, e;
      for (const auto& s : supplies) {
        const double value = toggle ? s.points.at(p).cycle.toggle() : s.points.at(p).cycle.clock();
        if (training(s.vdd)) v.push_back(s.vdd), e.push_back(value);
      }
      figure.energy = fit_energy(facts, v, e);
      for (const auto& s : supplies) {
        const double value = toggle ? s.points.at(p).cycle.toggle() : s.points.at(p).cycle.clock();
        figure.rows.push_back({figure.name, s.vdd, value, figure.energy.predict(facts, s.vdd)});
      }
      figures.push_back(figure);
    }

  // LEAKAGE
  for (std::size_t n = 0; n < state_names.size(); ++n) {
    Figure figure;
    figure.name = "leakage of " + state_names[n];
    figure.unit = "pW";
    figure.is_leakage = true;
    std::vector<double> v, power;
    for (const auto& s : supplies)
      if (training(s.vdd)) v.push_back(s.vdd), power.push_back(s.leakage.at(n).power);
    figure.leakage = fit_leakage(facts, v, power);
    for (const auto& s : supplies)
      figure.rows.push_back({figure.name, s.vdd, s.leakage.at(n).power, figure.leakage.predict(facts, s.vdd)});
    figures.push_back(figure);
  }
  return figures;
}

// THE RUN
ScalingResult run_scaling(const cell::Setup& base, const fs::path& device_folder, const spice::PoolOptions& options) {
  ScalingResult result;
  result.cell = base.cell.name;
  result.base_corner = base.corner.name;
  result.device_corner = device_corner(base.corner.name);
  result.facts = read_device_facts(device_folder);

  // The cell's drawn devices, a session per model
  const auto drawn_corner = device::parse_corner(result.device_corner);
  std::vector<std::vector<device::DrawnDevice>> drawn;
  for (const auto& d : device::drawn_devices(base.netlist)) {
    auto group = std::find_if(drawn.begin(), drawn.end(), [&](auto& g) { return g.front().device.model == d.device.model; });
    if (group == drawn.end()) drawn.push_back({d});
    else group->push_back(d);
  }

  // The grid point and the heaviest load at the grid's 0.0531 ns slew
  auto nearest = [](const std::vector<double>& grid, double wanted, const std::string& what) {
    std::size_t best = 0;
    for (std::size_t i = 1; i < grid.size(); ++i)
      if (std::abs(grid[i] - wanted) < std::abs(grid[best] - wanted)) best = i;
    if (std::abs(grid[best] / wanted - 1) > 0.01)
      throw std::runtime_error(fmt::format("the kit grid has no {} near {:g}", what, wanted));
    return best;
  };
  const std::size_t slew = nearest(base.slews, 0.0531e-9, "slew");
  const std::size_t load = nearest(base.loads, 3.43e-15, "load");
  const std::vector<double> loads = {base.loads[load], base.loads.back()};

  std::vector<double> supplies = training_supplies();
  supplies.insert(supplies.end(), check_supplies().begin(), check_supplies().end());
  std::sort(supplies.begin(), supplies.end());

  // ROUNDS OF THE SLOT LADDER
  // Every supply starts at the ladder's first slot; a supply whose points do not read back or settle
  // runs again at the next, and the leakage states run once in the first round
  const auto expected_q = cell::arc_expected_q(base.cell);
  const auto states = base.cell.states();
  std::vector<std::string> state_names;
  for (const auto& state : states) state_names.push_back(state.when);
  std::vector<cell::Setup> setups;
  for (double v : supplies) {
    cell::Setup setup = base;
    setup.corner = cell::parse_corner(supply_corner(base.corner.name, v));
    setups.push_back(setup);
  }
  std::vector<std::vector<spice::Values>> arc_values(supplies.size()), leakage_values(supplies.size());
  std::vector<std::string> problems(supplies.size());
  std::vector<std::vector<cell::RungProblem>> rungs(supplies.size());
  std::vector<std::size_t> waiting(supplies.size());
  for (std::size_t k = 0; k < supplies.size(); ++k) waiting[k] = k;

  auto start = std::chrono::steady_clock::now();
  for (std::size_t rung = 0; rung < cell::slot_ladder().size() && !waiting.empty(); ++rung) {
    std::vector<spice::Table> tables;
    for (std::size_t k : waiting) {
      setups[k].slot = cell::slot_ladder()[rung];
      auto arc = cell::arc_table(setups[k], slew);
      arc.name += ".scaling";
      arc.points.clear();
      for (double l : loads)
        arc.points.push_back({{"slew", fmt::format("{:.9g}", base.slews[slew])}, {"load", fmt::format("{:.9g}", l)}});
      tables.push_back(arc);
    }
    if (rung == 0) {
      for (const auto& setup : setups) tables.push_back(cell::leakage_table(setup));
      for (const auto& group : drawn) tables.push_back(device::drawn_table(base.kit, drawn_corner, group, base.decks));
    }
    auto outcomes = spice::run_tables(tables, options);
    std::string errors = result.run.add(outcomes);
    if (!errors.empty()) throw std::runtime_error("the scaling runs of " + base.cell.name + " failed:\n" + errors);
    if (rung == 0) {
      for (std::size_t k = 0; k < supplies.size(); ++k) leakage_values[k] = outcomes[waiting.size() + k].points;
      std::vector<device::DrawnSweep> sweeps;
      for (std::size_t g = 0; g < drawn.size(); ++g) {
        const auto& points = outcomes[waiting.size() + supplies.size() + g].points;
        for (std::size_t n = 0; n < drawn[g].size(); ++n) sweeps.push_back(device::drawn_from(drawn[g][n], points.at(n)));
      }
      add_drawn(result.facts, sweeps, drawn_corner.temp);
    }

    std::vector<std::size_t> next;
    for (std::size_t n = 0; n < waiting.size(); ++n) {
      const std::size_t k = waiting[n];
      std::optional<cell::RungProblem> problem;
      for (std::size_t p = 0; p < loads.size() && !problem; ++p)
        problem = cell::rung_problem(outcomes[n].points[p], expected_q, setups[k].slot, base.slews[slew], loads[p],
                                     supplies[k]);
      if (!problem) {
        arc_values[k] = outcomes[n].points;
      } else {
        problems[k] += fmt::format("{}{:g} ns: {}", problems[k].empty() ? "" : "; ", setups[k].slot * 1e9, problem->detail);
        rungs[k].push_back(*problem);
        next.push_back(k);
      }
    }
    waiting = next;
  }
  result.run.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  if (!waiting.empty()) {
    std::string lines;
    for (std::size_t k : waiting) lines += "\n" + cell::ladder_failure(base.cell.name, setups[k].corner, rungs[k]);
    throw std::runtime_error("the arc bench of " + base.cell.name + " settles at no slot of the ladder" + lines);
  }

  for (std::size_t k = 0; k < supplies.size(); ++k) {
    SupplyResult s;
    s.vdd = supplies[k];
    s.slot = setups[k].slot;
    s.slot_notes = problems[k];
    std::vector<cell::ArcPoint> arc_points;
    for (std::size_t p = 0; p < loads.size(); ++p)
      arc_points.push_back(cell::arc_point(arc_values[k][p], expected_q, base.slews[slew], loads[p], s.vdd));
    auto leakage = cell::slot_leakage(arc_points, s.vdd);
    for (const auto& point : arc_points)
      s.points.push_back({point.slew, point.load, cell::cycle_energy(point, leakage, s.vdd, s.slot)});
    for (std::size_t n = 0; n < states.size(); ++n)
      s.leakage.push_back(cell::leakage_state(setups[k], states[n], leakage_values[k][n]));
    result.supplies.push_back(s);
  }
  result.figures = fit_figures(result.facts, result.supplies, state_names);
  return result;
}

}  // namespace zeflop::scaling

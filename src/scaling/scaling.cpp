#include "scaling/scaling.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <Eigen/Dense>
#include <fmt/format.h>

#include "cell/leakage.h"
#include "device/playback.h"
#include "kit/kit.h"
#include "register/hand.h"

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

  // The light point at the base grid's 0.0531 ns slew and 3.43 fF load
  auto nearest = [](const std::vector<double>& grid, double wanted, const std::string& what) {
    std::size_t best = 0;
    for (std::size_t i = 1; i < grid.size(); ++i)
      if (std::abs(grid[i] - wanted) < std::abs(grid[best] - wanted)) best = i;
    if (std::abs(grid[best] / wanted - 1) > 0.01)
      throw std::runtime_error(fmt::format("the kit grid has no {} near {:g}", what, wanted));
    return best;
  };
  const double slew = base.slews[nearest(base.slews, 0.0531e-9, "slew")];
  const double light = base.loads[nearest(base.loads, 3.43e-15, "load")];

  std::vector<double> supplies = training_supplies();
  supplies.insert(supplies.end(), check_supplies().begin(), check_supplies().end());
  std::sort(supplies.begin(), supplies.end());

  // Every supply takes the grid of its own corner, as a library at that supply does; the heavy point
  // is the largest load that every training supply's grid holds
  std::vector<cell::Setup> setups;
  double heavy = INFINITY;
  for (double v : supplies) {
    cell::Setup setup = base;
    setup.corner = cell::parse_corner(supply_corner(base.corner.name, v));
    cell::take_grid(setup);
    if (std::find(training_supplies().begin(), training_supplies().end(), v) != training_supplies().end())
      heavy = std::min(heavy, setup.loads.back());
    setups.push_back(setup);
  }
  if (!(heavy > light))
    throw std::runtime_error(fmt::format("the largest load common to the training grids, {:.4g} fF, is not above {:.4g} fF",
                                         heavy * 1e15, light * 1e15));
  const std::vector<double> loads = {light, heavy};
  const auto direct = std::find(supplies.begin(), supplies.end(), direct_supply);
  if (direct == supplies.end()) throw std::runtime_error(fmt::format("the direct supply {:g} V is not a scaling supply", direct_supply));
  const std::size_t direct_index = static_cast<std::size_t>(direct - supplies.begin());

  // ROUNDS OF THE SLOT LADDER
  // At each supply's slowest slew and largest load, a session per supply and rung, all supplies in
  // lockstep; the leakage states and the drawn devices run in the first round
  const auto expected_q = cell::arc_expected_q(base.cell);
  const auto states = base.cell.states();
  std::vector<std::string> state_names;
  for (const auto& state : states) state_names.push_back(state.when);
  std::vector<spice::Values> slot_values(supplies.size());
  std::vector<std::vector<spice::Values>> leakage_values(supplies.size());
  std::vector<std::string> problems(supplies.size());
  std::vector<std::vector<cell::RungProblem>> rungs(supplies.size());
  std::vector<std::size_t> waiting(supplies.size());
  for (std::size_t k = 0; k < supplies.size(); ++k) waiting[k] = k;

  auto start = std::chrono::steady_clock::now();
  for (std::size_t rung = 0; rung < cell::slot_ladder().size() && !waiting.empty(); ++rung) {
    const double slot = cell::slot_ladder()[rung];
    std::vector<spice::Table> tables;
    std::vector<std::size_t> running, next;
    for (std::size_t k : waiting) {
      const auto& s = setups[k];
      if (auto ramp = cell::ramp_problem(s, s.slews.back(), s.loads.back(), slot)) {
        rungs[k].push_back(*ramp);
        problems[k] += fmt::format("{}{:g} ns: {}", problems[k].empty() ? "" : "; ", slot * 1e9, rungs[k].back().detail);
        next.push_back(k);
        continue;
      }
      tables.push_back(cell::slot_table(s, s.slews.back(), s.loads.back(), slot));
      running.push_back(k);
    }
    const std::size_t first_leakage = tables.size();
    if (rung == 0) {
      for (const auto& setup : setups) tables.push_back(cell::leakage_table(setup));
      for (const auto& group : drawn) tables.push_back(device::drawn_table(base.kit, drawn_corner, group, base.decks));
    }
    auto outcomes = spice::run_tables(tables, options);
    std::string errors = result.run.add(outcomes);
    if (!errors.empty()) throw std::runtime_error("the scaling runs of " + base.cell.name + " failed:\n" + errors);
    if (rung == 0) {
      for (std::size_t k = 0; k < supplies.size(); ++k) leakage_values[k] = outcomes[first_leakage + k].points;
      std::vector<device::DrawnSweep> sweeps;
      for (std::size_t g = 0; g < drawn.size(); ++g) {
        const auto& points = outcomes[first_leakage + supplies.size() + g].points;
        for (std::size_t n = 0; n < drawn[g].size(); ++n) sweeps.push_back(device::drawn_from(drawn[g][n], points.at(n)));
      }
      add_drawn(result.facts, sweeps, drawn_corner.temp);
    }

    for (std::size_t n = 0; n < running.size(); ++n) {
      const std::size_t k = running[n];
      const auto& s = setups[k];
      auto problem = cell::rung_problem(outcomes[n].points.front(), expected_q, slot, s.slews.back(), s.loads.back(), supplies[k]);
      if (!problem) {
        setups[k].slot = slot;
        slot_values[k] = outcomes[n].points.front();
      } else {
        problems[k] += fmt::format("{}{:g} ns: {}", problems[k].empty() ? "" : "; ", slot * 1e9, problem->detail);
        rungs[k].push_back(*problem);
        next.push_back(k);
      }
    }
    waiting = next;
  }
  if (!waiting.empty()) {
    std::string lines;
    for (std::size_t k : waiting) lines += "\n" + cell::ladder_failure(base.cell.name, setups[k].corner, rungs[k]);
    throw std::runtime_error("the arc bench of " + base.cell.name + " settles at no slot of the ladder" + lines);
  }

  // THE SCALING POINTS AND THE DIRECT RUN
  std::vector<spice::Table> tables;
  for (const auto& setup : setups) {
    cell::Setup one = setup;
    one.slews.assign(1, slew);
    auto arc = cell::arc_table(one, 0);
    arc.name += ".scaling";
    arc.points.clear();
    for (double l : loads) arc.points.push_back({{"slew", fmt::format("{:.9g}", slew)}, {"load", fmt::format("{:.9g}", l)}});
    tables.push_back(arc);
  }
  cell::Setup half_clock = setups[direct_index];
  half_clock.slot *= 2;
  tables.push_back(cell::full_rate_table(setups[direct_index], slew, light));
  tables.push_back(cell::full_rate_table(half_clock, slew, light));
  auto outcomes = spice::run_tables(tables, options);
  std::string errors = result.run.add(outcomes);
  if (!errors.empty()) throw std::runtime_error("the scaling runs of " + base.cell.name + " failed:\n" + errors);
  result.run.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

  for (std::size_t k = 0; k < supplies.size(); ++k) {
    const auto& setup = setups[k];
    SupplyResult s;
    s.vdd = supplies[k];
    s.slot = setup.slot;
    s.slot_notes = problems[k];
    s.grid_corner = setup.grid_corner;
    s.slot_slew = setup.slews.back();
    s.slot_load = setup.loads.back();

    // the slot leakage is the median over the slot run's point and the two scaling points, all at the supply's slot
    std::vector<cell::ArcPoint> arc_points{cell::arc_point(slot_values[k], expected_q, s.slot_slew, s.slot_load, s.vdd)};
    for (std::size_t p = 0; p < loads.size(); ++p) {
      const auto& values = outcomes[k].points.at(p);
      std::string problem = cell::slot_problem(values, expected_q, slew, loads[p], s.vdd);
      if (!problem.empty())
        throw std::runtime_error(fmt::format("the scaling point {:.4g} ns, {:.4g} fF at {:g} V does not settle in the {:g} ns slot "
                                             "of its grid corner {}: {}",
                                             slew * 1e9, loads[p] * 1e15, s.vdd, s.slot * 1e9, setup.grid_corner, problem));
      arc_points.push_back(cell::arc_point(values, expected_q, slew, loads[p], s.vdd));
    }
    auto leakage = cell::slot_leakage(arc_points, s.vdd);
    for (std::size_t p = 1; p < arc_points.size(); ++p)
      s.points.push_back({slew, loads[p - 1], cell::cycle_energy(arc_points[p], leakage, s.vdd, s.slot)});
    for (std::size_t n = 0; n < states.size(); ++n)
      s.leakage.push_back(cell::leakage_state(setup, states[n], leakage_values[k][n]));
    result.supplies.push_back(s);
  }

  // The full-rate run at the direct supply less its mean state leakage over each cycle
  const auto& at = result.supplies[direct_index];
  double mean_leakage = 0;
  for (const auto& state : at.leakage) mean_leakage += state.power / static_cast<double>(at.leakage.size());
  result.direct.vdd = at.vdd;
  result.direct.slot = at.slot;
  result.direct.slew = slew;
  result.direct.load = light;
  result.direct.leakage = mean_leakage;
  result.direct.measured = cell::full_rate_energy(base.cell, outcomes.at(supplies.size()).points.front(), at.vdd, at.slot, mean_leakage);
  result.direct.half_clock = cell::full_rate_energy(base.cell, outcomes.back().points.front(), at.vdd, half_clock.slot, mean_leakage);
  result.direct.figure = at.points.front().cycle.toggle();
  result.figures = fit_figures(result.facts, result.supplies, state_names);
  return result;
}

// AGREEMENT
bool within(double value, double reference, double bound) {
  if (!std::isfinite(value) || !std::isfinite(reference) || !(reference > 0)) return false;
  return std::abs(value / reference - 1) <= bound;
}

std::string direct_miss(const DirectRun& d, double bound, double settle) {
  if (!within(d.measured, d.half_clock, settle))
    return fmt::format("the full-rate run at {:g} V has not settled: {:.4f} fJ per cycle with {:g} ns half periods against "
                       "{:.4f} fJ at half that clock ({:+.3f}%, bound {:g}%)",
                       d.vdd, d.measured * 1e15, d.slot * 1e9, d.half_clock * 1e15, 100 * d.settling(), 100 * settle);
  if (within(d.figure, d.measured, bound)) return "";
  return fmt::format("the toggle figure at {:g} V, {:.4g} ns, {:.4g} fF is {:.4f} fJ against {:.4f} fJ per cycle in the full-rate "
                     "run ({:+.3f}%, bound {:g}%)",
                     d.vdd, d.slew * 1e9, d.load * 1e15, d.figure * 1e15, d.measured * 1e15, 100 * d.error(), 100 * bound);
}

LibraryCycle library_cycle(const fs::path& liberty, const std::string& cell, double slew, double load) {
  const std::map<std::string, double> duties = {{"CLK", 0.5}, {"D", 0.5}, {"Q", 0.5}};
  const auto model = shift_register::read_flop_model(liberty, cell, shift_register::FlopPins{}, duties);
  const double ns = 1e9, pf = 1e12, period = 1e-9;
  const shift_register::FlopConditions at{slew * ns, slew * ns, slew * ns, slew * ns, load * pf};
  const auto held = shift_register::hand_power(model, at, 0.0, period);
  const auto toggling = shift_register::hand_power(model, at, 1.0, period);
  LibraryCycle cycle{(held.internal() + held.switching) * period, (toggling.internal() + toggling.switching) * period};
  require_finite(cycle.clock, liberty.string() + ": the clock-only energy per cycle");
  require_finite(cycle.toggle, liberty.string() + ": the toggle energy per cycle");
  return cycle;
}

// CSV
namespace {

const char* csv_header = "vdd,role,grid_corner,slot,slew,load,clock,toggle,direct";

bool is_training(double v) {
  return std::find(training_supplies().begin(), training_supplies().end(), v) != training_supplies().end();
}

}  // namespace

std::string scaling_csv(const ScalingResult& result) {
  std::string out = std::string(csv_header) + "\n";
  std::size_t rows = 0;
  for (const auto& s : result.supplies)
    for (const auto& p : s.points) {
      const bool direct = s.vdd == result.direct.vdd && p.slew == result.direct.slew && p.load == result.direct.load;
      out += fmt::format("{:g},{},{},{:.9g},{:.9g},{:.9g},{:.9g},{:.9g},{:.9g}\n", s.vdd, is_training(s.vdd) ? "training" : "check",
                         s.grid_corner, s.slot, p.slew, p.load, p.cycle.clock(), p.cycle.toggle(),
                         direct ? result.direct.measured : 0.0);
      ++rows;
    }
  return out + fmt::format("# end, {} rows\n", rows);
}

std::vector<CsvRow> read_scaling_csv(const fs::path& path) {
  std::istringstream in(kit::read_input(path, "scaling CSV"));
  std::vector<CsvRow> rows;
  std::string line;
  int number = 0;
  bool ended = false;
  auto fail = [&](const std::string& what) { throw std::runtime_error(fmt::format("{}:{}: {}", path.string(), number, what)); };
  while (std::getline(in, line)) {
    ++number;
    if (ended) fail("a line after the end marker");
    if (number == 1) {
      if (line != csv_header) fail("the header is not " + std::string(csv_header));
      continue;
    }
    if (line.rfind("# end, ", 0) == 0) {
      if (line != fmt::format("# end, {} rows", rows.size())) fail("the end marker does not count the rows above it");
      ended = true;
      continue;
    }
    std::vector<std::string> cells;
    std::istringstream fields(line);
    for (std::string cell; std::getline(fields, cell, ',');) cells.push_back(cell);
    if (cells.size() != 9) fail(fmt::format("{} fields, not 9", cells.size()));
    auto real = [&](const std::string& text) {
      std::size_t used = 0;
      double v = 0;
      try {
        v = std::stod(text, &used);
      } catch (const std::exception&) {
        fail("'" + text + "' is not a number");
      }
      if (used != text.size() || !std::isfinite(v)) fail("'" + text + "' is not a number");
      return v;
    };
    CsvRow row{real(cells[0]), cells[1], cells[2], real(cells[3]), real(cells[4]), real(cells[5]), real(cells[6]), real(cells[7]),
               real(cells[8])};
    if (row.role != "training" && row.role != "check") fail("role '" + row.role + "' is neither training nor check");
    rows.push_back(row);
  }
  if (number == 0) fail("the file is empty");
  if (!ended) fail("the file ends before its end marker");
  return rows;
}

}  // namespace zeflop::scaling

#include "device/fit.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <Eigen/Dense>
#include <fmt/format.h>

namespace zeflop::device {

namespace {

void require_finite(double value, const std::string& what) {
  if (!std::isfinite(value)) throw std::runtime_error(fmt::format("{} is not finite ({})", what, value));
}

bool in_domain(double v, double vmin, double vmax) { return v >= vmin - 1e-9 && v <= vmax + 1e-9; }

}  // namespace

Residuals summarise(const std::vector<ErrorPoint>& points) {
  if (points.empty()) throw std::runtime_error("no points to summarise");
  Residuals r;
  std::vector<double> sizes;
  double squares = 0;
  for (const auto& point : points) {
    require_finite(point.error, "the error at " + point.where);
    double size = std::abs(point.error);
    if (sizes.empty() || size > std::abs(r.worst)) {
      r.worst = point.error;
      r.worst_at = point.where;
    }
    sizes.push_back(size);
    squares += point.error * point.error;
  }
  std::sort(sizes.begin(), sizes.end());
  const std::size_t n = sizes.size();
  r.median = n % 2 ? sizes[n / 2] : 0.5 * (sizes[n / 2 - 1] + sizes[n / 2]);
  r.rms = std::sqrt(squares / double(n));
  r.count = n;
  return r;
}

double thermal_voltage(double temp) { return 8.617333262e-5 * (temp + 273.15); }

// DRIVE LAW
double DriveLaw::current(double width, double v) const {
  return k * (width / length) * std::pow(std::max(v - vth, 0.0), alpha);
}

DriveLaw fit_drive(const std::vector<DriveSample>& samples, double vmin, double vmax, double length) {
  std::vector<DriveSample> used;
  for (const auto& s : samples) {
    require_finite(s.id, "a drive sample's current");
    if (!in_domain(s.v, vmin, vmax)) continue;
    if (!(s.id > 0) || !(s.width > 0)) throw std::runtime_error(fmt::format("drive sample at {:g} V is not positive", s.v));
    used.push_back(s);
  }
  if (used.size() < 4) throw std::runtime_error(fmt::format("{} drive samples from {:g} to {:g} V; the fit needs 4",
                                                            used.size(), vmin, vmax));
  const double lowest = std::min_element(used.begin(), used.end(), [](auto& a, auto& b) { return a.v < b.v; })->v;

  // ln(Id L / W) = ln K + alpha ln(V - Vth): linear least squares at each Vth
  Eigen::VectorXd y(used.size());
  for (std::size_t i = 0; i < used.size(); ++i) y(i) = std::log(used[i].id * length / used[i].width);
  auto solve = [&](double vth, Eigen::Vector2d& c) {
    Eigen::MatrixXd x(used.size(), 2);
    for (std::size_t i = 0; i < used.size(); ++i) x.row(i) << 1.0, std::log(used[i].v - vth);
    c = x.colPivHouseholderQr().solve(y);
    return (x * c - y).squaredNorm();
  };

  // Vth by a scan and a golden-section search, both of fixed counts
  const double top = lowest - 0.01;
  if (!(top > 0)) throw std::runtime_error("the drive fit's domain starts too low for a threshold");
  constexpr int scan = 400;
  Eigen::Vector2d c;
  int best = 0;
  double best_cost = INFINITY;
  for (int i = 0; i <= scan; ++i) {
    double cost = solve(top * i / scan, c);
    if (cost < best_cost) best_cost = cost, best = i;
  }
  double lo = top * std::max(best - 1, 0) / scan, hi = top * std::min(best + 1, scan) / scan;
  const double ratio = (std::sqrt(5.0) - 1) / 2;
  for (int i = 0; i < 80; ++i) {
    double a = hi - ratio * (hi - lo), b = lo + ratio * (hi - lo);
    if (solve(a, c) < solve(b, c)) hi = b;
    else lo = a;
  }
  DriveLaw law;
  law.vth = 0.5 * (lo + hi);
  solve(law.vth, c);
  law.k = std::exp(c(0));
  law.alpha = c(1);
  law.length = length;
  law.vmin = vmin;
  law.vmax = vmax;
  require_finite(law.k, "the drive law's K");
  require_finite(law.vth, "the drive law's Vth");
  require_finite(law.alpha, "the drive law's alpha");

  std::vector<ErrorPoint> errors;
  for (const auto& s : used)
    errors.push_back({law.current(s.width, s.v) / s.id - 1, fmt::format("W = {:g} um, V = {:.3f} V", s.width, s.v)});
  law.residuals = summarise(errors);
  return law;
}

// OFF-CURRENT LAW
double OffLaw::current(double vds) const {
  const double scale = width / length;
  double sum = i0 * scale * std::exp(slope * vds) * (1 - std::exp(-vds / vt));
  if (drain_term && vds > e) sum += a * scale * (vds - e) * std::exp(-b / (vds - e));
  return sum;
}

namespace {

struct OffProblem {
  std::vector<OffSample> samples;
  double scale = 1, vt = 0, vmax = 0;
  bool drain_term = true;

  // q = (slope, ln B, E); the two amplitudes follow by linear least squares on relative errors
  struct Solution {
    double i0 = 0, a = 0, cost = INFINITY;
    Eigen::VectorXd residuals;
  };

  Solution project(const Eigen::VectorXd& q) const {
    const std::size_t n = samples.size();
    Eigen::MatrixXd f(n, 2);
    for (std::size_t i = 0; i < n; ++i) {
      const double v = samples[i].vds, id = samples[i].id;
      f(i, 0) = scale * std::exp(q(0) * v) * (1 - std::exp(-v / vt)) / id;
      f(i, 1) = 0;
      if (drain_term && v > q(2)) f(i, 1) = scale * (v - q(2)) * std::exp(-std::exp(q(1)) / (v - q(2))) / id;
    }
    Solution s;
    if (!f.allFinite()) return s;
    const Eigen::VectorXd ones = Eigen::VectorXd::Ones(n);
    Eigen::Vector2d c(0, 0);
    if (drain_term && f.col(1).squaredNorm() > 0) c = f.colPivHouseholderQr().solve(ones);
    if (!drain_term || f.col(1).squaredNorm() == 0 || c(1) < 0) c << f.col(0).dot(ones) / f.col(0).squaredNorm(), 0;
    if (c(0) < 0) c << 0, f.col(1).dot(ones) / f.col(1).squaredNorm();
    if (!c.allFinite() || c(0) < 0 || c(1) < 0) return s;
    s.i0 = c(0);
    s.a = c(1);
    s.residuals = f * c - ones;
    s.cost = s.residuals.squaredNorm();
    if (!std::isfinite(s.cost)) s.cost = INFINITY;
    return s;
  }

  void clamp(Eigen::VectorXd& q) const {
    if (q.size() < 3) return;
    q(1) = std::clamp(q(1), std::log(1e-3), std::log(1e3));
    q(2) = std::clamp(q(2), -2.0, vmax - 0.05);
  }

  // Levenberg's damped Gauss-Newton steps, a fixed number at most
  Eigen::VectorXd descend(Eigen::VectorXd q) const {
    clamp(q);
    Solution s = project(q);
    if (!std::isfinite(s.cost)) return q;
    double damping = 1e-3;
    const int m = int(q.size());
    for (int iteration = 0; iteration < 100; ++iteration) {
      Eigen::MatrixXd jacobian(s.residuals.size(), m);
      for (int j = 0; j < m; ++j) {
        Eigen::VectorXd moved = q;
        const double h = 1e-6 * std::max(1.0, std::abs(q(j)));
        moved(j) += h;
        Solution t = project(moved);
        if (!std::isfinite(t.cost)) return q;
        jacobian.col(j) = (t.residuals - s.residuals) / h;
      }
      const Eigen::MatrixXd normal = jacobian.transpose() * jacobian;
      const Eigen::VectorXd gradient = jacobian.transpose() * s.residuals;
      bool improved = false;
      Solution next;
      Eigen::VectorXd trial;
      while (damping < 1e10) {
        Eigen::MatrixXd damped = normal + damping * Eigen::MatrixXd::Identity(m, m);
        trial = q + damped.ldlt().solve(-gradient);
        clamp(trial);
        next = project(trial);
        if (std::isfinite(next.cost) && next.cost < s.cost) {
          improved = true;
          break;
        }
        damping *= 4;
      }
      if (!improved) break;
      const double gain = (s.cost - next.cost) / s.cost;
      q = trial;
      s = next;
      damping = std::max(damping / 3, 1e-12);
      if (gain < 1e-12) break;
    }
    return q;
  }
};

}  // namespace

OffLaw fit_off(const std::vector<OffSample>& samples, double width, double length, double temp, double vmin,
               double vmax, bool drain_term) {
  OffProblem problem;
  problem.scale = width / length;
  problem.vt = thermal_voltage(temp);
  problem.vmax = vmax;
  problem.drain_term = drain_term;
  for (const auto& s : samples) {
    require_finite(s.id, "an off-current sample");
    if (!in_domain(s.vds, vmin, vmax)) continue;
    if (!(s.id > 0) || !(s.vds > 0))
      throw std::runtime_error(fmt::format("off-current sample at Vds = {:g} V is not positive", s.vds));
    problem.samples.push_back(s);
  }
  const std::size_t needed = drain_term ? 6 : 3;
  if (problem.samples.size() < needed)
    throw std::runtime_error(fmt::format("{} off-current samples from {:g} to {:g} V; the fit needs {}",
                                         problem.samples.size(), vmin, vmax, needed));

  // Starting slope from the lower third of the domain, where the subthreshold term rules
  double sx = 0, sy = 0, sxx = 0, sxy = 0, count = 0;
  for (const auto& s : problem.samples) {
    if (s.vds > vmin + (vmax - vmin) / 3) continue;
    double y = std::log(s.id / (1 - std::exp(-s.vds / problem.vt)));
    sx += s.vds, sy += y, sxx += s.vds * s.vds, sxy += s.vds * y, count += 1;
  }
  double slope = count >= 2 ? (count * sxy - sx * sy) / (count * sxx - sx * sx) : 0.0;
  if (!std::isfinite(slope)) slope = 0;

  // Starts over the onset E and the field factor B, the best kept
  Eigen::VectorXd best;
  double best_cost = INFINITY;
  if (!drain_term) {
    Eigen::VectorXd q(1);
    q << slope;
    best = problem.descend(q);
    best_cost = problem.project(best).cost;
  } else {
    for (int e = 0; e < 14; ++e)
      for (double b : {0.5, 2.0, 8.0, 32.0}) {
        Eigen::VectorXd q(3);
        q << slope, std::log(b), -1.0 + 0.2 * e;
        q = problem.descend(q);
        double cost = problem.project(q).cost;
        if (cost < best_cost) best_cost = cost, best = q;
      }
  }
  if (!std::isfinite(best_cost)) throw std::runtime_error("the off-current fit found no finite solution");

  auto solution = problem.project(best);
  OffLaw law;
  law.width = width;
  law.length = length;
  law.vt = problem.vt;
  law.vmin = vmin;
  law.vmax = vmax;
  law.drain_term = drain_term;
  law.slope = best(0);
  law.i0 = solution.i0;
  if (drain_term) {
    law.b = std::exp(best(1));
    law.e = best(2);
    law.a = solution.a;
  }
  for (auto [value, name] : {std::pair{law.i0, "I0"}, {law.slope, "slope"}, {law.a, "A"}, {law.b, "B"}, {law.e, "E"}})
    require_finite(value, std::string("the off-current law's ") + name);

  std::vector<ErrorPoint> errors;
  for (const auto& s : problem.samples)
    errors.push_back({law.current(s.vds) / s.id - 1, fmt::format("Vds = {:.3f} V", s.vds)});
  law.residuals = summarise(errors);
  return law;
}

double off_current_at(const std::vector<OffLaw>& laws, double width, double vds) {
  for (const auto& law : laws)
    if (std::abs(law.width - width) < 1e-9) return law.current(vds);
  for (std::size_t i = 0; i + 1 < laws.size(); ++i)
    if (laws[i].width < width && width < laws[i + 1].width) {
      const double t = (width - laws[i].width) / (laws[i + 1].width - laws[i].width);
      return (1 - t) * laws[i].current(vds) + t * laws[i + 1].current(vds);
    }
  throw std::runtime_error(fmt::format("no off-current law at or around W = {:g} um", width));
}

}  // namespace zeflop::device

#include "cell/bench.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <fmt/format.h>

#include "cell/bench_detail.h"

namespace zeflop::cell {


using detail::num;


// SETTLING
std::string unsettled_slots(const ArcPoint& point) {
  const auto& sequence = *point.sequence;
  const int slots = static_cast<int>(sequence.size());
  double quietest = INFINITY, largest = 0;
  for (int k = 2; k < slots; ++k) {
    quietest = std::min(quietest, point.windows.at(k).i_end);
    largest = std::max(largest, std::abs(point.windows.at(k).q_switch));
  }
  std::string out;
  for (int k = 2; k < slots; ++k) {
    const double tail = (point.windows[k].i_end - quietest) * 1e-9;
    if (tail > 1e-3 * largest)
      out += fmt::format("{}slot {} ({}) ends at {:.4g} nA above the quietest slot", out.empty() ? "" : ", ", k,
                         sequence[k].key.empty() ? "unbooked" : sequence[k].key,
                         (point.windows[k].i_end - quietest) * 1e9);
  }
  return out;
}

// SLOT PER CORNER
const std::vector<double>& slot_ladder() {
  static const std::vector<double> ladder = {8e-9, 12e-9, 16e-9, 24e-9, 32e-9};
  return ladder;
}

std::optional<RungProblem> rung_problem(const spice::Values& values, const std::vector<std::optional<bool>>& expected_q,
                                        double slot, double slew, double load, double vdd) {
  try {
    std::string unsettled = unsettled_slots(arc_point(values, expected_q, slew, load, vdd));
    if (unsettled.empty()) return std::nullopt;
    return RungProblem{RungProblem::Cause::unsettled, slot, slew, load, unsettled};
  } catch (const ReadbackError& e) {
    return RungProblem{RungProblem::Cause::readback, slot, slew, load, e.what()};
  }
}

std::string slot_problem(const spice::Values& values, const std::vector<std::optional<bool>>& expected_q, double slew,
                         double load, double vdd) {
  auto problem = rung_problem(values, expected_q, 0, slew, load, vdd);
  return problem ? problem->detail : std::string();
}

std::string ladder_failure(const std::string& cell, const Corner& corner, const std::vector<RungProblem>& rungs) {
  if (rungs.empty()) throw std::runtime_error(cell + " at " + corner.name + ": no rung of the slot ladder was tried");
  const auto& last = rungs.back();
  const std::string point = fmt::format("{} at {}: the arc bench at {:.4g} ns, {:.4g} fF", cell, corner.name,
                                        last.slew * 1e9, last.load * 1e15);
  switch (last.cause) {
    case RungProblem::Cause::readback:
      return fmt::format("{}: the supply {:g} V is below the cell's working range, because Q does not read back at the "
                         "ladder's longest slot, {:g} ns ({})", point, corner.vdd, last.slot * 1e9, last.detail);
    case RungProblem::Cause::unsettled:
      return fmt::format("{}: the supply current has not settled before the next edge at the ladder's longest slot, "
                         "{:g} ns ({})", point, last.slot * 1e9, last.detail);
    case RungProblem::Cause::ramp:
      break;
  }
  return fmt::format("{}: the ladder's longest slot, {:g} ns, is {}", point, last.slot * 1e9, last.detail);
}

std::optional<RungProblem> ramp_problem(const Setup& setup, double slew, double load, double slot) {
  const double ramp = slew / setup.slew_span;
  if (ramp < slot) return std::nullopt;
  return RungProblem{RungProblem::Cause::ramp, slot, slew, load, fmt::format("shorter than the {:.4g} ns ramp", ramp * 1e9)};
}

double choose_slot(const Setup& setup, double slew, double load, const spice::PoolOptions& options,
                   std::vector<std::string>* notes, spice::RunFigures* figures, spice::Values* chosen) {
  const auto expected_q = arc_expected_q(setup.cell);
  std::vector<RungProblem> rungs;
  for (double slot : slot_ladder()) {
    if (auto ramp = ramp_problem(setup, slew, load, slot)) {
      rungs.push_back(*ramp);
      if (notes) notes->push_back(fmt::format("{:g} ns: {}", slot * 1e9, rungs.back().detail));
      continue;
    }
    auto outcome = spice::run_tables({slot_table(setup, slew, load, slot)}, options).front();
    if (figures) figures->add({outcome});
    if (!outcome.ok) throw std::runtime_error("slot run at " + num(slot * 1e9) + " ns failed: " + outcome.error);
    auto problem = rung_problem(outcome.points.front(), expected_q, slot, slew, load, setup.corner.vdd);
    if (!problem) {
      if (chosen) *chosen = outcome.points.front();
      return slot;
    }
    rungs.push_back(*problem);
    if (notes) notes->push_back(fmt::format("{:g} ns: {}", slot * 1e9, problem->detail));
  }
  throw std::runtime_error(ladder_failure(setup.cell.name, setup.corner, rungs));
}

}  // namespace zeflop::cell

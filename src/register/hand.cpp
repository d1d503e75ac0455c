#include "register/hand.h"

#include <stdexcept>

#include "kit/kit.h"

namespace zeflop::shift_register {

namespace {

constexpr double pj = 1e-12, nw = 1e-9, pf = 1e-12;

// The groups of one pin whose grid keys start with PIN/RELATED/rise_power, the when string
// being the key's suffix where several groups share the key
std::vector<WeightedTables> groups(const fs::path& liberty, const std::string& cell, const std::vector<std::string>& keys,
                                   const std::string& pin, const std::string& related,
                                   const std::map<std::string, double>& duties) {
  const std::string stem = pin + "/" + related + "/";
  std::vector<WeightedTables> found;
  for (const auto& key : keys) {
    if (key.rfind(stem + "rise_power", 0) != 0) continue;
    std::string rest = key.substr(stem.size() + 10);
    if (!rest.empty() && rest.front() != '/') continue;
    WeightedTables g;
    g.when = rest.empty() ? "" : rest.substr(1);
    g.weight = g.when.empty() ? 1.0 : liberty::probability(g.when, duties);
    g.rise = liberty::read_table(liberty, cell, key);
    g.fall = liberty::read_table(liberty, cell, stem + "fall_power" + rest);
    found.push_back(g);
  }
  if (found.empty()) throw kit::KitError(liberty.string() + ": cell '" + cell + "' has no internal power of " + pin +
                                         (related.empty() ? "" : " related to " + related));
  return found;
}

double edges(const WeightedTables& g, double rise_slew, double fall_slew, double load) {
  return 0.5 * (liberty::lookup(g.rise, rise_slew, load) + liberty::lookup(g.fall, fall_slew, load));
}

}  // namespace

FlopModel read_flop_model(const fs::path& liberty, const std::string& cell, const FlopPins& pins,
                          const std::map<std::string, double>& duties) {
  auto keys = liberty::table_keys(liberty, cell);
  auto units = kit::read_units(liberty);
  if (units.time != "1ns" || units.voltage != "1V" || units.leakage_power != "1nW" || units.capacitance != 1.0 ||
      units.capacitance_unit != "pf")
    throw kit::KitError(liberty.string() + ": the hand calculation reads 1ns, 1V, 1nW and 1 pf units only");

  FlopModel model;
  model.vdd = units.nom_voltage;
  model.clock = groups(liberty, cell, keys, pins.clock, "", duties);
  model.data = groups(liberty, cell, keys, pins.data, "", duties);
  model.output = groups(liberty, cell, keys, pins.output, pins.clock, duties);

  // OpenSTA weights the groups of an output arc by their when probabilities, normalised
  double sum = 0;
  for (const auto& g : model.output) sum += g.weight;
  if (!(sum > 0)) throw std::runtime_error("the " + pins.output + " groups of " + cell + " have no weight");
  for (auto& g : model.output) g.weight /= sum;

  model.leakage = liberty::weighted_leakage(kit::read_leakage(liberty, cell), duties);
  return model;
}

FlopPower hand_power(const FlopModel& model, const FlopConditions& at, double activity, double period) {
  if (!(period > 0)) throw std::runtime_error("hand calculation needs a positive period");
  const double clock_density = 2.0 / period, data_density = activity / period;
  FlopPower p;
  for (const auto& g : model.clock) p.clock += g.weight * edges(g, at.clock_rise, at.clock_fall, 0.0) * pj * clock_density;
  for (const auto& g : model.data) p.data += g.weight * edges(g, at.data_rise, at.data_fall, 0.0) * pj * data_density;
  for (const auto& g : model.output) p.output += g.weight * edges(g, at.clock_rise, at.clock_fall, at.load) * pj * data_density;
  p.switching = 0.5 * at.load * pf * model.vdd * model.vdd * data_density;
  p.leakage = model.leakage * nw;
  return p;
}

}  // namespace zeflop::shift_register

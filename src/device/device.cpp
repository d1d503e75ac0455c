#include "device/device.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "kit/netlist.h"

namespace zeflop::device {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = char(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string num(double value) { return fmt::format("{:.10g}", value == 0 ? 0.0 : value); }

// The kit's netlists give sizes in um under the models' scale of 1e-6, so 420000u is 0.42 um
double size_um(double value) { return std::round(value * 1e6) / 1e6; }

// NETLIST INSTANCES
// The subcircuit instances (X...) of every block of a netlist, each with its file and line
struct Placed {
  std::string where;
  kit::Instance instance;
};

std::vector<Placed> subcircuit_instances(const fs::path& path) {
  std::vector<Placed> placed;
  for (const auto& block : kit::Netlist(path).subckts())
    for (const auto& instance : block.instances)
      if (std::tolower(static_cast<unsigned char>(instance.name.front())) == 'x')
        placed.push_back({block.where(instance.line), instance});
  return placed;
}

// SWEEP TEXT
// One DC sweep of a source over a voltage list, the pfet's voltages negative
std::string dc_line(const std::string& source, double start, double stop, double sign) {
  return fmt::format("dc {} {} {} {}", source, num(sign * start), num(sign * stop), num(sign * sweep_step));
}

std::string echo_loop(const std::string& vector, const std::string& prefix, int count) {
  return fmt::format(
      "let k = 0\nwhile k < {}\n  let x = {}[k]\n  echo \"{}_$&k = $&x\"\n  let k = k + 1\nend\n", count, vector,
      prefix);
}

// GATE CAPACITANCE
// BSIM4's cgg is the intrinsic part alone; the gate-source, gate-drain and gate-bulk overlap
// capacitances are separate operating-point values, and the gate charges all of them
const char* const gate_parts[] = {"cgg", "cgso", "cgdo", "cgbo"};

std::string gate_vectors(const std::string& instance, const Device& device) {
  std::string out;
  for (const char* part : gate_parts) out += fmt::format("{}@m.{}.m{}[{}]", out.empty() ? "" : " ", instance, device.model, part);
  return out;
}

std::string gate_sum(const std::string& instance, const Device& device) {
  std::string out = gate_vectors(instance, device);
  for (std::size_t at = out.find(' '); at != std::string::npos; at = out.find(' ', at + 3)) out.replace(at, 1, " + ");
  return out;
}

std::string sweeps(const Device& device, double start, const std::string& prefix) {
  const double sign = device.pfet ? -1.0 : 1.0;
  const double stop = start + sweep_step * (sweep_count - (start > 0 ? 2 : 1));
  const int n = start > 0 ? sweep_count - 1 : sweep_count;
  const std::string current = device.pfet ? "i(vd)" : "-i(vd)";
  std::string text;

  // DRAIN CURRENT
  text += dc_line("vd", start, stop, sign) + " " + dc_line("vg", start, stop, sign).substr(3) + "\n";
  text += "let id = " + current + "\n" + echo_loop("id", prefix + "id", n * n);

  // OFF-CURRENT ON ITS OWN POINTS
  // The sweep's own off-current is the Vgs = 0 row of the drain-current table. Every later sweep
  // starts from a reset: after the nested sweep, an operating point with every terminal at the
  // source's voltage gave -1.9 fA, where one from a reset gives 0.
  if (start > 0) {
    text += "reset\n" + dc_line("vd", start, stop, sign) + "\n";
    text += "let ioff = " + current + "\n" + echo_loop("ioff", prefix + "off", n);
  }

  // GATE CAPACITANCE
  // No current is read here, and at Vds = 0 the first operating point at abstol 1e-18 failed source
  // stepping (pfet_01v8_hvt, W = 1 um), so these sweeps run at ngspice's default abstol
  text += "reset\noption abstol=1e-12\n" + dc_line("vg", start, stop, sign) + "\n";
  text += "let cg = " + gate_sum("xm", device) + "\n" + echo_loop("cg", prefix + "cg0", n);
  text += "reset\noption abstol=1e-12\n" + dc_line("vg2", start, stop, sign) + "\n";
  text += "let cg = " + gate_sum("xm2", device) + "\n" + echo_loop("cg", prefix + "cg1", n);
  return text;
}

spice::Table device_table(const kit::Kit& kit, const Corner& corner, const Device& device,
                          const std::vector<double>& widths, const fs::path& decks, const std::string& kind,
                          double start, const std::string& prefix) {
  spice::Table table;
  table.name = fmt::format("device.{}.{}.{}", device.name, corner.name, kind);
  table.deck_template = decks / "device.sp";
  table.vars = {{"device", device.name},
                {"corner", corner.name},
                {"models", kit.fet_models(corner.process)},
                {"process", corner.process},
                {"temp", num(corner.temp)},
                {"model", device.model},
                {"length", num(channel_length)},
                {"source", device.pfet ? num(sweep_step * (sweep_count - 1)) : "0"},
                {"sweeps", sweeps(device, start, prefix)},
                {"capacitances", gate_vectors("xm", device) + " " + gate_vectors("xm2", device)}};
  for (double width : widths) table.points.push_back({{"width", num(width)}});
  const int n = start > 0 ? sweep_count - 1 : sweep_count;
  for (int k = 0; k < n * n; ++k) table.results.push_back(fmt::format("{}id_{}", prefix, k));
  for (int k = 0; k < n; ++k) {
    if (start > 0) table.results.push_back(fmt::format("{}off_{}", prefix, k));
    table.results.push_back(fmt::format("{}cg0_{}", prefix, k));
    table.results.push_back(fmt::format("{}cg1_{}", prefix, k));
  }
  return table;
}

double value_of(const spice::Values& values, const std::string& name, const std::string& table) {
  auto found = values.find(name);
  if (found == values.end()) throw std::runtime_error(table + ": no value " + name);
  if (!std::isfinite(found->second)) throw std::runtime_error(table + ": value " + name + " is not finite");
  return found->second;
}

// At Vds = 0 the current may come out a few fA either side of zero; elsewhere a current against the
// drain voltage is a wrong sign
double current_of(const spice::Values& values, const std::string& name, const std::string& table, bool at_zero_vds) {
  double value = value_of(values, name, table);
  if (!at_zero_vds && !(value > 0))
    throw std::runtime_error(fmt::format("{}: {} = {:g} A is not a current in the drain's sense", table, name, value));
  return value;
}

double capacitance_of(const spice::Values& values, const std::string& name, const std::string& table) {
  double value = value_of(values, name, table);
  if (!(value > 0)) throw std::runtime_error(fmt::format("{}: {} = {:g} F is not positive", table, name, value));
  return value;
}

}  // namespace

// GRID
std::vector<double> sweep_voltages() {
  std::vector<double> v;
  for (int i = 0; i < sweep_count; ++i) v.push_back(std::round(i * sweep_step * 1e6) / 1e6);
  return v;
}

std::vector<double> halfway_voltages() {
  std::vector<double> v;
  for (int i = 0; i + 1 < sweep_count; ++i) v.push_back(std::round((i + 0.5) * sweep_step * 1e6) / 1e6);
  return v;
}

Corner parse_corner(const std::string& name) {
  static const std::regex pattern(R"(^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C$)");
  std::smatch m;
  if (!std::regex_match(name, m, pattern))
    throw std::runtime_error("device corner '" + name + "' not understood (a process and a temperature, e.g. tt_025C)");
  Corner corner{name, m[1], std::stod(m[3]) * (m[2] == "n" ? -1.0 : 1.0)};
  kit::check_temperature(corner.temp, "device corner " + name);
  return corner;
}

const std::vector<std::string>& specification_cells() {
  static const std::vector<std::string> cells = {"sky130_fd_sc_hd__dfxtp_1",  "sky130_fd_sc_hd__dfxtp_4",
                                                 "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__dfrtp_2",
                                                 "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1"};
  return cells;
}

const std::vector<std::string>& device_names() {
  static const std::vector<std::string> names = {"nfet_01v8", "pfet_01v8_hvt"};
  return names;
}

// DEVICES
Device find_device(const kit::Kit& kit, const std::string& name) {
  static const std::regex valid("^[a-z0-9_]+$");
  if (!std::regex_match(name, valid)) throw std::runtime_error("device name '" + name + "' not understood");
  Device device{name, "sky130_fd_pr__" + name, name.rfind("pfet", 0) == 0};
  auto files = spice::included_files(".lib " + kit.models().string() + " tt\n", kit.models().parent_path());
  bool found = false;
  for (const auto& file : files) {
    std::istringstream in(kit::read_input(file, "model file"));
    for (std::string line; !found && std::getline(in, line);) {
      std::istringstream words(line);
      std::string first, second;
      found = words >> first >> second && lower(first) == ".subckt" && second == device.model;
    }
  }
  if (!found)
    throw std::runtime_error(fmt::format("the kit's models ({}) have no device {} (no .subckt {})",
                                         kit.models().string(), name, device.model));
  if (!device.pfet && name.rfind("nfet", 0) != 0)
    throw std::runtime_error("device " + name + " is neither an nfet nor a pfet");
  return device;
}

std::vector<double> netlist_widths(const std::vector<fs::path>& netlists, const Device& device) {
  std::set<double> widths;
  for (const auto& path : netlists)
    for (double width : instance_widths(path, device)) widths.insert(width);
  if (widths.empty()) throw std::runtime_error("no " + device.model + " at L = 0.15 um in the netlists");
  return {widths.begin(), widths.end()};
}

std::vector<double> instance_widths(const fs::path& path, const Device& device) {
  std::vector<double> widths;
  for (const auto& [where, instance] : subcircuit_instances(path)) {
    if (instance.model != device.model) continue;
    auto w = instance.parameter("w"), l = instance.parameter("l");
    if (!w || !l || size_um(*w) <= 0 || size_um(*l) <= 0) throw std::runtime_error(where + ": " + device.model + " without w= and l=");
    if (std::abs(size_um(*l) - channel_length) < 1e-9) widths.push_back(size_um(*w));
  }
  return widths;
}

// SESSIONS
spice::Table sweep_table(const kit::Kit& kit, const Corner& corner, const Device& device,
                         const std::vector<double>& widths, const fs::path& decks) {
  return device_table(kit, corner, device, widths, decks, "sweep", 0.0, "");
}

spice::Table direct_table(const kit::Kit& kit, const Corner& corner, const Device& device,
                          const std::vector<double>& widths, const fs::path& decks) {
  return device_table(kit, corner, device, widths, decks, "direct", sweep_step / 2, "h");
}

Tables tables_from(const Device& device, double width, const spice::Values& values) {
  const std::string table = fmt::format("{} sweep at W = {} um", device.name, num(width));
  Tables t;
  t.device = device.name;
  t.width = width;
  t.v = sweep_voltages();
  const int n = sweep_count;
  t.id.assign(n, std::vector<double>(n));
  for (int i = 0; i < n; ++i)
    for (int j = 0; j < n; ++j) t.id[i][j] = current_of(values, fmt::format("id_{}", i * n + j), table, j == 0);
  t.ioff = t.id[0];
  for (int i = 0; i < n; ++i) {
    t.cgg_vds0.push_back(capacitance_of(values, fmt::format("cg0_{}", i), table));
    t.cgg_diode.push_back(capacitance_of(values, fmt::format("cg1_{}", i), table));
  }
  return t;
}

Direct direct_from(const Device& device, double width, const spice::Values& values) {
  const std::string table = fmt::format("{} direct points at W = {} um", device.name, num(width));
  Direct d;
  d.device = device.name;
  d.width = width;
  d.v = halfway_voltages();
  const int n = sweep_count - 1;
  d.id.assign(n, std::vector<double>(n));
  for (int i = 0; i < n; ++i)
    for (int j = 0; j < n; ++j) d.id[i][j] = current_of(values, fmt::format("hid_{}", i * n + j), table, false);
  for (int i = 0; i < n; ++i) {
    d.ioff.push_back(current_of(values, fmt::format("hoff_{}", i), table, false));
    d.cgg_vds0.push_back(capacitance_of(values, fmt::format("hcg0_{}", i), table));
    d.cgg_diode.push_back(capacitance_of(values, fmt::format("hcg1_{}", i), table));
  }
  return d;
}

// DRAWN DEVICES
std::vector<DrawnDevice> drawn_devices(const fs::path& netlist) {
  std::vector<DrawnDevice> devices;
  for (const auto& [where, instance] : subcircuit_instances(netlist)) {
    const std::string& model = instance.model;
    if (model.rfind("sky130_fd_pr__", 0) != 0 || model.find("fet") == std::string::npos) continue;
    const std::string name = model.substr(std::string("sky130_fd_pr__").size());
    const bool pfet = name.find("pfet") != std::string::npos;
    if (!pfet && name.find("nfet") == std::string::npos)
      throw std::runtime_error(where + ": " + model + " is neither an nfet nor a pfet");

    DrawnDevice d;
    d.instance = instance.name;
    d.device = {name, model, pfet};
    std::map<std::string, double> sizes;
    for (const char* key : {"w", "l", "ad", "as", "pd", "ps"}) {
      auto value = instance.parameter(key);
      if (!value)
        throw std::runtime_error(fmt::format("{}: {} {} has no {}= (the drawn devices need w, l, ad, as, pd and ps)", where,
                                             d.instance, model, key));
      sizes[key] = size_um(*value);
    }
    d.width = sizes["w"], d.length = sizes["l"];
    d.ad = sizes["ad"], d.as = sizes["as"], d.pd = sizes["pd"], d.ps = sizes["ps"];
    if (!(d.width > 0) || !(d.length > 0) || d.ad < 0 || d.as < 0 || d.pd < 0 || d.ps < 0)
      throw std::runtime_error(where + ": " + d.instance + " has a size that is not positive");
    devices.push_back(d);
  }
  if (devices.empty()) throw std::runtime_error(netlist.string() + " has no kit transistor");
  return devices;
}

spice::Table drawn_table(const kit::Kit& kit, const Corner& corner, const std::vector<DrawnDevice>& devices,
                         const fs::path& decks) {
  if (devices.empty()) throw std::runtime_error("a drawn-device session needs a device");
  const Device& device = devices.front().device;
  for (const auto& d : devices)
    if (d.device.model != device.model)
      throw std::runtime_error(fmt::format("{} ({}) in the session of {}", d.instance, d.device.model, device.model));
  const double sign = device.pfet ? -1.0 : 1.0;
  const double top = sweep_step * (sweep_count - 1);
  const std::string current = device.pfet ? "i(vd)" : "-i(vd)";

  // OFF-CURRENT, THEN GATE CAPACITANCE
  // The previous point's capacitance sweep set abstol to 1e-12, far above these off-currents
  std::string text = "option abstol=1e-18\n" + dc_line("vd", sweep_step, top, sign) + "\n";
  text += "let ioff = " + current + "\n" + echo_loop("ioff", "off", sweep_count - 1);
  text += "reset\noption abstol=1e-12\n" + dc_line("vg", 0, top, sign) + "\n";
  text += "let cg = " + gate_sum("xm", device) + "\n" + echo_loop("cg", "cg0", sweep_count);

  spice::Table table;
  table.name = fmt::format("drawn.{}.{}", device.name, corner.name);
  table.deck_template = decks / "drawn.sp";
  table.vars = {{"device", device.name},
                {"corner", corner.name},
                {"models", kit.fet_models(corner.process)},
                {"process", corner.process},
                {"temp", num(corner.temp)},
                {"model", device.model},
                {"source", device.pfet ? num(top) : "0"},
                {"first_width", num(devices.front().width)},
                {"first_length", num(devices.front().length)},
                {"sweeps", text},
                {"capacitances", gate_vectors("xm", device)}};
  for (const auto& d : devices)
    table.points.push_back({{"width", num(d.width)}, {"length", num(d.length)}, {"ad", num(d.ad)},
                            {"as", num(d.as)}, {"pd", num(d.pd)}, {"ps", num(d.ps)}});
  for (int k = 0; k + 1 < sweep_count; ++k) table.results.push_back(fmt::format("off_{}", k));
  for (int k = 0; k < sweep_count; ++k) table.results.push_back(fmt::format("cg0_{}", k));
  return table;
}

DrawnSweep drawn_from(const DrawnDevice& drawn, const spice::Values& values) {
  const std::string table = fmt::format("{} ({}) as drawn", drawn.instance, drawn.device.name);
  DrawnSweep s;
  s.drawn = drawn;
  const auto v = sweep_voltages();
  for (int k = 0; k + 1 < sweep_count; ++k) {
    s.vds.push_back(v[k + 1]);
    s.ioff.push_back(current_of(values, fmt::format("off_{}", k), table, false));
  }
  s.vgs = v;
  for (int k = 0; k < sweep_count; ++k) s.cgg.push_back(capacitance_of(values, fmt::format("cg0_{}", k), table));
  return s;
}

// CSV
std::string table_stem(const std::string& device, double width) { return fmt::format("{}_w{}", device, num(width)); }

std::string id_csv(const Tables& t, const std::string& command) {
  std::string out = "# Generated by zeflop: " + command + "\n";
  out += fmt::format("# {} at W = {} um, L = {} um: drain current magnitude\n", t.device, num(t.width),
                     num(channel_length));
  out += "vgs_V,vds_V,id_A\n";
  for (std::size_t i = 0; i < t.v.size(); ++i)
    for (std::size_t j = 0; j < t.v.size(); ++j) out += fmt::format("{:.3f},{:.3f},{:.6e}\n", t.v[i], t.v[j], t.id[i][j]);
  return out;
}

std::string bias_csv(const Tables& t, const std::string& command) {
  std::string out = "# Generated by zeflop: " + command + "\n";
  out += fmt::format("# {} at W = {} um, L = {} um: off-current over Vds at Vgs = 0, Cgg over Vgs\n", t.device,
                     num(t.width), num(channel_length));
  out += "v_V,ioff_A,cgg_vds0_F,cgg_vds_vgs_F\n";
  for (std::size_t i = 0; i < t.v.size(); ++i)
    out += fmt::format("{:.3f},{:.6e},{:.6e},{:.6e}\n", t.v[i], t.ioff[i], t.cgg_vds0[i], t.cgg_diode[i]);
  return out;
}

namespace {

// The data rows of one CSV text under its exact header; comment lines start with '#'
std::vector<std::vector<double>> csv_rows(const std::string& text, const std::string& name, const std::string& header,
                                          std::size_t expected) {
  std::istringstream in(text);
  std::vector<std::vector<double>> rows;
  bool headed = false;
  int number = 0;
  const std::size_t columns = std::count(header.begin(), header.end(), ',') + 1;
  for (std::string line; std::getline(in, line);) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    const std::string where = fmt::format("{}:{}", name, number);
    if (!line.empty() && line[0] == '#') continue;
    if (!headed) {
      if (line != header) throw std::runtime_error(where + ": the header is not '" + header + "'");
      headed = true;
      continue;
    }
    std::vector<double> row;
    std::istringstream fields(line + ",");
    for (std::string field; std::getline(fields, field, ',');) {
      char* end = nullptr;
      double value = std::strtod(field.c_str(), &end);
      if (field.empty() || end != field.c_str() + field.size() || !std::isfinite(value))
        throw std::runtime_error(where + ": field '" + field + "' is not a number");
      row.push_back(value);
    }
    if (row.size() != columns)
      throw std::runtime_error(fmt::format("{}: {} fields, the header names {}", where, row.size(), columns));
    rows.push_back(row);
  }
  if (!headed) throw std::runtime_error(name + ": no header line '" + header + "'");
  if (rows.size() != expected)
    throw std::runtime_error(fmt::format("{}: {} rows, the grid needs {}", name, rows.size(), expected));
  return rows;
}

void expect_voltage(double value, double expected, const std::string& name, std::size_t row, const std::string& column) {
  if (std::abs(value - expected) > 1e-9)
    throw std::runtime_error(fmt::format("{}: data row {} has {} = {:g}, the grid's is {:g}", name, row + 1, column,
                                         value, expected));
}

void expect_positive(double value, bool strictly, const std::string& name, std::size_t row, const std::string& column) {
  if (value < 0 || (strictly && value == 0))
    throw std::runtime_error(fmt::format("{}: data row {} has {} = {:g}", name, row + 1, column, value));
}

}  // namespace

Tables parse_tables(const std::string& device, double width, const std::string& id_text, const std::string& id_name,
                    const std::string& bias_text, const std::string& bias_name) {
  Tables t;
  t.device = device;
  t.width = width;
  t.v = sweep_voltages();
  const std::size_t n = t.v.size();

  auto id_rows = csv_rows(id_text, id_name, "vgs_V,vds_V,id_A", n * n);
  t.id.assign(n, std::vector<double>(n));
  for (std::size_t k = 0; k < id_rows.size(); ++k) {
    expect_voltage(id_rows[k][0], t.v[k / n], id_name, k, "vgs_V");
    expect_voltage(id_rows[k][1], t.v[k % n], id_name, k, "vds_V");
    if (k % n != 0) expect_positive(id_rows[k][2], true, id_name, k, "id_A");
    t.id[k / n][k % n] = id_rows[k][2];
  }

  auto bias_rows = csv_rows(bias_text, bias_name, "v_V,ioff_A,cgg_vds0_F,cgg_vds_vgs_F", n);
  for (std::size_t k = 0; k < n; ++k) {
    expect_voltage(bias_rows[k][0], t.v[k], bias_name, k, "v_V");
    if (k != 0) expect_positive(bias_rows[k][1], true, bias_name, k, "ioff_A");
    expect_positive(bias_rows[k][2], true, bias_name, k, "cgg_vds0_F");
    expect_positive(bias_rows[k][3], true, bias_name, k, "cgg_vds_vgs_F");
    t.ioff.push_back(bias_rows[k][1]);
    t.cgg_vds0.push_back(bias_rows[k][2]);
    t.cgg_diode.push_back(bias_rows[k][3]);
  }
  if (t.ioff != t.id[0])
    throw std::runtime_error(bias_name + ": the off-current is not the Vgs = 0 row of " + id_name);
  return t;
}

Tables read_tables(const std::string& device, double width, const fs::path& id_path, const fs::path& bias_path) {
  const std::string id_text = kit::read_input(id_path, "device table");
  return parse_tables(device, width, id_text, id_path.string(), kit::read_input(bias_path, "device table"), bias_path.string());
}

// READING BETWEEN POINTS
namespace {

// Index of the first of the stencil's points and their count, for x in [axis[i], axis[i+1]]
std::pair<std::size_t, std::size_t> stencil(const std::vector<double>& axis, double x) {
  const std::size_t n = axis.size();
  if (n < 2) throw std::runtime_error("a table needs two points on each axis");
  for (std::size_t i = 1; i < n; ++i)
    if (!(axis[i] > axis[i - 1])) throw std::runtime_error("a table axis does not rise");
  const double tolerance = 1e-12 * (axis.back() - axis.front());
  if (!(x >= axis.front() - tolerance && x <= axis.back() + tolerance))
    throw std::runtime_error(fmt::format("{:g} lies outside the table's {:g} to {:g}", x, axis.front(), axis.back()));
  std::size_t i = std::upper_bound(axis.begin(), axis.end(), x) - axis.begin();
  i = std::min(std::max<std::size_t>(i, 1), n - 1) - 1;
  if (n == 2) return {0, 2};
  if (n == 3 || i == 0) return {0, 3};
  if (i == n - 2) return {n - 3, 3};
  return {i - 1, 4};
}

std::vector<double> lagrange_weights(const std::vector<double>& axis, std::size_t first, std::size_t count, double x) {
  std::vector<double> weights(count, 1.0);
  for (std::size_t a = 0; a < count; ++a)
    for (std::size_t b = 0; b < count; ++b)
      if (a != b) weights[a] *= (x - axis[first + b]) / (axis[first + a] - axis[first + b]);
  return weights;
}

double to_scale(double value, Scale scale) {
  if (scale == Scale::linear) return value;
  if (!(value > 0)) throw std::runtime_error(fmt::format("a value of {:g} cannot be read on a logarithmic scale", value));
  return std::log(value);
}

double from_scale(double value, Scale scale) { return scale == Scale::linear ? value : std::exp(value); }

}  // namespace

double read_1d(const std::vector<double>& axis, const std::vector<double>& values, double x, Scale scale) {
  if (values.size() != axis.size()) throw std::runtime_error("a table's values and axis differ in length");
  auto [first, count] = stencil(axis, x);
  auto weights = lagrange_weights(axis, first, count, x);
  double sum = 0;
  for (std::size_t a = 0; a < count; ++a) sum += weights[a] * to_scale(values[first + a], scale);
  return from_scale(sum, scale);
}

double read_2d(const std::vector<double>& axis_x, const std::vector<double>& axis_y,
               const std::vector<std::vector<double>>& values, double x, double y, Scale scale) {
  if (values.size() != axis_x.size()) throw std::runtime_error("a table's rows and first axis differ in length");
  auto [first, count] = stencil(axis_x, x);
  auto weights = lagrange_weights(axis_x, first, count, x);
  double sum = 0;
  for (std::size_t a = 0; a < count; ++a) {
    const auto& row = values[first + a];
    if (row.size() != axis_y.size()) throw std::runtime_error("a table's row and second axis differ in length");
    auto [first_y, count_y] = stencil(axis_y, y);
    auto weights_y = lagrange_weights(axis_y, first_y, count_y, y);
    double along = 0;
    for (std::size_t b = 0; b < count_y; ++b) along += weights_y[b] * to_scale(row[first_y + b], scale);
    sum += weights[a] * along;
  }
  return from_scale(sum, scale);
}

double drain_current(const Tables& t, double vgs, double vds) {
  if (vds < table_vds_min - 1e-12)
    throw std::runtime_error(fmt::format("the drain-current table is read from Vds = {:g} V, not at {:g} V",
                                         table_vds_min, vds));
  std::vector<double> axis_vds(t.v.begin() + 1, t.v.end());
  std::vector<std::vector<double>> rows;
  for (const auto& row : t.id) rows.emplace_back(row.begin() + 1, row.end());
  return read_2d(t.v, axis_vds, rows, vgs, vds, Scale::log);
}

double off_current(const Tables& t, double vds) {
  if (vds < table_vds_min - 1e-12)
    throw std::runtime_error(fmt::format("the off-current table is read from Vds = {:g} V, not at {:g} V",
                                         table_vds_min, vds));
  std::vector<double> axis(t.v.begin() + 1, t.v.end()), values(t.ioff.begin() + 1, t.ioff.end());
  return read_1d(axis, values, vds, Scale::log);
}

double gate_capacitance(const Tables& t, double vgs, bool diode) {
  return read_1d(t.v, diode ? t.cgg_diode : t.cgg_vds0, vgs, Scale::linear);
}

Tables between_widths(const Tables& lower, const Tables& upper, double width) {
  if (!(lower.width < width && width < upper.width))
    throw std::runtime_error(fmt::format("W = {:g} um does not lie between {:g} and {:g} um", width, lower.width,
                                         upper.width));
  if (lower.v != upper.v) throw std::runtime_error("the two tables have different grids");
  const double t = (width - lower.width) / (upper.width - lower.width);
  auto mix = [t](double a, double b) { return (1 - t) * a + t * b; };
  Tables out = lower;
  out.width = width;
  for (std::size_t i = 0; i < out.v.size(); ++i) {
    for (std::size_t j = 0; j < out.v.size(); ++j) out.id[i][j] = mix(lower.id[i][j], upper.id[i][j]);
    out.ioff[i] = mix(lower.ioff[i], upper.ioff[i]);
    out.cgg_vds0[i] = mix(lower.cgg_vds0[i], upper.cgg_vds0[i]);
    out.cgg_diode[i] = mix(lower.cgg_diode[i], upper.cgg_diode[i]);
  }
  return out;
}

}  // namespace zeflop::device

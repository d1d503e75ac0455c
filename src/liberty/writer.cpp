#include "liberty/writer.h"

#include <algorithm>
#include <set>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

namespace zeflop::liberty {

namespace {

constexpr double ns = 1e9, pf = 1e12, pj = 1e12, nw = 1e9;

std::string num(double value) { return fmt::format("{:.10f}", value); }

std::string list(const std::vector<double>& values, double scale) {
  std::string text;
  for (double v : values) text += (text.empty() ? "" : ", ") + num(v * scale);
  return text;
}

// Index placeholders 1, 2, ... of a template, printed like every other index
std::vector<double> placeholders(std::size_t count) {
  std::vector<double> values;
  for (std::size_t i = 1; i <= count; ++i) values.push_back(double(i));
  return values;
}

std::vector<double> scaled(const std::vector<double>& values, double scale) {
  std::vector<double> out;
  for (double v : values) out.push_back(v * scale);
  return out;
}

Table table_2d(const std::vector<double>& slews, const std::vector<double>& loads,
               const std::vector<std::vector<double>>& values, double scale) {
  Table t;
  t.index_1 = scaled(slews, ns);
  t.index_2 = scaled(loads, pf);
  for (const auto& row : values) t.values.push_back(scaled(row, scale));
  return t;
}

Table table_1d(const std::vector<double>& slews, const std::vector<double>& values, double scale) {
  Table t;
  t.index_1 = scaled(slews, ns);
  t.values.push_back(scaled(values, scale));
  return t;
}

std::string template_name(const std::string& kind, const Table& t) {
  return t.index_2.empty() ? fmt::format("{}_{}", kind, t.index_1.size())
                           : fmt::format("{}_{}x{}", kind, t.index_1.size(), t.index_2.size());
}

void write_table(std::ostringstream& out, const std::string& group, const std::string& kind, const Table& t,
                 const std::string& indent) {
  out << indent << group << " (\"" << template_name(kind, t) << "\") {\n";
  out << indent << "    index_1(\"" << list(t.index_1, 1.0) << "\");\n";
  if (!t.index_2.empty()) out << indent << "    index_2(\"" << list(t.index_2, 1.0) << "\");\n";
  out << indent << "    values(";
  for (std::size_t i = 0; i < t.values.size(); ++i) {
    out << (i ? ", \\\n" + indent + "        " : "") << "\"" << list(t.values[i], 1.0) << "\"";
  }
  out << ");\n" << indent << "}\n";
}

}  // namespace

// MODEL
namespace {

std::vector<double> first_column(const cell::Grid& grid) {
  std::vector<double> values;
  for (const auto& row : grid) {
    if (row.size() != 1) throw std::runtime_error("an input pin's power table holds more than one value a slew");
    values.push_back(row.front());
  }
  return values;
}

std::string timing_sense(const std::string& timing_type) {
  if (timing_type == "rising_edge" || timing_type == "falling_edge") return "non_unate";
  throw std::runtime_error("no timing sense for the timing type " + timing_type);
}

}  // namespace

CellModel cell_model(const cell::Setup& setup, const cell::Result& result, double area) {
  CellModel model;
  const auto& c = setup.cell;
  model.name = c.name;
  model.footprint = c.footprint;
  model.area = area;
  model.pg_pins = c.pg_pins;
  model.state = c.state;
  model.state_inverted = c.state_inverted;
  model.clocked_on = c.clocked_on;
  model.next_state = c.next_state;
  for (const auto& [when, state] : result.leakage) model.leakage.push_back({when, state.power * nw});
  model.cell_leakage = result.cell_leakage * nw;

  for (const auto& pin : c.pins) {
    PinModel p;
    p.name = pin.name;
    p.direction = pin.direction;
    p.clock = pin.name == c.clocked_on;
    if (pin.direction == "input") {
      const auto& cap = result.capacitance.at(pin.name);
      p.rise_capacitance = cap.rise * pf;
      p.fall_capacitance = cap.fall * pf;
      p.capacitance = std::max(p.rise_capacitance, p.fall_capacitance);
      p.max_transition = result.slews.back() * ns;
    } else {
      p.function = pin.function;
      p.max_capacitance = result.loads.back() * pf;
    }
    for (const auto& [key, tables] : result.power) {
      if (key.pin != pin.name) continue;
      if (tables.per_load)
        p.power.push_back({key.related_pin, key.when, table_2d(result.slews, result.loads, tables.rise, pj),
                           table_2d(result.slews, result.loads, tables.fall, pj)});
      else
        p.power.push_back({key.related_pin, key.when, table_1d(result.slews, first_column(tables.rise), pj),
                           table_1d(result.slews, first_column(tables.fall), pj)});
    }

    // One group per related pin and timing type; a delay without a when string is the slowest side state's
    std::vector<std::pair<std::string, std::string>> arcs;
    for (const auto& [key, tables] : result.timing)
      if (key.pin == pin.name && std::find(arcs.begin(), arcs.end(), std::pair{key.related_pin, key.timing_type}) == arcs.end())
        arcs.emplace_back(key.related_pin, key.timing_type);
    for (const auto& [related, type] : arcs) {
      std::vector<cell::TimingTables> side_states;
      for (const auto& [key, tables] : result.timing)
        if (key.pin == pin.name && key.related_pin == related && key.timing_type == type) side_states.push_back(tables);
      const auto tables = cell::slowest(side_states);
      for (const auto* table : {&tables.rise_transition, &tables.fall_transition})
        for (const auto& row : *table)
          for (double t : row) p.max_transition = std::max(p.max_transition, t * ns);
      TimingGroup t;
      t.related_pin = related;
      t.timing_type = type;
      t.timing_sense = timing_sense(type);
      t.cell_rise = table_2d(result.slews, result.loads, tables.cell_rise, ns);
      t.cell_fall = table_2d(result.slews, result.loads, tables.cell_fall, ns);
      t.rise_transition = table_2d(result.slews, result.loads, tables.rise_transition, ns);
      t.fall_transition = table_2d(result.slews, result.loads, tables.fall_transition, ns);
      p.timing.push_back(t);
    }
    model.pins.push_back(p);
  }
  return model;
}

// WRITER
std::string write(const Library& lib) {
  const auto& h = lib.header;
  const auto& corner = lib.corner;
  std::ostringstream out;
  out << "/* Generated by zeflop: " << lib.command << " */\n";
  out << "library (\"" << lib.name << "\") {\n";
  out << "    define(switching_power_split_model,library,string);\n";
  out << "    technology(\"cmos\");\n";
  out << "    delay_model : \"" << h.delay_model << "\";\n";
  out << "    time_unit : \"" << h.time_unit << "\";\n";
  out << "    voltage_unit : \"" << h.voltage_unit << "\";\n";
  out << "    leakage_power_unit : \"" << h.leakage_power_unit << "\";\n";
  out << "    current_unit : \"" << h.current_unit << "\";\n";
  out << "    pulling_resistance_unit : \"" << h.pulling_resistance_unit << "\";\n";
  out << "    capacitive_load_unit(" << num(h.capacitive_load_unit) << ", \"" << h.capacitive_load_unit_name << "\");\n";
  out << "    default_cell_leakage_power : 0.0000000000;\n";
  out << "    default_fanout_load : 1.0000000000;\n";
  out << "    default_inout_pin_cap : 0.0000000000;\n";
  out << "    default_input_pin_cap : 0.0000000000;\n";
  out << "    default_output_pin_cap : 0.0000000000;\n";
  out << "    default_leakage_power_density : 0.0000000000;\n";
  out << "    default_max_transition : " << num(h.default_max_transition) << ";\n";
  out << "    default_operating_conditions : \"" << corner.name << "\";\n";
  out << "    operating_conditions (\"" << corner.name << "\") {\n";
  out << "        voltage : " << num(corner.vdd) << ";\n";
  out << "        process : 1.0000000000;\n";
  out << "        temperature : " << num(corner.temp) << ";\n";
  out << "        tree_type : \"balanced_tree\";\n";
  out << "    }\n";
  out << "    nom_process : 1.0000000000;\n";
  out << "    nom_temperature : " << num(corner.temp) << ";\n";
  out << "    nom_voltage : " << num(corner.vdd) << ";\n";
  for (const auto& [key, value] : std::vector<std::pair<const char*, double>>{
           {"input_threshold_pct_rise", h.input_threshold_pct_rise},
           {"input_threshold_pct_fall", h.input_threshold_pct_fall},
           {"output_threshold_pct_rise", h.output_threshold_pct_rise},
           {"output_threshold_pct_fall", h.output_threshold_pct_fall},
           {"slew_lower_threshold_pct_rise", h.slew_lower_threshold_pct_rise},
           {"slew_lower_threshold_pct_fall", h.slew_lower_threshold_pct_fall},
           {"slew_upper_threshold_pct_rise", h.slew_upper_threshold_pct_rise},
           {"slew_upper_threshold_pct_fall", h.slew_upper_threshold_pct_fall},
           {"slew_derate_from_library", h.slew_derate_from_library}})
    out << "    " << key << " : " << num(value) << ";\n";
  // Every output transition books CL VDD^2 / 2 as switching energy, and the tables hold the rest
  out << "    switching_power_split_model : \"true\";\n";

  // voltage map from the cells' own pg pins at the corner's supply
  std::set<std::string> mapped;
  for (const auto& c : lib.cells)
    for (const auto& pg : c.pg_pins)
      if (mapped.insert(pg.name).second) {
        bool high = pg.type == "primary_power" || pg.type == "nwell";
        out << "    voltage_map(\"" << pg.name << "\", " << num(high ? corner.vdd : 0.0) << ");\n";
      }

  // driver waveform
  const auto& w = h.driver_waveform;
  out << "    lu_table_template (\"driver_waveform_template\") {\n"
      << "        variable_1 : \"input_net_transition\";\n"
      << "        variable_2 : \"normalized_voltage\";\n"
      << "        index_1(\"" << list(placeholders(2), 1.0) << "\");\n"
      << "        index_2(\"" << list(placeholders(2), 1.0) << "\");\n    }\n";
  out << "    normalized_driver_waveform (\"driver_waveform_template\") {\n";
  out << "        index_1(\"" << list(w.slews, 1.0) << "\");\n";
  out << "        index_2(\"" << list(w.voltages, 1.0) << "\");\n";
  out << "        driver_waveform_name : \"" << w.name << "\";\n";
  out << "        values(";
  for (std::size_t i = 0; i < w.times.size(); ++i)
    out << (i ? ", \\\n            " : "") << "\"" << list(w.times[i], 1.0) << "\"";
  out << ");\n    }\n";
  out << "    driver_model : \"" << w.name << "\";\n";

  // table templates used by the cells
  std::set<std::string> templates;
  auto declare = [&](const std::string& kind, const Table& t) {
    std::string name = template_name(kind, t);
    if (!templates.insert(name).second) return;
    bool power = kind != "delay";
    out << (power ? "    power_lut_template (\"" : "    lu_table_template (\"") << name << "\") {\n";
    out << "        variable_1 : \"" << (power ? "input_transition_time" : "input_net_transition") << "\";\n";
    if (!t.index_2.empty()) out << "        variable_2 : \"total_output_net_capacitance\";\n";
    out << "        index_1(\"" << list(placeholders(t.index_1.size()), 1.0) << "\");\n";
    if (!t.index_2.empty()) out << "        index_2(\"" << list(placeholders(t.index_2.size()), 1.0) << "\");\n";
    out << "    }\n";
  };
  for (const auto& c : lib.cells)
    for (const auto& p : c.pins) {
      for (const auto& g : p.power) declare(g.rise.index_2.empty() ? "power_inputs" : "power_outputs", g.rise);
      for (const auto& t : p.timing) declare("delay", t.cell_rise);
    }

  // CELLS
  for (const auto& c : lib.cells) {
    out << "\n    cell (\"" << c.name << "\") {\n";
    out << "        area : " << num(c.area) << ";\n";
    out << "        cell_footprint : \"" << c.footprint << "\";\n";
    for (const auto& l : c.leakage)
      out << "        leakage_power () {\n            value : " << num(l.value) << ";\n            when : \"" << l.when
          << "\";\n        }\n";
    out << "        cell_leakage_power : " << num(c.cell_leakage) << ";\n";
    out << "        ff (\"" << c.state << "\",\"" << c.state_inverted << "\") {\n";
    out << "            clocked_on : \"" << c.clocked_on << "\";\n";
    out << "            next_state : \"" << c.next_state << "\";\n";
    out << "        }\n";
    for (const auto& pg : c.pg_pins) {
      out << "        pg_pin (\"" << pg.name << "\") {\n";
      out << "            pg_type : \"" << pg.type << "\";\n";
      out << "            voltage_name : \"" << pg.name << "\";\n";
      if (pg.type == "primary_power" || pg.type == "primary_ground") {
        std::string bias = pg.type == "primary_power" ? "nwell" : "pwell";
        for (const auto& other : c.pg_pins)
          if (other.type == bias) out << "            related_bias_pin : \"" << other.name << "\";\n";
      } else {
        out << "            physical_connection : \"device_layer\";\n";
      }
      out << "        }\n";
    }
    std::string power_pin, ground_pin;
    for (const auto& pg : c.pg_pins) {
      if (pg.type == "primary_power") power_pin = pg.name;
      if (pg.type == "primary_ground") ground_pin = pg.name;
    }
    for (const auto& p : c.pins) {
      out << "        pin (\"" << p.name << "\") {\n";
      out << "            direction : \"" << p.direction << "\";\n";
      if (p.clock) out << "            clock : \"true\";\n";
      if (p.direction == "input") {
        out << "            capacitance : " << num(p.capacitance) << ";\n";
        out << "            rise_capacitance : " << num(p.rise_capacitance) << ";\n";
        out << "            fall_capacitance : " << num(p.fall_capacitance) << ";\n";
      } else {
        out << "            function : \"" << p.function << "\";\n";
        out << "            max_capacitance : " << num(p.max_capacitance) << ";\n";
      }
      out << "            max_transition : " << num(p.max_transition) << ";\n";
      out << "            related_power_pin : \"" << power_pin << "\";\n";
      out << "            related_ground_pin : \"" << ground_pin << "\";\n";
      for (const auto& g : p.power) {
        std::string kind = g.rise.index_2.empty() ? "power_inputs" : "power_outputs";
        out << "            internal_power () {\n";
        if (!g.related_pin.empty()) out << "                related_pin : \"" << g.related_pin << "\";\n";
        if (!g.when.empty()) out << "                when : \"" << g.when << "\";\n";
        write_table(out, "rise_power", kind, g.rise, "                ");
        write_table(out, "fall_power", kind, g.fall, "                ");
        out << "            }\n";
      }
      for (const auto& t : p.timing) {
        out << "            timing () {\n";
        out << "                related_pin : \"" << t.related_pin << "\";\n";
        out << "                timing_type : \"" << t.timing_type << "\";\n";
        out << "                timing_sense : \"" << t.timing_sense << "\";\n";
        write_table(out, "cell_rise", "delay", t.cell_rise, "                ");
        write_table(out, "cell_fall", "delay", t.cell_fall, "                ");
        write_table(out, "rise_transition", "delay", t.rise_transition, "                ");
        write_table(out, "fall_transition", "delay", t.fall_transition, "                ");
        out << "            }\n";
      }
      out << "        }\n";
    }
    out << "    }\n";
  }
  out << "}\n";
  return out.str();
}

}  // namespace zeflop::liberty

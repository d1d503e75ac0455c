#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace zeflop::kit {

namespace fs = std::filesystem;

// Any kit reading fault: the message names the path and, where there is one, the line
class KitError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Kit paths for one kit name ("sky130A"); an unknown kit name or missing PDK_ROOT throws
struct Kit {
  std::string name;
  fs::path root;                       // $PDK_ROOT/<name>
  fs::path models() const;             // libs.tech/combined/sky130.lib.spice
  // The FET models of one process section of models(), as .param and .include lines with absolute
  // paths (below); a missing section or one without continuous/models_fet.spice throws
  std::string fet_models(const std::string& process) const;
  fs::path liberty(const std::string& corner) const;   // libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__<corner>.lib
  std::vector<std::string> liberty_corners() const;    // corners of the lib folder's plain files, sorted (no _ccsnoise)
  fs::path spice() const;              // libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
  fs::path mag(const std::string& cell) const;
  fs::path lef(const std::string& cell) const;   // lef/sky130_fd_sc_hd.lef, or lef/sky130_ef_sc_hd.lef for sky130_ef_sc_hd__ cells
  fs::path magicrc() const;            // libs.tech/magic/<name>.magicrc
};
Kit open_kit(const std::string& name);   // reads PDK_ROOT from the environment

// The kit corner whose header gives every written library its units, thresholds and driver waveform
constexpr const char* header_corner = "tt_025C_1v80";

// CORNER LIMITS
// The span of the kit's corners: the supply at most 1.95 V, the highest corner of the 1.8 V devices,
// and the temperature from -40 C to 100 C. Each check throws with the name it is given.
constexpr double highest_supply = 1.95;                                 // V
constexpr double lowest_temperature = -40, highest_temperature = 100;   // C
void check_supply(double vdd, const std::string& name);
void check_temperature(double temp, const std::string& name);

// INPUT FILES
// The text of a file that a command reads; a path that is missing, is a folder or cannot be read
// throws KitError with the path whole and that cause, after what names the file ("cell description")
std::string read_input(const fs::path& path, const std::string& what);

// Library header facts taken from a kit Liberty
struct DriverWaveform {
  std::string name;
  std::vector<double> slews;           // index_1
  std::vector<double> voltages;        // index_2 (normalised)
  std::vector<std::vector<double>> times;   // values, one row per slew
};

struct Header {
  std::string time_unit, voltage_unit, leakage_power_unit, current_unit, pulling_resistance_unit;
  double capacitive_load_unit = 0.0;   // in the unit below
  std::string capacitive_load_unit_name;   // "pf"
  double input_threshold_pct_rise = 0, input_threshold_pct_fall = 0;
  double output_threshold_pct_rise = 0, output_threshold_pct_fall = 0;
  double slew_lower_threshold_pct_rise = 0, slew_lower_threshold_pct_fall = 0;
  double slew_upper_threshold_pct_rise = 0, slew_upper_threshold_pct_fall = 0;
  double slew_derate_from_library = 1.0;
  double nom_voltage = 0, nom_temperature = 0, nom_process = 0;
  std::string delay_model;
  std::string in_place_swap_mode;
  double default_max_transition = 0;
  DriverWaveform driver_waveform;
};

// The index grids of one pin's tables in a kit cell
struct Grid {
  std::vector<double> index_1;
  std::vector<double> index_2;
};

// Grid keys are "PIN/RELATED/TABLE" (e.g. "Q/CLK/cell_rise", "CLK//rise_power"). Keys shared by several arcs
// take the arc's timing_type, then timing_sense, then when as suffixes (e.g. "D/CLK/rise_constraint/setup_rising").
struct CellTables {
  std::map<std::string, Grid> grids;
  double max_capacitance = 0.0;        // of the first output pin that has one; a cell without one throws
};

Header read_header(const fs::path& liberty);
CellTables read_cell_tables(const fs::path& liberty, const std::string& cell);

// Library units and nominal supply; unlike read_header, this reads a Liberty that Zeflop wrote
struct Units {
  std::string time, voltage, leakage_power;
  double capacitance = 0;              // capacitive_load_unit value
  std::string capacitance_unit;        // "pf"
  double nom_voltage = 0;
};
Units read_units(const fs::path& liberty);

// Leakage groups of a cell and its cell_leakage_power
struct LeakageGroup {
  std::string when;                    // empty for a group without one
  double value = 0;
};
struct CellLeakage {
  std::vector<LeakageGroup> groups;
  double cell_leakage = 0;
  bool has_cell_leakage = false;
};
CellLeakage read_leakage(const fs::path& liberty, const std::string& cell);

// A table's values, read from the kit's Liberty or from a written one
std::vector<std::vector<double>> read_table_values(const fs::path& liberty, const std::string& cell,
                                                   const std::string& key);

// LEF SIZE of a macro, in um
struct Size {
  double width = 0, height = 0;
  double area() const { return width * height; }
};
Size read_lef_size(const fs::path& lef, const std::string& macro);

// Netlists
fs::path extract_netlist(const Kit& kit, const std::string& cell, const fs::path& out_dir);   // Magic
fs::path plain_netlist(const Kit& kit, const std::string& cell, const fs::path& out_dir);     // kit SPICE

}  // namespace zeflop::kit

#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "spice/engine.h"

namespace zeflop::device {

namespace fs = std::filesystem;

// SWEEP GRID
constexpr double sweep_step = 0.05;    // V
constexpr int sweep_count = 40;        // 0 to 1.95 V
constexpr double channel_length = 0.15;   // um, the length every hd cell device uses here
std::vector<double> sweep_voltages();     // 0, 0.05, ..., 1.95
std::vector<double> halfway_voltages();   // 0.025, 0.075, ..., 1.925

// A device corner names a process and a temperature, e.g. tt_025C
struct Corner {
  std::string name, process;
  double temp = 0;   // C
};
Corner parse_corner(const std::string& name);

struct Device {
  std::string name;    // nfet_01v8
  std::string model;   // sky130_fd_pr__nfet_01v8
  bool pfet = false;
};

// The six cells of the specification, whose devices are swept
const std::vector<std::string>& specification_cells();
const std::vector<std::string>& device_names();   // nfet_01v8, pfet_01v8_hvt

// A device of the kit's models; a name the models lack throws
Device find_device(const kit::Kit& kit, const std::string& name);

// Widths (um) of a device at channel_length in the given netlists, sorted and without repeats
std::vector<double> netlist_widths(const std::vector<fs::path>& netlists, const Device& device);

// The width of every instance of the device at channel_length in one netlist, in netlist order
std::vector<double> instance_widths(const fs::path& netlist, const Device& device);

// DRAWN DEVICES
// A transistor as a cell's netlist draws it: its kit model, its sizes and its diffusions
struct DrawnDevice {
  std::string instance;                             // X0
  Device device;                                    // from the model's name, sky130_fd_pr__*nfet* or *pfet*
  double width = 0, length = 0;                     // um
  double ad = 0, as = 0, pd = 0, ps = 0;            // um^2, um^2, um, um
};

// Every kit transistor of one netlist, in netlist order. A transistor without w, l, ad, as, pd or ps
// throws, because its junctions would go unmodelled (the kit's plain netlists carry no diffusions).
std::vector<DrawnDevice> drawn_devices(const fs::path& netlist);

// One session per model with a point per drawn device: the off-current at Vgs = 0 over Vds from
// 50 mV and Cgg at Vds = 0 over Vgs from 0, both to 1.95 V
struct DrawnSweep {
  DrawnDevice drawn;
  std::vector<double> vds, ioff;                    // V, A
  std::vector<double> vgs, cgg;                     // V, F
};
spice::Table drawn_table(const kit::Kit& kit, const Corner& corner, const std::vector<DrawnDevice>& devices,
                         const fs::path& decks = "decks");
DrawnSweep drawn_from(const DrawnDevice& drawn, const spice::Values& values);

// TABLES
// One device at one width. id[i][j] is the drain current at Vgs = v[i], Vds = v[j], positive in the
// sense that Vds drives it (the pfet's voltages are source minus gate and source minus drain). At
// Vds = 0 it should be zero, the nested sweep leaves a few fA of either sign there (a fresh operating
// point gives 0), and that column is never read.
struct Tables {
  std::string device;
  double width = 0;                                 // um
  std::vector<double> v;                            // V
  std::vector<std::vector<double>> id;              // A
  std::vector<double> ioff;                         // A, Vgs = 0, over Vds
  std::vector<double> cgg_vds0, cgg_diode;          // F, over Vgs, at Vds = 0 and at Vds = Vgs
};

// Direct operating points on the halfway grid, for the playback
struct Direct {
  std::string device;
  double width = 0;
  std::vector<double> v;                            // halfway voltages
  std::vector<std::vector<double>> id;
  std::vector<double> ioff, cgg_vds0, cgg_diode;
};

// Sessions: one point per width; the direct table prints values the sweep never does
spice::Table sweep_table(const kit::Kit& kit, const Corner& corner, const Device& device,
                         const std::vector<double>& widths, const fs::path& decks = "decks");
spice::Table direct_table(const kit::Kit& kit, const Corner& corner, const Device& device,
                          const std::vector<double>& widths, const fs::path& decks = "decks");
Tables tables_from(const Device& device, double width, const spice::Values& values);
Direct direct_from(const Device& device, double width, const spice::Values& values);

// CSV: FILE_id.csv holds vgs_V,vds_V,id_A and FILE_bias.csv v_V,ioff_A,cgg_vds0_F,cgg_vds_vgs_F.
// The reader fails on anything but the exact grid, a garbled or missing row, or a current or
// capacitance that is not positive (but for the currents at Vds = 0).
std::string table_stem(const std::string& device, double width);   // nfet_01v8_w0.42
std::string id_csv(const Tables& tables, const std::string& command);
std::string bias_csv(const Tables& tables, const std::string& command);
Tables read_tables(const std::string& device, double width, const fs::path& id_path, const fs::path& bias_path);
Tables parse_tables(const std::string& device, double width, const std::string& id_text, const std::string& id_name,
                    const std::string& bias_text, const std::string& bias_name);

// READING BETWEEN POINTS
// Lagrange cubic through the four grid points around x (quadratic through three in the first and
// last interval), in the logarithm of the values for currents
enum class Scale { linear, log };
double read_1d(const std::vector<double>& axis, const std::vector<double>& values, double x, Scale scale);
double read_2d(const std::vector<double>& axis_x, const std::vector<double>& axis_y,
               const std::vector<std::vector<double>>& values, double x, double y, Scale scale);

// Domains of the readers: the drain current is read from Vds = 50 mV, because at Vds = 0 it is zero
// and its logarithm has no value
constexpr double table_vds_min = 0.05;
double drain_current(const Tables& tables, double vgs, double vds);
double off_current(const Tables& tables, double vds);
double gate_capacitance(const Tables& tables, double vgs, bool diode);

// Linear in width between two tables of the same grid, for a width between theirs
Tables between_widths(const Tables& lower, const Tables& upper, double width);

}  // namespace zeflop::device

#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "cell/cell.h"
#include "cell/energy.h"
#include "cell/leakage.h"
#include "cell/result.h"
#include "cell/stimulus.h"
#include "kit/kit.h"
#include "spice/engine.h"

namespace zeflop::cell {

namespace fs = std::filesystem;

struct Corner {
  std::string name;      // tt_025C_1v80
  std::string process;   // tt
  double vdd = 0.0;      // V
  double temp = 0.0;     // C
};
Corner parse_corner(const std::string& name);   // "tt_025C_1v80", "ss_n40C_1v60"

// The kit corner whose index grids a corner takes: the nearest in supply, of two equally near the
// lower in supply, then the nearest in temperature, then of the same process, then the first by
// name; names that do not parse are passed over, and none left throws
std::string grid_corner(const Corner& corner, const std::vector<std::string>& kit_corners);

// The transient step cap of a bench: a fraction of its input ramp (0 to 100%), at most a ceiling;
// and the truncation-error control of ngspice's transient, its own defaults where reltol is 0.
// ngspice's default chgtol (1e-14 C) is above the charges of a sky130 hd cell's nodes, so at its
// defaults the cap rather than the error control sets the steps.
struct StepSetting {
  double fraction = 0;
  double ceiling = 0;                 // s
  double reltol = 0;                  // 0: ngspice's defaults for all three
  double chgtol = 0;                  // C
  double trtol = 0;
  double cap(double ramp) const;      // s
  std::string options() const;        // " reltol=... chgtol=... trtol=..." for the deck's .option line, or empty
};

constexpr double arc_period = 8e-9;   // the slot at 1.8 V: longer than the slowest ramp, delay and output transition

struct Setup {
  kit::Kit kit;
  Corner corner;
  Cell cell;
  fs::path netlist;
  fs::path decks = "decks";
  std::string netlist_kind = "extracted";
  double slew_span = 0.6;             // share of the swing between the slew thresholds
  double delay_threshold = 0.5;
  double slew_low = 0.2, slew_high = 0.8;
  std::vector<double> slews;          // s
  std::vector<double> loads;          // F
  std::map<std::string, StepSetting> steps;   // per bench, over the committed decks/steps.toml
  double slot = arc_period;           // s, the arc and sequence benches' slot, set per corner
  std::string grid_corner;            // the kit corner whose index grids the setup took
};

// The bench's step setting: the Setup's own, else decks/steps.toml; a bench missing from both throws
StepSetting bench_step(const Setup& setup, const std::string& bench);

// Where a cell's description and netlist are read from: cells/CELL.toml and BUILD/netlists/KIND/CELL.spice
fs::path description_path(const std::string& cell_name);
fs::path netlist_path(const fs::path& build, const std::string& netlist_kind, const std::string& cell_name);

// Kit, corner, cell description and netlist, with the grid of the kit corner's own tables
Setup load_setup(const std::string& kit_name, const std::string& cell_name, const std::string& corner_name,
                 const std::string& netlist_kind, const fs::path& build);

// The grid corner, thresholds and index grids of the setup's corner, replacing any it held
void take_grid(Setup& setup);

// Ports of the netlist's subcircuit, in order
std::vector<std::string> subckt_ports(const fs::path& netlist, const std::string& cell);
std::string instance_line(const Setup& setup);

// ARC BENCH SLOTS
// Slot k spans [k per, (k+1) per) and opens with one edge of the clock or the data pin. The key
// names the event booked from the slot's window; a fall's key holds what came before it (f_h after
// a held rise, f_a after a rise that toggled Q, f_t when the master flips, f_ta when both).
struct ArcSlot {
  std::string role;                   // "clock", "data" or empty for the first slot
  bool level = false;                 // the level the pin moves to
  std::string key;                    // empty where nothing is booked
};
using Sequence = std::vector<ArcSlot>;

// Every event of the booking in 27 slots, run at one load per slew
const Sequence& arc_sequence();
// The events that toggle Q and depend on the load, with the held cycle before each D edge, run over
// the whole grid; it books e_t and f_t, and f_a.q1 where that moves with the load
const Sequence& toggle_sequence();
int arc_slot(const std::string& key);   // in arc_sequence; throws on an unknown key
int sequence_slot(const Sequence& sequence, const std::string& key);   // throws on a key the sequence lacks
bool has_slot(const Sequence& sequence, const std::string& key);

// The sequence's edges as a stimulus, one slot a unit of per, clock and data starting low
Stimulus sequence_stimulus(const Cell& cell, const Sequence& sequence);

// Q after each slot from the cell's function; slots before the first capture read nothing
std::vector<std::optional<bool>> arc_expected_q(const Cell& cell, const Sequence& sequence = arc_sequence());

// The event of each labelled slot, from the cell's function: pin and edge from the slot, the stored
// value before and after it, the capture side state, and for a clock fall what came before it.
// A label that does not name its slot's event, or two slots of one event, throw.
std::map<int, EventKey> slot_events(const Cell& cell, const Sequence& sequence);

// BENCH TABLES
spice::Table arc_table(const Setup& setup, std::size_t slew_index, const Sequence& sequence = arc_sequence());
spice::Table toggle_table(const Setup& setup, std::size_t slew_index);   // toggle_sequence at every load
spice::Table capacitance_table(const Setup& setup);
spice::Table held_table(const Setup& setup, double slew, double load);
spice::Table data_low_table(const Setup& setup, double slew, double load);   // D moves while CLK is low
spice::Table history_table(const Setup& setup, double slew, double load);    // eight held cycles after a toggle
spice::Table full_rate_table(const Setup& setup, double slew, double load);  // D toggling on every cycle

// The full-rate run's supply energy per clock cycle (J), less the leakage power (W) over the cycle;
// Q must read back toggling on every cycle, else it throws
constexpr int full_rate_cycles = 4;
Stimulus full_rate_stimulus(const Cell& cell);
double full_rate_energy(const Cell& cell, const spice::Values& values, double vdd, double slot, double leakage);

// RESULTS
// Readback of a state: every level must lie within 10% of the rail it names
struct Readback {
  bool ok = true;
  std::string detail;
};
Readback check_levels(const std::map<std::string, double>& volts, const std::map<std::string, bool>& expected, double vdd);

struct ArcPoint {
  const Sequence* sequence = &arc_sequence();
  double slew = 0, load = 0;
  double cell_rise = 0, cell_fall = 0, rise_transition = 0, fall_transition = 0;
  std::vector<Window> windows;        // indexed by slot; slots from 2 on measured
};

// An arc point whose Q does not read back within 10% of the rails it names
class ReadbackError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// An event's energy at the smallest and the largest load of one slew, both from arc_sequence
struct LoadMove {
  std::string key;
  std::size_t row = 0;
  double small = 0, large = 0;        // J
  double move() const;                // |large - small| / |small|; a non-finite figure throws
};
// The step study's energy bound: an event that moves this much or more between the ends of the
// load axis stays on the grid
constexpr double load_move_bound = 2e-3;
bool stays_on_grid(const LoadMove& move);

// Events booked from one load per slew unless they move, and those always booked over the grid
const std::vector<std::string>& one_load_events();
const std::vector<std::string>& grid_only_events();

// Which events stay on the grid after the moves; full is set when one of them is not in
// toggle_sequence, and the grid then runs arc_sequence
struct GridPlan {
  std::set<std::string> events;
  bool full = false;
};
GridPlan grid_plan(const std::vector<LoadMove>& moves);

struct Capacitance {
  double rise = 0, fall = 0;          // F, the largest over the side states
  std::vector<double> rise_samples, fall_samples;
};

struct Result {
  std::vector<double> slews, loads;   // s, F
  std::vector<std::string> added_slews;   // notes on index points added past the kit's grid
  double slot = 0;                    // s, the arc bench's slot, chosen at the slowest slew and largest load
  std::vector<std::string> slot_notes;   // why each shorter slot of the ladder was turned down
  Keyed<TimingKey, TimingTables> timing;
  Keyed<EventKey, std::vector<double>> energies;            // J per slew, median over loads or at one load
  Keyed<EventKey, Grid> output_energies;                    // E_t per Q edge, J, as the paper defines it
  std::map<std::string, EventKey> labels;                   // the paper's names of the events
  Keyed<PowerKey, PowerTables> power;                       // Liberty's internal power, J
  std::map<int, double> slot_leakage;                       // W, median over the grid per slot of its sequence
  std::map<int, double> event_leakage;                      // W, median over the one-load runs per slot
  std::vector<LoadMove> load_moves;                         // events measured at both ends of the load axis
  std::set<std::string> grid_events;                        // events booked over the grid besides e_t and f_t
  bool full_grid = false;                                   // the grid ran arc_sequence, because a moving event is not in toggle_sequence
  Keyed<std::string, LeakageState> leakage;                 // by state
  double cell_leakage = 0;
  Keyed<std::string, Capacitance> capacitance;              // by input pin
  spice::RunFigures run;
  std::map<std::string, spice::RunFigures> benches;        // the run split by bench: slot, toggle, one load, ends, ...

  // An event by the paper's name: per slew, or over the grid for the output events
  const std::vector<double>& energy(const std::string& label) const;
  const Grid& output_energy(const std::string& label) const;
};

// The slew index added past the grid where a measured transition passes its last one: 5% above the
// widest transition, rounded up to 0.1 ns
double added_slew(double widest);

// Chooses the arc bench's slot first (choose_slot at the grid's slowest slew and largest load).
// Throws with every failing table's message; no value is kept from a failed run
Result characterise(const Setup& setup, const spice::PoolOptions& options);

// Energy per cycle at one arc point as the written Liberty sums it (J): the clock-only cycle is r_h + f_h,
// and a cycle in which Q toggles adds the Q arc (rise and fall averaged), the D edge (averaged) and
// CL VDD^2 / 2 of switching
struct CycleEnergy {
  double rise_held = 0, fall_held = 0, output = 0, data = 0, switching = 0;
  double clock() const { return rise_held + fall_held; }
  double toggle() const { return clock() + output + data + switching; }
};
CycleEnergy cycle_energy(const ArcPoint& point, const std::map<int, double>& slot_leakage, double vdd, double slot);

// Slots whose supply current has not settled before the next edge: the end current above the
// quietest slot's, carried on for 1 ns, would add more than 0.1% of the largest slot charge. Empty
// when every slot has settled.
std::string unsettled_slots(const ArcPoint& point);

// The slot ladder of a corner, a fixed number of rungs; 8 ns serves 1.8 V
const std::vector<double>& slot_ladder();

// Why an arc point is not usable at its slot: Q not read back, or the supply current not settled
// before the next edge; empty when it is. A missing or garbled value throws, as in arc_point.
std::string slot_problem(const spice::Values& values, const std::vector<std::optional<bool>>& expected_q, double slew,
                         double load, double vdd);

// Why one rung of the ladder turned an arc point down: the slot is shorter than the input ramp, Q
// does not read back, or the supply current has not settled before the next edge
struct RungProblem {
  enum class Cause { ramp, readback, unsettled };
  Cause cause = Cause::unsettled;
  double slot = 0, slew = 0, load = 0;              // s, s, F
  std::string detail;
};
// slot_problem with its cause; empty where the point is usable
std::optional<RungProblem> rung_problem(const spice::Values& values, const std::vector<std::optional<bool>>& expected_q,
                                        double slot, double slew, double load, double vdd);
// The failure of a point that settles at no rung, from the rungs' problems in ladder order
std::string ladder_failure(const std::string& cell, const Corner& corner, const std::vector<RungProblem>& rungs);

// A rung shorter than the point's input ramp, which the ladder passes over; empty when the ramp fits
std::optional<RungProblem> ramp_problem(const Setup& setup, double slew, double load, double slot);

// The slot run at one rung of the ladder: arc_sequence at one point
spice::Table slot_table(const Setup& setup, double slew, double load, double slot);

// The shortest rung of the ladder at which the arc bench settles at one (slew, load) point, each rung
// one session; every rejected rung adds a line to notes, and a point that settles at no rung throws.
// A corner's slot comes from its slowest slew and largest load.
double choose_slot(const Setup& setup, double slew, double load, const spice::PoolOptions& options,
                   std::vector<std::string>* notes = nullptr, spice::RunFigures* figures = nullptr,
                   spice::Values* chosen = nullptr);   // the point's values at the chosen slot

// One slot's event energy at one point, as book_energies and cycle_energy book it
double slot_energy(const ArcPoint& point, int k, const std::map<int, double>& slot_leakage, double vdd, double slot);

// Median leakage per slot over the given points, as book_energies takes it over the grid
std::map<int, double> slot_leakage(const std::vector<ArcPoint>& points, double vdd);

// Pieces of characterise, exposed for tests
ArcPoint arc_point(const spice::Values& values, const std::vector<std::optional<bool>>& expected_q, double slew,
                   double load, double vdd);
ArcPoint arc_point(const spice::Values& values, const std::vector<std::optional<bool>>& expected_q, double slew,
                   double load, double vdd, const Sequence& sequence);
// The energy booking over event keys: both clock groups hold the held rise and fall, the mean over
// the stored values; the data pin holds its edge with the clock high; the output arc holds E_t less
// the held rise plus the master's flip before it and the history it leaves on the next fall, less
// what is booked as switching
Keyed<PowerKey, PowerTables> book_power(const Cell& cell, double vdd, const std::vector<double>& loads,
                                        const Keyed<EventKey, std::vector<double>>& energies,
                                        const Keyed<EventKey, Grid>& output_energies);
// Books every event from the grid's medians over the loads (the grid then runs arc_sequence)
void book_energies(const Setup& setup, const std::vector<std::vector<ArcPoint>>& grid, Result& result);
// Books e_t, f_t and the events in `on_grid` from the grid's medians over the loads, and every
// other event from the row's one-load point of arc_sequence
void book_energies(const Setup& setup, const std::vector<std::vector<ArcPoint>>& grid,
                   const std::vector<ArcPoint>& one_load, const std::set<std::string>& on_grid, Result& result);

}  // namespace zeflop::cell

#pragma once

#include <string>
#include <vector>

namespace zeflop::cell {

// One event window as ngspice measured it
struct Window {
  double q_switch = 0.0;   // charge the supply delivered over the window (C)
  double i_end = 0.0;      // supply current at the window's end (A)
};

enum class Output { none, rises, falls };

double median(std::vector<double> values);   // throws on an empty or non-finite input

// Median leakage power over every point of the grid for one event
double leakage_power(const std::vector<Window>& windows, double vdd);

// Event energy as the paper on accelerated multi-bit flip-flop characterisation defines it
// (section III): supply energy less median leakage over the window, less the energy stored on
// the load when the output rises
double event_energy(const Window& window, double vdd, double p_leak, double duration, double load, Output output);

// What Liberty holds for an output event. OpenSTA and signoff book CL VDD^2 / 2 as switching
// energy on every output transition; the rising event already has it taken off, so only a
// falling output loses it here, and rise plus fall is the supply energy less CL VDD^2
// (the kit's switching_power_split_model)
double liberty_energy(double event, double vdd, double load, Output output);

// Power at toggle rate a from the toggling and the clock-only power (thesis appendix D.3)
double blend(double a, double p_toggle, double p_clk);

}  // namespace zeflop::cell

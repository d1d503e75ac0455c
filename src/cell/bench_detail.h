#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell/bench.h"

namespace zeflop::cell::detail {

std::string num(double value);
std::string lower(std::string text);
const Pin& pin_of_role(const Cell& cell, const std::string& role);   // the first pin with the role; none throws
std::map<std::string, std::string> common_vars(const Setup& setup);
double value(const spice::Values& values, const std::string& name);
std::string table_name(const Setup& setup, const std::string& bench);

// WINDOWED SEQUENCES
const std::string& data_pin(const Cell& cell);   // the pin with the role data
// A clock of one slot a half period, rising at per, 3 per, 5 per and so on, with no edge at or past
// the stop time, where a PWL corner leaves a find at the stop out of the run's interval
std::vector<Step> periodic_clock(const Cell& cell, int slots);
// The clock's steps with the data pin's, both starting low unless the data start is given
Stimulus with_data(std::vector<Step> clock, const Cell& cell, std::vector<Step> data, const std::string& start);
// The held, data_low, history and full_rate benches: slot edges t1, t2, ... and their last
// nanoseconds t1_tail, t2_tail, ... for the deck's integ and avg measures
spice::Table sequence_table(const Setup& setup, const std::string& bench, double slew, double load, int slots,
                            const Stimulus& stimulus);

}  // namespace zeflop::cell::detail

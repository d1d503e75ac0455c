#pragma once

#include <map>
#include <string>

#include "cell/bench.h"

namespace zeflop::cell::detail {

std::string num(double value);
std::string lower(std::string text);
std::map<std::string, std::string> common_vars(const Setup& setup);
double value(const spice::Values& values, const std::string& name);
std::string table_name(const Setup& setup, const std::string& bench);

}  // namespace zeflop::cell::detail

#pragma once

#include <map>
#include <string>

#include "cell/bench.h"

namespace support {

// A point of a sequence whose every slot delivers the given charge unless its key is named, with
// no end current; the booked energy of a slot is then its charge times VDD, less CL VDD^2 / 2 on
// e_t.rise
inline zeflop::cell::ArcPoint flat_point(const zeflop::cell::Sequence& sequence, double load, double charge,
                                         const std::map<std::string, double>& keyed = {}) {
  zeflop::cell::ArcPoint point;
  point.sequence = &sequence;
  point.load = load;
  point.windows.resize(sequence.size());
  for (std::size_t k = 2; k < sequence.size(); ++k) {
    auto found = keyed.find(sequence[k].key);
    point.windows[k] = {found == keyed.end() ? charge : found->second, 0.0};
  }
  return point;
}

}  // namespace support

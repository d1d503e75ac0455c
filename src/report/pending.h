#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace zeflop::report {

struct PendingRow {
  std::string key;      // NAME:CHECK or NAME:CHECK:ITEM
  std::string reason;
};

// Reads signoff/pending; a garbled row, a row with no reason, a missing file or a folder throws
std::vector<PendingRow> read_pending(const std::filesystem::path& path);

// An accuracy gate never stands on the list: signoff's kit median (CHECK reference) and the
// project's own gates (zeflop:gate:...)
bool is_gate(const PendingRow& row);

}  // namespace zeflop::report

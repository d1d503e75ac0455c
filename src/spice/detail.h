#pragma once

#include <cstddef>
#include <map>
#include <string>

#include "spice/engine.h"

namespace zeflop::spice {

// Content hashes of included files, kept for one batch of tables
using FileHashes = std::map<std::string, std::string>;

std::string cache_key(const std::string& deck_text, const fs::path& deck_dir, FileHashes& hashes);

// Lines of the .control block that start a tran analysis
std::size_t count_transients(const std::string& deck_text);

}  // namespace zeflop::spice

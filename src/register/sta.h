#pragma once

#include <array>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "register/register.h"

namespace zeflop::shift_register {

namespace fs = std::filesystem;

// OPENSTA SESSIONS
// Each session is sta on a generated settings file that sets the zeflop array and sources a
// script of sta/; its output is kept beside the settings as SESSION.log
struct StaSettings {
  fs::path liberty;              // the written Liberty, the only one read
  fs::path verilog, spef, sdf;   // sdf: written by a power session, read by the SDF session
  double period = 0;             // ns
  double clock_rise = 0, clock_fall = 0, data_rise = 0, data_fall = 0;   // ns
  double activity = 0;           // D's transitions per clock period
  double output_load = 0;        // library units, set_load -pin_load on FF3.Q's port
};

std::string settings_tcl(const StaSettings& settings, const fs::path& script);

struct InstancePower {
  double internal = 0, switching = 0, leakage = 0;   // W
  double total() const { return internal + switching + leakage; }
};

struct StaLink {
  std::string instance, cell, library, file;
};

struct StaLibrary {
  std::string name, file;
};

struct StaPath {
  double arrival = 0;        // ns, at the flop's D
  double wire = 0;           // ns, from the launching Q to that D
  double clock_slew = 0;     // ns, at the launching CK
};

struct StaReport {
  std::map<std::string, InstancePower> power;                  // by instance
  std::array<StaPath, flop_count - 1> rise{}, fall{};          // paths to FF1.D, FF2.D, FF3.D
  std::array<double, flop_count> data_rise{}, data_fall{};    // ns, slews at each flop's D
  std::array<double, flop_count> load{};                       // pF, each flop's Q net, the larger of rise and fall
  std::vector<StaLink> links;
  std::vector<StaLibrary> libraries;                           // every library the session read
  int unannotated = -1, partially_unannotated = -1;            // drivers without parasitics
  int sdf_not_annotated = -1;                                  // arcs the SDF left unannotated
};

// Sections a session's output must hold; a warning or error line, a missing section or a
// garbled line throws with the line
StaReport parse_sta_output(const std::string& text, const std::vector<std::string>& sections);

// Runs one session in folder and parses its output
StaReport run_sta(const std::string& session, const StaSettings& settings, const fs::path& script, const fs::path& folder,
                  const std::vector<std::string>& sections);

}  // namespace zeflop::shift_register

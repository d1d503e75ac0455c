#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace zeflop::spice {

namespace fs = std::filesystem;

// One point of a table: the values its per-point block substitutes
using Point = std::map<std::string, std::string>;

// One table: a deck template rendered once, with its per-point block repeated
struct Table {
  std::string name;                          // e.g. "dfxtp_1.tt_025C_1v80.arc"
  fs::path deck_template;                    // decks/*.sp
  std::map<std::string, std::string> vars;   // {{key}} substitutions for the whole deck
  std::vector<Point> points;                 // per-point {{key}} substitutions
  std::vector<std::string> results;          // names every point must print
};

using Values = std::map<std::string, double>;

struct TableResult {
  bool ok = false;
  bool cache_hit = false;
  std::vector<Values> points;                // one per point, only when ok
  std::string error;                         // deck path, reason and log tail when not ok
  fs::path deck_path;
  fs::path log_path;
  double analysis_seconds = 0.0;             // ngspice's own analysis time, summed over the session
  std::size_t transients = 0;                // tran analyses run in the session
};

// Deck rendering
std::string render(const std::string& text, const std::map<std::string, std::string>& vars);
std::string render_table(const Table& table);

// Files a deck pulls in through .include and .lib, followed recursively
std::vector<fs::path> included_files(const std::string& deck_text, const fs::path& deck_dir);

// Result parsing: lines "zeflop_point N" open point N, "NAME = VALUE" lines follow
struct ParsedLog {
  std::vector<Values> points;
  std::vector<std::string> point_errors;     // empty string where the point is clean
  std::vector<std::string> global_errors;
  double analysis_seconds = 0.0;             // sum of the "Total analysis time (seconds) = X" lines
};
ParsedLog parse_log(const std::string& log_text, std::size_t npoints);

// Cache
std::string sha256_hex(const std::string& data);
std::string ngspice_version();
std::string cache_key(const std::string& deck_text, const fs::path& deck_dir);

class Cache {
 public:
  explicit Cache(fs::path dir);
  std::optional<std::vector<Values>> load(const std::string& key) const;
  void store(const std::string& key, const std::vector<Values>& points) const;

 private:
  fs::path dir_;
};

// One ngspice session in its own run folder
TableResult run_session(const Table& table, const std::string& deck_text, const fs::path& run_dir);

// Worker pool
struct PoolOptions {
  int jobs = 0;                              // 0: the number of cores
  fs::path build_dir = "build";
  bool progress = true;
};

std::vector<TableResult> run_tables(const std::vector<Table>& tables, const PoolOptions& options);

// Figures of the sessions behind a result
struct RunFigures {
  std::size_t tables = 0, cache_hits = 0, transients = 0;
  double analysis_seconds = 0, wall_seconds = 0;

  // Counts the tables and returns the error text of those that failed, empty when none did
  std::string add(const std::vector<TableResult>& results);
};

}  // namespace zeflop::spice

#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace zeflop::spice {

namespace fs = std::filesystem;

// Points of one ngspice session: a table is split into sessions of this many points (the last
// holds the rest) whatever --jobs says, so that decks and cache keys never depend on the pool.
// Four, because a session's model load costs about as much as one arc point (4.2 s and 4.3 s for
// dfxtp_1 at tt_025C_1v80), so splitting a 7-point arc table as 4 and 3 costs one model load more,
// and a schedule worked out from those costs finishes the dfxtp_1 tables within 2% as soon on 2
// workers, 5% sooner on 4, 25% on 6 and 7% on 8, where whole tables left 6 workers running 2 in
// their second round.
constexpr std::size_t session_points = 4;

// Version of the log checks, held in every cache key; raised whenever the checks get stricter or
// the entries change form, so that an entry written under looser checks is never served
constexpr int log_checks_version = 3;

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
  bool cache_hit = false;                    // every session came from the cache
  std::vector<Values> points;                // one per point, only when ok
  std::string error;                         // deck path, reason and log tail when not ok
  fs::path deck_path;                        // of the first session that failed, else of the last one run
  fs::path log_path;
  std::size_t sessions = 0;
  std::size_t session_hits = 0;              // sessions served from the cache
  double cpu_seconds = 0.0;                  // user plus system CPU of the ngspice processes run
  std::size_t transients = 0;                // tran analyses run in those processes
};

// Deck rendering. render_table fails when a meas tran of a point reads past the stop time of the
// tran before it (at=, to=, from=, td=), which ngspice would clip without a word.
std::string render(const std::string& text, const std::map<std::string, std::string>& vars);
std::string render_table(const Table& table);

// The deck with an echo of its cache key as the first line of its .control block
std::string stamp_key(const std::string& deck_text, const std::string& key);

// Sessions of a table: session_points points each, the last holding the rest
std::vector<Table> split_table(const Table& table);

// Files a deck pulls in through .include and .lib, followed recursively
std::vector<fs::path> included_files(const std::string& deck_text, const fs::path& deck_dir);

// Result parsing: the line "zeflop_key KEY" must come once, before every point; lines
// "zeflop_point N" open point N, "NAME = VALUE" lines follow
struct ParsedLog {
  std::vector<Values> points;
  std::vector<std::string> point_errors;     // empty string where the point is clean
  std::vector<std::string> global_errors;
};
ParsedLog parse_log(const std::string& log_text, std::size_t npoints, const std::string& key);

// Cache
std::string sha256_hex(const std::string& data);
std::string ngspice_version();
std::string cache_key(const std::string& deck_text, const fs::path& deck_dir, int checks = log_checks_version);

// An entry holds its point count, the SHA-256 of its key, a newline and its value lines, and those lines
struct CacheLookup {
  enum class State { miss, hit, bad } state = State::miss;
  std::vector<Values> points;                // one per point, when a hit
  std::string problem;                       // why the entry is bad
};

class Cache {
 public:
  explicit Cache(fs::path dir);
  CacheLookup load(const std::string& key, std::size_t npoints) const;
  void store(const std::string& key, const std::vector<Values>& points) const;
  void remove(const std::string& key) const;
  fs::path entry_path(const std::string& key) const;

 private:
  fs::path dir_;
};

// One ngspice session in its own run folder, on a deck stamped with its key; errors number the
// points from first_point, the table's index of the session's first point
TableResult run_session(const Table& table, const std::string& deck_text, const std::string& key,
                        const fs::path& run_dir, std::size_t first_point = 0);

// Worker pool

// Cores zeflop may run on: the count of its CPU affinity, not the machine's
std::size_t allowed_cores();

struct PoolOptions {
  int jobs = 0;                              // 0: allowed_cores()
  fs::path build_dir = "build";
  bool progress = true;
};

std::vector<TableResult> run_tables(const std::vector<Table>& tables, const PoolOptions& options);

// Figures of the sessions behind a result
struct RunFigures {
  std::size_t tables = 0, sessions = 0, cache_hits = 0, transients = 0;   // cache_hits counts sessions
  double cpu_seconds = 0, wall_seconds = 0;    // cpu_seconds: ngspice processes, user plus system

  // Counts the tables and returns the error text of those that failed, empty when none did
  std::string add(const std::vector<TableResult>& results);
  void add_figures(const RunFigures& other);   // counts and CPU, not wall time
};

}  // namespace zeflop::spice

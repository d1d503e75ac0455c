#include <sched.h>
#include <stdlib.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cstdio>
#include <cstring>
#include <mutex>
#include <stdexcept>
#include <thread>

#include "spice/detail.h"
#include "spice/engine.h"
#include "spice/process.h"

namespace zeflop::spice {

namespace {

class Progress {
 public:
  Progress(std::size_t total, bool enabled)
      : total_(total), enabled_(enabled && total > 0), terminal_(::isatty(STDERR_FILENO) != 0) {}

  void done(bool hit) {
    std::lock_guard<std::mutex> lock(mutex_);
    ++done_;
    if (hit) ++hits_;
    show();
  }

  void failure(const std::string& error) {
    std::lock_guard<std::mutex> lock(mutex_);
    if (shown_ && terminal_) std::fputc('\n', stderr);
    shown_ = false;
    std::fputs(error.c_str(), stderr);
    if (error.empty() || error.back() != '\n') std::fputc('\n', stderr);
    std::fflush(stderr);
  }

  void finish() {
    std::lock_guard<std::mutex> lock(mutex_);
    if (shown_ && terminal_) std::fputc('\n', stderr);
    shown_ = false;
    std::fflush(stderr);
  }

 private:
  void show() {
    if (!enabled_) return;
    std::fprintf(stderr, "%ssessions %zu/%zu done, %zu cache hits%s", terminal_ ? "\r" : "", done_, total_, hits_,
                 terminal_ ? "" : "\n");
    std::fflush(stderr);
    shown_ = true;
  }

  std::mutex mutex_;
  std::size_t total_;
  std::size_t done_ = 0;
  std::size_t hits_ = 0;
  bool enabled_;
  bool terminal_;
  bool shown_ = false;
};

// A run folder of its own for every session, so that commands sharing a build folder, or cluster
// tasks with equal process numbers, never meet
fs::path unique_folder(const fs::path& runs, const std::string& name) {
  fs::create_directories(runs);
  std::string pattern = (runs / (name + ".XXXXXX")).string();
  std::vector<char> text(pattern.begin(), pattern.end());
  text.push_back('\0');
  if (::mkdtemp(text.data()) == nullptr) throw std::runtime_error("cannot create a run folder under " + runs.string());
  return fs::path(text.data());
}

bool valid_folder_name(const std::string& name) {
  return !name.empty() && name != "." && name != ".." && name.find('/') == std::string::npos;
}

std::string lacking(const Table& table, const std::vector<Values>& points) {
  for (std::size_t index = 0; index < points.size(); ++index) {
    for (const std::string& name : table.results) {
      if (points[index].count(name) == 0) return "it lacks " + name + " at point " + std::to_string(index);
    }
  }
  return "";
}

struct Session {
  std::size_t table = 0;
  std::size_t first = 0;                     // the table's index of its first point
  Table part;
  std::string deck;                          // stamped with its key
  std::string key;
  TableResult result;
};

std::string points_text(const Session& session) {
  std::size_t count = session.part.points.size();
  if (count <= 1) return "point " + std::to_string(session.first);
  return "points " + std::to_string(session.first) + " to " + std::to_string(session.first + count - 1);
}

}  // namespace

std::size_t allowed_cores() {
  cpu_set_t set;
  CPU_ZERO(&set);
  if (::sched_getaffinity(0, sizeof set, &set) != 0) {
    throw std::runtime_error(std::string("cannot read the CPU affinity: ") + std::strerror(errno));
  }
  return std::size_t(CPU_COUNT(&set));
}

std::vector<TableResult> run_tables(const std::vector<Table>& tables, const PoolOptions& options) {
  if (options.jobs < 0) throw std::invalid_argument("jobs must not be negative");
  std::vector<TableResult> results(tables.size());
  std::vector<std::string> plan_errors(tables.size());
  std::vector<Session> sessions;
  Cache cache(options.build_dir / "cache");

  // SESSIONS OF EVERY TABLE
  FileHashes hashes;
  for (std::size_t index = 0; index < tables.size(); ++index) {
    const Table& table = tables[index];
    std::vector<Session> planned;
    try {
      if (!valid_folder_name(table.name)) throw std::runtime_error("the name cannot be used as a folder name");
      std::size_t first = 0;
      for (Table& part : split_table(table)) {
        Session session;
        session.table = index;
        session.first = first;
        first += part.points.size();
        std::string deck = render_table(part);
        session.key = cache_key(deck, table.deck_template.parent_path(), hashes);
        session.deck = stamp_key(deck, session.key);
        session.part = std::move(part);
        planned.push_back(std::move(session));
      }
    } catch (const std::exception& error) {
      plan_errors[index] = "table " + table.name + ": " + error.what();
      continue;
    }
    for (Session& session : planned) sessions.push_back(std::move(session));
  }

  Progress progress(sessions.size(), options.progress);
  for (const std::string& error : plan_errors) {
    if (!error.empty()) progress.failure(error);
  }

  // CACHE
  std::vector<std::size_t> misses;
  for (std::size_t slot = 0; slot < sessions.size(); ++slot) {
    Session& session = sessions[slot];
    const Table& table = tables[session.table];
    TableResult& result = session.result;
    try {
      CacheLookup lookup = cache.load(session.key, session.part.points.size());
      if (lookup.state == CacheLookup::State::hit) {
        std::string problem = lacking(session.part, lookup.points);
        if (problem.empty()) {
          result.ok = true;
          result.cache_hit = true;
          result.points = std::move(lookup.points);
          progress.done(true);
          continue;
        }
        lookup.state = CacheLookup::State::bad;
        lookup.problem = problem;
      }
      if (lookup.state == CacheLookup::State::bad) {
        cache.remove(session.key);
        progress.failure("cache entry " + cache.entry_path(session.key).string() + " of table " + table.name + ", " +
                         points_text(session) + ", is removed, because " + lookup.problem +
                         "; the session is simulated again");
      }
      misses.push_back(slot);
    } catch (const std::exception& error) {
      result.error = "table " + table.name + ", " + points_text(session) + ": " + error.what();
      progress.failure(result.error);
      progress.done(false);
    }
  }

  // SIMULATE
  std::size_t workers = options.jobs > 0 ? std::size_t(options.jobs) : allowed_cores();
  workers = std::max<std::size_t>(1, std::min(workers, misses.size()));
  std::atomic<std::size_t> next{0};
  auto work = [&]() {
    while (true) {
      std::size_t slot = next++;
      if (slot >= misses.size()) return;
      Session& session = sessions[misses[slot]];
      TableResult result;
      fs::path folder;
      try {
        // After a signal a queued session gets no run folder: the guard throws once zeflop is
        // interrupted, and the handler waits for it while the folder is made
        {
          InterruptGuard guard;
          folder = unique_folder(options.build_dir / "runs", session.part.name);
        }
        result = run_session(session.part, session.deck, session.key, folder, session.first);
      } catch (const std::exception& error) {
        result = TableResult();
        result.error = "table " + session.part.name + ": " + error.what();
      }
      // A failed session keeps its folder, whose deck and log the error names
      if (result.ok) {
        std::error_code ignored;
        fs::remove_all(folder, ignored);
        try {
          cache.store(session.key, result.points);
        } catch (const std::exception& error) {
          progress.failure("warning: table " + session.part.name + " was not cached: " + error.what());
        }
      } else {
        progress.failure(result.error);
      }
      session.result = std::move(result);
      progress.done(false);
    }
  };

  if (!misses.empty()) {
    std::vector<std::thread> pool;
    for (std::size_t worker = 0; worker < workers; ++worker) pool.emplace_back(work);
    for (std::thread& thread : pool) thread.join();
  }
  progress.finish();

  // ONE RESULT PER TABLE, IN POINT ORDER
  for (std::size_t index = 0; index < tables.size(); ++index) {
    if (!plan_errors[index].empty()) results[index].error = plan_errors[index];
  }
  std::vector<bool> failed(tables.size(), false);
  for (Session& session : sessions) {
    TableResult& joined = results[session.table];
    const TableResult& part = session.result;
    joined.sessions += 1;
    joined.session_hits += part.cache_hit;
    joined.cpu_seconds += part.cpu_seconds;
    joined.transients += part.transients;
    if (!part.ok) {
      if (!failed[session.table]) {
        joined.deck_path = part.deck_path;
        joined.log_path = part.log_path;
      }
      failed[session.table] = true;
      joined.error += part.error;
      if (!joined.error.empty() && joined.error.back() != '\n') joined.error += '\n';
      continue;
    }
    if (!part.cache_hit && !failed[session.table]) {
      joined.deck_path = part.deck_path;
      joined.log_path = part.log_path;
    }
    for (const Values& values : part.points) joined.points.push_back(values);
  }
  for (std::size_t index = 0; index < tables.size(); ++index) {
    TableResult& joined = results[index];
    joined.ok = plan_errors[index].empty() && !failed[index] && joined.sessions > 0;
    joined.cache_hit = joined.ok && joined.session_hits == joined.sessions;
    if (!joined.ok) {
      joined.points.clear();
      if (joined.error.empty()) joined.error = "table " + tables[index].name + ": no session ran";
      while (!joined.error.empty() && joined.error.back() == '\n') joined.error.pop_back();
    }
  }
  return results;
}

std::string RunFigures::add(const std::vector<TableResult>& results) {
  std::string errors;
  for (const auto& result : results) {
    tables += 1;
    sessions += result.sessions;
    cache_hits += result.session_hits;
    transients += result.transients;
    cpu_seconds += result.cpu_seconds;
    if (!result.ok) errors += result.error + "\n";
  }
  return errors;
}

void RunFigures::add_figures(const RunFigures& other) {
  tables += other.tables;
  sessions += other.sessions;
  cache_hits += other.cache_hits;
  transients += other.transients;
  cpu_seconds += other.cpu_seconds;
}

}  // namespace zeflop::spice

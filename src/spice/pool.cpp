#include <stdlib.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cstdio>
#include <mutex>
#include <stdexcept>
#include <thread>

#include "spice/detail.h"
#include "spice/engine.h"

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
    std::fprintf(stderr, "%stables %zu/%zu done, %zu cache hits%s", terminal_ ? "\r" : "", done_, total_, hits_,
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

// A cache entry holds no line for a point without values, so short entries are padded
std::string check_hit(const Table& table, std::vector<Values>& points) {
  if (points.size() > table.points.size()) return "cache entry has more points than the table";
  points.resize(table.points.size());
  for (std::size_t index = 0; index < points.size(); ++index) {
    for (const std::string& name : table.results) {
      if (points[index].count(name) == 0) {
        return "cache entry lacks " + name + " at point " + std::to_string(index);
      }
    }
  }
  return "";
}

}  // namespace

std::vector<TableResult> run_tables(const std::vector<Table>& tables, const PoolOptions& options) {
  if (options.jobs < 0) throw std::invalid_argument("jobs must not be negative");
  std::vector<TableResult> results(tables.size());
  std::vector<std::string> decks(tables.size());
  std::vector<std::string> keys(tables.size());
  std::vector<std::size_t> misses;
  Cache cache(options.build_dir / "cache");
  Progress progress(tables.size(), options.progress);

  auto fail = [&](std::size_t index, const std::string& reason) {
    results[index] = TableResult();
    results[index].error = "table " + tables[index].name + ": " + reason;
    progress.failure(results[index].error);
    progress.done(false);
  };

  // RENDER AND LOOK UP
  FileHashes hashes;
  for (std::size_t index = 0; index < tables.size(); ++index) {
    const Table& table = tables[index];
    try {
      if (!valid_folder_name(table.name)) {
        fail(index, "the name cannot be used as a folder name");
        continue;
      }
      decks[index] = render_table(table);
      keys[index] = cache_key(decks[index], table.deck_template.parent_path(), hashes);
      std::optional<std::vector<Values>> hit = cache.load(keys[index]);
      if (!hit) {
        misses.push_back(index);
        continue;
      }
      std::string problem = check_hit(table, *hit);
      if (!problem.empty()) {
        fail(index, problem + " (" + keys[index] + ")");
        continue;
      }
      results[index].ok = true;
      results[index].cache_hit = true;
      results[index].points = std::move(*hit);
      progress.done(true);
    } catch (const std::exception& error) {
      fail(index, error.what());
    }
  }

  // SIMULATE
  std::size_t workers = options.jobs > 0 ? std::size_t(options.jobs) : std::thread::hardware_concurrency();
  workers = std::max<std::size_t>(1, std::min(workers, misses.size()));
  std::atomic<std::size_t> next{0};
  auto work = [&]() {
    while (true) {
      std::size_t slot = next++;
      if (slot >= misses.size()) return;
      std::size_t index = misses[slot];
      const Table& table = tables[index];
      TableResult result;
      fs::path folder;
      try {
        folder = unique_folder(options.build_dir / "runs", table.name);
        result = run_session(table, decks[index], folder);
      } catch (const std::exception& error) {
        result = TableResult();
        result.error = "table " + table.name + ": " + error.what();
      }
      // A failed session keeps its folder, whose deck and log the error names
      if (result.ok) {
        std::error_code ignored;
        fs::remove_all(folder, ignored);
      }
      if (result.ok) {
        try {
          cache.store(keys[index], result.points);
        } catch (const std::exception& error) {
          progress.failure("warning: table " + table.name + " was not cached: " + error.what());
        }
      } else {
        progress.failure(result.error);
      }
      results[index] = std::move(result);
      progress.done(false);
    }
  };

  if (!misses.empty()) {
    std::vector<std::thread> pool;
    for (std::size_t worker = 0; worker < workers; ++worker) pool.emplace_back(work);
    for (std::thread& thread : pool) thread.join();
  }
  progress.finish();
  return results;
}

std::string RunFigures::add(const std::vector<TableResult>& results) {
  std::string errors;
  for (const auto& result : results) {
    tables += 1;
    cache_hits += result.cache_hit;
    transients += result.transients;
    analysis_seconds += result.analysis_seconds;
    if (!result.ok) errors += result.error + "\n";
  }
  return errors;
}

}  // namespace zeflop::spice

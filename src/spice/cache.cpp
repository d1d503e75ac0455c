#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

#include "spice/detail.h"
#include "spice/engine.h"
#include "spice/process.h"
#include "spice/sha256.h"

namespace zeflop::spice {

namespace {

std::string read_file(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string lower(std::string text) {
  for (char& c : text) c = char(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// Next word of a line, or a quoted string without its quotes
bool next_word(const std::string& line, std::size_t& pos, std::string& word) {
  while (pos < line.size() && std::isspace(static_cast<unsigned char>(line[pos]))) ++pos;
  if (pos >= line.size()) return false;
  char quote = line[pos];
  if (quote == '"' || quote == '\'') {
    std::size_t close = line.find(quote, pos + 1);
    if (close == std::string::npos) close = line.size();
    word = line.substr(pos + 1, close - pos - 1);
    pos = std::min(close + 1, line.size());
    return true;
  }
  std::size_t start = pos;
  while (pos < line.size() && !std::isspace(static_cast<unsigned char>(line[pos]))) ++pos;
  word = line.substr(start, pos - start);
  return true;
}

// Files named by the .include and .lib lines of one text, resolved against dir. ngspice ends an
// unquoted path at a space, so a line with words past its path and section is refused whole.
std::vector<fs::path> direct_includes(const std::string& text, const fs::path& dir, const std::string& where) {
  std::vector<fs::path> found;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    std::size_t pos = 0;
    std::string directive, name, section;
    if (!next_word(line, pos, directive)) continue;
    directive = lower(directive);
    bool include = directive == ".include" || directive == ".inc";
    bool library = directive == ".lib";
    if (!include && !library) continue;
    if (!next_word(line, pos, name) || name.empty()) continue;

    // A .lib line with a single word opens a section of a library file
    if (library && !next_word(line, pos, section)) continue;
    std::string rest;
    if (next_word(line, pos, rest) && rest[0] != '$' && rest[0] != ';')
      throw std::runtime_error("the line '" + line + "' in " + where +
                               " names a path with a space, which ngspice cuts at the space");

    fs::path path = name;
    if (path.is_relative()) path = dir / path;
    found.push_back(path.lexically_normal());
  }
  return found;
}

struct IncludeMemo {
  std::uintmax_t size = 0;
  fs::file_time_type time;
  std::vector<fs::path> includes;
};

std::mutex include_mutex;
std::map<std::string, IncludeMemo> include_memo;

std::vector<fs::path> file_includes(const fs::path& path) {
  std::error_code error;
  std::uintmax_t size = fs::file_size(path, error);
  fs::file_time_type time = fs::last_write_time(path, error);
  {
    std::lock_guard<std::mutex> lock(include_mutex);
    auto found = include_memo.find(path.string());
    if (found != include_memo.end() && found->second.size == size && found->second.time == time) {
      return found->second.includes;
    }
  }
  IncludeMemo entry{size, time, direct_includes(read_file(path), path.parent_path(), path.string())};
  std::lock_guard<std::mutex> lock(include_mutex);
  include_memo[path.string()] = entry;
  return entry.includes;
}

std::string file_sha256(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read " + path.string());
  Sha256 hash;
  std::vector<char> buffer(1 << 16);
  while (in) {
    in.read(buffer.data(), std::streamsize(buffer.size()));
    hash.update(buffer.data(), std::size_t(in.gcount()));
  }
  if (in.bad()) throw std::runtime_error("cannot read " + path.string());
  return hash.hex();
}

// Paths under the working folder are hashed relative to it, so that a copy of the project and its
// build (as signoff's fault runs make) finds the same entries; the digests still cover every file
std::string relocatable(const std::string& text) {
  std::string root = fs::current_path().string();
  if (root.size() <= 1) return text;
  root += '/';
  std::string out;
  std::size_t pos = 0;
  for (std::size_t found; (found = text.find(root, pos)) != std::string::npos; pos = found + root.size()) {
    out.append(text, pos, found - pos);
    out += "./";
  }
  out.append(text, pos, std::string::npos);
  return out;
}

std::string key_of(const std::string& deck_text, const fs::path& deck_dir, int checks, FileHashes* hashes) {
  Sha256 hash;
  hash.update("zeflop log checks " + std::to_string(checks) + "\n");
  hash.update(relocatable(deck_text));
  hash.update("\n", 1);
  // The files go in the order of their relocated names: sorted by full path, a project folder that
  // sorts before the kit's folder and a copy that sorts after it would hash them in different orders
  std::vector<std::pair<std::string, fs::path>> files;
  for (const fs::path& file : included_files(deck_text, deck_dir)) files.emplace_back(relocatable(file.string()), file);
  std::sort(files.begin(), files.end());
  for (const auto& [name, file] : files) {
    std::string digest;
    if (hashes != nullptr) {
      auto found = hashes->find(file.string());
      if (found == hashes->end()) found = hashes->emplace(file.string(), file_sha256(file)).first;
      digest = found->second;
    } else {
      digest = file_sha256(file);
    }
    hash.update(name);
    hash.update(" ", 1);
    hash.update(digest);
    hash.update("\n", 1);
  }
  hash.update(ngspice_version());
  return hash.hex();
}

void check_key(const std::string& key) {
  if (key.empty() || key.find_first_of("/\\. \t\n") != std::string::npos) {
    throw std::runtime_error("invalid cache key '" + key + "'");
  }
}

// The digest covers the key the entry is stored under, so that an entry copied under another key
// does not match
std::string entry_digest(const std::string& key, const std::string& values) {
  return sha256_hex(key + "\n" + values);
}

}  // namespace

// INCLUDED FILES

std::vector<fs::path> included_files(const std::string& deck_text, const fs::path& deck_dir) {
  std::set<std::string> seen;
  std::vector<fs::path> files;
  std::vector<std::pair<fs::path, fs::path>> pending;   // file, the file that names it
  for (const fs::path& path : direct_includes(deck_text, deck_dir, "the deck")) pending.emplace_back(path, fs::path());

  while (!pending.empty()) {
    auto [path, parent] = pending.back();
    pending.pop_back();
    if (!seen.insert(path.string()).second) continue;
    std::error_code error;
    if (!fs::is_regular_file(path, error)) {
      std::string where = parent.empty() ? std::string("the deck") : parent.string();
      if (fs::is_directory(path, error))
        throw std::runtime_error("included file " + path.string() + " is a folder (named in " + where + ")");
      if (fs::exists(path, error))
        throw std::runtime_error("included file " + path.string() + " is not a regular file (named in " + where + ")");
      throw std::runtime_error("included file not found: " + path.string() + " (named in " + where + ")");
    }
    files.push_back(path);
    for (const fs::path& child : file_includes(path)) pending.emplace_back(child, path);
  }
  std::sort(files.begin(), files.end());
  return files;
}

// CACHE KEY

std::string ngspice_version() {
  static const std::string version = [] {
    std::optional<fs::path> exe = find_on_path("ngspice");
    if (!exe) throw std::runtime_error("ngspice is not on PATH");
    ProcessResult result = run_process({exe->string(), "--version"}, fs::path(), {}, std::nullopt);
    if (result.exit_code != 0 || result.output.empty()) {
      throw std::runtime_error("ngspice --version failed (" + result.status + ")");
    }
    return result.output;
  }();
  return version;
}

std::string cache_key(const std::string& deck_text, const fs::path& deck_dir, int checks) {
  return key_of(deck_text, deck_dir, checks, nullptr);
}

std::string cache_key(const std::string& deck_text, const fs::path& deck_dir, FileHashes& hashes) {
  return key_of(deck_text, deck_dir, log_checks_version, &hashes);
}

// CACHE ENTRIES

Cache::Cache(fs::path dir) : dir_(std::move(dir)) {}

fs::path Cache::entry_path(const std::string& key) const {
  check_key(key);
  return dir_ / (key + ".txt");
}

CacheLookup Cache::load(const std::string& key, std::size_t npoints) const {
  static const std::regex count_line(R"(^points ([0-9]{1,9})$)");
  static const std::regex digest_line(R"(^sha256 ([0-9a-f]{64})$)");
  fs::path path = entry_path(key);
  CacheLookup lookup;
  std::string text;
  {
    std::ifstream in(path, std::ios::binary);
    if (!in) {
      std::error_code error;
      if (!fs::exists(path, error)) return lookup;
      throw std::runtime_error("cannot read cache entry " + path.string());
    }
    std::ostringstream content;
    content << in.rdbuf();
    if (in.bad()) throw std::runtime_error("cannot read cache entry " + path.string());
    text = content.str();
  }

  auto bad = [&](const std::string& problem) {
    lookup.state = CacheLookup::State::bad;
    lookup.points.clear();
    lookup.problem = problem;
    return lookup;
  };

  // HEADER
  std::smatch match;
  std::size_t count_end = text.find('\n');
  std::string first = text.substr(0, count_end);
  if (count_end == std::string::npos || !std::regex_match(first, match, count_line)) return bad("it has no point count");
  std::size_t count = std::stoul(match[1]);
  std::size_t digest_end = text.find('\n', count_end + 1);
  std::string second = digest_end == std::string::npos ? std::string() : text.substr(count_end + 1, digest_end - count_end - 1);
  if (!std::regex_match(second, match, digest_line)) return bad("it has no digest");
  std::string values = text.substr(digest_end + 1);
  if (entry_digest(key, values) != match[1]) return bad("its key and values do not match its digest");
  if (count != npoints) {
    return bad("it holds " + std::to_string(count) + " points, the session " + std::to_string(npoints));
  }

  // VALUES
  std::vector<Values> points(count);
  std::istringstream lines(values);
  std::string line;
  std::size_t number = 2;
  while (std::getline(lines, line)) {
    ++number;
    std::string garbled = "line " + std::to_string(number) + " is garbled";
    std::istringstream fields(line);
    std::string index_text, name, value_text, extra;
    if (!(fields >> index_text >> name >> value_text) || (fields >> extra)) return bad(garbled);
    if (index_text.empty() || index_text.size() > 9 ||
        index_text.find_first_not_of("0123456789") != std::string::npos) {
      return bad(garbled);
    }
    std::size_t index = std::stoul(index_text);
    char* end = nullptr;
    double value = std::strtod(value_text.c_str(), &end);
    if (end != value_text.c_str() + value_text.size() || !std::isfinite(value)) return bad(garbled);
    if (index >= count) return bad("line " + std::to_string(number) + " names point " + index_text);
    if (!points[index].emplace(name, value).second) return bad("line " + std::to_string(number) + " repeats a value");
  }
  if (!values.empty() && values.back() != '\n') return bad("its last line is unended");
  lookup.state = CacheLookup::State::hit;
  lookup.points = std::move(points);
  return lookup;
}

void Cache::store(const std::string& key, const std::vector<Values>& points) const {
  fs::path path = entry_path(key);
  static std::atomic<unsigned> counter{0};

  // VALUE LINES
  std::string values;
  for (std::size_t index = 0; index < points.size(); ++index) {
    for (const auto& [name, value] : points[index]) {
      if (name.empty() || name.find_first_of(" \t\r\n") != std::string::npos || !std::isfinite(value)) {
        throw std::runtime_error("cannot cache value '" + name + "' of point " + std::to_string(index));
      }
      char text[64];
      std::snprintf(text, sizeof text, "%.17g", value);
      values += std::to_string(index) + ' ' + name + ' ' + text + '\n';
    }
  }
  std::string entry = "points " + std::to_string(points.size()) + "\nsha256 " + entry_digest(key, values) + "\n" + values;

  // WRITE AND RENAME
  // An interrupt waits for the guard, so an entry is either whole under its name or absent
  InterruptGuard guard;
  fs::create_directories(dir_);
  fs::path temporary = dir_ / (key + ".txt.tmp." + std::to_string(::getpid()) + "." + std::to_string(counter++));
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    if (!out) throw std::runtime_error("cannot write cache entry " + temporary.string());
    out << entry;
    out.close();
    if (!out) {
      std::error_code ignored;
      fs::remove(temporary, ignored);
      throw std::runtime_error("cannot write cache entry " + temporary.string());
    }
  }
  std::error_code error;
  fs::rename(temporary, path, error);
  if (error) {
    std::error_code ignored;
    fs::remove(temporary, ignored);
    throw std::runtime_error("cannot rename cache entry " + temporary.string() + ": " + error.message());
  }
}

void Cache::remove(const std::string& key) const {
  fs::path path = entry_path(key);
  std::error_code error;
  fs::remove(path, error);
  if (error) throw std::runtime_error("cannot remove cache entry " + path.string() + ": " + error.message());
}

}  // namespace zeflop::spice

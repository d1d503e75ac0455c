#include <fcntl.h>
#include <unistd.h>

#include <cctype>
#include <cerrno>
#include <cstring>
#include <deque>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "spice/detail.h"
#include "spice/engine.h"
#include "spice/process.h"

namespace zeflop::spice {

namespace {

constexpr std::size_t kLogTailLines = 15;

std::string log_tail(const std::string& text) {
  std::deque<std::string> lines;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    lines.push_back(line);
    if (lines.size() > kLogTailLines) lines.pop_front();
  }
  std::string tail;
  for (const std::string& kept : lines) tail += "  " + kept + "\n";
  return tail;
}

std::string lower_trimmed(const std::string& line) {
  std::size_t first = line.find_first_not_of(" \t\r");
  std::string out = first == std::string::npos ? std::string() : line.substr(first);
  for (char& c : out) c = char(std::tolower(static_cast<unsigned char>(c)));
  return out;
}

}  // namespace

std::size_t count_transients(const std::string& deck_text) {
  std::size_t count = 0;
  bool in_control = false;
  std::istringstream in(deck_text);
  std::string line;
  while (std::getline(in, line)) {
    std::string text = lower_trimmed(line);
    if (text.rfind(".control", 0) == 0) {
      in_control = true;
    } else if (text.rfind(".endc", 0) == 0) {
      in_control = false;
    } else if (in_control && text.size() > 4 && text.rfind("tran", 0) == 0 &&
               std::isspace(static_cast<unsigned char>(text[4]))) {
      ++count;
    }
  }
  return count;
}

TableResult run_session(const Table& table, const std::string& deck_text, const std::string& key,
                        const fs::path& run_dir, std::size_t first_point) {
  TableResult result;
  result.deck_path = run_dir / "deck.sp";
  result.log_path = run_dir / "ngspice.log";
  std::string log_text;

  auto fail = [&](const std::string& reason) {
    result.ok = false;
    result.points.clear();
    result.error = "table " + table.name + ", deck " + result.deck_path.string() + ": " + reason + "\n";
    if (!log_text.empty()) {
      result.error += "last lines of " + result.log_path.string() + ":\n" + log_tail(log_text);
    }
    return result;
  };

  // RUN
  std::optional<fs::path> exe = find_on_path("ngspice");
  if (!exe) return fail("ngspice is not on PATH, so the deck cannot be simulated");

  ProcessResult process;
  try {
    fs::create_directories(run_dir);
    // The deck and the log are created only if absent, so that two sessions sent to one folder
    // never read each other's files: the second one fails
    for (const fs::path& path : {result.deck_path, result.log_path}) {
      int fd = ::open(path.c_str(), O_WRONLY | O_CREAT | O_EXCL | O_CLOEXEC, 0644);
      if (fd < 0) {
        int code = errno;
        return fail("cannot create " + path.string() + " (" + std::strerror(code) + "), so the run folder " +
                    run_dir.string() + " is not this session's alone");
      }
      if (path == result.deck_path) {
        std::size_t written = 0;
        while (written < deck_text.size()) {
          ssize_t count = ::write(fd, deck_text.data() + written, deck_text.size() - written);
          if (count < 0 && errno == EINTR) continue;
          if (count <= 0) break;
          written += std::size_t(count);
        }
        if (::close(fd) != 0 || written != deck_text.size()) return fail("cannot write the deck");
      } else {
        ::close(fd);
      }
    }
    // ngspice writes stdout through a full buffer but stderr at once, so an error line could land
    // in the log before the point marker it follows. stdbuf makes stdout line-buffered.
    std::vector<std::string> argv = {exe->string(), "-b", "deck.sp"};
    if (std::optional<fs::path> stdbuf = find_on_path("stdbuf")) {
      argv.insert(argv.begin(), {stdbuf->string(), "-oL"});
    }
    process = run_process(argv, run_dir, {{"OMP_NUM_THREADS", "1"}}, result.log_path);
    std::ifstream log(result.log_path, std::ios::binary);
    if (!log) return fail("ngspice left no log");
    std::ostringstream text;
    text << log.rdbuf();
    log_text = text.str();
  } catch (const std::exception& error) {
    return fail(error.what());
  }

  // PARSE
  ParsedLog parsed = parse_log(log_text, table.points.size(), key);
  result.cpu_seconds = process.cpu_seconds;
  result.transients = count_transients(deck_text);

  std::string reason;
  if (!parsed.global_errors.empty()) reason = parsed.global_errors.front();
  for (std::size_t index = 0; reason.empty() && index < parsed.point_errors.size(); ++index) {
    if (!parsed.point_errors[index].empty()) {
      reason = "point " + std::to_string(first_point + index) + ": " + parsed.point_errors[index];
    }
  }
  for (std::size_t index = 0; reason.empty() && index < parsed.points.size(); ++index) {
    for (const std::string& name : table.results) {
      if (parsed.points[index].count(name) == 0) {
        reason = "point " + std::to_string(first_point + index) + " printed no " + name;
        break;
      }
    }
  }
  if (process.exit_code != 0) {
    reason = "ngspice ended with " + process.status + (reason.empty() ? "" : ", " + reason);
  }
  if (!reason.empty()) return fail(reason);

  result.ok = true;
  result.points = std::move(parsed.points);
  return result;
}

}  // namespace zeflop::spice

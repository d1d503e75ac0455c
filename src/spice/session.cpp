#include <cctype>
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

TableResult run_session(const Table& table, const std::string& deck_text, const fs::path& run_dir) {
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
    {
      std::ofstream deck(result.deck_path, std::ios::binary | std::ios::trunc);
      deck << deck_text;
      deck.close();
      if (!deck) return fail("cannot write the deck");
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
  ParsedLog parsed = parse_log(log_text, table.points.size());
  result.analysis_seconds = parsed.analysis_seconds;
  result.transients = count_transients(deck_text);

  std::string reason;
  if (!parsed.global_errors.empty()) reason = parsed.global_errors.front();
  for (std::size_t index = 0; reason.empty() && index < parsed.point_errors.size(); ++index) {
    if (!parsed.point_errors[index].empty()) {
      reason = "point " + std::to_string(index) + ": " + parsed.point_errors[index];
    }
  }
  for (std::size_t index = 0; reason.empty() && index < parsed.points.size(); ++index) {
    for (const std::string& name : table.results) {
      if (parsed.points[index].count(name) == 0) {
        reason = "point " + std::to_string(index) + " printed no " + name;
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

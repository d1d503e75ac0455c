#include <gtest/gtest.h>
#include <sched.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "spice/engine.h"
#include "spice/process.h"

namespace fs = std::filesystem;
using namespace zeflop::spice;

namespace {

fs::path source_root() {
#ifdef ZEFLOP_ROOT
  return ZEFLOP_ROOT;
#else
  return fs::current_path();
#endif
}

fs::path case_deck(const std::string& name) {
  fs::path path = source_root() / "tests" / "cases" / name;
  if (!fs::exists(path)) throw std::runtime_error("missing test deck " + path.string());
  return path;
}

class TempDir {
 public:
  TempDir() {
    static std::atomic<int> counter{0};
    path_ = fs::temp_directory_path() /
            ("zeflop_spice_" + std::to_string(::getpid()) + "_" + std::to_string(counter++));
    fs::remove_all(path_);
    fs::create_directories(path_);
  }
  ~TempDir() {
    std::error_code error;
    fs::remove_all(path_, error);
  }
  const fs::path& path() const { return path_; }

 private:
  fs::path path_;
};

void write_file(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path.string());
}

std::string read_file(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

Table rc_table(const std::string& name, const std::string& cap) {
  Table table;
  table.name = name;
  table.deck_template = case_deck("rc_points.sp");
  table.vars = {{"cap", cap}};
  table.points = {{{"r", "1k"}}, {{"r", "2k"}}};
  table.results = {"tau"};
  return table;
}

Table rc_session_table(const std::string& name, const std::string& cap, std::size_t points) {
  Table table;
  table.name = name;
  table.deck_template = case_deck("engine_rc.sp");
  table.vars = {{"cap", cap}, {"step", "1p"}};
  for (std::size_t n = 1; n <= points; ++n) table.points.push_back({{"r", std::to_string(n) + "k"}});
  table.results = {"tau"};
  return table;
}

PoolOptions quiet_pool(const fs::path& build, int jobs) {
  PoolOptions options;
  options.jobs = jobs;
  options.build_dir = build;
  options.progress = false;
  return options;
}

double children_cpu() {
  rusage usage{};
  getrusage(RUSAGE_CHILDREN, &usage);
  return double(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) + 1e-6 * double(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// Keys of a table's sessions, as the pool computes them
std::vector<std::string> session_keys(const Table& table, int checks = log_checks_version) {
  std::vector<std::string> keys;
  for (const Table& part : split_table(table)) keys.push_back(cache_key(render_table(part), table.deck_template.parent_path(), checks));
  return keys;
}

std::size_t cache_entries(const fs::path& dir) {
  std::size_t count = 0;
  if (!fs::exists(dir)) return 0;
  for (const auto& entry : fs::directory_iterator(dir)) {
    if (entry.path().extension() == ".txt") ++count;
  }
  return count;
}

}  // namespace

// SHA-256

TEST(Sha256, StandardVectors) {
  EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
  EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  EXPECT_EQ(sha256_hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq"),
            "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");
  EXPECT_EQ(sha256_hex(std::string(1000000, 'a')),
            "cdc76e5c9914fb9281a1c7e284d73e67f1809a48a497200e046d39ccc7112cd0");
}

// RENDERING

TEST(Render, Substitutes) {
  EXPECT_EQ(render("v {{a}} and {{ b }}{{a}}\n", {{"a", "1"}, {"b", "x y"}}), "v 1 and x y1\n");
  EXPECT_EQ(render("no placeholders", {}), "no placeholders");
}

TEST(Render, UnknownKeyThrows) {
  std::string message = error_of([] { render("R1 a b {{rload}}", {{"cload", "1f"}}); });
  EXPECT_NE(message.find("rload"), std::string::npos) << message;
  message = error_of([] { render("R1 a b {{rload\nC1 a 0 1f }}", {{"rload", "1k"}}); });
  EXPECT_NE(message.find("rload"), std::string::npos) << message;
  EXPECT_NE(message.find("unclosed"), std::string::npos) << message;
}

TEST(Render, TableRepeatsPointBlock) {
  TempDir temp;
  fs::path deck = temp.path() / "points.sp";
  write_file(deck,
             "* title {{cell}}\n"
             ".param w=1\n"
             ".control\n"
             "set num_threads=1\n"
             "* POINT\n"
             "alterparam w={{w}}\n"
             "echo \"at {{index}} {{cell}}\"\n"
             "* END POINT\n"
             "quit\n"
             ".endc\n"
             ".end\n");
  Table table;
  table.name = "t";
  table.deck_template = deck;
  table.vars = {{"cell", "dfxtp_1"}};
  table.points = {{{"w", "2"}}, {{"w", "3"}}};
  EXPECT_EQ(render_table(table),
            "* title dfxtp_1\n"
            ".param w=1\n"
            ".control\n"
            "set num_threads=1\n"
            "echo \"zeflop_point 0\"\n"
            "alterparam w=2\n"
            "echo \"at 0 dfxtp_1\"\n"
            "echo \"zeflop_point 1\"\n"
            "alterparam w=3\n"
            "echo \"at 1 dfxtp_1\"\n"
            "quit\n"
            ".endc\n"
            ".end\n");

  table.points = {{{"v", "2"}}};
  std::string message = error_of([&] { render_table(table); });
  EXPECT_NE(message.find("{{w}}"), std::string::npos) << message;

  write_file(deck, "* no block\n.control\nquit\n.endc\n.end\n");
  EXPECT_THROW(render_table(table), std::runtime_error);
}

// INCLUDED FILES

TEST(IncludedFiles, FollowsIncludeAndLib) {
  TempDir temp;
  fs::path root = temp.path();
  write_file(root / "models" / "top.spice", "* top\n.inc sub/leaf.spice\n");
  write_file(root / "models" / "sub" / "leaf.spice", "* leaf\n.param a=1\n");
  write_file(root / "lib" / "all.lib",
             "* library\n.lib tt\n.include \"../models/sub/leaf.spice\"\n.INCLUDE corners/tt.spice\n.endl tt\n");
  write_file(root / "lib" / "corners" / "tt.spice", "* tt\n");
  std::string deck = "* deck\n.include \"models/top.spice\"\n  .LIB 'lib/all.lib' tt\n* .include nothing.spice\n";

  std::vector<fs::path> expected = {root / "lib" / "all.lib", root / "lib" / "corners" / "tt.spice",
                                    root / "models" / "sub" / "leaf.spice", root / "models" / "top.spice"};
  EXPECT_EQ(included_files(deck, root), expected);

  write_file(root / "models" / "top.spice", "* top\n.inc sub/missing.spice\n");
  std::string message = error_of([&] { included_files(deck, root); });
  EXPECT_NE(message.find("missing.spice"), std::string::npos) << message;
}

// A folder with a space in its name is printed whole, and a folder is named as one
TEST(IncludedFiles, PathWithASpaceIsPrintedWhole) {
  TempDir temp;
  const fs::path netlist = temp.path() / "a folder" / "cell.spice";
  write_file(netlist, "* cell\n");
  std::string message = error_of([&] { included_files("* deck\n.include " + netlist.string() + "\n", temp.path()); });
  EXPECT_NE(message.find(netlist.string()), std::string::npos) << message;
  EXPECT_EQ(message.find("not found"), std::string::npos) << message;
  EXPECT_EQ(included_files("* deck\n.include \"" + netlist.string() + "\"\n", temp.path()), std::vector<fs::path>{netlist});
}

TEST(IncludedFiles, FolderIsNamedAsAFolder) {
  TempDir temp;
  fs::create_directories(temp.path() / "cell.spice");
  std::string message = error_of([&] { included_files("* deck\n.include cell.spice\n", temp.path()); });
  EXPECT_NE(message.find((temp.path() / "cell.spice").string() + " is a folder"), std::string::npos) << message;
}

// CACHE

TEST(CacheKey, FollowsIncludedFile) {
  TempDir temp;
  write_file(temp.path() / "inc.spice", "R1 a b 1k\n");
  std::string deck = "* deck\n.include inc.spice\n.end\n";
  std::string first = cache_key(deck, temp.path());
  EXPECT_EQ(first.size(), 64u);
  EXPECT_EQ(cache_key(deck, temp.path()), first);

  write_file(temp.path() / "inc.spice", "R1 a b 2k\n");
  std::string changed = cache_key(deck, temp.path());
  EXPECT_NE(changed, first);
  EXPECT_NE(cache_key(deck + "* more\n", temp.path()), changed);
}

// A copy of the project in another folder finds the same key; a changed file in it does not
TEST(CacheKey, SameInACopyOfTheProject) {
  TempDir temp;
  fs::path here = fs::current_path();
  auto key_in = [&](const std::string& copy, const std::string& netlist) {
    fs::path root = temp.path() / copy;
    write_file(root / "build" / "cell.spice", netlist);
    fs::current_path(root);
    std::string deck = "* deck\n.include " + (root / "build" / "cell.spice").string() + "\n.end\n";
    std::string key = cache_key(deck, root);
    fs::current_path(here);
    return key;
  };
  std::string first = key_in("a", "R1 a b 1k\n");
  EXPECT_EQ(key_in("b", "R1 a b 1k\n"), first);
  EXPECT_NE(key_in("c", "R1 a b 2k\n"), first);
}

// A file outside the project (as the kit is) whose path sorts after one copy and before the other:
// the files are hashed in the order of their relocated names, so both copies find one key
TEST(CacheKey, SameInCopiesOnEitherSideOfAnOutsideFile) {
  TempDir temp;
  fs::path here = fs::current_path();
  fs::path outside = temp.path() / "m_kit" / "models.spice";
  write_file(outside, "* models\n");
  auto key_in = [&](const std::string& copy) {
    fs::path root = temp.path() / copy;
    write_file(root / "build" / "cell.spice", "R1 a b 1k\n");
    fs::current_path(root);
    std::string deck = "* deck\n.include " + outside.string() + "\n.include " +
                       (root / "build" / "cell.spice").string() + "\n.end\n";
    std::string key = cache_key(deck, root);
    fs::current_path(here);
    return key;
  };
  std::string before_kit = key_in("a_project");
  std::string after_kit = key_in("z_project");
  EXPECT_EQ(before_kit, after_kit);
}

TEST(CacheKey, HoldsTheLogChecksVersion) {
  TempDir temp;
  std::string deck = "* deck\n.end\n";
  EXPECT_EQ(cache_key(deck, temp.path()), cache_key(deck, temp.path(), log_checks_version));
  EXPECT_NE(cache_key(deck, temp.path(), log_checks_version + 1), cache_key(deck, temp.path()));
  EXPECT_NE(cache_key(deck, temp.path(), log_checks_version - 1), cache_key(deck, temp.path()));
}

TEST(Cache, StoreLoadRoundTrip) {
  TempDir temp;
  Cache cache(temp.path() / "cache");
  std::vector<Values> points = {{{"tau", 1.0 / 3.0}, {"t.q", -3.25}}, {{"tau", 0.1}}, {}};
  EXPECT_EQ(cache.load("00ff", 3).state, CacheLookup::State::miss);

  cache.store("00ff", points);
  CacheLookup loaded = cache.load("00ff", 3);
  ASSERT_EQ(loaded.state, CacheLookup::State::hit) << loaded.problem;
  EXPECT_EQ(loaded.points, points);
  std::string values = "0 t.q -3.25\n0 tau 0.33333333333333331\n1 tau 0.10000000000000001\n";
  EXPECT_EQ(read_file(temp.path() / "cache" / "00ff.txt"), "points 3\nsha256 " + sha256_hex("00ff\n" + values) + "\n" + values);
  std::size_t files = 0;
  for (const auto& entry : fs::directory_iterator(temp.path() / "cache")) {
    (void)entry;
    ++files;
  }
  EXPECT_EQ(files, 1u);

  cache.remove("00ff");
  EXPECT_EQ(cache.load("00ff", 3).state, CacheLookup::State::miss);
  cache.remove("00ff");
}

// Every entry that does not match is bad, whatever its lines look like
TEST(Cache, EntryThatDoesNotMatchIsBad) {
  TempDir temp;
  Cache cache(temp.path());
  std::string good = "0 x 1.5\n1 x 2.5\n";
  auto digest = [](const std::string& values) { return sha256_hex("beef\n" + values); };
  auto entry = [](const std::string& count, const std::string& hex, const std::string& values) {
    return "points " + count + "\nsha256 " + hex + "\n" + values;
  };
  write_file(temp.path() / "beef.txt", entry("2", digest(good), good));
  ASSERT_EQ(cache.load("beef", 2).state, CacheLookup::State::hit);

  struct Case {
    std::string name, text, problem;
  };
  std::vector<Case> cases = {
      {"cut inside its last number", entry("2", digest(good), "0 x 1.5\n1 x 2."), "digest"},
      {"one digit changed", entry("2", digest(good), "0 x 1.5\n1 x 3.5\n"), "digest"},
      {"one more point", entry("3", digest(good), good), "3 points"},
      {"one point fewer", entry("1", digest(good), good), "1 points"},
      {"no digest line", "points 2\n" + good, "no digest"},
      {"older format", good, "no point count"},
      {"short digest", entry("2", digest(good).substr(1), good), "no digest"},
      {"empty", "", "no point count"},
  };
  for (std::string garbled : {"0 x 1.2.3\n", "0 x\n", "a x 1.0\n", "0 x 1.0 extra\n", "0 x nan\n", "2 x 1.0\n",
                              "0 x 1.0\n0 x 2.0\n", "0 x 1.0"}) {
    cases.push_back({"garbled " + garbled, entry("2", digest(garbled), garbled), "line"});
  }
  for (const Case& c : cases) {
    write_file(temp.path() / "beef.txt", c.text);
    CacheLookup lookup = cache.load("beef", 2);
    EXPECT_EQ(lookup.state, CacheLookup::State::bad) << c.name;
    EXPECT_TRUE(lookup.points.empty()) << c.name;
    EXPECT_NE(lookup.problem.find(c.problem), std::string::npos) << c.name << ": " << lookup.problem;
  }
}

// An entry copied whole under another key is bad, read under its own key it is a hit, and a
// garbled digest line is bad
TEST(Cache, EntryCopiedUnderAnotherKeyIsBad) {
  TempDir temp;
  Cache cache(temp.path());
  std::vector<Values> beef = {{{"x", 1.5}}, {{"x", 2.5}}};
  cache.store("beef", beef);
  cache.store("cafe", {{{"x", 3.5}}, {{"x", 4.5}}});
  ASSERT_EQ(cache.load("cafe", 2).state, CacheLookup::State::hit);
  const std::string own = read_file(temp.path() / "beef.txt");

  fs::copy_file(temp.path() / "beef.txt", temp.path() / "cafe.txt", fs::copy_options::overwrite_existing);
  CacheLookup copied = cache.load("cafe", 2);
  EXPECT_EQ(copied.state, CacheLookup::State::bad);
  EXPECT_TRUE(copied.points.empty());
  EXPECT_NE(copied.problem.find("digest"), std::string::npos) << copied.problem;

  CacheLookup original = cache.load("beef", 2);
  ASSERT_EQ(original.state, CacheLookup::State::hit) << original.problem;
  EXPECT_EQ(original.points, beef);

  std::size_t digest = own.find("sha256 ") + 7;
  std::string values = own.substr(own.find('\n', digest) + 1);
  std::string not_hex = own;
  not_hex[digest] = 'g';
  std::string upper = own;
  upper.replace(digest, 64, "ABCDEF" + own.substr(digest + 6, 58));
  std::string values_only = "points 2\nsha256 " + sha256_hex(values) + "\n" + values;
  const std::vector<std::pair<std::string, std::string>> garbled = {
      {"a letter past f in the digest", not_hex},
      {"capital letters in the digest", upper},
      {"the digest of the values alone", values_only},
  };
  for (const auto& [name, text] : garbled) {
    ASSERT_NE(text, own) << name;
    write_file(temp.path() / "beef.txt", text);
    CacheLookup lookup = cache.load("beef", 2);
    EXPECT_EQ(lookup.state, CacheLookup::State::bad) << name;
    EXPECT_TRUE(lookup.points.empty()) << name;
    EXPECT_NE(lookup.problem.find("digest"), std::string::npos) << name << ": " << lookup.problem;
  }
}

// PROCESSES

TEST(RunProcess, OutputLogAndExitCode) {
  TempDir temp;
  ProcessResult captured = run_process({"/bin/sh", "-c", "pwd; echo on stderr >&2; exit 3"}, temp.path(), {}, std::nullopt);
  EXPECT_EQ(captured.exit_code, 3);
  EXPECT_EQ(captured.status, "exit code 3");
  EXPECT_EQ(captured.output, fs::canonical(temp.path()).string() + "\n");

  ProcessResult logged = run_process({"/bin/sh", "-c", "echo $ZEFLOP_PROBE; echo on stderr >&2; read line"}, temp.path(),
                                     {{"ZEFLOP_PROBE", "probe"}}, temp.path() / "run.log");
  EXPECT_EQ(logged.exit_code, 1);
  EXPECT_TRUE(logged.output.empty());
  EXPECT_EQ(read_file(temp.path() / "run.log"), "probe\non stderr\n");
}

// A program or a working folder that does not exist fails to start, and no child is left
TEST(RunProcess, MissingProgramOrFolderCannotStart) {
  TempDir temp;
  std::string missing_program = error_of([&] { run_process({(temp.path() / "none").string()}, temp.path(), {}, std::nullopt); });
  EXPECT_NE(missing_program.find("cannot start"), std::string::npos) << missing_program;
  EXPECT_NE(missing_program.find("No such file"), std::string::npos) << missing_program;

  std::string missing_folder = error_of([&] { run_process({"/bin/sh", "-c", "exit 0"}, temp.path() / "none", {}, std::nullopt); });
  EXPECT_NE(missing_folder.find("cannot start /bin/sh"), std::string::npos) << missing_folder;
  EXPECT_NE(missing_folder.find("No such file"), std::string::npos) << missing_folder;

  std::string missing_log = error_of([&] { run_process({"/bin/sh", "-c", "exit 0"}, temp.path(), {}, temp.path() / "none" / "run.log"); });
  EXPECT_NE(missing_log.find("cannot start /bin/sh"), std::string::npos) << missing_log;
  EXPECT_EQ(::waitpid(-1, nullptr, WNOHANG), -1);
}

// LOG PARSING

const std::string key = "4f2a";

TEST(ParseLog, ValuesOfTwoPoints) {
  std::string log =
      "Note: No compatibility mode selected!\n"
      "zeflop_key 4f2a\n"
      "zeflop_point 0\n"
      "tau                 =  9.999578e-10 targ=  2.004958e-09 trig=  1.005000e-09\n"
      "t63 = 2.004629e-09\n"
      "Transient analysis time = 0.00410659\n"
      "zeflop_point 1\n"
      "  tau =  1.999954e-09\n"
      "Total analysis time (seconds) = 0.25\n";
  ParsedLog parsed = parse_log(log, 2, key);
  ASSERT_EQ(parsed.points.size(), 2u);
  EXPECT_DOUBLE_EQ(parsed.points[0].at("tau"), 9.999578e-10);
  EXPECT_DOUBLE_EQ(parsed.points[0].at("t63"), 2.004629e-09);
  EXPECT_DOUBLE_EQ(parsed.points[1].at("tau"), 1.999954e-09);
  EXPECT_EQ(parsed.points[1].count("t63"), 0u);
  EXPECT_EQ(parsed.points[0].size(), 2u);
  EXPECT_EQ(parsed.point_errors, std::vector<std::string>(2));
  EXPECT_TRUE(parsed.global_errors.empty());
}

TEST(ParseLog, FailedMeasureFailsItsPoint) {
  std::string log =
      "zeflop_key 4f2a\n"
      "zeflop_point 0\n"
      "tau = 1e-9\n"
      "zeflop_point 1\n"
      "Error: measure  tqr  when(WHEN) : out of interval\n"
      " meas tran tqr when v(q)=0.9 rise=1 failed!\n";
  ParsedLog parsed = parse_log(log, 2, key);
  EXPECT_EQ(parsed.point_errors[0], "");
  EXPECT_EQ(parsed.point_errors[1], "Error: measure  tqr  when(WHEN) : out of interval");
  EXPECT_TRUE(parsed.global_errors.empty());

  parsed = parse_log("zeflop_key 4f2a\nzeflop_point 0\n meas tran tqr when v(q)=0.9 rise=1 failed!\n", 1, key);
  EXPECT_EQ(parsed.point_errors[0], "meas tran tqr when v(q)=0.9 rise=1 failed!");
}

// Messages of ngspice that come without an "Error:" line, as ngspice-45 prints them
TEST(ParseLog, NgspiceMessagesFailThePointOrTheSession) {
  const std::vector<std::string> messages = {
      "Warning: Unusual leading characters like '(' or others out of '= [] ? () & % $\"!:,\\f'",
      "warning, can't find model 'nofet' from line",
      "unknown subckt: x1 out 0 nothere",
      "no such vector as v(nosuch).",
      "Warning from checkvalid: vector nosuch is not available or has zero length.",
      "fatal: cannot continue",
      "simulation aborted",
  };
  for (const std::string& message : messages) {
    ParsedLog parsed = parse_log("zeflop_key 4f2a\nzeflop_point 0\nv = 1\nzeflop_point 1\nv = 2\n" + message + "\n", 2, key);
    EXPECT_EQ(parsed.point_errors[0], "") << message;
    EXPECT_EQ(parsed.point_errors[1], message) << message;
    EXPECT_TRUE(parsed.global_errors.empty()) << message;

    parsed = parse_log(message + "\nzeflop_key 4f2a\nzeflop_point 0\nv = 1\nzeflop_point 1\nv = 2\n", 2, key);
    EXPECT_EQ(parsed.point_errors, std::vector<std::string>(2)) << message;
    ASSERT_EQ(parsed.global_errors.size(), 1u) << message;
    EXPECT_EQ(parsed.global_errors[0], message);
  }
}

TEST(ParseLog, GarbledValueFails) {
  ParsedLog parsed = parse_log("zeflop_key 4f2a\nzeflop_point 0\nx = 1.2.3\nzeflop_point 1\ny = inf\n", 2, key);
  EXPECT_NE(parsed.point_errors[0].find("x = 1.2.3"), std::string::npos);
  EXPECT_NE(parsed.point_errors[1].find("y = inf"), std::string::npos);
  EXPECT_EQ(parsed.points[0].count("x"), 0u);
}

// Indented lines that go on with a message before the points join it, three at most
TEST(ParseLog, MessageBeforeThePointsKeepsItsIndentedLines) {
  ParsedLog parsed = parse_log(
      "Warning: Unusual leading characters like '(' or others\n"
      "    in netlist or included files, will be replaced with '*'.\n"
      "    check line  (c2 out 0 1p\n"
      "    line no. 7 from file deck.sp!\n"
      "    one line too many\n"
      "zeflop_key 4f2a\nzeflop_point 0\nv = 1\n",
      1, key);
  ASSERT_EQ(parsed.global_errors.size(), 1u);
  EXPECT_EQ(parsed.global_errors[0],
            "Warning: Unusual leading characters like '(' or others / in netlist or included files, will be replaced "
            "with '*'. / check line  (c2 out 0 1p / line no. 7 from file deck.sp!");
  EXPECT_EQ(parsed.point_errors[0], "");

  parsed = parse_log("Note: fine\n    indented note\nzeflop_key 4f2a\nzeflop_point 0\nv = 1\n", 1, key);
  EXPECT_TRUE(parsed.global_errors.empty());
}

TEST(ParseLog, SilentPointAndGlobalErrors) {
  ParsedLog parsed = parse_log(
      "Error: unknown subckt: x1 in out missing_cell\nzeflop_key 4f2a\nzeflop_point 0\nv = 1\nzeflop_point 5\n", 2, key);
  EXPECT_EQ(parsed.point_errors[0], "");
  EXPECT_EQ(parsed.point_errors[1], "no output");
  ASSERT_EQ(parsed.global_errors.size(), 2u);
  EXPECT_EQ(parsed.global_errors[0], "Error: unknown subckt: x1 in out missing_cell");
  EXPECT_NE(parsed.global_errors[1].find("zeflop_point 5"), std::string::npos);
}

// A log without this deck's key, with another deck's key, or with two keys is never read
TEST(ParseLog, OwnKeyOnly) {
  const std::string points = "zeflop_point 0\nv = 1\n";
  struct Case {
    std::string name, log, error;
  };
  const std::vector<Case> cases = {
      {"no key", points, "prints no cache key"},
      {"another deck's key", "zeflop_key 77aa\n" + points, "cache key 77aa, not of this deck's 4f2a"},
      {"key after the points", points + "zeflop_key 4f2a\n", "before the cache key"},
      {"two keys", "zeflop_key 4f2a\nzeflop_key 77aa\n" + points, "second cache key"},
      {"own key twice", "zeflop_key 4f2a\n" + points + "zeflop_key 4f2a\n" + points, "second cache key"},
      {"empty key", "zeflop_key \n" + points, "cache key , not of this deck's 4f2a"},
  };
  for (const Case& c : cases) {
    ParsedLog parsed = parse_log(c.log, 1, key);
    ASSERT_FALSE(parsed.global_errors.empty()) << c.name;
    std::string all;
    for (const std::string& error : parsed.global_errors) all += error + "\n";
    EXPECT_NE(all.find(c.error), std::string::npos) << c.name << ": " << all;
  }
  EXPECT_TRUE(parse_log("zeflop_key 4f2a\n" + points, 1, key).global_errors.empty());
}

// RENDERING OF SESSIONS

TEST(Render, StampKeyOpensTheControlBlock) {
  std::string deck = "* title\nR1 a 0 1\n.CONTROL\nset num_threads=1\necho \"zeflop_point 0\"\n.endc\n.end\n";
  EXPECT_EQ(stamp_key(deck, "ab12"),
            "* title\nR1 a 0 1\n.CONTROL\necho \"zeflop_key ab12\"\nset num_threads=1\necho \"zeflop_point 0\"\n.endc\n.end\n");
  EXPECT_THROW(stamp_key("* title\n.end\n", "ab12"), std::runtime_error);
}

TEST(Render, SplitTableIntoSessions) {
  ASSERT_EQ(session_points, 4u);
  Table table = rc_session_table("t", "1p", 9);
  std::vector<Table> parts = split_table(table);
  ASSERT_EQ(parts.size(), 3u);
  EXPECT_EQ(parts[0].points.size(), 4u);
  EXPECT_EQ(parts[1].points.size(), 4u);
  EXPECT_EQ(parts[2].points.size(), 1u);
  EXPECT_EQ(parts[0].name, "t.p0-3");
  EXPECT_EQ(parts[1].name, "t.p4-7");
  EXPECT_EQ(parts[2].name, "t.p8-8");
  EXPECT_EQ(parts[1].points.front().at("r"), "5k");
  EXPECT_EQ(parts[2].points.front().at("r"), "9k");
  EXPECT_EQ(parts[2].vars, table.vars);

  EXPECT_EQ(split_table(rc_session_table("t", "1p", 4)).size(), 1u);
  EXPECT_EQ(split_table(rc_session_table("t", "1p", 5)).size(), 2u);
  ASSERT_EQ(split_table(rc_session_table("t", "1p", 0)).size(), 1u);
  EXPECT_TRUE(split_table(rc_session_table("t", "1p", 0)).front().points.empty());
}

Table window_table(const std::string& stop, const std::string& window) {
  Table table;
  table.name = "window";
  table.deck_template = case_deck("engine_window.sp");
  table.points = {{{"stop", "20n"}, {"window", "at=5n"}}, {{"stop", stop}, {"window", window}}};
  table.results = {"v_end"};
  return table;
}

// The last point reads past its own stop; the first point's longer stop does not cover it
TEST(Render, MeasureWindowPastTheStopFails) {
  for (const char* window : {"at=10.001n", "at = 10.001n", "to=1.0001e-08", "from=11n to=12n", "trig v(in) val=0.5 rise=1 td=10.5ns targ v(out) val=0.5 rise=1"}) {
    std::string message = error_of([&] { render_table(window_table("10n", window)); });
    EXPECT_NE(message.find("point 1"), std::string::npos) << window << ": " << message;
    EXPECT_NE(message.find("meas tran v_end find v(out) " + std::string(window)), std::string::npos) << message;
    EXPECT_NE(message.find("past the stop time 1e-08 s"), std::string::npos) << message;
  }
}

TEST(Render, MeasureWindowAtTheStopRenders) {
  for (const char* window : {"at=10n", "at=1e-08", "from=5n to=10n", "AT=10NS", "at=0.01u"}) {
    EXPECT_NO_THROW(render_table(window_table("10n", window))) << window;
  }
  EXPECT_NO_THROW(render_table(window_table("1e-08", "at=10n")));
}

TEST(Render, MeasureWindowThatCannotBeReadFails) {
  std::string message = error_of([] { render_table(window_table("10n", "at={t_end}")); });
  EXPECT_NE(message.find("cannot read at="), std::string::npos) << message;
  message = error_of([] { render_table(window_table("{t_stop}", "at=5n")); });
  EXPECT_NE(message.find("cannot read the stop time"), std::string::npos) << message;

  TempDir temp;
  fs::path deck = temp.path() / "no_tran.sp";
  write_file(deck, "* meas before tran\n.control\n* POINT\nmeas tran x find v(a) at=1n\ntran 1p 2n\n* END POINT\n.endc\n.end\n");
  Table table;
  table.name = "t";
  table.deck_template = deck;
  table.points = {{}};
  message = error_of([&] { render_table(table); });
  EXPECT_NE(message.find("no tran before"), std::string::npos) << message;
}

// ngspice reads a find exactly at the stop time, and the window check lets it through
TEST(RunTables, MeasureAtTheStopTimeRuns) {
  TempDir temp;
  Table table = window_table("10n", "at=10n");
  std::vector<TableResult> results = run_tables({table}, quiet_pool(temp.path() / "build", 1));
  ASSERT_TRUE(results[0].ok) << results[0].error;
  EXPECT_NEAR(results[0].points[1].at("v_end"), 1.0 - std::exp(-(10e-9 - 1.005e-9) / 1e-9), 1e-3);
}

// NGSPICE SESSIONS

TEST(RunSession, FailingDeckIsNotCached) {
  TempDir temp;
  Table table;
  table.name = "bad";
  table.deck_template = case_deck("bad_subckt.sp");
  table.points = {{}};
  table.results = {"vout"};

  TableResult result = run_session(table, stamp_key(render_table(table), "ab"), "ab", temp.path() / "session");
  EXPECT_FALSE(result.ok);
  EXPECT_TRUE(result.points.empty());
  EXPECT_EQ(result.deck_path, temp.path() / "session" / "deck.sp");
  EXPECT_NE(result.error.find(result.deck_path.string()), std::string::npos) << result.error;
  EXPECT_NE(result.error.find("missing_cell"), std::string::npos) << result.error;
  EXPECT_TRUE(fs::exists(result.log_path));

  std::vector<TableResult> results = run_tables({table}, quiet_pool(temp.path() / "build", 1));
  ASSERT_EQ(results.size(), 1u);
  EXPECT_FALSE(results[0].ok);
  EXPECT_FALSE(results[0].cache_hit);
  EXPECT_NE(results[0].error.find("deck.sp"), std::string::npos) << results[0].error;
  EXPECT_EQ(cache_entries(temp.path() / "build" / "cache"), 0u);
}

// A netlist line that ngspice turns into a comment: without the check the run prints tau = 1 ns
// (one capacitor) and passes
TEST(RunSession, GarbledNetlistLineFails) {
  TempDir temp;
  Table table;
  table.name = "garbled";
  table.deck_template = case_deck("engine_garbled_line.sp");
  table.vars = {{"cap", "1p"}};
  table.points = {{{"r", "1k"}}};
  table.results = {"tau"};
  std::vector<TableResult> results = run_tables({table}, quiet_pool(temp.path() / "build", 1));
  ASSERT_EQ(results.size(), 1u);
  EXPECT_FALSE(results[0].ok);
  EXPECT_NE(results[0].error.find("Unusual leading characters"), std::string::npos) << results[0].error;
  EXPECT_NE(results[0].error.find("check line  (c2 out 0 1p"), std::string::npos) << results[0].error;
  EXPECT_NE(results[0].error.find("deck.sp"), std::string::npos) << results[0].error;
  EXPECT_EQ(cache_entries(temp.path() / "build" / "cache"), 0u);
}

TEST(RunSession, MissingNgspiceFails) {
  TempDir temp;
  Table table = rc_table("rc", "1p");
  std::string deck = stamp_key(render_table(table), "ab");
  const char* saved = std::getenv("PATH");
  std::string path = saved != nullptr ? saved : "";
  ::setenv("PATH", temp.path().c_str(), 1);
  TableResult result = run_session(table, deck, "ab", temp.path() / "session");
  ::setenv("PATH", path.c_str(), 1);
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.error.find("not on PATH"), std::string::npos) << result.error;
}

// A session that runs another table's deck reads that deck's key and fails
TEST(RunSession, LogOfAnotherDeckIsRejected) {
  TempDir temp;
  Table first = rc_table("rc_1p", "1p");
  Table second = rc_table("rc_2p", "2p");
  std::string first_key = cache_key(render_table(first), first.deck_template.parent_path());
  std::string second_key = cache_key(render_table(second), second.deck_template.parent_path());
  ASSERT_NE(first_key, second_key);

  TableResult result = run_session(second, stamp_key(render_table(first), first_key), second_key, temp.path() / "a");
  EXPECT_FALSE(result.ok);
  EXPECT_TRUE(result.points.empty());
  EXPECT_NE(result.error.find("cache key " + first_key + ", not of this deck's " + second_key), std::string::npos)
      << result.error;

  result = run_session(second, render_table(second), second_key, temp.path() / "b");
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.error.find("point output before the cache key line"), std::string::npos) << result.error;

  result = run_session(second, stamp_key(render_table(second), second_key), second_key, temp.path() / "c");
  ASSERT_TRUE(result.ok) << result.error;
  EXPECT_NEAR(result.points[0].at("tau"), 2e-9, 0.02e-9);
}

// Two sessions sent to one folder, at once and one after the other: each fails or reads its own values
TEST(RunSession, TwoSessionsInOneFolder) {
  TempDir temp;
  Table tables[2] = {rc_table("rc_1p", "1p"), rc_table("rc_4p", "4p")};
  const double caps[2] = {1e-12, 4e-12};
  std::string keys[2], decks[2];
  for (int n = 0; n < 2; ++n) {
    keys[n] = cache_key(render_table(tables[n]), tables[n].deck_template.parent_path());
    decks[n] = stamp_key(render_table(tables[n]), keys[n]);
  }

  for (int round = 0; round < 3; ++round) {
    fs::path folder = temp.path() / ("shared" + std::to_string(round));
    TableResult results[2];
    std::thread one([&] { results[0] = run_session(tables[0], decks[0], keys[0], folder); });
    std::thread two([&] { results[1] = run_session(tables[1], decks[1], keys[1], folder); });
    one.join();
    two.join();
    int succeeded = 0;
    for (int n = 0; n < 2; ++n) {
      if (!results[n].ok) continue;
      ++succeeded;
      ASSERT_EQ(results[n].points.size(), 2u);
      EXPECT_NEAR(results[n].points[0].at("tau"), 1e3 * caps[n], 0.01 * 1e3 * caps[n]) << "round " << round;
      EXPECT_NEAR(results[n].points[1].at("tau"), 2e3 * caps[n], 0.01 * 2e3 * caps[n]) << "round " << round;
    }
    EXPECT_LE(succeeded, 2);
    EXPECT_GE(succeeded, 1) << results[0].error << results[1].error;
  }

  fs::path folder = temp.path() / "sequential";
  TableResult first = run_session(tables[0], decks[0], keys[0], folder);
  ASSERT_TRUE(first.ok) << first.error;
  TableResult second = run_session(tables[1], decks[1], keys[1], folder);
  EXPECT_FALSE(second.ok);
  EXPECT_NE(second.error.find("not this session's alone"), std::string::npos) << second.error;
  EXPECT_TRUE(second.points.empty());
}

// WORKER POOL

// The cores of the calling thread's affinity, under one core, under two and under its own set
TEST(RunTables, AllowedCoresAreTheAffinity) {
  cpu_set_t own;
  ASSERT_EQ(::sched_getaffinity(0, sizeof own, &own), 0);
  ASSERT_GE(CPU_COUNT(&own), 2) << "the test needs an affinity of two cores or more";
  std::vector<int> cpus;
  for (int cpu = 0; cpu < CPU_SETSIZE; ++cpu) {
    if (CPU_ISSET(cpu, &own)) cpus.push_back(cpu);
  }

  std::vector<std::size_t> counts;
  for (std::size_t size : {1, 2}) {
    cpu_set_t set;
    CPU_ZERO(&set);
    for (std::size_t n = 0; n < size; ++n) CPU_SET(cpus[n], &set);
    ASSERT_EQ(::sched_setaffinity(0, sizeof set, &set), 0);
    counts.push_back(allowed_cores());
    ASSERT_EQ(::sched_setaffinity(0, sizeof own, &own), 0);
  }
  EXPECT_EQ(counts, (std::vector<std::size_t>{1, 2}));
  EXPECT_EQ(allowed_cores(), std::size_t(CPU_COUNT(&own)));
}

TEST(RunTables, RcPointsThenCacheHits) {
  TempDir temp;
  std::vector<Table> tables = {rc_table("rc_1p", "1p"), rc_table("rc_2p", "2p"), rc_table("rc_3p", "3p")};
  PoolOptions options;
  options.jobs = 2;
  options.build_dir = temp.path() / "build";

  std::vector<TableResult> first = run_tables(tables, options);
  ASSERT_EQ(first.size(), 3u);
  for (std::size_t t = 0; t < first.size(); ++t) {
    ASSERT_TRUE(first[t].ok) << first[t].error;
    EXPECT_FALSE(first[t].cache_hit);
    ASSERT_EQ(first[t].points.size(), 2u);
    EXPECT_EQ(first[t].transients, 2u);
    EXPECT_EQ(first[t].sessions, 1u);
    EXPECT_EQ(first[t].session_hits, 0u);
    EXPECT_GT(first[t].cpu_seconds, 0.0);
    double cap = 1e-12 * double(t + 1);
    EXPECT_NEAR(first[t].points[0].at("tau"), 1e3 * cap, 0.01 * 1e3 * cap);
    EXPECT_NEAR(first[t].points[1].at("tau"), 2e3 * cap, 0.01 * 2e3 * cap);
  }
  EXPECT_EQ(cache_entries(options.build_dir / "cache"), 3u);

  fs::remove_all(options.build_dir / "runs");
  std::vector<TableResult> second = run_tables(tables, options);
  ASSERT_EQ(second.size(), 3u);
  for (std::size_t t = 0; t < second.size(); ++t) {
    ASSERT_TRUE(second[t].ok) << second[t].error;
    EXPECT_TRUE(second[t].cache_hit);
    EXPECT_EQ(second[t].session_hits, 1u);
    EXPECT_EQ(second[t].cpu_seconds, 0.0);
    EXPECT_EQ(second[t].transients, 0u);
    EXPECT_EQ(second[t].points, first[t].points);
  }
  EXPECT_FALSE(fs::exists(options.build_dir / "runs"));
}

// Tables of 9, 4 and 5 points run as sessions of 4, 4 and 1, of 4, and of 4 and 1; the joined
// results keep the point order, and every session has a cache entry of its own
TEST(RunTables, SessionsJoinInPointOrder) {
  TempDir temp;
  std::vector<Table> tables = {rc_session_table("nine", "1p", 9), rc_session_table("four", "2p", 4),
                               rc_session_table("five", "3p", 5)};
  std::vector<TableResult> results = run_tables(tables, quiet_pool(temp.path() / "build", 3));
  const std::size_t sessions[3] = {3, 1, 2};
  for (std::size_t t = 0; t < 3; ++t) {
    ASSERT_TRUE(results[t].ok) << results[t].error;
    EXPECT_EQ(results[t].sessions, sessions[t]);
    EXPECT_EQ(results[t].transients, tables[t].points.size());
    ASSERT_EQ(results[t].points.size(), tables[t].points.size());
    double cap = 1e-12 * double(t + 1);
    for (std::size_t n = 0; n < tables[t].points.size(); ++n) {
      double tau = 1e3 * double(n + 1) * cap;
      EXPECT_NEAR(results[t].points[n].at("tau"), tau, 0.01 * tau) << tables[t].name << " point " << n;
    }
  }
  EXPECT_EQ(cache_entries(temp.path() / "build" / "cache"), 6u);
  for (const Table& table : tables) {
    for (const std::string& key : session_keys(table)) {
      EXPECT_TRUE(fs::exists(temp.path() / "build" / "cache" / (key + ".txt"))) << table.name;
    }
  }
}

// A failing point is named by its index in the table; the sessions that succeeded are cached
TEST(RunTables, FailedPointOfALaterSession) {
  TempDir temp;
  Table table = rc_session_table("six", "1p", 5);
  table.points.push_back({{"r", "100k"}});   // tau of 100 ns, past the 20 ns transient
  testing::internal::CaptureStderr();
  std::vector<TableResult> results = run_tables({table}, quiet_pool(temp.path() / "build", 2));
  testing::internal::GetCapturedStderr();
  ASSERT_EQ(results.size(), 1u);
  EXPECT_FALSE(results[0].ok);
  EXPECT_TRUE(results[0].points.empty());
  EXPECT_EQ(results[0].sessions, 2u);
  EXPECT_NE(results[0].error.find("table six.p4-5"), std::string::npos) << results[0].error;
  EXPECT_NE(results[0].error.find("point 5: "), std::string::npos) << results[0].error;
  EXPECT_EQ(results[0].error.find("point 1: "), std::string::npos) << results[0].error;
  EXPECT_EQ(results[0].deck_path.parent_path().parent_path(), temp.path() / "build" / "runs");
  EXPECT_TRUE(fs::exists(results[0].deck_path));
  EXPECT_EQ(cache_entries(temp.path() / "build" / "cache"), 1u);
}

// Decks and keys do not depend on the pool: a cache filled with --jobs 2 serves --jobs 6 and 1 whole
TEST(RunTables, CacheFilledWithTwoJobsServesSix) {
  TempDir temp;
  std::vector<Table> tables = {rc_session_table("nine", "1p", 9), rc_session_table("seven", "2p", 7),
                               rc_session_table("one", "3p", 1)};
  fs::path build = temp.path() / "build";
  std::vector<TableResult> filled = run_tables(tables, quiet_pool(build, 2));
  for (const TableResult& result : filled) ASSERT_TRUE(result.ok) << result.error;
  EXPECT_EQ(cache_entries(build / "cache"), 3u + 2u + 1u);

  for (int jobs : {6, 1}) {
    double before = children_cpu();
    std::vector<TableResult> again = run_tables(tables, quiet_pool(build, jobs));
    EXPECT_EQ(children_cpu(), before) << "a process ran with --jobs " << jobs;
    RunFigures figures;
    EXPECT_EQ(figures.add(again), "");
    EXPECT_EQ(figures.sessions, 6u);
    EXPECT_EQ(figures.cache_hits, 6u);
    EXPECT_EQ(figures.transients, 0u);
    EXPECT_EQ(figures.cpu_seconds, 0.0);
    for (std::size_t t = 0; t < tables.size(); ++t) {
      EXPECT_TRUE(again[t].cache_hit);
      EXPECT_EQ(again[t].points, filled[t].points);
    }
  }
  EXPECT_EQ(cache_entries(build / "cache"), 6u);
}

// The CPU figure of every session against the operating system's count of all reaped children
TEST(RunTables, CpuSecondsMatchChildrenAccounting) {
  TempDir temp;
  ngspice_version();
  std::vector<Table> tables = {rc_session_table("nine", "1p", 9), rc_session_table("five", "2p", 5)};
  double before = children_cpu();
  std::vector<TableResult> results = run_tables(tables, quiet_pool(temp.path() / "build", 2));
  double spent = children_cpu() - before;
  RunFigures figures;
  ASSERT_EQ(figures.add(results), "");
  EXPECT_EQ(figures.sessions, 5u);
  EXPECT_EQ(figures.cache_hits, 0u);
  EXPECT_EQ(figures.transients, 14u);
  EXPECT_GT(spent, 0.2);
  EXPECT_NEAR(figures.cpu_seconds, spent, 0.01 * spent);
  for (const TableResult& result : results) EXPECT_GT(result.cpu_seconds, 0.0);
}

// One cache entry damaged in each way is removed, said so on stderr, and simulated again
TEST(RunTables, DamagedEntryIsSimulatedAgain) {
  TempDir temp;
  fs::path build = temp.path() / "build";
  Table table = rc_session_table("nine", "1p", 9);
  std::vector<TableResult> filled = run_tables({table}, quiet_pool(build, 2));
  ASSERT_TRUE(filled[0].ok) << filled[0].error;
  std::vector<std::string> keys = session_keys(table);
  ASSERT_EQ(keys.size(), 3u);
  fs::path entry = build / "cache" / (keys[1] + ".txt");
  const std::string good = read_file(entry);
  ASSERT_EQ(good.back(), '\n');

  std::string changed_digit = good;
  std::size_t digit = changed_digit.find(" tau ", changed_digit.find("sha256")) + 6;
  changed_digit[digit] = changed_digit[digit] == '9' ? '8' : char(changed_digit[digit] + 1);
  std::string more_points = good;
  more_points.replace(0, good.find('\n'), "points 5");
  const std::vector<std::pair<std::string, std::string>> damages = {
      {"cut inside its last number", good.substr(0, good.size() - 2)},
      {"one digit changed", changed_digit},
      {"wrong point count", more_points},
      {"no digest", good.substr(good.find('\n', good.find("sha256")) + 1)},
  };
  for (const auto& [name, text] : damages) {
    ASSERT_NE(text, good) << name;
    write_file(entry, text);
    testing::internal::CaptureStderr();
    std::vector<TableResult> again = run_tables({table}, quiet_pool(build, 2));
    std::string said = testing::internal::GetCapturedStderr();
    ASSERT_TRUE(again[0].ok) << name << ": " << again[0].error;
    EXPECT_EQ(again[0].sessions, 3u);
    EXPECT_EQ(again[0].session_hits, 2u) << name;
    EXPECT_FALSE(again[0].cache_hit);
    EXPECT_EQ(again[0].points, filled[0].points) << name;
    EXPECT_EQ(std::count(said.begin(), said.end(), '\n'), 1) << name << ": " << said;
    EXPECT_NE(said.find(entry.string()), std::string::npos) << said;
    EXPECT_NE(said.find("removed"), std::string::npos) << said;
    EXPECT_NE(said.find("points 4 to 7"), std::string::npos) << said;
    EXPECT_EQ(read_file(entry), good) << name;
  }
}

// A whole entry of one table copied over another table's entry of as many points is removed, said
// so on stderr, and simulated again, so that the table keeps its own values
TEST(RunTables, EntryCopiedUnderAnotherKeyIsSimulatedAgain) {
  TempDir temp;
  fs::path build = temp.path() / "build";
  std::vector<Table> tables = {rc_session_table("one", "1p", 2), rc_session_table("two", "2p", 2)};
  std::vector<TableResult> filled = run_tables(tables, quiet_pool(build, 2));
  ASSERT_TRUE(filled[0].ok) << filled[0].error;
  ASSERT_TRUE(filled[1].ok) << filled[1].error;
  ASSERT_NE(filled[0].points, filled[1].points);
  std::vector<std::string> one = session_keys(tables[0]);
  std::vector<std::string> two = session_keys(tables[1]);
  ASSERT_EQ(one.size(), 1u);
  ASSERT_EQ(two.size(), 1u);
  fs::path entry = build / "cache" / (two[0] + ".txt");
  const std::string own = read_file(entry);

  fs::copy_file(build / "cache" / (one[0] + ".txt"), entry, fs::copy_options::overwrite_existing);
  testing::internal::CaptureStderr();
  std::vector<TableResult> again = run_tables(tables, quiet_pool(build, 2));
  std::string said = testing::internal::GetCapturedStderr();
  ASSERT_TRUE(again[0].ok) << again[0].error;
  ASSERT_TRUE(again[1].ok) << again[1].error;
  EXPECT_TRUE(again[0].cache_hit);
  EXPECT_FALSE(again[1].cache_hit);
  EXPECT_EQ(again[1].session_hits, 0u);
  EXPECT_EQ(again[1].transients, 2u);
  EXPECT_EQ(again[0].points, filled[0].points);
  EXPECT_EQ(again[1].points, filled[1].points);
  EXPECT_EQ(std::count(said.begin(), said.end(), '\n'), 1) << said;
  EXPECT_NE(said.find(entry.string()), std::string::npos) << said;
  EXPECT_NE(said.find("table two"), std::string::npos) << said;
  EXPECT_NE(said.find("removed"), std::string::npos) << said;
  EXPECT_NE(said.find("digest"), std::string::npos) << said;
  EXPECT_EQ(read_file(entry), own);
}

// Entries written under another version of the log checks are never read
TEST(RunTables, ChangedCheckVersionMissesTheCache) {
  TempDir temp;
  fs::path build = temp.path() / "build";
  Table table = rc_session_table("five", "1p", 5);
  ASSERT_TRUE(run_tables({table}, quiet_pool(build, 2))[0].ok);
  std::vector<std::string> current = session_keys(table);
  std::vector<std::string> older = session_keys(table, log_checks_version - 1);
  std::vector<std::string> newer = session_keys(table, log_checks_version + 1);
  Cache cache(build / "cache");
  for (std::size_t n = 0; n < current.size(); ++n) {
    std::size_t points = n == 0 ? 4 : 1;
    EXPECT_EQ(cache.load(current[n], points).state, CacheLookup::State::hit);
    EXPECT_EQ(cache.load(older[n], points).state, CacheLookup::State::miss);
    EXPECT_EQ(cache.load(newer[n], points).state, CacheLookup::State::miss);
  }
}

// Two commands in one build folder: each session gets its own run folder, every table its own
// values, and a successful session leaves no folder behind
TEST(RunTables, TwoRunsInOneBuildFolder) {
  TempDir temp;
  PoolOptions options = quiet_pool(temp.path() / "build", 2);
  std::vector<Table> first_tables = {rc_table("rc", "1p"), rc_table("rc_b", "4p")};
  std::vector<Table> second_tables = {rc_table("rc", "2p"), rc_table("rc_b", "3p")};
  std::vector<TableResult> first, second;
  std::thread one([&] { first = run_tables(first_tables, options); });
  std::thread two([&] { second = run_tables(second_tables, options); });
  one.join();
  two.join();
  const double caps[2][2] = {{1e-12, 4e-12}, {2e-12, 3e-12}};
  for (int run = 0; run < 2; ++run) {
    const auto& results = run == 0 ? first : second;
    ASSERT_EQ(results.size(), 2u);
    for (std::size_t t = 0; t < 2; ++t) {
      ASSERT_TRUE(results[t].ok) << results[t].error;
      EXPECT_NEAR(results[t].points[0].at("tau"), 1e3 * caps[run][t], 0.01 * 1e3 * caps[run][t]);
    }
  }
  EXPECT_TRUE(fs::is_empty(options.build_dir / "runs"));
}

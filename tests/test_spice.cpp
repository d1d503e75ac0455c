#include <gtest/gtest.h>
#include <unistd.h>

#include <atomic>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "spice/engine.h"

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

TEST(Cache, StoreLoadRoundTrip) {
  TempDir temp;
  Cache cache(temp.path() / "cache");
  std::vector<Values> points = {{{"tau", 1.0 / 3.0}, {"t.q", -3.25}}, {{"tau", 0.1}}};
  EXPECT_FALSE(cache.load("00ff").has_value());

  cache.store("00ff", points);
  std::optional<std::vector<Values>> loaded = cache.load("00ff");
  ASSERT_TRUE(loaded.has_value());
  EXPECT_EQ(*loaded, points);
  EXPECT_EQ(read_file(temp.path() / "cache" / "00ff.txt"),
            "0 t.q -3.25\n0 tau 0.33333333333333331\n1 tau 0.10000000000000001\n");
  std::size_t files = 0;
  for (const auto& entry : fs::directory_iterator(temp.path() / "cache")) {
    (void)entry;
    ++files;
  }
  EXPECT_EQ(files, 1u);
}

TEST(Cache, GarbledEntryThrows) {
  TempDir temp;
  Cache cache(temp.path());
  for (const char* text : {"0 x 1.2.3\n", "0 x\n", "a x 1.0\n", "0 x 1.0 extra\n", "0 x nan\n"}) {
    write_file(temp.path() / "beef.txt", text);
    EXPECT_THROW(cache.load("beef"), std::runtime_error) << text;
  }
}

// LOG PARSING

TEST(ParseLog, ValuesOfTwoPoints) {
  std::string log =
      "Note: No compatibility mode selected!\n"
      "zeflop_point 0\n"
      "tau                 =  9.999578e-10 targ=  2.004958e-09 trig=  1.005000e-09\n"
      "t63 = 2.004629e-09\n"
      "zeflop_point 1\n"
      "  tau =  1.999954e-09\n"
      "Total analysis time (seconds) = 0.25\n"
      "Total analysis time (seconds) = 0.5\n";
  ParsedLog parsed = parse_log(log, 2);
  ASSERT_EQ(parsed.points.size(), 2u);
  EXPECT_DOUBLE_EQ(parsed.points[0].at("tau"), 9.999578e-10);
  EXPECT_DOUBLE_EQ(parsed.points[0].at("t63"), 2.004629e-09);
  EXPECT_DOUBLE_EQ(parsed.points[1].at("tau"), 1.999954e-09);
  EXPECT_EQ(parsed.points[1].count("t63"), 0u);
  EXPECT_EQ(parsed.point_errors, std::vector<std::string>(2));
  EXPECT_TRUE(parsed.global_errors.empty());
  EXPECT_DOUBLE_EQ(parsed.analysis_seconds, 0.75);
}

TEST(ParseLog, FailedMeasureFailsItsPoint) {
  std::string log =
      "zeflop_point 0\n"
      "tau = 1e-9\n"
      "zeflop_point 1\n"
      "Error: measure  tqr  when(WHEN) : out of interval\n"
      " meas tran tqr when v(q)=0.9 rise=1 failed!\n";
  ParsedLog parsed = parse_log(log, 2);
  EXPECT_EQ(parsed.point_errors[0], "");
  EXPECT_EQ(parsed.point_errors[1], "Error: measure  tqr  when(WHEN) : out of interval");
  EXPECT_TRUE(parsed.global_errors.empty());

  parsed = parse_log("zeflop_point 0\n meas tran tqr when v(q)=0.9 rise=1 failed!\n", 1);
  EXPECT_EQ(parsed.point_errors[0], "meas tran tqr when v(q)=0.9 rise=1 failed!");
}

TEST(ParseLog, GarbledValueFails) {
  ParsedLog parsed = parse_log("zeflop_point 0\nx = 1.2.3\nzeflop_point 1\ny = inf\n", 2);
  EXPECT_NE(parsed.point_errors[0].find("x = 1.2.3"), std::string::npos);
  EXPECT_NE(parsed.point_errors[1].find("y = inf"), std::string::npos);
  EXPECT_EQ(parsed.points[0].count("x"), 0u);
}

TEST(ParseLog, SilentPointAndGlobalErrors) {
  ParsedLog parsed = parse_log(
      "Error: unknown subckt: x1 in out missing_cell\nzeflop_point 0\nv = 1\nzeflop_point 5\n", 2);
  EXPECT_EQ(parsed.point_errors[0], "");
  EXPECT_EQ(parsed.point_errors[1], "no output");
  ASSERT_EQ(parsed.global_errors.size(), 2u);
  EXPECT_EQ(parsed.global_errors[0], "Error: unknown subckt: x1 in out missing_cell");
  EXPECT_NE(parsed.global_errors[1].find("zeflop_point 5"), std::string::npos);
}

// NGSPICE SESSIONS

TEST(RunSession, FailingDeckIsNotCached) {
  TempDir temp;
  Table table;
  table.name = "bad";
  table.deck_template = case_deck("bad_subckt.sp");
  table.points = {{}};
  table.results = {"vout"};

  TableResult result = run_session(table, render_table(table), temp.path() / "session");
  EXPECT_FALSE(result.ok);
  EXPECT_TRUE(result.points.empty());
  EXPECT_EQ(result.deck_path, temp.path() / "session" / "deck.sp");
  EXPECT_NE(result.error.find(result.deck_path.string()), std::string::npos) << result.error;
  EXPECT_NE(result.error.find("missing_cell"), std::string::npos) << result.error;
  EXPECT_TRUE(fs::exists(result.log_path));

  PoolOptions options;
  options.jobs = 1;
  options.build_dir = temp.path() / "build";
  options.progress = false;
  std::vector<TableResult> results = run_tables({table}, options);
  ASSERT_EQ(results.size(), 1u);
  EXPECT_FALSE(results[0].ok);
  EXPECT_FALSE(results[0].cache_hit);
  EXPECT_NE(results[0].error.find("deck.sp"), std::string::npos) << results[0].error;
  EXPECT_EQ(cache_entries(options.build_dir / "cache"), 0u);
}

TEST(RunSession, MissingNgspiceFails) {
  TempDir temp;
  Table table = rc_table("rc", "1p");
  std::string deck = render_table(table);
  const char* saved = std::getenv("PATH");
  std::string path = saved != nullptr ? saved : "";
  ::setenv("PATH", temp.path().c_str(), 1);
  TableResult result = run_session(table, deck, temp.path() / "session");
  ::setenv("PATH", path.c_str(), 1);
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.error.find("not on PATH"), std::string::npos) << result.error;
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
    EXPECT_GT(first[t].analysis_seconds, 0.0);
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
    EXPECT_EQ(second[t].points, first[t].points);
  }
  EXPECT_FALSE(fs::exists(options.build_dir / "runs"));
}

// Two commands in one build folder: each session gets its own run folder, every table its own
// values, and a successful session leaves no folder behind
TEST(RunTables, TwoRunsInOneBuildFolder) {
  TempDir temp;
  PoolOptions options;
  options.jobs = 2;
  options.build_dir = temp.path() / "build";
  options.progress = false;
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

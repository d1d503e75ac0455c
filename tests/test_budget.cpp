#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "support.h"

namespace fs = std::filesystem;

namespace {

struct Budget {
  int status = 0;
  std::string table;
  std::string errors;
};

// Runs .ci/budget on an accounting text, with the count of tests and the names it must hold
Budget budget(const fs::path& dir, const std::string& accounting, const std::string& arguments) {
  std::ofstream(dir / "accounting.txt") << accounting;
  std::string command = "bash .ci/budget '" + (dir / "accounting.txt").string() + "' " + arguments + " > '" +
                        (dir / "table.out").string() + "' 2> '" + (dir / "errors.out").string() + "'";
  Budget run;
  run.status = std::system(command.c_str());
  run.table = support::read_text(dir / "table.out");
  run.errors = support::read_text(dir / "errors.out");
  return run;
}

const std::string tests_binary = "/ci/build/cmake/zeflop_tests";

std::string test_line(const std::string& name, const std::string& wall, const std::string& cpu) {
  return "test " + wall + " " + cpu + " 0.00 0 " + tests_binary + " --gtest_filter=" + name +
         " --gtest_also_run_disabled_tests\n";
}

// Two stages, a part run twice, test discovery and four tests around the 30 s limit
const std::string accounting =
    "part configure 0.90 0.70 0.10 0\n"
    "test 0.01 0.00 0.00 0 " + tests_binary + " --gtest_list_tests\n"
    "part lib:tt_025C_1v80 120.50 230.00 4.00 0\n"
    "part devices 40.00 70.00 1.00 0\n"
    "part devices 2.00 1.50 0.50 0\n"
    "stage libraries 300.00 600.00 20.00 0\n" +
    test_line("Slow.AtTheLimit", "30.00", "29.00") + test_line("Slow.JustPast", "30.01", "29.00") +
    test_line("Slow.CpuJustPast", "5.00", "30.01") + test_line("Slow.Longest", "84.00", "83.00") +
    "stage test 100.00 150.00 5.00 0\n"
    "whole run 401 760.00 15.00 0\n";

}  // namespace

TEST(Budget, TableOfStagesPartsAndLongTests) {
  auto dir = support::scratch("budget", "table");
  Budget run = budget(dir, accounting, "4 libraries test lib:tt_025C_1v80 devices");
  ASSERT_EQ(run.status, 0) << run.errors;
  EXPECT_EQ(run.errors, "");
  for (const char* row : {"| make libraries | 1 | 300.0 | 620.0 |", "| make test | 1 | 100.0 | 155.0 |",
                                 "| configure | 1 | 0.9 | 0.8 |", "| test-discovery | 1 | 0.0 | 0.0 |",
                                 "| lib:tt_025C_1v80 | 1 | 120.5 | 234.0 |", "| devices | 2 | 42.0 | 73.0 |",
                                 "| 4 tests, 3 of them over 30 s | | | |", "| whole run | 1 | 401.0 | 775.0 |",
                                 "| sum of the stages | 2 | 400.0 | 775.0 |"})
    EXPECT_TRUE(support::contains(run.table, row)) << row << "\n" << run.table;
  EXPECT_FALSE(support::contains(run.table, "Slow.AtTheLimit")) << run.table;

  // The longest test first, in either order of the lines
  std::string longest = "| test Slow.Longest | 1 | 84.0 | 83.0 |\n| test Slow.JustPast | 1 | 30.0 | 29.0 |\n"
                        "| test Slow.CpuJustPast | 1 | 5.0 | 30.0 |\n";
  EXPECT_TRUE(support::contains(run.table, longest)) << run.table;
  std::string swapped = accounting;
  std::string first = test_line("Slow.JustPast", "30.01", "29.00"), last = test_line("Slow.Longest", "84.00", "83.00");
  swapped.erase(swapped.find(last), last.size());
  swapped.insert(swapped.find(first), last);
  ASSERT_NE(swapped, accounting);
  run = budget(dir, swapped, "4");
  ASSERT_EQ(run.status, 0) << run.errors;
  EXPECT_TRUE(support::contains(run.table, longest)) << run.table;
  if (!HasFailure()) fs::remove_all(dir.parent_path());
}

// Every missing, garbled or failed line fails the table, and nothing is printed
TEST(Budget, MissingOrGarbledAccountingFails) {
  auto dir = support::scratch("budget", "garbled");
  auto replaced = [](const std::string& from, const std::string& to) {
    std::string text = accounting;
    text.replace(text.find(from), from.size(), to);
    return text;
  };
  struct Case {
    std::string name, text, arguments, said;
  };
  const std::vector<Case> cases = {
      {"empty", "", "4", "no accounting"},
      {"a number cut", replaced("devices 40.00", "devices 40."), "4", "\"40.\" is not a count of seconds"},
      {"a word for a number", replaced("300.00 600.00", "300.00 x"), "4", "\"x\" is not a count of seconds"},
      {"two numbers in one", replaced("120.50", "120.5.0"), "4", "\"120.5.0\" is not a count of seconds"},
      {"a field missing", replaced("part devices 2.00 1.50 0.50 0", "part devices 2.00 1.50 0"), "4", "not KIND NAME"},
      {"GNU time's own message", "Command exited with non-zero status 2\n" + accounting, "4", "unknown line"},
      {"a failed part", replaced("part devices 2.00 1.50 0.50 0", "part devices 2.00 1.50 0.50 2"), "4",
       "exit status 2 of devices"},
      {"a failed test", replaced("30.01 29.00 0.00 0", "30.01 29.00 0.00 1"), "4", "exit status 1 of Slow.JustPast"},
      {"a test line without a test", replaced(" --gtest_filter=Slow.AtTheLimit", ""), "4", "names no test"},
      {"a test twice", accounting + test_line("Slow.Longest", "1.00", "1.00"), "5", "accounted twice"},
      {"a test missing", replaced(test_line("Slow.AtTheLimit", "30.00", "29.00"), ""), "4", "3 tests accounted"},
      {"no whole run", replaced("whole run 401 760.00 15.00 0\n", ""), "4", "no whole run"},
      {"two whole runs", accounting + "whole run 401 760.00 15.00 0\n", "4", "a second whole run"},
      {"a named part missing", accounting, "4 libraries check-mapping", "no line of check-mapping"},
      {"no count of tests", accounting, "four", "not a count of tests"},
  };
  for (const Case& c : cases) {
    Budget run = budget(dir, c.text, c.arguments);
    EXPECT_NE(run.status, 0) << c.name << "\n" << run.table;
    EXPECT_EQ(run.table, "") << c.name;
    EXPECT_TRUE(support::contains(run.errors, c.said)) << c.name << ": " << run.errors;
  }

  std::string command = "bash .ci/budget '" + (dir / "none.txt").string() + "' 4 > /dev/null 2> '" +
                        (dir / "errors.out").string() + "'";
  EXPECT_NE(std::system(command.c_str()), 0);
  std::string errors = support::read_text(dir / "errors.out");
  EXPECT_TRUE(support::contains(errors, "no accounting")) << errors;
  if (!HasFailure()) fs::remove_all(dir.parent_path());
}

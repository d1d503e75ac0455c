#include <fstream>

#include <gtest/gtest.h>
#include <unistd.h>

#include "report/pending.h"

namespace fs = std::filesystem;
using namespace zeflop::report;

namespace {

fs::path write(const std::string& name, const std::string& text) {
  auto dir = fs::temp_directory_path() / ("zeflop_pending_" + std::to_string(::getpid()));
  fs::create_directories(dir);
  std::ofstream(dir / name) << text;
  return dir / name;
}

}  // namespace

TEST(Pending, RowsAndReasons) {
  auto rows = read_pending(write("a", "zeflop:unbuilt:thesis   the thesis bench is not built yet\n\nhd:arcs:x/y/energy/Q  tool: measured 1.2\n"));
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].key, "zeflop:unbuilt:thesis");
  EXPECT_EQ(rows[0].reason, "the thesis bench is not built yet");
  EXPECT_FALSE(is_gate(rows[0]));
  EXPECT_FALSE(is_gate(rows[1]));
  EXPECT_TRUE(read_pending(write("empty", "")).empty());
}

TEST(Pending, GatesAreRecognised) {
  auto rows = read_pending(write("b", "hd:reference  missed\nhd:reference:tt_025C_1v80/extracted  missed\nzeflop:gate:register-power  missed\n"));
  for (const auto& row : rows) EXPECT_TRUE(is_gate(row)) << row.key;
}

TEST(Pending, GarbledOrMissingFails) {
  EXPECT_THROW(read_pending(write("c", "zeflop:unbuilt:thesis\n")), std::runtime_error);
  EXPECT_THROW(read_pending(write("d", "no key here at all\n")), std::runtime_error);
  EXPECT_THROW(read_pending("tests/cases/no_such_pending"), std::runtime_error);
}

#include <cmath>
#include <fstream>

#include <gtest/gtest.h>
#include <unistd.h>

#include "cell/energy.h"
#include "report/thesis_report.h"

namespace fs = std::filesystem;
using namespace zeflop;

namespace {

const char* sample_csv = "build/thesis/sky130_fd_sc_hd__dfxtp_1.csv";

fs::path write(const std::string& name, const std::string& text) {
  auto dir = fs::temp_directory_path() / ("zeflop_blend_" + std::to_string(::getpid()));
  fs::create_directories(dir);
  std::ofstream(dir / name) << text;
  return dir / name;
}

}  // namespace

// Hand calculation with unequal powers: 12.5% of 100 uW and 87.5% of 20 uW
TEST(Blend, HandCalculation) {
  EXPECT_DOUBLE_EQ(cell::blend(0.125, 100e-6, 20e-6), 30e-6);
  EXPECT_DOUBLE_EQ(cell::blend(0.0, 100e-6, 20e-6), 20e-6);
  EXPECT_DOUBLE_EQ(cell::blend(1.0, 100e-6, 20e-6), 100e-6);
  EXPECT_DOUBLE_EQ(cell::blend(0.75, 20e-6, 100e-6), 40e-6);
}

// The blend at 12.5% against the direct run with D toggling on one cycle in eight, at every
// supply of the last thesis run
TEST(Blend, DirectRunAtOneEighth) {
  auto rows = report::read_thesis_csv(sample_csv);
  for (const auto& row : rows) {
    double b = cell::blend(0.125, row.p_toggle, row.p_clk);
    EXPECT_NEAR(b, row.p_direct, 0.05 * row.p_direct) << "at " << row.vdd << " V";
  }
}

TEST(Blend, MissingOrGarbledResultsFail) {
  EXPECT_THROW(report::read_thesis_csv("tests/cases/no_such_thesis.csv"), std::runtime_error);
  const std::string header = "vdd_v,frequency_hz,p_toggle_w,p_clk_w,p_direct_w\n";
  EXPECT_THROW(report::read_thesis_csv(write("a.csv", header)), std::runtime_error);
  EXPECT_THROW(report::read_thesis_csv(write("b.csv", header + "1.8,2e9,1e-4,x,9e-5\n")), std::runtime_error);
  EXPECT_THROW(report::read_thesis_csv(write("c.csv", header + "1.8,2e9,1e-4,8e-5\n")), std::runtime_error);
  EXPECT_THROW(report::read_thesis_csv(write("d.csv", "vdd,f\n1.8,2e9\n")), std::runtime_error);
  EXPECT_EQ(report::read_thesis_csv(write("e.csv", header + "1.8,2e9,1e-4,8e-5,9e-5\n")).size(), 1u);
}

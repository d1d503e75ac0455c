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
  const std::string header = std::string(report::thesis_csv_header) + "\n";
  const std::string good = "1.8,2e9,1e-4,8e-5,9e-5,1e9,8.5e-5,4.2e-5,3.39e-11,1.96e-11,3.39e-11,1.96e-11,3.59e-11,1.95e-11,2.42e-15";
  EXPECT_THROW(report::read_thesis_csv(write("a.csv", header)), std::runtime_error);
  EXPECT_THROW(report::read_thesis_csv(write("b.csv", header + "1.8,2e9,1e-4,x,9e-5" + good.substr(good.find(",1e9")) + "\n")),
               std::runtime_error);
  EXPECT_THROW(report::read_thesis_csv(write("c.csv", header + good.substr(0, good.rfind(',')) + "\n")), std::runtime_error);
  EXPECT_THROW(report::read_thesis_csv(write("d.csv", header + good + ",\n")), std::runtime_error);
  EXPECT_THROW(report::read_thesis_csv(write("e.csv", header + good + ",1\n")), std::runtime_error);
  EXPECT_THROW(report::read_thesis_csv(write("f.csv", header + good.substr(0, good.size() - 1) + "5fF\n")), std::runtime_error);
  EXPECT_THROW(report::read_thesis_csv(write("g.csv", header + good.substr(0, 8) + "," + good.substr(8) + "\n")),
               std::runtime_error);
  EXPECT_THROW(report::read_thesis_csv(write("h.csv", "vdd_v,frequency_hz,p_toggle_w,p_clk_w,p_direct_w\n1.8,2e9,1e-4,8e-5,9e-5\n")),
               std::runtime_error);

  // every column lands in its own field
  auto rows = report::read_thesis_csv(write("i.csv", header + good + "\n"));
  ASSERT_EQ(rows.size(), 1u);
  const auto& r = rows.front();
  const double read[] = {r.vdd, r.frequency, r.p_toggle, r.p_clk, r.p_direct, r.settled, r.p_toggle_settled, r.p_clk_settled,
                         r.ck_rise, r.ck_fall, r.ck_rise_held, r.ck_fall_held, r.d_rise, r.d_fall, r.q_load};
  const double written[] = {1.8, 2e9, 1e-4, 8e-5, 9e-5, 1e9, 8.5e-5, 4.2e-5, 3.39e-11, 1.96e-11, 3.39e-11, 1.96e-11,
                            3.59e-11, 1.95e-11, 2.42e-15};
  for (std::size_t k = 0; k < 15; ++k) EXPECT_DOUBLE_EQ(read[k], written[k]) << "column " << k;
}

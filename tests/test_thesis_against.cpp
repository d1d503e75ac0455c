#include <fstream>
#include <stdexcept>
#include <string>

#include <gtest/gtest.h>

#include "cell/thesis.h"
#include "report/thesis_report.h"
#include "support.h"

using namespace zeflop::cell;
using zeflop::report::against_section;
using zeflop::report::read_against;
using zeflop::report::ThesisAgainst;
namespace fs = std::filesystem;

namespace {

const std::string other = "sky130_fd_sc_hd__dfxtp_1";

LadderRung rung(double frequency, double p_clk_uw, double p_toggle_uw) {
  LadderRung r;
  r.frequency = frequency;
  r.held_low.power = r.held_high.power = p_clk_uw * 1e-6;
  r.toggle.power = p_toggle_uw * 1e-6;
  return r;
}

// One supply with its power clock first and its settled clock second
ThesisResult result_at(double vdd, const LadderRung& power, const LadderRung& settled) {
  ThesisSupply s;
  s.vdd = vdd;
  s.ladder = {power, settled};
  s.settled = 1;
  s.frequency = power.frequency;
  s.p_clk = power.p_clk();
  s.p_toggle = power.toggle.power;
  ThesisResult result;
  result.supplies.push_back(s);
  return result;
}

// A thesis CSV of one row: power clock and its powers, settled clock and its powers (uW)
fs::path csv(const std::string& name, double vdd, double frequency, double p_toggle, double p_clk, double settled,
             double p_toggle_settled, double p_clk_settled) {
  auto path = support::scratch("thesis_against", name) / "thesis.csv";
  std::ofstream(path) << zeflop::report::thesis_csv_header << "\n"
                      << vdd << "," << frequency << "," << p_toggle * 1e-6 << "," << p_clk * 1e-6 << ",1e-4," << settled
                      << "," << p_toggle_settled * 1e-6 << "," << p_clk_settled * 1e-6
                      << ",3.4e-11,1.9e-11,3.4e-11,1.9e-11,3.6e-11,1.9e-11,2.4e-15\n";
  return path;
}

Setup dfxtp_4() {
  Setup setup;
  setup.cell.name = "sky130_fd_sc_hd__dfxtp_4";
  return setup;
}

}  // namespace

// dfxtp_1 at 2 GHz: P_clk 80 uW, P_toggle 160 uW; settled at 1 GHz: 42 and 85 uW. The cell under
// test has the higher P_clk and the lower P_toggle at 2 GHz, and the reverse at 1 GHz, so a ratio
// taken the wrong way up or from the wrong column shows.
TEST(ThesisAgainst, RatiosAtBothClocksEachWayUp) {
  auto against = read_against(other + "=" + csv("ratios", 1.8, 2e9, 160, 80, 1e9, 85, 42).string(), {1.8});
  auto text = against_section(dfxtp_4(), result_at(1.8, rung(2e9, 100, 120), rung(1e9, 21, 170)), against);
  for (const char* line : {"## Against dfxtp_1\n",
                           "| 1.80 | 2 | power clock | 100.000 | 80.000 | 1.250 | 120.000 | 160.000 | 0.750 |",
                           "| 1.80 | 1 | settled clock | 21.000 | 42.000 | 0.500 | 170.000 | 85.000 | 2.000 |"})
    EXPECT_NE(text.find(line), std::string::npos) << "missing: " << line << "\n" << text;
}

// At 1.4 V dfxtp_1's power clock is 1 GHz and the cell's 500 MHz; both settle at 500 MHz
TEST(ThesisAgainst, PowerClocksThatDifferLeaveTheSettledClock) {
  auto against = read_against(other + "=" + csv("settled_only", 1.4, 1e9, 49, 25, 5e8, 25.4, 12.8).string(), {1.4});
  auto text = against_section(dfxtp_4(), result_at(1.4, rung(5e8, 14, 27), rung(5e8, 14, 27)), against);
  EXPECT_EQ(text.find("power clock |"), std::string::npos) << text;
  EXPECT_NE(text.find("| 1.40 | 0.5 | settled clock | 14.000 | 12.800 | 1.094 | 27.000 | 25.400 | 1.063 |"), std::string::npos)
      << text;
  EXPECT_NE(text.find("At 1.40 V the power clock is 0.5 GHz here and 1 GHz for dfxtp_1."), std::string::npos) << text;
}

TEST(ThesisAgainst, NoClockInCommonFails) {
  auto against = read_against(other + "=" + csv("no_clock", 1.8, 2e9, 160, 80, 1e9, 85, 42).string(), {1.8});
  auto message = support::failure(
      [&] { against_section(dfxtp_4(), result_at(1.8, rung(1e9, 40, 80), rung(5e8, 40, 80)), against); });
  EXPECT_TRUE(support::contains(message, "share neither the power clock nor the settled clock")) << message;
}

TEST(ThesisAgainst, MissingCsvFails) {
  auto path = support::scratch("thesis_against", "missing") / "thesis.csv";
  auto message = support::failure([&] { read_against(other + "=" + path.string(), {1.8}); });
  EXPECT_TRUE(support::contains(message, path.string() + " is missing")) << message;
}

TEST(ThesisAgainst, SupplyWithoutARowFails) {
  auto path = csv("short", 1.8, 2e9, 160, 80, 1e9, 85, 42);
  auto message = support::failure([&] { read_against(other + "=" + path.string(), {1.8, 1.6}); });
  EXPECT_TRUE(support::contains(message, "hold no row at 1.6 V")) << message;
  auto against = read_against(other + "=" + path.string(), {1.8});
  message = support::failure(
      [&] { against_section(dfxtp_4(), result_at(1.6, rung(1e9, 33, 66), rung(1e9, 33, 66)), against); });
  EXPECT_TRUE(support::contains(message, "hold no row at 1.6 V")) << message;
}

TEST(ThesisAgainst, GarbledCsvOrValueFails) {
  auto path = csv("garbled", 1.8, 2e9, 160, 80, 1e9, 85, 42);
  auto text = support::read_text(path);
  std::ofstream(path) << text.substr(0, text.rfind(',')) << "\n";
  EXPECT_TRUE(support::contains(support::failure([&] { read_against(other + "=" + path.string(), {1.8}); }),
                                "expected 15 fields"));
  for (const auto& value : {path.string(), "=" + path.string(), other + "="})
    EXPECT_TRUE(support::contains(support::failure([&] { read_against(value, {1.8}); }), "is not CELL=FILE")) << value;
}

#include "kit/kit.h"

#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <optional>
#include <set>

#include <gtest/gtest.h>

#include "support.h"

namespace {

using namespace zeflop::kit;

const std::string dff = "sky130_fd_sc_hd__dfxtp_1";
const fs::path cases = "tests/cases";

std::string failure(const std::function<void()>& action) { return support::failure<KitError>(action); }
using support::contains;

// Restores an environment variable when the test ends
class EnvironmentGuard {
 public:
  explicit EnvironmentGuard(const char* name) : name_(name) {
    if (const char* value = std::getenv(name)) saved_ = value;
  }
  ~EnvironmentGuard() {
    if (saved_) setenv(name_, saved_->c_str(), 1);
    else unsetenv(name_);
  }

 private:
  const char* name_;
  std::optional<std::string> saved_;
};

class TempDir {
 public:
  TempDir() {
    static int serial = 0;
    path = fs::temp_directory_path() /
           ("zeflop_kit_" + std::to_string(getpid()) + "_" + std::to_string(serial++));
    fs::remove_all(path);
    fs::create_directories(path);
  }
  ~TempDir() { fs::remove_all(path); }
  fs::path path;
};

std::vector<std::string> lines_of(const fs::path& file) {
  std::ifstream in(file);
  std::vector<std::string> out;
  for (std::string s; std::getline(in, s);) out.push_back(s);
  return out;
}

size_t transistors(const std::vector<std::string>& lines) {
  size_t count = 0;
  for (const auto& s : lines) count += !s.empty() && (s[0] == 'X' || s[0] == 'x');
  return count;
}

std::set<std::string> listing(const fs::path& dir) {
  std::set<std::string> names;
  for (const auto& entry : fs::directory_iterator(dir)) names.insert(entry.path().filename().string());
  return names;
}

Kit kit() { return open_kit("sky130A"); }

// KIT
TEST(Kit, OpensSky130A) {
  Kit k = kit();
  EXPECT_EQ(k.name, "sky130A");
  for (const fs::path& p : {k.models(), k.spice(), k.magicrc(), k.liberty("tt_025C_1v80"), k.mag(dff), k.lef(dff)})
    EXPECT_TRUE(fs::is_regular_file(p)) << p;
  EXPECT_EQ(k.lef(dff).filename(), "sky130_fd_sc_hd.lef");
  EXPECT_EQ(k.lef("sky130_ef_sc_hd__decap_12").filename(), "sky130_ef_sc_hd.lef");
}

TEST(Kit, UnknownNameThrows) { EXPECT_TRUE(contains(failure([] { open_kit("nokit"); }), "nokit")); }

TEST(Kit, UnsetPdkRootThrows) {
  EnvironmentGuard guard("PDK_ROOT");
  unsetenv("PDK_ROOT");
  EXPECT_TRUE(contains(failure([] { open_kit("sky130A"); }), "PDK_ROOT"));
}

// FET MODELS
TEST(FetModels, TtSectionKeepsTheFetFilesAlone) {
  auto kit = open_kit("sky130A");
  const std::string text = kit.fet_models("tt");
  const std::string combined = (kit.root / "libs.tech/combined").string();
  EXPECT_TRUE(contains(text, ".param mismatch_factor=1\n")) << text;
  for (const std::string kept : {"/continuous/parameters_fet_tt.spice", "/continuous/models_global.spice",
                                 "/continuous/models_fet.spice", "/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice",
                                 "/sky130_fd_pr__special_pfet_01v8_hvt__tt.pm3.spice"})
    EXPECT_TRUE(contains(text, kept + "\n")) << kept;
  EXPECT_TRUE(contains(text, ".include " + combined + "/continuous/models_fet.spice\n")) << text;
  for (const std::string left : {"models_diodes", "models_bjt", "models_resistors", "models_capacitors", "all.spice",
                                 "specialized_cells", "rescap", "parameters_fet_ss"})
    EXPECT_FALSE(contains(text, left)) << left;
  EXPECT_TRUE(contains(kit.fet_models("ss"), "/sky130_fd_pr__special_nfet_01v8__ss.pm3.spice\n"));
}

TEST(FetModels, MissingSectionOrNoFetModelsThrows) {
  auto kit = open_kit("sky130A");
  EXPECT_TRUE(contains(failure([&] { kit.fet_models("nokit"); }), "has no section .lib nokit"));
  Kit cut = kit;
  cut.root = cases / "fet_models";
  EXPECT_TRUE(contains(failure([&] { cut.fet_models("tt"); }), "section .lib tt includes no continuous/models_fet.spice"));
  EXPECT_TRUE(contains(failure([&] { cut.fet_models("xx"); }), "is neither .param nor .include: .option scale=1e-6"));
  cut.root = cases / "no_such_kit";
  EXPECT_TRUE(contains(failure([&] { cut.fet_models("tt"); }), "model file " + cut.models().string() + " is missing"));
}

// HEADER
TEST(Header, KitTypical) {
  Header h = read_header(kit().liberty("tt_025C_1v80"));
  EXPECT_EQ(h.time_unit, "1ns");
  EXPECT_EQ(h.voltage_unit, "1V");
  EXPECT_EQ(h.leakage_power_unit, "1nW");
  EXPECT_EQ(h.current_unit, "1mA");
  EXPECT_EQ(h.pulling_resistance_unit, "1kohm");
  EXPECT_DOUBLE_EQ(h.capacitive_load_unit, 1.0);
  EXPECT_EQ(h.capacitive_load_unit_name, "pf");
  EXPECT_DOUBLE_EQ(h.input_threshold_pct_rise, 50.0);
  EXPECT_DOUBLE_EQ(h.output_threshold_pct_fall, 50.0);
  EXPECT_DOUBLE_EQ(h.slew_lower_threshold_pct_rise, 20.0);
  EXPECT_DOUBLE_EQ(h.slew_upper_threshold_pct_fall, 80.0);
  EXPECT_DOUBLE_EQ(h.slew_derate_from_library, 1.0);
  EXPECT_DOUBLE_EQ(h.nom_voltage, 1.8);
  EXPECT_DOUBLE_EQ(h.nom_temperature, 25.0);
  EXPECT_DOUBLE_EQ(h.nom_process, 1.0);
  EXPECT_EQ(h.delay_model, "table_lookup");
  EXPECT_EQ(h.in_place_swap_mode, "match_footprint");
  EXPECT_DOUBLE_EQ(h.default_max_transition, 1.5);

  const DriverWaveform& w = h.driver_waveform;
  EXPECT_EQ(w.name, "ramp");
  ASSERT_EQ(w.slews.size(), 8u);
  EXPECT_DOUBLE_EQ(w.slews.front(), 0.01);
  EXPECT_DOUBLE_EQ(w.slews.back(), 1.5);
  EXPECT_EQ(w.voltages, (std::vector<double>{0.0, 0.5, 1.0}));
  ASSERT_EQ(w.times.size(), 8u);
  for (const auto& row : w.times) EXPECT_EQ(row.size(), 3u);
  EXPECT_DOUBLE_EQ(w.times.back().back(), 2.5);
}

TEST(Header, TinyFileWithCommentsAndContinuations) {
  Header h = read_header(cases / "tiny.lib");
  EXPECT_EQ(h.in_place_swap_mode, "match_footprint");
  EXPECT_EQ(h.driver_waveform.times, (std::vector<std::vector<double>>{{0.0, 0.008, 0.016}, {0.0, 1.25, 2.5}}));
}

TEST(Header, MissingAttributeThrows) {
  fs::path file = cases / "missing_attribute.lib";
  std::string message = failure([&] { read_header(file); });
  EXPECT_TRUE(contains(message, file.string() + ":1:")) << message;
  EXPECT_TRUE(contains(message, "nom_voltage")) << message;
}

TEST(Header, MissingFileThrows) {
  fs::path file = cases / "absent.lib";
  EXPECT_TRUE(contains(failure([&] { read_header(file); }), file.string()));
  EXPECT_TRUE(contains(failure([&] { read_cell_tables(file, dff); }), file.string()));
}

// CELL TABLES
TEST(Tables, KitDfxtp1) {
  CellTables t = read_cell_tables(kit().liberty("tt_025C_1v80"), dff);
  ASSERT_TRUE(t.grids.count("Q/CLK/cell_rise"));
  const Grid& g = t.grids.at("Q/CLK/cell_rise");
  ASSERT_EQ(g.index_1.size(), 7u);
  ASSERT_EQ(g.index_2.size(), 7u);
  EXPECT_DOUBLE_EQ(g.index_1.front(), 0.01);
  EXPECT_DOUBLE_EQ(g.index_1.back(), 1.5);
  EXPECT_DOUBLE_EQ(g.index_2.front(), 0.0005);
  EXPECT_DOUBLE_EQ(g.index_2.back(), 0.162058);
  EXPECT_DOUBLE_EQ(t.max_capacitance, 0.162058);

  for (const char* key : {"Q/CLK/cell_fall", "Q/CLK/rise_transition", "Q/CLK/fall_transition", "Q/CLK/rise_power",
                          "Q/CLK/fall_power", "CLK//rise_power", "CLK//fall_power", "D//rise_power",
                          "CLK/CLK/rise_constraint", "D/CLK/rise_constraint/setup_rising",
                          "D/CLK/fall_constraint/hold_rising"})
    EXPECT_TRUE(t.grids.count(key)) << key;
  EXPECT_FALSE(t.grids.count("D/CLK/rise_constraint"));
  EXPECT_TRUE(t.grids.at("CLK//rise_power").index_2.empty());
  EXPECT_EQ(t.grids.at("D/CLK/rise_constraint/setup_rising").index_2.size(), 3u);
}

TEST(Tables, KitValuesMatchGrids) {
  fs::path lib = kit().liberty("tt_025C_1v80");
  CellTables t = read_cell_tables(lib, dff);
  for (const auto& [key, grid] : t.grids) {
    auto rows = read_table_values(lib, dff, key);
    EXPECT_EQ(rows.size(), grid.index_2.empty() ? 1 : grid.index_1.size()) << key;
  }
  auto rise = read_table_values(lib, dff, "Q/CLK/cell_rise");
  EXPECT_DOUBLE_EQ(rise.front().front(), 0.2692208);
  EXPECT_DOUBLE_EQ(read_table_values(lib, dff, "CLK//rise_power").front().back(), 0.0181899);
}

TEST(Tables, TemplateIndexUsedWhenTableHasNone) {
  CellTables t = read_cell_tables(cases / "tiny.lib", "tiny_ff");
  EXPECT_EQ(t.grids.at("Q/CLK/cell_rise").index_1, (std::vector<double>{1, 2}));
  EXPECT_DOUBLE_EQ(t.max_capacitance, 0.2);
}

TEST(Tables, ValuesOfWrongShapeThrow) {
  fs::path file = cases / "tiny.lib";
  std::string message = failure([&] { read_table_values(file, "tiny_latch", "Q/GATE/cell_rise"); });
  EXPECT_TRUE(contains(message, file.string() + ":59:")) << message;
}

TEST(Tables, UnknownCellThrows) {
  fs::path lib = kit().liberty("tt_025C_1v80");
  std::string message = failure([&] { read_cell_tables(lib, "sky130_fd_sc_hd__nocell_1"); });
  EXPECT_TRUE(contains(message, lib.string())) << message;
  EXPECT_TRUE(contains(message, "sky130_fd_sc_hd__nocell_1")) << message;
}

TEST(Tables, UnknownKeyThrows) {
  std::string message = failure([] { read_table_values(cases / "tiny.lib", "tiny_ff", "Q/D/cell_rise"); });
  EXPECT_TRUE(contains(message, "Q/D/cell_rise")) << message;
}

TEST(Tables, GarbledIndexThrowsWithLine) {
  fs::path file = cases / "garbled_index.lib";
  std::string message = failure([&] { read_cell_tables(file, "tiny_ff"); });
  EXPECT_TRUE(contains(message, file.string() + ":10:")) << message;
}

TEST(Tables, UnterminatedGroupThrowsWithLine) {
  fs::path file = cases / "unterminated.lib";
  for (const char* cell : {"tiny_ff", "other_ff"}) {
    std::string message = failure([&] { read_cell_tables(file, cell); });
    EXPECT_TRUE(contains(message, file.string() + ":3:")) << message;
  }
}

// LEF
TEST(Lef, KitDfxtp1) {
  Kit k = kit();
  Size s = read_lef_size(k.lef(dff), dff);
  EXPECT_DOUBLE_EQ(s.width, 7.36);
  EXPECT_DOUBLE_EQ(s.height, 2.72);
  EXPECT_NEAR(s.area(), 20.0192, 1e-9);
}

TEST(Lef, FaultsThrowWithPathAndLine) {
  fs::path garbled = cases / "garbled_size.lef";
  std::string message = failure([&] { read_lef_size(garbled, "tiny_ff"); });
  EXPECT_TRUE(contains(message, garbled.string() + ":5:")) << message;

  message = failure([&] { read_lef_size(garbled, "other_ff"); });
  EXPECT_TRUE(contains(message, garbled.string())) << message;
  EXPECT_TRUE(contains(message, "other_ff")) << message;

  fs::path absent = cases / "absent.lef";
  EXPECT_TRUE(contains(failure([&] { read_lef_size(absent, "tiny_ff"); }), absent.string()));
}

// NETLISTS
TEST(Netlist, PlainCopiesKitSubcircuit) {
  TempDir dir;
  fs::path out = dir.path / "plain";
  fs::path file = plain_netlist(kit(), dff, out);
  EXPECT_EQ(file, out / (dff + ".spice"));
  auto lines = lines_of(file);
  ASSERT_EQ(lines.size(), 26u);
  EXPECT_EQ(lines.front(), ".subckt " + dff + " CLK D VGND VNB VPB VPWR Q");
  EXPECT_EQ(lines.back(), ".ends");
  EXPECT_EQ(transistors(lines), 24u);
  EXPECT_EQ(listing(out), (std::set<std::string>{dff + ".spice"}));
}

TEST(Netlist, PlainUnknownCellThrows) {
  TempDir dir;
  Kit k = kit();
  std::string message = failure([&] { plain_netlist(k, "sky130_fd_sc_hd__nocell_1", dir.path); });
  EXPECT_TRUE(contains(message, k.spice().string())) << message;
}

TEST(Netlist, ExtractLeavesKitUntouched) {
  TempDir dir;
  Kit k = kit();
  fs::path mag_dir = k.mag(dff).parent_path();
  auto before = listing(mag_dir);

  fs::path file = extract_netlist(k, dff, dir.path / "extracted");
  EXPECT_EQ(file, dir.path / "extracted" / (dff + ".spice"));
  auto lines = lines_of(file);
  auto header =
      std::find_if(lines.begin(), lines.end(), [](const std::string& s) { return s.rfind(".subckt", 0) == 0; });
  ASSERT_NE(header, lines.end());
  EXPECT_EQ(*header, ".subckt " + dff + " CLK D VGND VNB VPB VPWR Q");
  EXPECT_EQ(transistors(lines), 24u);
  EXPECT_TRUE(fs::is_regular_file(dir.path / ("work_" + dff) / "magic.log"));
  EXPECT_EQ(listing(mag_dir), before);
}

TEST(Netlist, ExtractWithoutMagicThrows) {
  TempDir dir;
  Kit k = kit();
  EnvironmentGuard guard("PATH");
  setenv("PATH", dir.path.c_str(), 1);
  EXPECT_TRUE(contains(failure([&] { extract_netlist(k, dff, dir.path / "extracted"); }), "magic"));
}

// A stand-in magic on PATH shows how failures and port mismatches are reported
void fake_magic(const fs::path& dir, const std::string& body) {
  fs::create_directories(dir);
  std::ofstream(dir / "magic") << "#!/bin/sh\n" << body << "\n";
  fs::permissions(dir / "magic", fs::perms::owner_all);
}

TEST(Netlist, ExtractFailureShowsLogTail) {
  TempDir dir;
  Kit k = kit();
  EnvironmentGuard guard("PATH");
  fake_magic(dir.path / "bin", "echo 'no tech loaded'\nexit 3");
  setenv("PATH", (dir.path / "bin").c_str(), 1);
  std::string message = failure([&] { extract_netlist(k, dff, dir.path / "extracted"); });
  EXPECT_TRUE(contains(message, "magic.log")) << message;
  EXPECT_TRUE(contains(message, "no tech loaded")) << message;
}

TEST(Netlist, ExtractPortMismatchThrows) {
  TempDir dir;
  Kit k = kit();
  EnvironmentGuard guard("PATH");
  fake_magic(dir.path / "bin", "printf '.subckt " + dff + " D CLK VGND VNB VPB VPWR Q\\n.ends\\n' > " + dff + ".spice");
  setenv("PATH", (dir.path / "bin").c_str(), 1);
  std::string message = failure([&] { extract_netlist(k, dff, dir.path / "extracted"); });
  EXPECT_TRUE(contains(message, "D CLK VGND")) << message;
  EXPECT_FALSE(fs::exists(dir.path / "extracted" / (dff + ".spice")));
}

TEST(Netlist, ExtractUnknownCellThrows) {
  TempDir dir;
  Kit k = kit();
  std::string message = failure([&] { extract_netlist(k, "sky130_fd_sc_hd__nocell_1", dir.path / "extracted"); });
  EXPECT_TRUE(contains(message, "sky130_fd_sc_hd__nocell_1")) << message;
}

}  // namespace

#include "kit/netlist.h"

#include <cstdlib>
#include <functional>

#include <gtest/gtest.h>

#include "support.h"

namespace {

using namespace zeflop::kit;

const fs::path pair_netlist = "tests/cases/netlist_pair.spice";
const fs::path faults = "tests/cases/netlist_faults.spice";
const fs::path extracted = "build/netlists/extracted/sky130_fd_sc_hd__dfxtp_1.spice";
const std::string dff = "sky130_fd_sc_hd__dfxtp_1";

std::string failure(const std::function<void()>& action) { return support::failure<KitError>(action); }
using support::contains;

// PORTS, INSTANCES AND NETS
TEST(NetlistReader, PortsAcrossAContinuationLine) {
  Subckt block = read_subckt(pair_netlist, "netlist_pair");
  EXPECT_EQ(block.name, "netlist_pair");
  EXPECT_EQ(block.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(block.first_line, 2);
  EXPECT_EQ(block.last_line, 10);
  ASSERT_EQ(block.text.size(), 9u);
  EXPECT_EQ(block.text.front(), ".SUBCKT netlist_pair A VGND VNB");
  EXPECT_EQ(block.text[2], "* the pull-down");
  EXPECT_EQ(block.text.back(), ".Ends netlist_pair");
}

TEST(NetlistReader, InstancesWithSizesAndDiffusions) {
  Subckt block = read_subckt(pair_netlist, "netlist_pair");
  ASSERT_EQ(block.instances.size(), 4u);

  const Instance& down = block.instances[0];
  EXPECT_EQ(down.name, "X0");
  EXPECT_EQ(down.nets, (std::vector<std::string>{"Y", "A", "VGND", "VNB"}));
  EXPECT_EQ(down.model, "sky130_fd_pr__nfet_01v8");
  EXPECT_TRUE(down.arguments.empty());
  EXPECT_EQ(down.line, 5);
  EXPECT_EQ(block.where(down.line), pair_netlist.string() + ":5");
  EXPECT_EQ(down.parameters, (std::map<std::string, double>{
                                 {"ad", 0.169}, {"pd", 1.82}, {"as", 0.08775}, {"ps", 0.92}, {"w", 0.65}, {"l", 0.15}}));

  const Instance& up = block.instances[1];
  EXPECT_EQ(up.nets, (std::vector<std::string>{"Y", "A", "n1", "VPB"}));
  EXPECT_EQ(up.model, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_EQ(up.line, 6);
  EXPECT_EQ(up.parameters.size(), 8u);
  EXPECT_EQ(up.parameter("AD"), 0.26);
  EXPECT_EQ(up.parameter("ad"), 0.26);
  EXPECT_EQ(up.parameter("ps"), 1.27);
  EXPECT_DOUBLE_EQ(*up.parameter("w"), 1.0);
  EXPECT_DOUBLE_EQ(*up.parameter("l"), 0.15);
  EXPECT_EQ(up.parameter("nf"), 1.0);
  EXPECT_EQ(up.parameter("mult"), 2.0);
  EXPECT_FALSE(up.parameter("m").has_value());

  EXPECT_EQ(block.instances[2].nets, (std::vector<std::string>{"n1", "VPWR"}));
  EXPECT_EQ(block.instances[2].model, "10");
  EXPECT_TRUE(block.instances[2].parameters.empty());
  EXPECT_EQ(block.instances[3].nets, (std::vector<std::string>{"N1", "n2"}));
  EXPECT_EQ(block.instances[3].model, "0.5f");
}

TEST(NetlistReader, InternalNetsInOrderOfFirstUse) {
  EXPECT_EQ(read_subckt(pair_netlist, "netlist_pair").internal_nets(), (std::vector<std::string>{"n1", "n2"}));
  EXPECT_TRUE(read_subckt(pair_netlist, "netlist_params").internal_nets().empty());
}

TEST(NetlistReader, NameInAnyCaseAndHeaderParametersLeftOut) {
  Netlist netlist(pair_netlist);
  EXPECT_EQ(netlist.subckt_names(), (std::vector<std::string>{"netlist_pair", "netlist_params"}));
  EXPECT_EQ(netlist.subckt("NETLIST_PAIR").ports, netlist.subckt("netlist_pair").ports);
  Subckt params = netlist.subckt("netlist_params");
  EXPECT_EQ(params.ports, (std::vector<std::string>{"A", "Y"}));
  ASSERT_EQ(params.instances.size(), 1u);
  EXPECT_EQ(params.instances[0].nets, (std::vector<std::string>{"Y", "A", "0", "0"}));
  EXPECT_EQ(params.instances[0].model, "nshort");
}

// The extracted dfxtp_1 of make lib: 24 transistors, each with its sizes and diffusions, and 90 capacitors
TEST(NetlistReader, ExtractedDfxtp) {
  Subckt block = read_subckt(extracted, dff);
  EXPECT_EQ(block.ports, (std::vector<std::string>{"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"}));
  std::size_t transistors = 0, capacitors = 0;
  for (const auto& instance : block.instances) {
    if (instance.name[0] == 'C') ++capacitors;
    if (instance.name[0] != 'X') continue;
    ++transistors;
    EXPECT_EQ(instance.nets.size(), 4u) << instance.name;
    for (const char* key : {"w", "l", "ad", "as", "pd", "ps"}) EXPECT_TRUE(instance.parameter(key)) << instance.name << " " << key;
  }
  EXPECT_EQ(transistors, 24u);
  EXPECT_EQ(capacitors, 90u);

  const Instance& first = block.instances.front();
  EXPECT_EQ(first.name, "X0");
  EXPECT_EQ(first.nets, (std::vector<std::string>{"Q", "a_1059_315#", "VGND", "VNB"}));
  EXPECT_EQ(first.model, "sky130_fd_pr__nfet_01v8");
  EXPECT_EQ(first.parameters, (std::map<std::string, double>{
                                  {"ad", 0.169}, {"pd", 1.82}, {"as", 0.08775}, {"ps", 0.92}, {"w", 0.65}, {"l", 0.15}}));

  auto nets = block.internal_nets();
  EXPECT_EQ(nets.size(), 11u);
  EXPECT_EQ(nets.front(), "a_1059_315#");
}

// The kit's own SPICE holds every cell of the library; the dfxtp_1 block gives the extraction's ports
TEST(NetlistReader, KitSubcircuitAmongAllCells) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr);
  Netlist kit_spice(fs::path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
  Subckt block = kit_spice.subckt(dff);
  EXPECT_EQ(block.ports, read_subckt(extracted, dff).ports);
  EXPECT_EQ(block.instances.size(), 24u);
  EXPECT_DOUBLE_EQ(*block.instances.front().parameter("w"), 0.42);
}

// NUMBERS
TEST(NetlistReader, NumbersWithTheirScaleLetters) {
  EXPECT_DOUBLE_EQ(spice_number("420000u", "here"), 0.42);
  EXPECT_DOUBLE_EQ(spice_number("1e+06u", "here"), 1.0);
  EXPECT_DOUBLE_EQ(spice_number("0.5f", "here"), 0.5e-15);
  EXPECT_DOUBLE_EQ(spice_number("2meg", "here"), 2e6);
  EXPECT_DOUBLE_EQ(spice_number("2M", "here"), 2e-3);
  EXPECT_DOUBLE_EQ(spice_number("-3k", "here"), -3e3);
  EXPECT_DOUBLE_EQ(spice_number(".5", "here"), 0.5);
  for (const char* garbled : {"0.1x9", "0.6.5", "1e", "", ".", "abc", "0x10", "inf", "nan", "1e999", "{w}"})
    EXPECT_TRUE(contains(failure([&] { spice_number(garbled, "file.spice:7"); }),
                         std::string("file.spice:7: value '") + garbled + "' not understood"))
        << garbled;
}

// FAULTS
TEST(NetlistReader, MissingFileOrSubcircuitFailsWithTheFile) {
  EXPECT_TRUE(contains(failure([] { Netlist("tests/cases/no_such_netlist.spice"); }),
                       "netlist tests/cases/no_such_netlist.spice is missing"));
  EXPECT_TRUE(contains(failure([] { Netlist("tests/cases"); }), "netlist tests/cases is a folder"));
  EXPECT_TRUE(contains(failure([] { read_subckt(pair_netlist, "nocell"); }), pair_netlist.string() + ": no .subckt 'nocell'"));
}

TEST(NetlistReader, GarbledLinesFailWithTheFileAndLine) {
  Netlist netlist(faults);
  auto expect = [&](const std::string& name, const std::string& message) {
    std::string text = failure([&] { netlist.subckt(name); });
    EXPECT_TRUE(contains(text, faults.string() + message)) << text;
  };
  expect("netlist_short_line", ":3: M0 has 2 words before its parameters");
  expect("netlist_garbled_number", ":7: value '0.6.5' not understood (w= of X0)");
  expect("netlist_unknown_element", ":11: element kind 'Q' not read");
  expect("netlist_after_parameters", ":15: X0 has 'extra' after its parameters");
  expect("netlist_repeated_parameter", ":19: X0 gives w= twice");
  expect("netlist_nested", ":23: .subckt inside .subckt 'netlist_nested' is not read");
  expect("netlist_twice", ":29: .subckt 'netlist_twice' again (first at line 27)");
  EXPECT_TRUE(contains(failure([&] { netlist.subckts(); }), faults.string() + ":3:"));

  fs::path unended = "tests/cases/netlist_unended.spice";
  EXPECT_TRUE(contains(failure([&] { read_subckt(unended, "netlist_unended"); }),
                       unended.string() + ":2: .subckt 'netlist_unended' has no .ends"));
  fs::path stray = "tests/cases/netlist_stray_continuation.spice";
  EXPECT_TRUE(contains(failure([&] { Netlist{stray}; }), stray.string() + ":1: continuation of nothing"));
}

}  // namespace

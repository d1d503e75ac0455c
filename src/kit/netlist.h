#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "kit/kit.h"

namespace zeflop::kit {

// One element line of a subcircuit, its continuation lines joined
struct Instance {
  std::string name;                    // as written (X0, M2, C4)
  std::vector<std::string> nets;
  std::string model;                   // model, subcircuit or value after the nets; empty when there is none
  std::vector<std::string> arguments;  // further words that are not key=value
  std::map<std::string, double> parameters;   // key in lower case; the number with its scale letter applied
  int line = 0;                        // first line of the statement

  std::optional<double> parameter(const std::string& key) const;
};

// A .subckt block as read, from its header to its .ends
struct Subckt {
  fs::path file;
  std::string name;                    // as the header writes it
  std::vector<std::string> ports;      // in order, header parameters left out
  std::vector<Instance> instances;     // in file order
  std::vector<std::string> text;       // the block's lines, unchanged
  int first_line = 0, last_line = 0;   // header and .ends

  // Nets that are not ports, in order of first use; case is ignored, and 0 and gnd are ground
  std::vector<std::string> internal_nets() const;
  std::string where(int line) const;   // "file:line"
};

// A SPICE netlist, read once. A subcircuit is parsed when it is asked for, so a fault in another cell
// of the kit's library file fails nothing; every fault throws KitError with the file and, where there
// is one, the line.
class Netlist {
 public:
  explicit Netlist(const fs::path& file, const std::string& what = "netlist");

  const fs::path& file() const { return file_; }
  std::vector<std::string> subckt_names() const;   // in file order
  Subckt subckt(const std::string& name) const;     // missing, unended, nested or garbled throws
  std::vector<Subckt> subckts() const;              // every block in file order

 private:
  struct Statement {
    int line = 0;
    std::string text;
  };

  fs::path file_;
  std::vector<std::string> lines_;
  std::vector<Statement> statements_;

  Subckt parse(std::size_t header) const;
};

Subckt read_subckt(const fs::path& file, const std::string& name);

// A SPICE number with an optional scale letter (0.65, 420000u, 1e+06u, 2meg); anything else throws with where
double spice_number(const std::string& text, const std::string& where);

}  // namespace zeflop::kit

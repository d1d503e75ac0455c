#include "report/report.h"

#include <array>
#include <cstdio>
#include <fstream>
#include <memory>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "kit/kit.h"

namespace zeflop::report {

namespace {

constexpr double fj = 1e15, ns = 1e9, ps = 1e12, ff = 1e15, pw = 1e12;

std::string row(const std::vector<std::string>& cells) { return table_row(cells); }
std::string rule(std::size_t n) { return table_rule(n); }

}  // namespace

// MARKDOWN
std::string table_row(const std::vector<std::string>& cells) {
  std::string text = "|";
  for (const auto& c : cells) text += " " + c + " |";
  return text + "\n";
}

std::string table_rule(std::size_t columns) {
  std::string text = "|";
  for (std::size_t i = 0; i < columns; ++i) text += "---|";
  return text + "\n";
}

std::string benchmark_table(const spice::RunFigures& run, int jobs) {
  if (!(run.wall_seconds > 0)) throw std::runtime_error("the run has no wall time to report");
  std::string text = table_row({"figure", "value"}) + table_rule(2);
  text += table_row({"tables", std::to_string(run.tables)}) + table_row({"ngspice sessions", std::to_string(run.sessions)});
  text += table_row({"sessions from the cache", std::to_string(run.cache_hits)});
  text += table_row({"transients run", std::to_string(run.transients)});
  text += table_row({"ngspice CPU time, user plus system (s)", fmt::format("{:.1f}", run.cpu_seconds)});
  text += table_row({fmt::format("wall time with --jobs {} (s)", jobs), fmt::format("{:.1f}", run.wall_seconds)});
  text += table_row({"CPU time over wall time", fmt::format("{:.2f}", run.cpu_seconds / run.wall_seconds)});
  return text;
}

// RUN FIGURES
void save_stats(const fs::path& path, const RunStats& s) {
  fs::create_directories(path.parent_path());
  std::ofstream out(path);
  const auto& r = s.run;
  out << "tables = " << r.tables << "\nsessions = " << r.sessions << "\ncache_hits = " << r.cache_hits
      << "\ntransients = " << r.transients
      << fmt::format("\nngspice_cpu_seconds = {:.3f}\nwall_seconds = {:.3f}\n", r.cpu_seconds, r.wall_seconds)
      << "jobs = " << s.jobs << "\n";
  if (!out) throw std::runtime_error("cannot write " + path.string());
}

RunStats load_stats(const fs::path& path) {
  if (!fs::exists(path)) throw std::runtime_error("run figures " + path.string() + " are missing; run zeflop lib from an empty cache first");
  toml::table t;
  try {
    t = toml::parse_file(path.string());
  } catch (const toml::parse_error& e) {
    throw std::runtime_error(path.string() + ": " + std::string(e.description()));
  }
  RunStats s;
  auto integer = [&](const char* key) {
    auto v = t[key].value<int64_t>();
    if (!v) throw std::runtime_error(path.string() + ": missing " + key + "; run zeflop lib from an empty cache again");
    if (*v < 0) throw std::runtime_error(path.string() + ": negative " + key);
    return *v;
  };
  auto real = [&](const char* key) {
    auto v = t[key].value<double>();
    if (!v) throw std::runtime_error(path.string() + ": missing " + key + "; run zeflop lib from an empty cache again");
    if (!(*v >= 0)) throw std::runtime_error(path.string() + ": " + key + " is not a time");
    return *v;
  };
  s.run.tables = integer("tables");
  s.run.sessions = integer("sessions");
  s.run.cache_hits = integer("cache_hits");
  s.run.transients = integer("transients");
  s.run.cpu_seconds = real("ngspice_cpu_seconds");
  s.run.wall_seconds = real("wall_seconds");
  s.jobs = static_cast<int>(integer("jobs"));
  return s;
}

std::string signoff_verdict(const fs::path& output) {
  std::istringstream in(kit::read_input(output, "signoff output"));
  std::string line, verdict, figures;
  while (std::getline(in, line)) {
    if (line.rfind("SIGNOFF ", 0) == 0) verdict = line;
    if (line.rfind("figures:", 0) == 0) figures = line;
  }
  if (verdict.empty()) throw std::runtime_error("signoff output " + output.string() + " has no verdict line");
  return figures.empty() ? verdict : verdict + "\n\n" + figures;
}

std::string git_commit() {
  struct Close {
    void operator()(FILE* f) const { pclose(f); }
  };
  std::unique_ptr<FILE, Close> pipe(popen("git rev-parse --short HEAD 2>/dev/null", "r"));
  if (!pipe) throw std::runtime_error("cannot run git");
  std::array<char, 128> buffer{};
  std::string text;
  while (fgets(buffer.data(), buffer.size(), pipe.get())) text += buffer.data();
  while (!text.empty() && (text.back() == '\n' || text.back() == '\r')) text.pop_back();
  if (text.empty()) throw std::runtime_error("git gives no commit");
  return text;
}

// CELL REPORT
std::string cell_report(const cell::Setup& setup, const cell::Result& r, const RunStats& s, const std::string& command,
                        const std::string& commit, const std::string& verdict) {
  std::ostringstream out;
  const auto& c = setup.cell;
  out << fmt::format("# {} at {}, {} netlist\n\n", c.name, setup.corner.name, setup.netlist_kind);
  out << fmt::format("Made by `{}` at commit {}. Every figure below is from that run.\n\n", command, commit);

  out << "## Clock and data energies\n\n";
  out << fmt::format(
      "Event energies follow section III of the paper on accelerated characterisation of multi-bit flip-flops: "
      "supply charge times VDD over the {:g} ns slot, less the median end-of-slot leakage times the slot, less "
      "CL VDD^2 / 2 on a rising output. The toggle bench runs the events that toggle Q (the D edge while CLK is "
      "high, the master's flip on the CLK fall and the CLK rise that toggles Q, for each Q edge) at every point of "
      "the grid, and the flips f_t are the median over the loads. The arc bench runs every event in 27 slots at "
      "the middle load of each slew ({:.4g} fF), and the other per-slew figures below come from it, except any "
      "event that the section on events at one load keeps over the grid. Energies are in fJ.\n\n",
      r.slot * 1e9, r.loads[r.loads.size() / 2] * ff);
  out << "A CLK fall carries the history of the rise before it, so the bench measures four kinds of fall: f_h after "
         "a held rise that itself followed a held fall, f_a the first held fall after a rise that toggled Q, f_t a "
         "fall on which the master flips because D changed while CLK was high, and f_ta a flip right after a "
         "toggling rise (every fall at full toggle rate). r_h is a held rise after f_h, and the D edges are "
         "taken while CLK is high.\n\n";
  out << row({"CLK slew (ns)", "r_h, Q = 0", "r_h, Q = 1", "f_h, Q = 0", "f_h, Q = 1", "f_a, Q = 0", "f_a, Q = 1",
              "f_t, master to 1", "f_t, master to 0", "D rise", "D fall"});
  out << rule(11);
  auto fj_cell = [](double e) { return fmt::format("{:.2f}", e * fj); };
  for (std::size_t i = 0; i < r.slews.size(); ++i)
    out << row({fmt::format("{:.4g}", r.slews[i] * ns), fj_cell(r.energy("r_h.q0")[i]), fj_cell(r.energy("r_h.q1")[i]),
                fj_cell(r.energy("f_h.q0")[i]), fj_cell(r.energy("f_h.q1")[i]), fj_cell(r.energy("f_a.q0")[i]),
                fj_cell(r.energy("f_a.q1")[i]), fj_cell(r.energy("f_t.to1")[i]), fj_cell(r.energy("f_t.to0")[i]),
                fj_cell(r.energy("d_rise")[i]), fj_cell(r.energy("d_fall")[i])});

  out << "\nBoth CLK groups of the Liberty hold r_h and f_h (each the mean of its two Q values). The Q arc holds "
         "E_t - r_h + (f_t - f_h) + (f_a - f_h), and its fall table that less CL VDD^2 / 2, because OpenSTA books "
         "CL VDD^2 / 2 as switching on each output edge (switching_power_split_model), so Q falls depart from the "
         "rising-output rule above. A cycle in which Q toggles is booked as the toggling rise, the flip before it and "
         "the history after it. At full toggle rate every fall is an f_ta, and the booking is "
         "exact when f_ta equals f_t + f_a - f_h, with f_a and f_h those of the Q level before the flip (the Liberty "
         "takes the mean f_h, which moves half the difference of the two f_h from one flip to the other and cancels "
         "over a rise and a fall of Q):\n\n";
  out << row({"CLK slew (ns)", "f_ta, master to 1", "f_t + f_a - f_h", "difference", "f_ta, master to 0",
              "f_t + f_a - f_h", "difference"});
  out << rule(7);
  for (std::size_t i = 0; i < r.slews.size(); ++i) {
    const double booked_to1 = r.energy("f_t.to1")[i] + r.energy("f_a.q0")[i] - r.energy("f_h.q0")[i];
    const double booked_to0 = r.energy("f_t.to0")[i] + r.energy("f_a.q1")[i] - r.energy("f_h.q1")[i];
    out << row({fmt::format("{:.4g}", r.slews[i] * ns), fj_cell(r.energy("f_ta.to1")[i]), fj_cell(booked_to1),
                fj_cell(r.energy("f_ta.to1")[i] - booked_to1), fj_cell(r.energy("f_ta.to0")[i]), fj_cell(booked_to0),
                fj_cell(r.energy("f_ta.to0")[i] - booked_to0)});
  }
  const std::size_t middle = r.slews.size() / 2;
  const double fall_held = 0.5 * (r.energy("f_h.q0")[middle] + r.energy("f_h.q1")[middle]);
  const double flips = (r.energy("f_t.to1")[middle] - fall_held) + (r.energy("f_t.to0")[middle] - fall_held);
  out << fmt::format(
      "\nA D pulse that starts and ends within one CLK-low phase flips the master twice and leaves Q unchanged. "
      "The Liberty books no energy for it: about twice f_t - f_h, {:.1f} fJ at the {:.4g} ns slew (the sum of "
      "both flips less two held falls).\n",
      flips * fj, r.slews[middle] * ns);
  out << "\n## Events at one load\n\n";
  out << fmt::format(
      "An event is taken at one load per slew only where it moves by less than {:.1f}% (the step study's bound on "
      "energies) between the smallest and the largest load of the grid. Both ends of the load axis run the arc "
      "bench at the fastest and the slowest slew, and the move is the difference over the smallest load's "
      "figure.\n\n",
      100 * cell::load_move_bound);
  out << row({"event", "CLK slew (ns)", "smallest load (fJ)", "largest load (fJ)", "move (%)", "taken"}) << rule(6);
  for (const auto& m : r.load_moves)
    out << row({m.key, fmt::format("{:.4g}", r.slews[m.row] * ns), fmt::format("{:.4f}", m.small * fj),
                fmt::format("{:.4f}", m.large * fj), fmt::format("{:.4f}", 100 * m.move()),
                cell::stays_on_grid(m) ? "over the grid" : "at one load"});
  std::string names, outside;
  for (const auto& key : r.grid_events) {
    names += (names.empty() ? "" : ", ") + key;
    if (!cell::has_slot(cell::toggle_sequence(), key)) outside += (outside.empty() ? "" : ", ") + key;
  }
  if (r.full_grid) {
    out << fmt::format("\n{} moved by {:.1f}% or more. The toggle bench does not book {}, so the arc bench ran over "
                       "the whole grid in place of the toggle bench, and every event that moved is the median over the "
                       "loads.\n",
                       names, 100 * cell::load_move_bound, outside);
  } else if (!names.empty()) {
    out << fmt::format("\n{} moved by {:.1f}% or more, so it is the median over the loads of the toggle bench, which "
                       "runs it at every point of the grid. Every other event is taken at the middle load.\n",
                       names, 100 * cell::load_move_bound);
  } else {
    out << "\nEvery event moved by less than the bound, so each is taken at the middle load.\n";
  }
  out << "\n## Energy of the CLK rise that toggles Q\n\n";
  out << "E_t per Q edge in fJ, as the paper defines it (rows CLK slew in ns, columns load in fF).\n\n";
  for (const auto& [title, table] : {std::pair<const char*, const std::vector<std::vector<double>>*>{"Q rise", &r.output_energy("e_t.rise")},
                                     {"Q fall", &r.output_energy("e_t.fall")}}) {
    std::vector<std::string> head{std::string(title)};
    for (double l : r.loads) head.push_back(fmt::format("{:.4g}", l * ff));
    out << row(head) << rule(head.size());
    for (std::size_t i = 0; i < r.slews.size(); ++i) {
      std::vector<std::string> cells{fmt::format("{:.4g}", r.slews[i] * ns)};
      for (double e : (*table)[i]) cells.push_back(fmt::format("{:.2f}", e * fj));
      out << row(cells);
    }
    out << "\n";
  }

  out << "## Leakage\n\n";
  out << "Each state is clocked in by a 10 ns transient, and its leakage is the DC operating point that ngspice "
         "reaches from every net's voltage at the end of that transient, with every input at its static level, so "
         "floating nodes in transistor stacks are fully relaxed. Q and every storage node must read within 10% of "
         "the rails the state names. Power is from every source (the supply and both input drivers).\n\n";
  out << row({"state", "power (pW)", "supply alone (pW)"}) << rule(3);
  for (const auto& [when, l] : r.leakage)
    out << row({when, fmt::format("{:.3f}", l.power * pw), fmt::format("{:.3f}", l.supply_power * pw)});
  out << fmt::format("\ncell_leakage_power, the mean of the states, is {:.3f} pW.\n\n", r.cell_leakage * pw);

  out << "## Pin capacitance\n\n";
  out << "Charge over swing at the middle slew of the grid, the largest over the other input's two levels.\n\n";
  out << row({"pin", "rise (fF)", "fall (fF)"}) << rule(3);
  for (const auto& [pin, cap] : r.capacitance)
    out << row({pin, fmt::format("{:.4f}", cap.rise * ff), fmt::format("{:.4f}", cap.fall * ff)});

  out << "\n## Grid\n\n";
  out << fmt::format("The index grid is the kit's {} grid (the kit corner nearest in supply, then in temperature). ",
                     setup.grid_corner);
  if (r.added_slews.empty()) {
    out << "It was used unchanged.\n";
  } else {
    out << "Points added to it:\n\n";
    for (const auto& note : r.added_slews) out << "- " << note << "\n";
  }

  out << "\n## Slot\n\n";
  out << fmt::format("The arc bench's slot is {:g} ns, the shortest of the ladder in which Q reads back and the supply "
                     "current has settled before the next edge at the grid's slowest slew and largest load.",
                     r.slot * 1e9);
  if (r.slot_notes.empty()) {
    out << "\n";
  } else {
    out << " Shorter slots turned down:\n\n";
    for (const auto& note : r.slot_notes) out << "- " << note << "\n";
  }

  out << "\n## Signoff\n\n```\n" << verdict << "\n```\n";

  out << "\n## Benchmark\n\n";
  out << "Figures of the last characterisation that started from an empty cache.\n\n";
  out << benchmark_table(s.run, s.jobs);
  return out.str();
}

}  // namespace zeflop::report

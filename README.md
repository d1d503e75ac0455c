# Zeflop

Zeflop characterises sky130_fd_sc_hd flip-flops and latches with ngspice and writes Liberty that OpenSTA and Yosys read. Its main product is power: what a flip-flop costs per clock with its data held and toggling, its leakage in every state, and how these scale with the supply. Timing tables are written too, because sign-off, OpenSTA and Yosys need a whole cell model. Every number in a written library comes from the project's own ngspice runs on the Magic-extracted netlist of the kit layout.

The first sample is sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80 (tt models, 1.8 V, 25 C), and at the DVFS corners tt_025C_1v20, tt_025C_1v40 and tt_025C_1v60. sky130_fd_sc_hd__dfxtp_4 joins it at tt_025C_1v80. Each cell has a Liberty file of its own per corner and netlist (liberty/extracted/CORNER/CELL.lib, library zeflop_CELL_NETLIST_CORNER), so that OpenSTA and Yosys can read several at once.

## Set-up on a fresh machine

Two commands do all the work, from the project's root:

```
make lib     # extract, characterise dfxtp_1, sweep and fit the devices, predict dfxtp_1's energies and leakage at unseen supplies, run the thesis bench at 1.8, 1.6 and 1.4 V and the register check at every corner, map a design, sign off; then dfxtp_1 at the DVFS corners and their sign-off
make test    # build and run the unit and bench tests with ctest
```

`.ci/run` installs the Debian packages first (cmake, g++, GoogleTest, CLI11, fmt, toml++, Eigen, gnuplot, GNU time) and then runs the same work: `make libraries` (what `make lib` builds before its sign-offs), then `make signoff`, `make signoff-dvfs` and `make test` at once, and fails unless all three pass. It ends with its budget table: wall and CPU seconds (user plus system, every reaped child included) of each stage, of each part of `make libraries` and of every test over 30 s, from GNU time's accounting, which `ACCOUNTING=FILE` turns on in the Makefile; `.ci/budget` prints the table and fails on a missing or garbled line.

The machine must also have these tools, which come with the EDA image rather than from a package registry:

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, one single-threaded batch session per four points of a table |
| Magic | re-extraction of the kit layout (`ext2spice lvs`, `cthresh 0`) |
| OpenSTA (`sta`) | signoff's Liberty check, and the register check's power, timed paths, SPEF and SDF |
| Yosys | signoff's Liberty check, and the mapping check |
| signoff | the project's sign-off |
| the sky130A kit under `PDK_ROOT` | models (libs.tech/combined), cell SPICE, layouts, LEF and the shipped Liberty |

Every deck loads the FET models of its process section of the kit's libs.tech/combined/sky130.lib.spice: the section's parameters, the continuous global and FET models, and the special FETs of its legacy corner file. The whole section costs about 8 s of CPU per ngspice session in bipolar, diode, resistor, capacitor, RF and legacy models that no cell netlist names. `DeviceSecondLook.FetModelsAgainstTheWholeSection` runs the same devices under both.

## Sign-off

`signoff` is a tool the project needs. `make lib` runs `signoff run signoff/hd.toml` on the tt_025C_1v80 library it has just built, and `signoff run signoff/dvfs.toml` on the three DVFS libraries, and each output ends with a verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and no release is cut while that list holds a row.

`signoff/pending` also lists every cell, bench, check and fault of the specification that is not built yet. CI prints it last with `zeflop pending`, which fails if an accuracy gate stands on the list.

## Commands

| Command | Does |
|---|---|
| `zeflop extract CELL` | writes build/netlists/extracted/CELL.spice (Magic) and build/netlists/plain/CELL.spice (the kit subcircuit) |
| `zeflop lib --cell CELL --corner C --netlist extracted --out FILE` | characterises the cell and writes Liberty; `--report` adds the Markdown report and `--jobs N` sets the sessions run at once. The arc bench's slot is chosen first from the ladder 8, 12, 16, 24 and 32 ns at the grid's slowest slew and largest load, and where Q does not read back even at 32 ns the run fails, saying that the supply is below the cell's working range; the index grid is the kit corner's nearest in supply, then in temperature; units, thresholds and the driver waveform come from the kit's tt_025C_1v80 header. The toggle bench runs the events that toggle Q at every point of the grid, and the arc bench runs every event at the middle load of each slew (below) |
| `make dvfs` | dfxtp_1 at tt_025C_1v20, tt_025C_1v40 and tt_025C_1v60 (the three at once, each with JOBS sessions), mapped, and signed off by signoff/dvfs.toml |
| `zeflop thesis --cell CELL --supplies LIST --clock F@V --csv FILE` | the thesis power method: P_toggle and P_clk, the blend and its direct 12.5% run, Vmin at each clock point, fmax and PDP at each supply; `--report` and `--plots` write the report and its gnuplot scripts, and `--against CELL=FILE` adds P_clk and P_toggle divided by another cell's from its thesis CSV at the same supply and clock (a missing file, a supply without a row, or a supply at which the two cells share no clock fails) |
| `zeflop devices [--device NAME] [--corner tt_025C]` | sweeps nfet_01v8 and pfet_01v8_hvt at the widths of the six cells, fits the drive and off-current laws and plays them back (below); tables and fits go to build/devices/CORNER |
| `make devices` | the device sweeps, fits and playback at tt_025C; it fails when the playback misses |
| `make device-report` | the same with reports/devices_tt_025C.md and its plots (outside CI) |
| `zeflop scaling [--cell CELL] [--corner C]` | dfxtp_1's energies per cycle and leakage at nine supplies, the scaling laws fitted on the training supplies and their prediction at the check supplies (fails on a miss past 5%), and the full-rate run at 1.5 V (fails past 0.5%); `--csv` writes the figures, `--report` and `--plots` write the report; it needs `zeflop devices` first for the drive laws, and it sweeps the cell's own transistors for Cg(V), In and Ip (below) |
| `make scaling` | the same at tt_025C_1v80, after `make devices`; `make lib` and CI run it |
| `make scaling-report` | the same with reports/scaling_dfxtp_1.md and its plots (outside CI) |
| `make thesis` | the whole thesis method on dfxtp_1 (six supplies, two clock points), reports/dfxtp_1_thesis.md and its plots; with `CELL=` another cell, the bench at 1.8 V and reports/SHORT_thesis.md (e.g. dfxtp_4_thesis.md), whose P_clk and P_toggle are divided by dfxtp_1's from the CSV of `make thesis-sample` (outside CI) |
| `make thesis-dvfs-sample` | the thesis bench at 1.6 and 1.4 V with no Vmin search; `make lib` and CI run it, and `ThesisPower.AgainstTheDvfsLibrariesAtOnePointSixAndOnePointFour` holds its P_clk/f and P_toggle/f at a settled clock within 2% of the DVFS libraries |
| `zeflop register --lib FILE --corner C` | the 4-bit register check on a written Liberty (below); `--report` writes its Markdown report |
| `make register` | the register check on the built Liberty of every committed corner (tt_025C_1v80 and the DVFS corners), one part `make register-CORNER` each; it fails when a gate misses at any corner |
| `make check-mapping MAPPED="FILES" [TOGETHER="FILES"]` | maps a small design onto each written Liberty with Yosys, and onto the files of TOGETHER as one library (below) |
| `make reports` | renews the committed reports from the last `make lib`, whose tables are then all cache hits; `make register-reports` renews the register reports alone |
| `make step-study` | the transient step study of every bench (outside CI): rewrites decks/steps.toml and reports/step_study.md |
| `make bench` | from empty caches (outside CI), dfxtp_1 at tt_025C_1v80 before the toggle bench (the 27-slot arc bench at every load) and after it, with the CPU per bench and per slot of the 27-slot transient, and the toggle bench's points through the engine, as one ngspice process a point, and as one process a point that loads the whole tt section of the kit's model library: reports/benchmark.md |
| `zeflop pending [FILE]` | prints the pending list and fails on a gate row, a garbled row or a folder |
| `make sample` | copies the built Liberty files (both cells at tt_025C_1v80, dfxtp_1 at the DVFS corners) over the committed samples in liberty/ |
| `make check-when`, `make check-energy`, `make check-blend`, `make check-history`, `make check-register` | the own checks that the planted faults in tests/faults must fail; each links its test (or zeflop) with the objects of build/cmake and compiles again only the files that `TOUCHED=FILES` names, those of the fault's patch |

Every command that takes a corner or a supply refuses, before any session, a supply above 1.95 V
(the highest of the kit's corners for the 1.8 V devices) and a temperature outside -40 C to 100 C,
the span of the kit's corners. An output option that names one of the command's own inputs (the
cell description, a netlist, a deck template, the Liberty and the OpenSTA scripts that `zeflop
register` reads, the signoff output that `--signoff` names, the device fits that `zeflop scaling`
reads) is refused before anything runs,
whether it names the file itself, a symlink to it or a path such as ./cells/../cells/CELL.toml.
A cell description is read strictly, and a key that is unknown, missing or of the wrong type fails
with the file and the key. So does a pin role that is not one of clock, data, scan_data,
scan_enable, enable, clear, preset, gate and output, and a clocked_on that is not the one clock pin.

## Results and stimuli

A characterisation returns results under keys, and the Liberty writer walks them:

| Result | Key |
|---|---|
| timing | pin, related pin, timing_type, side state |
| internal power | pin, related pin, when |
| event energy | pin, edge, side state, stored value before and after, and what came before a clock fall (whether the last rise toggled the stored value, and whether data moved while the clock was high) |
| leakage | state |
| capacitance | input pin |

The side states of capture are derived from next_state: the levels of the other inputs under which
it follows the data pin (none for dfxtp_1, SCE low for sdfxtp_1's D). The key of each labelled slot
of the arc bench is derived from the slot list and the cell's function, and a label that does not
name its slot's event, two slots of one event, or two results under one key fail. The energy booking
is a rule over these keys. Where several side states time one arc, the table without a when string
is the slowest of them entry by entry.

Every cell bench takes its sources as a block of PWL sources, one per input pin, built from a list
of (time, pin, level) steps, and the stored value expected after each slot comes from next_state.
Before any session starts, every input and supply port of the cell's instance in each rendered deck
must sit on a voltage source or another instance, so a description with a pin that no bench drives
fails at once, naming the port.

## Arc and toggle benches

Only the events that toggle Q depend on the load: the D edge while CLK is high, the master's flip on
the CLK fall and the CLK rise that toggles Q, for each Q edge. The toggle bench (11 slots after the
operating point) runs them at every (slew, load) point of the grid, and gives the delay and slew
tables, the toggling rises E_t and the flips f_t. The arc bench (27 slots) runs every event of the
booking, the held rises and falls, the falls after a toggle, the full-rate falls and the D edges, at
the middle load of each slew, and those events are taken from it. Both ends of the load axis run the
arc bench at the fastest and the slowest slew as well. An event that moves by 0.2% (the step study's
bound on energies) or more between the smallest and the largest load stays on the grid, where a
bench runs it at every point: the fall after Q rises (f_a.q1) is in the toggle bench already, and
for any other event the arc bench runs over the whole grid in place of the toggle bench. The report
says which event moved. `ToggleSequence.OnePointAgainstTheArcSequence` compares one point of both benches at the
grid's slowest slew and largest load.

## Device sweeps and fits

`zeflop devices` reads the widths of nfet_01v8 and pfet_01v8_hvt at L = 0.15 um from the plain
netlists of the six cells of the specification, and sweeps each width in one ngspice session per
four widths: drain current over Vgs and Vds from 0 to 1.95 V in 50 mV steps (one nested DC sweep),
the off-current at Vgs = 0, and the gate capacitance over Vgs at Vds = 0 and at Vds = Vgs (BSIM4's
cgg with the overlap capacitances added). The tables are written as CSV and the fits are made from
the tables as read back. The drive law Id = K (W/L) (V - Vth)^alpha is fitted over every width but
the middle one on V from 1.1 to 1.95 V, and the off-current law (a subthreshold and a drain-leakage
term) at each of those widths on Vds from 0.1 to 1.95 V. The playback compares every law and every
table with direct operating points on the halfway grid and at the left-out width, and the command
fails, writing nothing, when any worst error passes 5%. The tables are read between points by a
Lagrange cubic, in the logarithm for currents.

The fits go to build/devices/CORNER/fits.toml, each device's with the command that fitted it. A run
for some of the devices (`--device`) reads the earlier file and keeps the other devices' fits in it,
so that the scaling run still finds both, and a run for every device writes the file anew. The
file's last line is the SHA-256 of every line before it, and every reader refuses a file without
that line or with one that does not match, because a file cut at a line end or inside a number
(`alpha = 1.4` of 1.4757) still parses.

## Supply scaling

`zeflop scaling` measures dfxtp_1 at the training supplies 1.2, 1.4, 1.6, 1.8 and 1.95 V and the
check supplies 1.1, 1.3, 1.5 and 1.7 V. Every supply is set up as a library at that supply would
be. It takes the grid of the kit corner nearest in supply (of two equally near, the lower, so
1.5 V takes ss_n40C_1v44), and its slot from the ladder at that grid's slowest slew and largest
load. The arc bench then runs two points at the supply's slot, the light point (CK slew 0.0531 ns,
Q load 3.43 fF) and the heavy point (93.85 fF, the largest load that every training supply's grid
holds). Each slot's leakage is the median over the slot run's point and the two scaling points.
The leakage bench runs every state.

The clock-only and toggle energies per cycle are fitted as
a Cg(V)/Cg(1.8) V^2 + b V max(0, V - Vtn - |Vtp|)^(alpha + 1), and each state's leakage as
V (c_n In(V) + c_p Ip(V)), on the training supplies alone. Vtn, |Vtp| and alpha come from the
device fits. Cg(V), In and Ip come from a sweep of each of the cell's transistors with the sizes
and diffusions (ad, as, pd, ps) that the extracted netlist draws for it, because the diffusions
change the off-current: at |Vds| = 1.1 V the kit subcircuit without them (its default of zero)
leaks 16% more than dfxtp_1's X0 (nfet_01v8) as drawn and 2.8 times X4 (pfet_01v8_hvt), as
`DeviceSecondLook.DrawnOffCurrentAgainstAnOperatingPoint` prints. Every prediction at a check
supply must be within 5% of the simulation, with no absolute floor, and the command fails
otherwise.

Two further checks hold the figures themselves:

- At 1.5 V a full-rate run (decks/full_rate.sp) toggles D on every cycle of a clock with half
  periods of the supply's slot, at the light point's slews and load. Its energy per cycle, less
  the mean state leakage, must agree with the toggle figure within 0.5%. The same run at half that
  clock must agree with it within 0.1%, which shows the clock settled. The command fails
  otherwise.
- `--csv` writes every supply's figures (`make scaling` writes build/scaling/CELL.csv). The tests
  hold the figures at 1.2, 1.4, 1.6 and 1.8 V within 0.2% of each written library's own sum at the
  same point, read as OpenSTA reads it.

## Register check

The register check compares OpenSTA with ngspice on four extracted dfxtp_1 in a chain, each on its
own supply, at every corner whose library is committed. ngspice runs the transistor-level register
with the wire parasitics of a SPEF that the check writes from the same table of nets, at D changing
on one cycle in eight (12.5%) and on every cycle (100%). Its clock and data drivers and the load
inverter on FF3.Q are kit inv_1 at the corner's supply. FF0.D's source moves 3/8 of a period after
the clock source, and the check fails when FF0.D moves within an eighth of a period of a CK rise at
FF0, because at 1.2 V a 0.5 ns delay put FF0.D inside FF0's hold window. OpenSTA reads the written Liberty alone and
a gate-level netlist of the four flops, in which FF3.Q's net ends at an output port, because the
kit ships inv_1 tables at 1.8 V only. It gets the CK and D slews measured at the flop pins and, as
a pin load on that port, the load inverter's input capacitance, measured in the same run as the
charge through a zero-volt source in series with its A pin over a Q3 rise, divided by the supply.
OpenSTA reports the four flops' power and the CK-to-D arrivals. Two accuracy gates fail the check:
power within 10% of ngspice at both activities, and each of the six arrivals within 10%. OpenSTA
then writes SDF, a second session reads it back and must give the same arrivals within 0.1 ps. Any
OpenSTA warning, a second library or an instance linked elsewhere, and a q3 whose total capacitance
in report_net lacks the pin load fail the check. A hand calculation rebuilds the 100% power from the
Liberty tables at OpenSTA's own slews and loads and must agree within 0.5% in each component.

## Mapping check

`make check-mapping` synthesises a small design with Yosys and maps it onto each written library.
The design (a 4-bit counter with an enable beside a 4-bit register, with no reset) holds eight state
bits. The script in yosys/ maps the flip-flops with dfflibmap onto the written Liberty and the logic
with abc onto the kit's tt_025C_1v80 cells, leaving out the lpflow power-gating cells. Yosys then
asserts that exactly eight sky130_fd_sc_hd__dfxtp_1 are placed, that no generic flip-flop, latch
or other internal cell is left, and that every CLK pin and the register's D and Q pins connect
straight to the ports, because a cell written with the wrong clock or output sense would bring an
inverter there. The mapped netlist and the Yosys log of each library go to build/mapping/.

`make libraries` also maps the design onto the sample's cells at tt_025C_1v80 as one library
(`TOGETHER`, the files joined by commas for the script), and the script prints the cell that
dfflibmap chose. Among cells that fit, dfflibmap keeps the one with the fewest pins, then one with a
non-inverting output, then the one of least area, so it chooses dfxtp_1 (20.0192 um2) over dfxtp_4
(23.7728 um2), which have the same three pins. With equal areas, Yosys 0.69 keeps the cell of the
file named first (measured). The tests in `MappingTogether` hold this choice in both file orders,
with dfxtp_4's area set just under and just over dfxtp_1's, and read dfflibmap's own log line, which
must be present and parse.

## Cache

A table (one bench over its points) is split into ngspice sessions of four points, whatever `--jobs` says, so that decks and cache keys never depend on the pool. Each session's results are cached in build/cache under the hash of its rendered deck, every file it includes, the ngspice version and the version of Zeflop's log checks, so a second request starts no simulation. Paths under the working folder are hashed relative to it, and the included files in the order of those relative names, so a copy of the project and its build finds the same entries wherever it lies. Every entry carries its point count and the SHA-256 of its own key and its value lines, so an entry copied under another key does not match. An entry that does not match is removed and simulated again, with a line that says so. Every deck prints its own cache key before its first point, and output without it is rejected.

Every session runs in a run folder of its own under build/runs, which is removed when the session succeeds and kept, with its deck and log, when it fails. An ngspice error, a warning that a netlist line was dropped, an unknown model or subcircuit, a missing vector and a measure window past the transient's stop fail the point. SIGINT, SIGTERM and SIGHUP end every ngspice child, and every child carries a parent-death signal (SIGKILL), so a SIGKILL or a crash of zeflop leaves no simulation running. Run figures are the CPU seconds of the ngspice processes, from the operating system's accounting.

Every product of a command is written to a temporary name and renamed only after all of them are written, so a failed command leaves the older files as they were. `--kit` and `--build` go before or after the subcommand, `--jobs 0` means the number of cores zeflop may run on (its CPU affinity), and zeflop runs from the project root (the folder that holds cells/ and decks/).

The transient step of every bench is capped as decks/steps.toml says, a fraction of the bench's input ramp and at most a ceiling, chosen by the step study: the cheapest setting whose delays and slews stay within 0.1 ps or 0.1% of a 1 ps reference, whichever is larger, and whose event energies stay within 0.2% (reports/step_study.md). CI runs the first point of every bench whose setting differs from the reference against the reference (`StepStudy.FirstPointOfEachBenchAgainstTheReference`).

## Layout

| Folder | Contents |
|---|---|
| src/spice | deck rendering, ngspice sessions, result parser, cache, worker pool |
| src/kit | kit paths, the input file reader, Liberty, LEF and SPICE netlist readers, Magic extraction |
| src/cell | cell descriptions, when strings, side states, keyed results and the energy booking over event keys, the stimulus blocks and the port check, and one table builder per deck of decks/ (arc, held, data_low, history, full_rate, capacitance, leakage, thesis) |
| src/liberty | Liberty writer, and the table reader and interpolation of the register check |
| src/report | reports and the pending list |
| src/register | the register testbench, its SPEF, Verilog and OpenSTA runs, the gates and the hand calculation |
| cells | one TOML description per cell |
| decks | ngspice deck templates, one per bench |
| signoff | signoff configuration, the locked limits and the pending list |
| liberty | committed Liberty samples, each naming the command that generated it |
| reports | committed short reports, each naming the run that made it |
| sta | OpenSTA Tcl of the register check |
| yosys | the Yosys mapping script |
| tests | GoogleTest tests, tests/cases (inputs written here), tests/faults (planted-bug patches) |
| doc | design notes and the design review table |

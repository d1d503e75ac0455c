# Thesis power method on sky130_fd_sc_hd__dfxtp_4, extracted netlist

Made by `zeflop thesis --cell sky130_fd_sc_hd__dfxtp_4 --supplies 1.8 --clock 2e9@1.8 --jobs 6 --csv build/thesis/sky130_fd_sc_hd__dfxtp_4.csv --report reports/dfxtp_4_thesis.md --against sky130_fd_sc_hd__dfxtp_1=build/thesis/sky130_fd_sc_hd__dfxtp_1.csv` at commit ffa7b82. Every figure below is from that run (tt models, 25 C).

The bench follows the thesis on low-power DFFs and scan FFs, section 3.5 and appendix D. The clock comes from an ideal source through two kit inverters (sky130_fd_sc_hd__inv_1) on the drivers' own supply, and only the cell's supply is measured. Q drives one kit inverter in every run. For P_toggle that inverter drives D, so Q inverts every cycle; for P_clk, D is held at 0 and at 1 and the two powers are averaged. Power is the mean supply current times VDD over 16 cycles after 4 settling cycles. Q is sampled once per cycle, just before the next clock edge, and a run passes when every sample lies within 10% of the rail it should hold.

## Power per supply

Power is measured at the power clock, the highest of 2 GHz, 1 GHz, 500 MHz, 250 MHz and 125 MHz that does not exceed the supply's measured fmax. P, the blend and PDP below are taken at this clock.

| VDD (V) | clock (GHz) | P_toggle (uW) | P_clk, D = 0 (uW) | P_clk, D = 1 (uW) | P_clk (uW) | direct run at 12.5% (uW) | blend at 12.5% (uW) | blend error |
|---|---|---|---|---|---|---|---|---|
| 1.80 | 2 | 188.436 | 75.647 | 75.760 | 75.703 | 90.474 | 89.795 | -0.75% |

The direct run drives D from a fixed pattern through a kit inverter, toggling it on exactly one cycle in eight. The blend must agree with it within 5%.

## Blend

P(a) = a P_toggle + (1 - a) P_clk (thesis appendix D.3), in uW.

| VDD (V) | a = 0% | a = 12.5% | a = 25% | a = 50% | a = 75% | a = 100% |
|---|---|---|---|---|---|---|
| 1.80 | 75.703 | 89.795 | 103.887 | 132.070 | 160.253 | 188.436 |

## Energy per cycle on the ladder

At every supply, P_clk and P_toggle are measured at each clock of the ladder that does not exceed the supply's fmax. Where no clock settles against its half on the ladder, half the lowest clock is run as well, so that the lowest can settle. The energy per cycle is P/f, in fJ. The change on halving is the figure at half the clock less the figure at the clock, relative to the figure at half the clock. The settled clock is the highest clock of the ladder at which halving changes both P_clk/f and P_toggle/f by less than 1%, and a supply whose ladder never settles fails the run.

| VDD (V) | clock (GHz) | P_clk/f (fJ) | halving changes P_clk/f | P_toggle/f (fJ) | halving changes P_toggle/f | role |
|---|---|---|---|---|---|---|
| 1.80 | 2 | 37.85 | +4.08% | 94.22 | +3.98% | power clock |
| 1.80 | 1 | 39.46 | -0.01% | 98.12 | +0.11% | settled clock |
| 1.80 | 0.5 | 39.46 | -0.01% | 98.23 | +0.05% |  |
| 1.80 | 0.25 | 39.46 | -0.01% | 98.28 | +0.04% |  |
| 1.80 | 0.125 | 39.45 |  | 98.32 |  |  |

## Slews and load at the settled clock

The settled clock's runs also measure what the cell sees, so that the Liberty can be read at the bench's own conditions. CK slews are taken at the cell's CLK pin, from 20% to 80% of VDD, on the first edges after the settling cycles, in the toggle run and in both runs with D held (averaged). D's slews are taken the same way in the toggle run, where the load inverter drives D. The Q load is the charge into the load inverter's input over one Q rise and one Q fall, divided by Q's swing in the same two cycles.

| VDD (V) | settled clock (GHz) | CK rise (ps) | CK fall (ps) | CK rise, D held (ps) | CK fall, D held (ps) | D rise (ps) | D fall (ps) | Q load (fF) |
|---|---|---|---|---|---|---|---|---|
| 1.80 | 1 | 33.9 | 19.4 | 33.9 | 19.4 | 34.0 | 15.7 | 2.424 |

The load inverter is a kit sky130_fd_sc_hd__inv_1 on the drivers' supply. Its measured input capacitance is the load at which the Liberty's Q arc is read in the comparison below.

The test ThesisPower.Dfxtp4AgainstItsLibrary reads the written Liberty at these slews and this load as OpenSTA does, and compares P_clk/f with r_h + f_h of the CLK groups, and P_toggle/f with the CLK groups, the Q arc (rise and fall averaged), the D edge and CL VDD^2 / 2 per cycle, within 2%. It runs on the 1.8 V figures of `make cell-theses` and is not part of this report's run.

## The internal clock

The cell's internal clock nodes are found in the extracted netlist as the outputs of the inverters that CLK drives, and of the inverters those drive (a_27_47# and a_193_47#). Every power run records each node's highest and lowest level over the measured cycles. With D held, the figure is the highest (or lowest) of the two runs. Levels beyond the rails come from the clock edges coupling into the nodes.

| VDD (V) | clock (GHz) | node | highest, D held (V) | highest, toggling (V) | lowest, D held (V) | lowest, toggling (V) |
|---|---|---|---|---|---|---|
| 1.80 | 2 | a_27_47# | 1.768 | 1.822 | -0.096 | -0.092 |
| 1.80 | 2 | a_193_47# | 1.934 | 1.937 | -0.153 | -0.151 |
| 1.80 | 1 | a_27_47# | 1.899 | 1.908 | -0.103 | -0.102 |
| 1.80 | 1 | a_193_47# | 1.940 | 1.939 | -0.157 | -0.152 |

Each paragraph below is a supply whose power clock has not settled. It names the internal clock node whose highest level with D held falls furthest below its level at the settled clock.

At 1.80 V and the power clock of 2 GHz, P_clk/f is 37.85 fJ against 39.46 fJ at the settled clock of 1 GHz (-4.08%), and P_toggle/f is 94.22 fJ against 98.12 fJ (-3.98%). With D held, node a_27_47# peaks at 1.768 V (98.2% of VDD) against 1.899 V at the settled clock.

## Against dfxtp_1

P_clk and P_toggle of this run are divided by dfxtp_1's at the same supply and clock. dfxtp_1's figures are read from build/thesis/sky130_fd_sc_hd__dfxtp_1.csv, the CSV of its own thesis run, at the power clock and at the settled clock. A clock appears below only where both cells were measured at it.

| VDD (V) | clock (GHz) | role | P_clk (uW) | dfxtp_1's P_clk (uW) | P_clk ratio | P_toggle (uW) | dfxtp_1's P_toggle (uW) | P_toggle ratio |
|---|---|---|---|---|---|---|---|---|
| 1.80 | 2 | power clock | 75.703 | 79.479 | 0.952 | 188.436 | 161.259 | 1.169 |
| 1.80 | 1 | settled clock | 39.462 | 42.215 | 0.935 | 98.123 | 84.773 | 1.157 |

## Minimum operating voltage

VDD is lowered at a fixed clock until Q no longer inverts on every one of 16 cycles, by a bisection with a fixed step count. The drivers' supply follows VDD.

| clock point | clocks tried at the set supply | clock used (GHz) | last passing VDD (V) | first failing VDD (V) |
|---|---|---|---|---|
| 2 GHz as set at 1.8 V | 2 GHz toggles | 2 | 1.7824 | 1.7760 |

## Maximum toggle frequency and PDP

The clock is raised at a fixed VDD until Q no longer inverts on every cycle, by a bisection on a log scale. PDP = P / fmax (thesis appendix D.6), with fmax the last passing clock and P the blend at the power clock above.

| VDD (V) | last passing fmax (GHz) | first failing (GHz) | P measured at (GHz) | PDP at 12.5% (fJ) | PDP at 100% (fJ) |
|---|---|---|---|---|---|
| 1.80 | 2.042 | 2.053 | 2 | 43.97 | 92.26 |

PDP mixes two clocks. P is measured at the power clock and divided by fmax, and the two differ at 1.80 V (2 GHz and 2.042 GHz).

The thesis used a 180 nm process and HSPICE, so its numbers are not expected to match. It gives its toggle frequencies (its figure 4.10) and PDP (its figure 4.11) as plots without tabulated values, so only their shape is compared here: in the thesis every design's toggle frequency falls as the supply drops from 1.8 V to 1.0 V, and the dual-edge design stops working below 1.4 V.

## Benchmark

| figure | value |
|---|---|
| tables | 27 |
| ngspice sessions | 30 |
| sessions from the cache | 0 |
| transients run | 39 |
| ngspice CPU time, user plus system (s) | 179.3 |
| wall time with --jobs 6 (s) | 90.7 |
| CPU time over wall time | 1.98 |

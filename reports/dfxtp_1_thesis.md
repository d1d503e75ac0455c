# Thesis power method on sky130_fd_sc_hd__dfxtp_1, extracted netlist

Made by `zeflop thesis --cell sky130_fd_sc_hd__dfxtp_1 --supplies 1.95,1.8,1.6,1.4,1.2,1 --clock 2e9@1.8 --clock 1e9@1.4 --jobs 6 --csv build/thesis/sky130_fd_sc_hd__dfxtp_1.all.csv --report reports/dfxtp_1_thesis.md --plots reports/plots` at commit a60a2f9. Every figure below is from that run (tt models, 25 C).

The bench follows the thesis on low-power DFFs and scan FFs, section 3.5 and appendix D. The clock comes from an ideal source through two kit inverters (sky130_fd_sc_hd__inv_1) on the drivers' own supply, and only the cell's supply is measured. Q drives one kit inverter in every run. For P_toggle that inverter drives D, so Q inverts every cycle; for P_clk, D is held at 0 and at 1 and the two powers are averaged. Power is the mean supply current times VDD over 16 cycles after 4 settling cycles. Q is sampled once per cycle, just before the next clock edge, and a run passes when every sample lies within 10% of the rail it should hold.

## Power per supply

Power is measured at the power clock, the highest of 2 GHz, 1 GHz, 500 MHz, 250 MHz and 125 MHz that does not exceed the supply's measured fmax. P, the blend and PDP below are taken at this clock.

| VDD (V) | clock (GHz) | P_toggle (uW) | P_clk, D = 0 (uW) | P_clk, D = 1 (uW) | P_clk (uW) | direct run at 12.5% (uW) | blend at 12.5% (uW) | blend error |
|---|---|---|---|---|---|---|---|---|
| 1.95 | 2 | 195.316 | 96.101 | 96.177 | 96.139 | 108.836 | 108.536 | -0.28% |
| 1.80 | 2 | 161.259 | 79.439 | 79.519 | 79.479 | 90.216 | 89.702 | -0.57% |
| 1.60 | 1 | 66.399 | 33.297 | 33.332 | 33.315 | 37.512 | 37.450 | -0.16% |
| 1.40 | 1 | 49.222 | 24.805 | 24.803 | 24.804 | 27.968 | 27.856 | -0.40% |
| 1.20 | 0.5 | 18.268 | 9.253 | 9.264 | 9.259 | 10.410 | 10.385 | -0.24% |
| 1.00 | 0.125 | 3.143 | 1.605 | 1.606 | 1.605 | 1.800 | 1.798 | -0.13% |

The direct run drives D from a fixed pattern through a kit inverter, toggling it on exactly one cycle in eight. The blend must agree with it within 5%.

## Blend

P(a) = a P_toggle + (1 - a) P_clk (thesis appendix D.3), in uW.

| VDD (V) | a = 0% | a = 12.5% | a = 25% | a = 50% | a = 75% | a = 100% |
|---|---|---|---|---|---|---|
| 1.95 | 96.139 | 108.536 | 120.933 | 145.727 | 170.522 | 195.316 |
| 1.80 | 79.479 | 89.702 | 99.924 | 120.369 | 140.814 | 161.259 |
| 1.60 | 33.315 | 37.450 | 41.586 | 49.857 | 58.128 | 66.399 |
| 1.40 | 24.804 | 27.856 | 30.909 | 37.013 | 43.117 | 49.222 |
| 1.20 | 9.259 | 10.385 | 11.511 | 13.763 | 16.016 | 18.268 |
| 1.00 | 1.605 | 1.798 | 1.990 | 2.374 | 2.759 | 3.143 |

## Energy per cycle on the ladder

At every supply, P_clk and P_toggle are measured at each clock of the ladder that does not exceed the supply's fmax. Where no clock settles against its half on the ladder, half the lowest clock is run as well, so that the lowest can settle. The energy per cycle is P/f, in fJ. The change on halving is the figure at half the clock less the figure at the clock, relative to the figure at half the clock. The settled clock is the highest clock of the ladder at which halving changes both P_clk/f and P_toggle/f by less than 1%, and a supply whose ladder never settles fails the run.

| VDD (V) | clock (GHz) | P_clk/f (fJ) | halving changes P_clk/f | P_toggle/f (fJ) | halving changes P_toggle/f | role |
|---|---|---|---|---|---|---|
| 1.95 | 2 | 48.07 | +3.00% | 97.66 | +2.36% | power clock |
| 1.95 | 1 | 49.56 | -0.01% | 100.02 | +0.06% | settled clock |
| 1.95 | 0.5 | 49.55 | -0.01% | 100.09 | +0.05% |  |
| 1.95 | 0.25 | 49.55 | -0.01% | 100.14 | +0.05% |  |
| 1.95 | 0.125 | 49.55 |  | 100.18 |  |  |
| 1.80 | 2 | 39.74 | +5.86% | 80.63 | +4.89% | power clock |
| 1.80 | 1 | 42.21 | +0.01% | 84.77 | +0.08% | settled clock |
| 1.80 | 0.5 | 42.22 | -0.01% | 84.84 | +0.06% |  |
| 1.80 | 0.25 | 42.21 | -0.01% | 84.89 | +0.05% |  |
| 1.80 | 0.125 | 42.21 |  | 84.94 |  |  |
| 1.60 | 1 | 33.31 | +0.15% | 66.40 | +0.41% | power clock, settled clock |
| 1.60 | 0.5 | 33.37 | -0.01% | 66.67 | +0.07% |  |
| 1.60 | 0.25 | 33.36 | -0.01% | 66.72 | +0.06% |  |
| 1.60 | 0.125 | 33.36 |  | 66.76 |  |  |
| 1.40 | 1 | 24.80 | +2.87% | 49.22 | +2.97% | power clock |
| 1.40 | 0.5 | 25.54 | -0.01% | 50.73 | +0.07% | settled clock |
| 1.40 | 0.25 | 25.53 | -0.01% | 50.76 | +0.08% |  |
| 1.40 | 0.125 | 25.53 |  | 50.80 |  |  |
| 1.20 | 0.5 | 18.52 | +0.91% | 36.54 | +1.02% | power clock |
| 1.20 | 0.25 | 18.69 | -0.01% | 36.91 | +0.09% | settled clock |
| 1.20 | 0.125 | 18.69 |  | 36.95 |  |  |
| 1.00 | 0.125 | 12.84 | -0.01% | 25.15 | +0.29% | power clock, settled clock |
| 1.00 | 0.0625 | 12.84 |  | 25.22 |  | half of 0.125 GHz, for its change only |

## Slews and load at the settled clock

The settled clock's runs also measure what the cell sees, so that the Liberty can be read at the bench's own conditions. CK slews are taken at the cell's CLK pin, from 20% to 80% of VDD, on the first edges after the settling cycles, in the toggle run and in both runs with D held (averaged). D's slews are taken the same way in the toggle run, where the load inverter drives D. The Q load is the charge into the load inverter's input over one Q rise and one Q fall, divided by Q's swing in the same two cycles.

| VDD (V) | settled clock (GHz) | CK rise (ps) | CK fall (ps) | CK rise, D held (ps) | CK fall, D held (ps) | D rise (ps) | D fall (ps) | Q load (fF) |
|---|---|---|---|---|---|---|---|---|
| 1.95 | 1 | 30.7 | 18.0 | 30.6 | 18.0 | 32.5 | 17.8 | 2.462 |
| 1.80 | 1 | 33.8 | 19.5 | 33.9 | 19.4 | 35.8 | 19.3 | 2.423 |
| 1.60 | 1 | 41.7 | 22.9 | 41.7 | 22.8 | 43.8 | 22.7 | 2.360 |
| 1.40 | 0.5 | 58.7 | 29.5 | 58.8 | 29.5 | 61.1 | 29.4 | 2.281 |
| 1.20 | 0.25 | 106.4 | 46.4 | 106.4 | 46.4 | 109.3 | 46.4 | 2.181 |
| 1.00 | 0.125 | 348.1 | 123.2 | 348.2 | 123.2 | 353.7 | 123.5 | 2.054 |

The load inverter is a kit sky130_fd_sc_hd__inv_1 on the drivers' supply. Its measured input capacitance is the load at which the Liberty's Q arc is read in the comparison below.

The test ThesisPower.AgainstLibertyEventEnergies reads the written Liberty at these slews and this load as OpenSTA does, and compares P_clk/f with r_h + f_h of the CLK groups, and P_toggle/f with the CLK groups, the Q arc (rise and fall averaged), the D edge and CL VDD^2 / 2 per cycle, within 2%. It runs on the 1.8 V figures of `make thesis-sample` and is not part of this report's run.

## The internal clock

The cell's internal clock nodes are found in the extracted netlist as the outputs of the inverters that CLK drives, and of the inverters those drive (a_27_47# and a_193_47#). Every power run records each node's highest and lowest level over the measured cycles. With D held, the figure is the highest (or lowest) of the two runs. Levels beyond the rails come from the clock edges coupling into the nodes.

| VDD (V) | clock (GHz) | node | highest, D held (V) | highest, toggling (V) | lowest, D held (V) | lowest, toggling (V) |
|---|---|---|---|---|---|---|
| 1.95 | 2 | a_27_47# | 1.941 | 1.983 | -0.095 | -0.093 |
| 1.95 | 2 | a_193_47# | 2.104 | 2.129 | -0.167 | -0.182 |
| 1.95 | 1 | a_27_47# | 2.047 | 2.056 | -0.101 | -0.101 |
| 1.95 | 1 | a_193_47# | 2.110 | 2.109 | -0.170 | -0.169 |
| 1.80 | 2 | a_27_47# | 1.708 | 1.776 | -0.089 | -0.090 |
| 1.80 | 2 | a_193_47# | 1.951 | 1.974 | -0.180 | -0.180 |
| 1.80 | 1 | a_27_47# | 1.895 | 1.907 | -0.101 | -0.100 |
| 1.80 | 1 | a_193_47# | 1.959 | 1.959 | -0.186 | -0.181 |
| 1.60 | 1 | a_27_47# | 1.687 | 1.690 | -0.097 | -0.102 |
| 1.60 | 1 | a_193_47# | 1.763 | 1.765 | -0.205 | -0.203 |
| 1.40 | 1 | a_27_47# | 1.408 | 1.454 | -0.088 | -0.085 |
| 1.40 | 1 | a_193_47# | 1.568 | 1.594 | -0.213 | -0.208 |
| 1.40 | 0.5 | a_27_47# | 1.485 | 1.493 | -0.090 | -0.090 |
| 1.40 | 0.5 | a_193_47# | 1.570 | 1.568 | -0.216 | -0.218 |
| 1.20 | 0.5 | a_27_47# | 1.252 | 1.281 | -0.080 | -0.079 |
| 1.20 | 0.5 | a_193_47# | 1.372 | 1.407 | -0.220 | -0.223 |
| 1.20 | 0.25 | a_27_47# | 1.275 | 1.280 | -0.080 | -0.080 |
| 1.20 | 0.25 | a_193_47# | 1.372 | 1.371 | -0.221 | -0.223 |
| 1.00 | 0.125 | a_27_47# | 1.060 | 1.058 | -0.066 | -0.065 |
| 1.00 | 0.125 | a_193_47# | 1.162 | 1.161 | -0.207 | -0.213 |

Each paragraph below is a supply whose power clock has not settled. It names the internal clock node whose highest level with D held falls furthest below its level at the settled clock.

At 1.95 V and the power clock of 2 GHz, P_clk/f is 48.07 fJ against 49.56 fJ at the settled clock of 1 GHz (-3.00%), and P_toggle/f is 97.66 fJ against 100.02 fJ (-2.36%). With D held, node a_27_47# peaks at 1.941 V (99.5% of VDD) against 2.047 V at the settled clock.

At 1.80 V and the power clock of 2 GHz, P_clk/f is 39.74 fJ against 42.21 fJ at the settled clock of 1 GHz (-5.86%), and P_toggle/f is 80.63 fJ against 84.77 fJ (-4.89%). With D held, node a_27_47# peaks at 1.708 V (94.9% of VDD) against 1.895 V at the settled clock.

At 1.40 V and the power clock of 1 GHz, P_clk/f is 24.80 fJ against 25.54 fJ at the settled clock of 0.5 GHz (-2.87%), and P_toggle/f is 49.22 fJ against 50.73 fJ (-2.97%). With D held, node a_27_47# peaks at 1.408 V (100.6% of VDD) against 1.485 V at the settled clock.

At 1.20 V and the power clock of 0.5 GHz, P_clk/f is 18.52 fJ against 18.69 fJ at the settled clock of 0.25 GHz (-0.91%), and P_toggle/f is 36.54 fJ against 36.91 fJ (-1.02%). With D held, node a_27_47# peaks at 1.252 V (104.4% of VDD) against 1.275 V at the settled clock.

## Minimum operating voltage

VDD is lowered at a fixed clock until Q no longer inverts on every one of 16 cycles, by a bisection with a fixed step count. The drivers' supply follows VDD.

| clock point | clocks tried at the set supply | clock used (GHz) | last passing VDD (V) | first failing VDD (V) |
|---|---|---|---|---|
| 2 GHz as set at 1.8 V | 2 GHz toggles | 2 | 1.7695 | 1.7631 |
| 1 GHz as set at 1.4 V | 1 GHz toggles | 1 | 1.3957 | 1.3893 |

## Maximum toggle frequency and PDP

The clock is raised at a fixed VDD until Q no longer inverts on every cycle, by a bisection on a log scale. PDP = P / fmax (thesis appendix D.6), with fmax the last passing clock and P the blend at the power clock above.

| VDD (V) | last passing fmax (GHz) | first failing (GHz) | P measured at (GHz) | PDP at 12.5% (fJ) | PDP at 100% (fJ) |
|---|---|---|---|---|---|
| 1.95 | 2.435 | 2.448 | 2 | 44.57 | 80.20 |
| 1.80 | 2.085 | 2.096 | 2 | 43.02 | 77.34 |
| 1.60 | 1.561 | 1.569 | 1 | 24.00 | 42.55 |
| 1.40 | 1.021 | 1.026 | 1 | 27.28 | 48.21 |
| 1.20 | 0.5157 | 0.5184 | 0.5 | 20.14 | 35.42 |
| 1.00 | 0.1537 | 0.1545 | 0.125 | 11.70 | 20.45 |

PDP mixes two clocks. P is measured at the power clock and divided by fmax, and the two differ at 1.95 V (2 GHz and 2.435 GHz), 1.80 V (2 GHz and 2.085 GHz), 1.60 V (1 GHz and 1.561 GHz), 1.40 V (1 GHz and 1.021 GHz), 1.20 V (0.5 GHz and 0.5157 GHz), 1.00 V (0.125 GHz and 0.1537 GHz).

The thesis used a 180 nm process and HSPICE, so its numbers are not expected to match. It gives its toggle frequencies (its figure 4.10) and PDP (its figure 4.11) as plots without tabulated values, so only their shape is compared here: in the thesis every design's toggle frequency falls as the supply drops from 1.8 V to 1.0 V, and the dual-edge design stops working below 1.4 V.

## Plots

![plots/dfxtp_1_thesis_power.png](plots/dfxtp_1_thesis_power.png)

![plots/dfxtp_1_thesis_fmax.png](plots/dfxtp_1_thesis_fmax.png)

## Benchmark

| figure | value |
|---|---|
| tables | 121 |
| ngspice sessions | 127 |
| sessions from the cache | 30 |
| transients run | 130 |
| ngspice CPU time, user plus system (s) | 1774.8 |
| wall time with --jobs 6 (s) | 527.8 |
| CPU time over wall time | 3.36 |

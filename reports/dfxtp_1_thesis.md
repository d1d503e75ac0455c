# Thesis power method on sky130_fd_sc_hd__dfxtp_1, extracted netlist

Made by `zeflop thesis --cell sky130_fd_sc_hd__dfxtp_1 --supplies 1.95,1.8,1.6,1.4,1.2,1 --clock 2e9@1.8 --clock 1e9@1.4` at commit 6f50516. Every figure below is from that run (tt models, 25 C).

The bench follows the thesis on low-power DFFs and scan FFs, section 3.5 and appendix D. The clock comes from an ideal source through two kit inverters (sky130_fd_sc_hd__inv_1) on the drivers' own supply, and only the cell's supply is measured. Q drives one kit inverter in every run. For P_toggle that inverter drives D, so Q inverts every cycle; for P_clk, D is held at 0 and at 1 and the two powers are averaged. Power is the mean supply current times VDD over 16 cycles after 4 settling cycles. Q is sampled once per cycle, just before the next clock edge, and a run passes when every sample lies within 10% of the rail it should hold.

## Power per supply

Power is measured at the power clock, the highest of 2 GHz, 1 GHz, 500 MHz, 250 MHz and 125 MHz that does not exceed the supply's measured fmax. P, the blend and PDP below are taken at this clock.

| VDD (V) | clock (GHz) | P_toggle (uW) | P_clk, D = 0 (uW) | P_clk, D = 1 (uW) | P_clk (uW) | direct run at 12.5% (uW) | blend at 12.5% (uW) | blend error |
|---|---|---|---|---|---|---|---|---|
| 1.95 | 2 | 195.349 | 96.119 | 96.195 | 96.157 | 108.854 | 108.556 | -0.27% |
| 1.80 | 2 | 161.262 | 79.444 | 79.526 | 79.485 | 90.222 | 89.707 | -0.57% |
| 1.60 | 1 | 66.398 | 33.297 | 33.333 | 33.315 | 37.512 | 37.450 | -0.16% |
| 1.40 | 1 | 49.221 | 24.805 | 24.803 | 24.804 | 27.968 | 27.856 | -0.40% |
| 1.20 | 0.5 | 18.268 | 9.253 | 9.264 | 9.259 | 10.410 | 10.385 | -0.24% |
| 1.00 | 0.125 | 3.143 | 1.605 | 1.606 | 1.605 | 1.800 | 1.798 | -0.13% |

The direct run drives D from a fixed pattern through a kit inverter, toggling it on exactly one cycle in eight. The blend must agree with it within 5%.

## Blend

P(a) = a P_toggle + (1 - a) P_clk (thesis appendix D.3), in uW.

| VDD (V) | a = 0% | a = 12.5% | a = 25% | a = 50% | a = 75% | a = 100% |
|---|---|---|---|---|---|---|
| 1.95 | 96.157 | 108.556 | 120.955 | 145.753 | 170.551 | 195.349 |
| 1.80 | 79.485 | 89.707 | 99.929 | 120.373 | 140.817 | 161.262 |
| 1.60 | 33.315 | 37.450 | 41.586 | 49.857 | 58.127 | 66.398 |
| 1.40 | 24.804 | 27.856 | 30.908 | 37.013 | 43.117 | 49.221 |
| 1.20 | 9.259 | 10.385 | 11.511 | 13.763 | 16.015 | 18.268 |
| 1.00 | 1.605 | 1.798 | 1.990 | 2.374 | 2.759 | 3.143 |

## Energy per cycle on the ladder

At every supply, P_clk and P_toggle are measured at each clock of the ladder that does not exceed the supply's fmax. Where no clock settles against its half on the ladder, half the lowest clock is run as well, so that the lowest can settle. The energy per cycle is P/f, in fJ. The change on halving is the figure at half the clock less the figure at the clock, relative to the figure at half the clock. The settled clock is the highest clock of the ladder at which halving changes both P_clk/f and P_toggle/f by less than 1%, and a supply whose ladder never settles fails the run.

| VDD (V) | clock (GHz) | P_clk/f (fJ) | halving changes P_clk/f | P_toggle/f (fJ) | halving changes P_toggle/f | role |
|---|---|---|---|---|---|---|
| 1.95 | 2 | 48.08 | +2.99% | 97.67 | +2.36% | power clock |
| 1.95 | 1 | 49.56 | -0.01% | 100.04 | +0.06% | settled clock |
| 1.95 | 0.5 | 49.56 | -0.01% | 100.10 | +0.05% |  |
| 1.95 | 0.25 | 49.55 | -0.01% | 100.15 | +0.05% |  |
| 1.95 | 0.125 | 49.55 |  | 100.20 |  |  |
| 1.80 | 2 | 39.74 | +5.86% | 80.63 | +4.89% | power clock |
| 1.80 | 1 | 42.22 | +0.01% | 84.78 | +0.08% | settled clock |
| 1.80 | 0.5 | 42.22 | -0.01% | 84.85 | +0.06% |  |
| 1.80 | 0.25 | 42.22 | -0.01% | 84.90 | +0.05% |  |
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
| 1.20 | 0.125 | 18.69 |  | 36.94 |  |  |
| 1.00 | 0.125 | 12.84 | -0.01% | 25.15 | +0.29% | power clock, settled clock |
| 1.00 | 0.0625 | 12.84 |  | 25.22 |  | half of 0.125 GHz, for its change only |

## Slews and load at the settled clock

The settled clock's runs also measure what the cell sees, so that the Liberty can be read at the bench's own conditions. CK slews are taken at the cell's CLK pin, from 20% to 80% of VDD, on the first edges after the settling cycles, in the toggle run and in both runs with D held (averaged). D's slews are taken the same way in the toggle run, where the load inverter drives D. The Q load is the charge into the load inverter's input over one Q rise and one Q fall, divided by Q's swing in the same two cycles.

| VDD (V) | settled clock (GHz) | CK rise (ps) | CK fall (ps) | CK rise, D held (ps) | CK fall, D held (ps) | D rise (ps) | D fall (ps) | Q load (fF) |
|---|---|---|---|---|---|---|---|---|
| 1.95 | 1 | 30.8 | 18.4 | 30.8 | 18.4 | 32.5 | 18.2 | 2.458 |
| 1.80 | 1 | 33.9 | 19.6 | 33.9 | 19.6 | 35.9 | 19.5 | 2.422 |
| 1.60 | 1 | 41.8 | 23.1 | 41.8 | 23.1 | 43.8 | 22.9 | 2.359 |
| 1.40 | 0.5 | 58.8 | 29.8 | 58.9 | 29.8 | 61.2 | 29.6 | 2.281 |
| 1.20 | 0.25 | 106.4 | 46.5 | 106.5 | 46.5 | 109.3 | 46.4 | 2.180 |
| 1.00 | 0.125 | 348.1 | 123.2 | 348.2 | 123.2 | 353.7 | 123.5 | 2.054 |

The load inverter is a kit sky130_fd_sc_hd__inv_1 on the drivers' supply. Its measured input capacitance is the load at which the Liberty's Q arc is read in the comparison below.

The test ThesisPower.AgainstLibertyEventEnergies reads the written Liberty at these slews and this load as OpenSTA does, and compares P_clk/f with r_h + f_h of the CLK groups, and P_toggle/f with the CLK groups, the Q arc (rise and fall averaged), the D edge and CL VDD^2 / 2 per cycle, within 2%. It runs on the 1.8 V figures of `make thesis-sample` and is not part of this report's run.

## The internal clock

The cell's internal clock nodes are found in the extracted netlist as the outputs of the inverters that CLK drives, and of the inverters those drive (a_27_47# and a_193_47#). Every power run records each node's highest and lowest level over the measured cycles. With D held, the figure is the highest (or lowest) of the two runs. Levels beyond the rails come from the clock edges coupling into the nodes.

| VDD (V) | clock (GHz) | node | highest, D held (V) | highest, toggling (V) | lowest, D held (V) | lowest, toggling (V) |
|---|---|---|---|---|---|---|
| 1.95 | 2 | a_27_47# | 1.938 | 1.981 | -0.091 | -0.089 |
| 1.95 | 2 | a_193_47# | 2.104 | 2.128 | -0.165 | -0.180 |
| 1.95 | 1 | a_27_47# | 2.045 | 2.054 | -0.097 | -0.097 |
| 1.95 | 1 | a_193_47# | 2.109 | 2.108 | -0.169 | -0.168 |
| 1.80 | 2 | a_27_47# | 1.707 | 1.774 | -0.084 | -0.085 |
| 1.80 | 2 | a_193_47# | 1.950 | 1.973 | -0.178 | -0.180 |
| 1.80 | 1 | a_27_47# | 1.893 | 1.905 | -0.095 | -0.095 |
| 1.80 | 1 | a_193_47# | 1.959 | 1.959 | -0.185 | -0.180 |
| 1.60 | 1 | a_27_47# | 1.685 | 1.688 | -0.094 | -0.099 |
| 1.60 | 1 | a_193_47# | 1.762 | 1.765 | -0.203 | -0.202 |
| 1.40 | 1 | a_27_47# | 1.408 | 1.453 | -0.086 | -0.083 |
| 1.40 | 1 | a_193_47# | 1.568 | 1.594 | -0.213 | -0.208 |
| 1.40 | 0.5 | a_27_47# | 1.485 | 1.492 | -0.089 | -0.088 |
| 1.40 | 0.5 | a_193_47# | 1.569 | 1.568 | -0.215 | -0.218 |
| 1.20 | 0.5 | a_27_47# | 1.252 | 1.281 | -0.080 | -0.078 |
| 1.20 | 0.5 | a_193_47# | 1.372 | 1.407 | -0.220 | -0.222 |
| 1.20 | 0.25 | a_27_47# | 1.274 | 1.280 | -0.080 | -0.080 |
| 1.20 | 0.25 | a_193_47# | 1.372 | 1.371 | -0.220 | -0.223 |
| 1.00 | 0.125 | a_27_47# | 1.060 | 1.058 | -0.065 | -0.065 |
| 1.00 | 0.125 | a_193_47# | 1.162 | 1.161 | -0.207 | -0.213 |

Each paragraph below is a supply whose power clock has not settled. It names the internal clock node whose highest level with D held falls furthest below its level at the settled clock.

At 1.95 V and the power clock of 2 GHz, P_clk/f is 48.08 fJ against 49.56 fJ at the settled clock of 1 GHz (-2.99%), and P_toggle/f is 97.67 fJ against 100.04 fJ (-2.36%). With D held, node a_27_47# peaks at 1.938 V (99.4% of VDD) against 2.045 V at the settled clock.

At 1.80 V and the power clock of 2 GHz, P_clk/f is 39.74 fJ against 42.22 fJ at the settled clock of 1 GHz (-5.86%), and P_toggle/f is 80.63 fJ against 84.78 fJ (-4.89%). With D held, node a_27_47# peaks at 1.707 V (94.8% of VDD) against 1.893 V at the settled clock.

At 1.40 V and the power clock of 1 GHz, P_clk/f is 24.80 fJ against 25.54 fJ at the settled clock of 0.5 GHz (-2.87%), and P_toggle/f is 49.22 fJ against 50.73 fJ (-2.97%). With D held, node a_27_47# peaks at 1.408 V (100.6% of VDD) against 1.485 V at the settled clock.

At 1.20 V and the power clock of 0.5 GHz, P_clk/f is 18.52 fJ against 18.69 fJ at the settled clock of 0.25 GHz (-0.91%), and P_toggle/f is 36.54 fJ against 36.91 fJ (-1.02%). With D held, node a_27_47# peaks at 1.252 V (104.3% of VDD) against 1.274 V at the settled clock.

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
| 1.95 | 2.435 | 2.448 | 2 | 44.58 | 80.22 |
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
| cache hits | 0 |
| transients run | 169 |
| summed ngspice analysis time (s) | 527.6 |
| wall time with --jobs 3 (s) | 501.5 |
| analysis time over wall time | 1.05 |

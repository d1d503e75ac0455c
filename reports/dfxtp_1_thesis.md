# Thesis power method on sky130_fd_sc_hd__dfxtp_1, extracted netlist

Made by `zeflop thesis --cell sky130_fd_sc_hd__dfxtp_1 --supplies 1.95,1.8,1.6,1.4,1.2,1 --clock 2e9@1.8 --clock 1e9@1.4` at commit 9309254. Every figure below is from that run (tt models, 25 C).

The bench follows the thesis on low-power DFFs and scan FFs, section 3.5 and appendix D. The clock comes from an ideal source through two kit inverters (sky130_fd_sc_hd__inv_1) on the drivers' own supply, and only the cell's supply is measured. Q drives one kit inverter in every run. For P_toggle that inverter drives D, so Q inverts every cycle; for P_clk, D is held at 0 and at 1 and the two powers are averaged. Power is the mean supply current times VDD over 16 cycles after 4 settling cycles. Q is sampled once per cycle, just before the next clock edge, and a run passes when every sample lies within 10% of the rail it should hold.

## Power per supply

Power is measured at the highest of 2 GHz, 1 GHz, 500 MHz, 250 MHz and 125 MHz that does not exceed the supply's measured fmax.

| VDD (V) | clock (GHz) | P_toggle (uW) | P_clk, D = 0 (uW) | P_clk, D = 1 (uW) | P_clk (uW) | direct run at 12.5% (uW) | blend at 12.5% (uW) | blend error |
|---|---|---|---|---|---|---|---|---|
| 1.95 | 2 | 195.349 | 96.119 | 96.195 | 96.157 | 108.854 | 108.556 | -0.27% |
| 1.80 | 2 | 161.262 | 79.444 | 79.525 | 79.485 | 90.222 | 89.707 | -0.57% |
| 1.60 | 1 | 66.398 | 33.297 | 33.333 | 33.315 | 37.512 | 37.450 | -0.16% |
| 1.40 | 1 | 49.221 | 24.805 | 24.803 | 24.804 | 27.968 | 27.856 | -0.40% |
| 1.20 | 0.5 | 18.268 | 9.253 | 9.264 | 9.259 | 10.410 | 10.385 | -0.24% |
| 1.00 | 0.125 | 3.144 | 1.605 | 1.606 | 1.605 | 1.800 | 1.798 | -0.12% |

The direct run drives D from a fixed pattern through a kit inverter, toggling it on exactly one cycle in eight. The blend must agree with it within 5%.

## Blend

P(a) = a P_toggle + (1 - a) P_clk (thesis appendix D.3), in uW.

| VDD (V) | a = 0% | a = 12.5% | a = 25% | a = 50% | a = 75% | a = 100% |
|---|---|---|---|---|---|---|
| 1.95 | 96.157 | 108.556 | 120.955 | 145.753 | 170.551 | 195.349 |
| 1.80 | 79.485 | 89.707 | 99.929 | 120.373 | 140.818 | 161.262 |
| 1.60 | 33.315 | 37.450 | 41.586 | 49.856 | 58.127 | 66.398 |
| 1.40 | 24.804 | 27.856 | 30.908 | 37.013 | 43.117 | 49.221 |
| 1.20 | 9.259 | 10.385 | 11.511 | 13.763 | 16.015 | 18.268 |
| 1.00 | 1.605 | 1.798 | 1.990 | 2.374 | 2.759 | 3.144 |

## Minimum operating voltage

VDD is lowered at a fixed clock until Q no longer inverts on every one of 16 cycles, by a bisection with a fixed step count. The drivers' supply follows VDD.

| clock point | clocks tried at the set supply | clock used (GHz) | last passing VDD (V) | first failing VDD (V) |
|---|---|---|---|---|
| 2 GHz as set at 1.8 V | 2 GHz toggles | 2 | 1.7695 | 1.7631 |
| 1 GHz as set at 1.4 V | 1 GHz toggles | 1 | 1.3957 | 1.3893 |

## Maximum toggle frequency and PDP

The clock is raised at a fixed VDD until Q no longer inverts on every cycle, by a bisection on a log scale. PDP = P / fmax (thesis appendix D.6), with fmax the last passing clock and P the blend at the power clock above.

| VDD (V) | last passing fmax (GHz) | first failing (GHz) | PDP at 12.5% (fJ) | PDP at 100% (fJ) |
|---|---|---|---|---|
| 1.95 | 2.435 | 2.448 | 44.58 | 80.22 |
| 1.80 | 2.085 | 2.096 | 43.02 | 77.34 |
| 1.60 | 1.561 | 1.569 | 24.00 | 42.55 |
| 1.40 | 1.021 | 1.026 | 27.28 | 48.21 |
| 1.20 | 0.5157 | 0.5184 | 20.14 | 35.42 |
| 1.00 | 0.1537 | 0.1545 | 11.70 | 20.46 |

The thesis used a 180 nm process and HSPICE, so its numbers are not expected to match. It gives its toggle frequencies (its figure 4.10) and PDP (its figure 4.11) as plots without tabulated values, so only their shape is compared here: in the thesis every design's toggle frequency falls as the supply drops from 1.8 V to 1.0 V, and the dual-edge design stops working below 1.4 V.

## Plots

![plots/dfxtp_1_thesis_power.png](plots/dfxtp_1_thesis_power.png)

![plots/dfxtp_1_thesis_fmax.png](plots/dfxtp_1_thesis_fmax.png)

## Benchmark

| figure | value |
|---|---|
| tables | 118 |
| cache hits | 3 |
| transients run | 115 |
| summed ngspice analysis time (s) | 487.7 |
| wall time (s) | 438.3 |

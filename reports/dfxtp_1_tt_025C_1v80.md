# sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, extracted netlist

Made by `zeflop lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80 --netlist extracted --out build/liberty/extracted/tt_025C_1v80/zeflop_sample.lib --report reports/dfxtp_1_tt_025C_1v80.md --signoff build/signoff-hd.out` at commit 47718ad. Every figure below is from that run.

## Clock and data energies

Event energies follow section III of the paper on accelerated characterisation of multi-bit flip-flops: supply charge times VDD over an 8 ns window, less the median end-of-window leakage times the window, less CL VDD^2 / 2 on a rising output. Each per-slew figure is the median over the loads. Energies are in fJ.

A CLK fall carries the history of the rise before it, so the bench measures four kinds of fall: f_h after a held rise that itself followed a held fall, f_a the first held fall after a rise that toggled Q, f_t a fall on which the master flips because D changed while CLK was high, and f_ta a flip right after a toggling rise (every fall at full toggle rate). r_h is a held rise after f_h, and the D edges are taken while CLK is high.

| CLK slew (ns) | r_h, Q = 0 | r_h, Q = 1 | f_h, Q = 0 | f_h, Q = 1 | f_a, Q = 0 | f_a, Q = 1 | f_t, master to 1 | f_t, master to 0 | D rise | D fall |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 19.24 | 17.92 | 23.26 | 24.57 | 24.10 | 25.41 | 36.87 | 40.01 | -0.24 | 5.68 |
| 0.02305 | 19.16 | 17.85 | 23.09 | 24.41 | 23.94 | 25.25 | 36.71 | 39.85 | -0.35 | 5.51 |
| 0.05313 | 18.99 | 17.67 | 22.87 | 24.19 | 23.72 | 25.03 | 36.48 | 39.62 | -0.49 | 5.41 |
| 0.1225 | 18.61 | 17.30 | 22.61 | 23.93 | 23.46 | 24.77 | 36.19 | 39.33 | -0.59 | 5.37 |
| 0.2823 | 18.26 | 16.95 | 22.34 | 23.66 | 23.19 | 24.50 | 35.82 | 39.03 | -0.59 | 5.41 |
| 0.6507 | 18.18 | 16.87 | 22.31 | 23.63 | 23.16 | 24.48 | 35.63 | 39.25 | -0.37 | 5.63 |
| 1.5 | 18.79 | 17.47 | 22.93 | 24.26 | 23.78 | 25.10 | 36.20 | 40.32 | 0.40 | 6.29 |
| 1.9 | 19.20 | 17.88 | 23.33 | 24.66 | 24.18 | 25.50 | 36.63 | 40.88 | 0.81 | 6.64 |

Both CLK groups of the Liberty hold r_h and f_h (each the mean of its two Q values). The Q arc holds E_t - r_h + (f_t - f_h) + (f_a - f_h), so a cycle in which Q toggles is booked as the toggling rise, the flip before it and the history after it. At full toggle rate every fall is an f_ta, and the booking is exact when f_ta equals f_t + f_a - f_h, with f_a and f_h those of the Q level before the flip (the Liberty takes the mean f_h, which moves half the difference of the two f_h from one flip to the other and cancels over a rise and a fall of Q):

| CLK slew (ns) | f_ta, master to 1 | f_t + f_a - f_h | difference | f_ta, master to 0 | f_t + f_a - f_h | difference |
|---|---|---|---|---|---|---|
| 0.01 | 37.73 | 37.72 | 0.01 | 40.82 | 40.85 | -0.03 |
| 0.02305 | 37.57 | 37.56 | 0.01 | 40.66 | 40.69 | -0.03 |
| 0.05313 | 37.34 | 37.33 | 0.00 | 40.43 | 40.46 | -0.03 |
| 0.1225 | 37.05 | 37.05 | 0.00 | 40.14 | 40.17 | -0.03 |
| 0.2823 | 36.67 | 36.66 | 0.00 | 39.84 | 39.87 | -0.03 |
| 0.6507 | 36.48 | 36.48 | 0.00 | 40.07 | 40.10 | -0.03 |
| 1.5 | 37.04 | 37.04 | -0.01 | 41.14 | 41.17 | -0.02 |
| 1.9 | 37.47 | 37.47 | -0.01 | 41.70 | 41.73 | -0.02 |

A D pulse that starts and ends within one CLK-low phase flips the master twice and leaves Q unchanged. The Liberty books no energy for it: about twice f_t - f_h, 28.8 fJ at the 0.2823 ns slew (the sum of both flips less two held falls).

## Energy of the CLK rise that toggles Q

E_t per Q edge in fJ, as the paper defines it (rows CLK slew in ns, columns load in fF).

| Q rise | 0.5 | 1.31 | 3.435 | 9.002 | 23.59 | 61.83 | 162.1 |
|---|---|---|---|---|---|---|---|
| 0.01 | 38.32 | 39.70 | 43.28 | 52.53 | 76.44 | 138.57 | 300.98 |
| 0.02305 | 38.24 | 39.63 | 43.21 | 52.46 | 76.36 | 138.50 | 300.90 |
| 0.05313 | 38.08 | 39.46 | 43.04 | 52.29 | 76.20 | 138.33 | 300.74 |
| 0.1225 | 37.67 | 39.05 | 42.63 | 51.88 | 75.79 | 137.92 | 300.32 |
| 0.2823 | 37.23 | 38.61 | 42.19 | 51.44 | 75.35 | 137.49 | 299.87 |
| 0.6507 | 37.07 | 38.45 | 42.03 | 51.28 | 75.18 | 137.32 | 299.66 |
| 1.5 | 37.58 | 38.96 | 42.54 | 51.79 | 75.69 | 137.83 | 299.95 |
| 1.9 | 37.96 | 39.34 | 42.92 | 52.16 | 76.06 | 138.21 | 300.10 |

| Q fall | 0.5 | 1.31 | 3.435 | 9.002 | 23.59 | 61.83 | 162.1 |
|---|---|---|---|---|---|---|---|
| 0.01 | 41.00 | 41.12 | 41.33 | 41.56 | 41.72 | 41.79 | 41.81 |
| 0.02305 | 40.92 | 41.03 | 41.24 | 41.48 | 41.64 | 41.71 | 41.73 |
| 0.05313 | 40.72 | 40.84 | 41.05 | 41.29 | 41.44 | 41.51 | 41.53 |
| 0.1225 | 40.31 | 40.43 | 40.64 | 40.87 | 41.03 | 41.10 | 41.12 |
| 0.2823 | 39.96 | 40.08 | 40.29 | 40.53 | 40.68 | 40.75 | 40.77 |
| 0.6507 | 39.94 | 40.06 | 40.27 | 40.50 | 40.66 | 40.73 | 40.75 |
| 1.5 | 40.66 | 40.77 | 40.98 | 41.22 | 41.38 | 41.45 | 41.47 |
| 1.9 | 41.11 | 41.23 | 41.44 | 41.67 | 41.83 | 41.90 | 41.92 |

## Leakage

Each state is clocked in by a 10 ns transient, and its leakage is the DC operating point that ngspice reaches from every net's voltage at the end of that transient, with every input at its static level, so floating nodes in transistor stacks are fully relaxed. Q and every storage node must read within 10% of the rails the state names. Power is from every source (the supply and both input drivers).

| state | power (pW) | supply alone (pW) |
|---|---|---|
| !CLK&!D&!Q | 16.515 | 16.515 |
| !CLK&!D&Q | 12.442 | 12.442 |
| !CLK&D&!Q | 18.166 | 18.166 |
| !CLK&D&Q | 13.938 | 13.938 |
| CLK&!D&!Q | 12.360 | 12.360 |
| CLK&!D&Q | 10.126 | 10.126 |
| CLK&D&!Q | 20.482 | 20.482 |
| CLK&D&Q | 18.093 | 18.093 |

cell_leakage_power, the mean of the states, is 15.265 pW.

## Pin capacitance

Charge over swing at the middle slew of the grid, the largest over the other input's two levels.

| pin | rise (fF) | fall (fF) |
|---|---|---|
| CLK | 2.0335 | 2.0338 |
| D | 1.8278 | 1.8262 |

## Grid

- slew 1.9 ns added, because the largest measured transition is 1.715 ns

## Signoff

```
SIGNOFF PASS hd: 6 passed; not applicable: lock, spec, goals

figures: kit_median_error_tt_025C_1v80_extracted_pct=5.1503
```

## Benchmark

Figures of the last characterisation that started from an empty cache.

| figure | value |
|---|---|
| tables | 10 |
| ngspice sessions | 20 |
| sessions from the cache | 0 |
| transients run | 72 |
| ngspice CPU time, user plus system (s) | 1951.9 |
| wall time with --jobs 2 (s) | 995.0 |
| CPU time over wall time | 1.96 |

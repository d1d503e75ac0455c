# sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, extracted netlist

Made by `zeflop lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80 --netlist extracted --out build/liberty/extracted/tt_025C_1v80/zeflop_sample.lib` at commit c55eb50. Every figure below is from that run.

## Clock and data energies

Event energies follow section III of the paper on accelerated characterisation of multi-bit flip-flops: supply charge times VDD over an 8 ns window, less the median end-of-window leakage times the window, less CL VDD^2 / 2 on a rising output. Each per-slew figure is the median over the seven loads. Energies are in fJ.

| CLK slew (ns) | r_h, Q = 0 | r_h, Q = 1 | f_h, Q = 0 | f_h, Q = 1 | f_t, master to 1 | f_t, master to 0 | D rise | D fall |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 19.25 | 17.93 | 24.11 | 25.41 | 36.88 | 39.95 | -0.26 | 5.68 |
| 0.02305 | 19.16 | 17.85 | 23.94 | 25.24 | 36.71 | 39.84 | -0.35 | 5.51 |
| 0.05313 | 18.99 | 17.68 | 23.72 | 25.02 | 36.49 | 39.61 | -0.46 | 5.41 |
| 0.1225 | 18.62 | 17.31 | 23.47 | 24.78 | 36.20 | 39.34 | -0.59 | 5.37 |
| 0.2823 | 18.26 | 16.95 | 23.19 | 24.50 | 35.82 | 39.03 | -0.59 | 5.41 |
| 0.6507 | 18.19 | 16.87 | 23.16 | 24.47 | 35.64 | 39.25 | -0.37 | 5.63 |
| 1.5 | 18.80 | 17.48 | 23.78 | 25.10 | 36.20 | 40.32 | 0.41 | 6.29 |
| 1.9 | 19.21 | 17.89 | 24.18 | 25.50 | 36.63 | 40.88 | 0.81 | 6.65 |

## Energy of the CLK rise that toggles Q

E_t per Q edge in fJ, as the paper defines it (rows CLK slew in ns, columns load in fF).

| Q rise | 0.5 | 1.31 | 3.435 | 9.002 | 23.59 | 61.83 | 162.1 |
|---|---|---|---|---|---|---|---|
| 0.01 | 38.33 | 39.71 | 43.29 | 52.54 | 76.45 | 138.58 | 300.99 |
| 0.02305 | 38.24 | 39.62 | 43.20 | 52.45 | 76.36 | 138.50 | 300.90 |
| 0.05313 | 38.08 | 39.46 | 43.04 | 52.29 | 76.20 | 138.33 | 300.74 |
| 0.1225 | 37.66 | 39.05 | 42.63 | 51.88 | 75.78 | 137.92 | 300.32 |
| 0.2823 | 37.23 | 38.62 | 42.20 | 51.45 | 75.35 | 137.49 | 299.87 |
| 0.6507 | 37.07 | 38.45 | 42.03 | 51.28 | 75.18 | 137.32 | 299.66 |
| 1.5 | 37.58 | 38.96 | 42.54 | 51.78 | 75.69 | 137.83 | 299.95 |
| 1.9 | 37.97 | 39.35 | 42.92 | 52.16 | 76.07 | 138.21 | 300.10 |

| Q fall | 0.5 | 1.31 | 3.435 | 9.002 | 23.59 | 61.83 | 162.1 |
|---|---|---|---|---|---|---|---|
| 0.01 | 41.01 | 41.12 | 41.33 | 41.56 | 41.72 | 41.79 | 41.81 |
| 0.02305 | 40.91 | 41.03 | 41.23 | 41.47 | 41.62 | 41.69 | 41.72 |
| 0.05313 | 40.72 | 40.83 | 41.04 | 41.27 | 41.43 | 41.50 | 41.52 |
| 0.1225 | 40.29 | 40.42 | 40.63 | 40.86 | 41.01 | 41.08 | 41.11 |
| 0.2823 | 39.95 | 40.08 | 40.29 | 40.52 | 40.67 | 40.74 | 40.76 |
| 0.6507 | 39.93 | 40.05 | 40.27 | 40.50 | 40.65 | 40.72 | 40.75 |
| 1.5 | 40.66 | 40.77 | 40.98 | 41.22 | 41.38 | 41.45 | 41.47 |
| 1.9 | 41.10 | 41.23 | 41.44 | 41.67 | 41.83 | 41.89 | 41.92 |

## Leakage

Each state is clocked in by a transient, held for 10 us with every input static, and read back. Power is from every source (the supply and both input drivers).

| state | power (pW) | supply alone (pW) |
|---|---|---|
| !CLK&!D&!Q | 17.589 | 17.589 |
| !CLK&!D&Q | 16.576 | 16.576 |
| !CLK&D&!Q | 21.043 | 21.043 |
| !CLK&D&Q | 15.312 | 15.312 |
| CLK&!D&!Q | 13.804 | 13.804 |
| CLK&!D&Q | 11.074 | 11.074 |
| CLK&D&!Q | 21.937 | 21.937 |
| CLK&D&Q | 19.040 | 19.040 |

cell_leakage_power, the mean of the states, is 17.047 pW.

## Pin capacitance

Charge over swing at the middle slew of the grid, the largest over the other input's two levels.

| pin | rise (fF) | fall (fF) |
|---|---|---|
| CLK | 2.0359 | 2.0360 |
| D | 1.8284 | 1.8283 |

## Grid

- slew 1.9 ns added, because the largest measured transition is 1.715 ns

## Signoff

```
SIGNOFF PASS hd: 7 passed; not applicable: spec, goals

figures: kit_median_error_tt_025C_1v80_extracted_pct=5.5688
```

## Benchmark

Figures of the last characterisation that started from an empty cache.

| figure | value |
|---|---|
| tables | 10 |
| cache hits | 0 |
| transients run | 72 |
| summed ngspice analysis time (s) | 272.7 |
| wall time with --jobs 8 (s) | 86.1 |
| analysis time over wall time | 3.17 |

# sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, extracted netlist

Made by `zeflop lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80 --netlist extracted --out build/liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib --report reports/dfxtp_1_tt_025C_1v80.md --signoff build/signoff-hd.out` at commit 7efc123. Every figure below is from that run.

## Clock and data energies

Event energies follow section III of the paper on accelerated characterisation of multi-bit flip-flops: supply charge times VDD over the 12 ns slot, less the median end-of-slot leakage times the slot, less CL VDD^2 / 2 on a rising output. The toggle bench runs the events that toggle Q (the D edge while CLK is high, the master's flip on the CLK fall and the CLK rise that toggles Q, for each Q edge) at every point of the grid, and the flips f_t are the median over the loads. The arc bench runs every event in 27 slots at the middle load of each slew (9.002 fF), and the other per-slew figures below come from it, except any event that the section on events at one load keeps over the grid. Energies are in fJ.

A CLK fall carries the history of the rise before it, so the bench measures four kinds of fall: f_h after a held rise that itself followed a held fall, f_a the first held fall after a rise that toggled Q, f_t a fall on which the master flips because D changed while CLK was high, and f_ta a flip right after a toggling rise (every fall at full toggle rate). r_h is a held rise after f_h, and the D edges are taken while CLK is high.

| CLK slew (ns) | r_h, Q = 0 | r_h, Q = 1 | f_h, Q = 0 | f_h, Q = 1 | f_a, Q = 0 | f_a, Q = 1 | f_t, master to 1 | f_t, master to 0 | D rise | D fall |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 19.24 | 17.92 | 23.26 | 24.57 | 24.12 | 25.42 | 36.88 | 40.01 | -0.24 | 5.68 |
| 0.02305 | 19.16 | 17.84 | 23.09 | 24.41 | 23.96 | 25.26 | 36.72 | 39.85 | -0.35 | 5.52 |
| 0.05313 | 18.98 | 17.67 | 22.87 | 24.19 | 23.73 | 25.03 | 36.49 | 39.62 | -0.49 | 5.41 |
| 0.1225 | 18.61 | 17.30 | 22.61 | 23.93 | 23.48 | 24.78 | 36.20 | 39.33 | -0.59 | 5.37 |
| 0.2823 | 18.25 | 16.95 | 22.34 | 23.66 | 23.20 | 24.51 | 35.82 | 39.03 | -0.59 | 5.41 |
| 0.6507 | 18.18 | 16.87 | 22.31 | 23.63 | 23.17 | 24.48 | 35.64 | 39.25 | -0.37 | 5.63 |
| 1.5 | 18.79 | 17.47 | 22.93 | 24.26 | 23.79 | 25.11 | 36.20 | 40.32 | 0.40 | 6.29 |
| 1.9 | 19.20 | 17.88 | 23.33 | 24.66 | 24.19 | 25.51 | 36.63 | 40.88 | 0.81 | 6.64 |

Both CLK groups of the Liberty hold r_h and f_h (each the mean of its two Q values). The Q arc holds E_t - r_h + (f_t - f_h) + (f_a - f_h), and its fall table that less CL VDD^2 / 2, because OpenSTA books CL VDD^2 / 2 as switching on each output edge (switching_power_split_model), so Q falls depart from the rising-output rule above. A cycle in which Q toggles is booked as the toggling rise, the flip before it and the history after it. At full toggle rate every fall is an f_ta, and the booking is exact when f_ta equals f_t + f_a - f_h, with f_a and f_h those of the Q level before the flip (the Liberty takes the mean f_h, which moves half the difference of the two f_h from one flip to the other and cancels over a rise and a fall of Q):

| CLK slew (ns) | f_ta, master to 1 | f_t + f_a - f_h | difference | f_ta, master to 0 | f_t + f_a - f_h | difference |
|---|---|---|---|---|---|---|
| 0.01 | 37.75 | 37.75 | -0.00 | 40.83 | 40.86 | -0.03 |
| 0.02305 | 37.58 | 37.59 | -0.00 | 40.67 | 40.70 | -0.03 |
| 0.05313 | 37.35 | 37.36 | -0.00 | 40.44 | 40.47 | -0.03 |
| 0.1225 | 37.07 | 37.07 | -0.00 | 40.15 | 40.18 | -0.03 |
| 0.2823 | 36.69 | 36.69 | -0.00 | 39.85 | 39.88 | -0.03 |
| 0.6507 | 36.50 | 36.50 | -0.00 | 40.07 | 40.10 | -0.03 |
| 1.5 | 37.06 | 37.07 | -0.01 | 41.14 | 41.17 | -0.03 |
| 1.9 | 37.49 | 37.50 | -0.01 | 41.71 | 41.73 | -0.03 |

A D pulse that starts and ends within one CLK-low phase flips the master twice and leaves Q unchanged. The Liberty books no energy for it: about twice f_t - f_h, 28.9 fJ at the 0.2823 ns slew (the sum of both flips less two held falls).

## Events at one load

An event is taken at one load per slew only where it moves by less than 0.2% (the step study's bound on energies) between the smallest and the largest load of the grid. Both ends of the load axis run the arc bench at the fastest and the slowest slew, and the move is the difference over the smallest load's figure.

| event | CLK slew (ns) | smallest load (fJ) | largest load (fJ) | move (%) | taken |
|---|---|---|---|---|---|
| r_h.q0 | 0.01 | 19.2356 | 19.2356 | 0.0000 | at one load |
| r_h.q1 | 0.01 | 17.9204 | 17.9203 | 0.0005 | at one load |
| f_h.q0 | 0.01 | 23.2563 | 23.2565 | 0.0008 | at one load |
| f_h.q1 | 0.01 | 24.5738 | 24.5738 | 0.0000 | at one load |
| f_a.q0 | 0.01 | 24.1180 | 24.1217 | 0.0157 | at one load |
| f_a.q1 | 0.01 | 25.4201 | 25.4204 | 0.0014 | at one load |
| f_ta.to0 | 0.01 | 40.8279 | 40.8282 | 0.0009 | at one load |
| f_ta.to1 | 0.01 | 37.7403 | 37.7435 | 0.0086 | at one load |
| d_rise | 0.01 | -0.2427 | -0.2427 | 0.0089 | at one load |
| d_fall | 0.01 | 5.6789 | 5.6789 | 0.0003 | at one load |
| r_h.q0 | 1.9 | 19.1980 | 19.1982 | 0.0009 | at one load |
| r_h.q1 | 1.9 | 17.8784 | 17.8783 | 0.0003 | at one load |
| f_h.q0 | 1.9 | 23.3288 | 23.3288 | 0.0000 | at one load |
| f_h.q1 | 1.9 | 24.6544 | 24.6544 | 0.0000 | at one load |
| f_a.q0 | 1.9 | 24.1855 | 24.1891 | 0.0149 | at one load |
| f_a.q1 | 1.9 | 25.5059 | 25.5077 | 0.0071 | at one load |
| f_ta.to0 | 1.9 | 41.7023 | 41.7025 | 0.0004 | at one load |
| f_ta.to1 | 1.9 | 37.4778 | 37.4807 | 0.0077 | at one load |
| d_rise | 1.9 | 0.8083 | 0.8082 | 0.0102 | at one load |
| d_fall | 1.9 | 6.6442 | 6.6442 | 0.0008 | at one load |

Every event moved by less than the bound, so each is taken at the middle load.

## Energy of the CLK rise that toggles Q

E_t per Q edge in fJ, as the paper defines it (rows CLK slew in ns, columns load in fF).

| Q rise | 0.5 | 1.31 | 3.435 | 9.002 | 23.59 | 61.83 | 162.1 |
|---|---|---|---|---|---|---|---|
| 0.01 | 38.33 | 39.71 | 43.29 | 52.54 | 76.44 | 138.59 | 301.03 |
| 0.02305 | 38.26 | 39.64 | 43.22 | 52.47 | 76.38 | 138.49 | 300.95 |
| 0.05313 | 38.09 | 39.47 | 43.05 | 52.30 | 76.21 | 138.31 | 300.78 |
| 0.1225 | 37.68 | 39.06 | 42.64 | 51.89 | 75.80 | 137.90 | 300.38 |
| 0.2823 | 37.25 | 38.63 | 42.21 | 51.46 | 75.36 | 137.46 | 299.94 |
| 0.6507 | 37.08 | 38.46 | 42.04 | 51.29 | 75.20 | 137.29 | 299.78 |
| 1.5 | 37.60 | 38.98 | 42.56 | 51.80 | 75.70 | 137.80 | 300.29 |
| 1.9 | 37.98 | 39.36 | 42.94 | 52.18 | 76.08 | 138.20 | 300.67 |

| Q fall | 0.5 | 1.31 | 3.435 | 9.002 | 23.59 | 61.83 | 162.1 |
|---|---|---|---|---|---|---|---|
| 0.01 | 41.01 | 41.12 | 41.33 | 41.57 | 41.72 | 41.79 | 41.82 |
| 0.02305 | 40.92 | 41.04 | 41.25 | 41.48 | 41.64 | 41.71 | 41.73 |
| 0.05313 | 40.73 | 40.84 | 41.05 | 41.29 | 41.44 | 41.51 | 41.54 |
| 0.1225 | 40.31 | 40.43 | 40.64 | 40.88 | 41.03 | 41.10 | 41.13 |
| 0.2823 | 39.96 | 40.08 | 40.29 | 40.53 | 40.68 | 40.75 | 40.78 |
| 0.6507 | 39.95 | 40.07 | 40.27 | 40.51 | 40.67 | 40.74 | 40.76 |
| 1.5 | 40.67 | 40.79 | 41.00 | 41.23 | 41.39 | 41.46 | 41.48 |
| 1.9 | 41.12 | 41.24 | 41.45 | 41.69 | 41.84 | 41.91 | 41.94 |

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
| CLK | 2.0372 | 2.0372 |
| D | 1.8294 | 1.8295 |

## Grid

The index grid is the kit's tt_025C_1v80 grid (the kit corner nearest in supply, then in temperature). Points added to it:

- slew 1.9 ns added, because the largest measured transition is 1.716 ns

## Slot

The arc bench's slot is 12 ns, the shortest of the ladder in which Q reads back and the supply current has settled before the next edge at the grid's slowest slew and largest load. Shorter slots turned down:

- 8 ns: slot 8 (e_t.rise) ends at 610.5 nA above the quietest slot, slot 20 (unbooked) ends at 623.6 nA above the quietest slot, slot 26 (unbooked) ends at 610.4 nA above the quietest slot

## Signoff

```
SIGNOFF PASS hd: 7 passed; not applicable: spec, goals

figures: kit_median_error_tt_025C_1v80_extracted_pct=3.861
```

## Benchmark

Figures of the last characterisation that started from an empty cache.

| figure | value |
|---|---|
| tables | 24 |
| ngspice sessions | 34 |
| sessions from the cache | 0 |
| transients run | 86 |
| ngspice CPU time, user plus system (s) | 126.0 |
| wall time with --jobs 8 (s) | 26.9 |
| CPU time over wall time | 4.69 |

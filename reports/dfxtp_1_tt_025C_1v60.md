# sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v60, extracted netlist

Made by `zeflop lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v60 --netlist extracted --out build/liberty/extracted/tt_025C_1v60/sky130_fd_sc_hd__dfxtp_1.lib --report reports/dfxtp_1_tt_025C_1v60.md --signoff build/signoff-dvfs.out` at commit 7efc123. Every figure below is from that run.

## Clock and data energies

Event energies follow section III of the paper on accelerated characterisation of multi-bit flip-flops: supply charge times VDD over the 24 ns slot, less the median end-of-slot leakage times the slot, less CL VDD^2 / 2 on a rising output. The toggle bench runs the events that toggle Q (the D edge while CLK is high, the master's flip on the CLK fall and the CLK rise that toggles Q, for each Q edge) at every point of the grid, and the flips f_t are the median over the loads. The arc bench runs every event in 27 slots at the middle load of each slew (11.47 fF), and the other per-slew figures below come from it, except any event that the section on events at one load keeps over the grid. Energies are in fJ.

A CLK fall carries the history of the rise before it, so the bench measures four kinds of fall: f_h after a held rise that itself followed a held fall, f_a the first held fall after a rise that toggled Q, f_t a fall on which the master flips because D changed while CLK was high, and f_ta a flip right after a toggling rise (every fall at full toggle rate). r_h is a held rise after f_h, and the D edges are taken while CLK is high.

| CLK slew (ns) | r_h, Q = 0 | r_h, Q = 1 | f_h, Q = 0 | f_h, Q = 1 | f_a, Q = 0 | f_a, Q = 1 | f_t, master to 1 | f_t, master to 0 | D rise | D fall |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 15.27 | 14.23 | 18.30 | 19.34 | 18.98 | 20.01 | 29.05 | 31.29 | -0.13 | 4.52 |
| 0.02817 | 15.21 | 14.17 | 18.17 | 19.21 | 18.85 | 19.88 | 28.92 | 31.16 | -0.23 | 4.37 |
| 0.07937 | 15.04 | 14.00 | 17.96 | 19.01 | 18.65 | 19.68 | 28.71 | 30.95 | -0.36 | 4.26 |
| 0.2236 | 14.64 | 13.61 | 17.71 | 18.75 | 18.39 | 19.42 | 28.41 | 30.65 | -0.47 | 4.21 |
| 0.63 | 14.29 | 13.26 | 17.39 | 18.44 | 18.08 | 19.11 | 27.94 | 30.40 | -0.49 | 4.21 |
| 1.775 | 14.20 | 13.16 | 17.30 | 18.34 | 17.98 | 19.02 | 27.62 | 30.72 | -0.34 | 4.34 |
| 5 | 14.75 | 13.70 | 17.80 | 18.85 | 18.48 | 19.53 | 28.09 | 31.91 | 0.31 | 4.88 |

Both CLK groups of the Liberty hold r_h and f_h (each the mean of its two Q values). The Q arc holds E_t - r_h + (f_t - f_h) + (f_a - f_h), and its fall table that less CL VDD^2 / 2, because OpenSTA books CL VDD^2 / 2 as switching on each output edge (switching_power_split_model), so Q falls depart from the rising-output rule above. A cycle in which Q toggles is booked as the toggling rise, the flip before it and the history after it. At full toggle rate every fall is an f_ta, and the booking is exact when f_ta equals f_t + f_a - f_h, with f_a and f_h those of the Q level before the flip (the Liberty takes the mean f_h, which moves half the difference of the two f_h from one flip to the other and cancels over a rise and a fall of Q):

| CLK slew (ns) | f_ta, master to 1 | f_t + f_a - f_h | difference | f_ta, master to 0 | f_t + f_a - f_h | difference |
|---|---|---|---|---|---|---|
| 0.01 | 29.73 | 29.73 | -0.00 | 31.93 | 31.95 | -0.02 |
| 0.02817 | 29.60 | 29.60 | -0.00 | 31.80 | 31.83 | -0.02 |
| 0.07937 | 29.39 | 29.39 | -0.00 | 31.59 | 31.62 | -0.02 |
| 0.2236 | 29.09 | 29.09 | 0.00 | 31.29 | 31.32 | -0.02 |
| 0.63 | 28.61 | 28.62 | -0.01 | 31.05 | 31.08 | -0.02 |
| 1.775 | 28.30 | 28.30 | -0.00 | 31.37 | 31.40 | -0.02 |
| 5 | 28.76 | 28.77 | -0.00 | 32.56 | 32.59 | -0.02 |

A D pulse that starts and ends within one CLK-low phase flips the master twice and leaves Q unchanged. The Liberty books no energy for it: about twice f_t - f_h, 22.6 fJ at the 0.2236 ns slew (the sum of both flips less two held falls).

## Events at one load

An event is taken at one load per slew only where it moves by less than 0.2% (the step study's bound on energies) between the smallest and the largest load of the grid. Both ends of the load axis run the arc bench at the fastest and the slowest slew, and the move is the difference over the smallest load's figure.

| event | CLK slew (ns) | smallest load (fJ) | largest load (fJ) | move (%) | taken |
|---|---|---|---|---|---|
| r_h.q0 | 0.01 | 15.2737 | 15.2737 | 0.0001 | at one load |
| r_h.q1 | 0.01 | 14.2346 | 14.2346 | 0.0000 | at one load |
| f_h.q0 | 0.01 | 18.2966 | 18.2968 | 0.0009 | at one load |
| f_h.q1 | 0.01 | 19.3393 | 19.3392 | 0.0008 | at one load |
| f_a.q0 | 0.01 | 18.9761 | 18.9767 | 0.0034 | at one load |
| f_a.q1 | 0.01 | 20.0067 | 20.0066 | 0.0008 | at one load |
| f_ta.to0 | 0.01 | 31.9286 | 31.9286 | 0.0000 | at one load |
| f_ta.to1 | 0.01 | 29.7235 | 29.7241 | 0.0022 | at one load |
| d_rise | 0.01 | -0.1332 | -0.1332 | 0.0079 | at one load |
| d_fall | 0.01 | 4.5153 | 4.5153 | 0.0004 | at one load |
| r_h.q0 | 5 | 14.7468 | 14.7471 | 0.0016 | at one load |
| r_h.q1 | 5 | 13.6990 | 13.6974 | 0.0114 | at one load |
| f_h.q0 | 5 | 17.7993 | 17.7990 | 0.0018 | at one load |
| f_h.q1 | 5 | 18.8499 | 18.8497 | 0.0008 | at one load |
| f_a.q0 | 5 | 18.4755 | 18.4764 | 0.0052 | at one load |
| f_a.q1 | 5 | 19.5263 | 19.5288 | 0.0131 | at one load |
| f_ta.to0 | 5 | 32.5637 | 32.5635 | 0.0005 | at one load |
| f_ta.to1 | 5 | 28.7598 | 28.7603 | 0.0017 | at one load |
| d_rise | 5 | 0.3067 | 0.3068 | 0.0365 | at one load |
| d_fall | 5 | 4.8792 | 4.8792 | 0.0003 | at one load |

Every event moved by less than the bound, so each is taken at the middle load.

## Energy of the CLK rise that toggles Q

E_t per Q edge in fJ, as the paper defines it (rows CLK slew in ns, columns load in fF).

| Q rise | 0.5 | 1.421 | 4.037 | 11.47 | 32.6 | 92.63 | 263.2 |
|---|---|---|---|---|---|---|---|
| 0.01 | 30.26 | 31.51 | 34.98 | 44.69 | 71.93 | 148.88 | 367.27 |
| 0.02817 | 30.21 | 31.45 | 34.93 | 44.64 | 71.88 | 148.82 | 367.21 |
| 0.07937 | 30.03 | 31.28 | 34.75 | 44.46 | 71.70 | 148.64 | 367.04 |
| 0.2236 | 29.58 | 30.82 | 34.30 | 44.01 | 71.25 | 148.19 | 366.58 |
| 0.63 | 29.14 | 30.39 | 33.86 | 43.57 | 70.81 | 147.75 | 366.15 |
| 1.775 | 28.94 | 30.18 | 33.65 | 43.36 | 70.59 | 147.54 | 365.94 |
| 5 | 29.30 | 30.54 | 34.01 | 43.70 | 70.94 | 147.91 | 366.31 |

| Q fall | 0.5 | 1.421 | 4.037 | 11.47 | 32.6 | 92.63 | 263.2 |
|---|---|---|---|---|---|---|---|
| 0.01 | 32.30 | 32.41 | 32.59 | 32.76 | 32.85 | 32.88 | 32.88 |
| 0.02817 | 32.24 | 32.35 | 32.53 | 32.70 | 32.78 | 32.81 | 32.82 |
| 0.07937 | 32.03 | 32.14 | 32.32 | 32.49 | 32.58 | 32.60 | 32.61 |
| 0.2236 | 31.61 | 31.72 | 31.90 | 32.07 | 32.15 | 32.18 | 32.19 |
| 0.63 | 31.30 | 31.41 | 31.59 | 31.76 | 31.85 | 31.87 | 31.88 |
| 1.775 | 31.30 | 31.40 | 31.59 | 31.76 | 31.84 | 31.87 | 31.88 |
| 5 | 31.99 | 32.09 | 32.28 | 32.45 | 32.53 | 32.56 | 32.57 |

## Leakage

Each state is clocked in by a 10 ns transient, and its leakage is the DC operating point that ngspice reaches from every net's voltage at the end of that transient, with every input at its static level, so floating nodes in transistor stacks are fully relaxed. Q and every storage node must read within 10% of the rails the state names. Power is from every source (the supply and both input drivers).

| state | power (pW) | supply alone (pW) |
|---|---|---|
| !CLK&!D&!Q | 3.596 | 3.596 |
| !CLK&!D&Q | 2.827 | 2.827 |
| !CLK&D&!Q | 4.046 | 4.046 |
| !CLK&D&Q | 3.163 | 3.163 |
| CLK&!D&!Q | 2.768 | 2.768 |
| CLK&!D&Q | 2.430 | 2.430 |
| CLK&D&!Q | 4.445 | 4.445 |
| CLK&D&Q | 3.993 | 3.993 |

cell_leakage_power, the mean of the states, is 3.408 pW.

## Pin capacitance

Charge over swing at the middle slew of the grid, the largest over the other input's two levels.

| pin | rise (fF) | fall (fF) |
|---|---|---|
| CLK | 1.9978 | 1.9978 |
| D | 1.7989 | 1.7989 |

## Grid

The index grid is the kit's ss_n40C_1v60 grid (the kit corner nearest in supply, then in temperature). It was used unchanged.

## Slot

The arc bench's slot is 24 ns, the shortest of the ladder in which Q reads back and the supply current has settled before the next edge at the grid's slowest slew and largest load. Shorter slots turned down:

- 8 ns: shorter than the 8.333 ns ramp
- 12 ns: slot 8 (e_t.rise) ends at 1.644e+04 nA above the quietest slot, slot 20 (unbooked) ends at 1.768e+04 nA above the quietest slot, slot 26 (unbooked) ends at 1.812e+04 nA above the quietest slot
- 16 ns: slot 8 (e_t.rise) ends at 860.1 nA above the quietest slot, slot 20 (unbooked) ends at 920.7 nA above the quietest slot, slot 26 (unbooked) ends at 898.1 nA above the quietest slot

## Signoff

```
SIGNOFF PASS dvfs: 5 passed; not applicable: reference, spec, goals, faults
```

## Benchmark

Figures of the last characterisation that started from an empty cache.

| figure | value |
|---|---|
| tables | 22 |
| ngspice sessions | 31 |
| sessions from the cache | 0 |
| transients run | 78 |
| ngspice CPU time, user plus system (s) | 168.0 |
| wall time with --jobs 8 (s) | 93.9 |
| CPU time over wall time | 1.79 |

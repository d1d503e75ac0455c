# sky130_fd_sc_hd__dfxtp_4 at tt_025C_1v80, extracted netlist

Made by `zeflop lib --cell sky130_fd_sc_hd__dfxtp_4 --corner tt_025C_1v80 --netlist extracted --out build/liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_4.lib --report reports/dfxtp_4_tt_025C_1v80.md --signoff build/signoff-hd.out` at commit 7efc123. Every figure below is from that run.

## Clock and data energies

Event energies follow section III of the paper on accelerated characterisation of multi-bit flip-flops: supply charge times VDD over the 8 ns slot, less the median end-of-slot leakage times the slot, less CL VDD^2 / 2 on a rising output. The toggle bench runs the events that toggle Q (the D edge while CLK is high, the master's flip on the CLK fall and the CLK rise that toggles Q, for each Q edge) at every point of the grid, and the flips f_t are the median over the loads. The arc bench runs every event in 27 slots at the middle load of each slew (16.53 fF), and the other per-slew figures below come from it, except any event that the section on events at one load keeps over the grid. Energies are in fJ.

A CLK fall carries the history of the rise before it, so the bench measures four kinds of fall: f_h after a held rise that itself followed a held fall, f_a the first held fall after a rise that toggled Q, f_t a fall on which the master flips because D changed while CLK was high, and f_ta a flip right after a toggling rise (every fall at full toggle rate). r_h is a held rise after f_h, and the D edges are taken while CLK is high.

| CLK slew (ns) | r_h, Q = 0 | r_h, Q = 1 | f_h, Q = 0 | f_h, Q = 1 | f_a, Q = 0 | f_a, Q = 1 | f_t, master to 1 | f_t, master to 0 | D rise | D fall |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 17.45 | 17.22 | 22.28 | 22.51 | 23.08 | 23.34 | 34.87 | 38.60 | 0.21 | 5.02 |
| 0.02305 | 17.37 | 17.14 | 22.11 | 22.34 | 22.92 | 23.17 | 34.70 | 38.43 | 0.11 | 4.86 |
| 0.05313 | 17.20 | 16.97 | 21.88 | 22.12 | 22.69 | 22.94 | 34.47 | 38.20 | -0.02 | 4.77 |
| 0.1225 | 16.84 | 16.62 | 21.64 | 21.87 | 22.44 | 22.70 | 34.19 | 37.92 | -0.11 | 4.73 |
| 0.2823 | 16.52 | 16.30 | 21.39 | 21.63 | 22.20 | 22.46 | 33.85 | 37.67 | -0.11 | 4.78 |
| 0.6507 | 16.49 | 16.26 | 21.41 | 21.64 | 22.21 | 22.47 | 33.71 | 37.95 | 0.13 | 5.00 |
| 1.5 | 17.13 | 16.91 | 22.07 | 22.30 | 22.87 | 23.13 | 34.29 | 39.05 | 0.90 | 5.67 |

Both CLK groups of the Liberty hold r_h and f_h (each the mean of its two Q values). The Q arc holds E_t - r_h + (f_t - f_h) + (f_a - f_h), and its fall table that less CL VDD^2 / 2, because OpenSTA books CL VDD^2 / 2 as switching on each output edge (switching_power_split_model), so Q falls depart from the rising-output rule above. A cycle in which Q toggles is booked as the toggling rise, the flip before it and the history after it. At full toggle rate every fall is an f_ta, and the booking is exact when f_ta equals f_t + f_a - f_h, with f_a and f_h those of the Q level before the flip (the Liberty takes the mean f_h, which moves half the difference of the two f_h from one flip to the other and cancels over a rise and a fall of Q):

| CLK slew (ns) | f_ta, master to 1 | f_t + f_a - f_h | difference | f_ta, master to 0 | f_t + f_a - f_h | difference |
|---|---|---|---|---|---|---|
| 0.01 | 35.67 | 35.67 | 0.00 | 39.39 | 39.42 | -0.03 |
| 0.02305 | 35.51 | 35.50 | 0.00 | 39.23 | 39.25 | -0.03 |
| 0.05313 | 35.28 | 35.27 | 0.00 | 38.99 | 39.02 | -0.03 |
| 0.1225 | 35.00 | 34.99 | 0.00 | 38.72 | 38.75 | -0.03 |
| 0.2823 | 34.66 | 34.66 | 0.00 | 38.47 | 38.50 | -0.03 |
| 0.6507 | 34.51 | 34.51 | 0.00 | 38.75 | 38.77 | -0.03 |
| 1.5 | 35.09 | 35.09 | -0.00 | 39.85 | 39.88 | -0.03 |

A D pulse that starts and ends within one CLK-low phase flips the master twice and leaves Q unchanged. The Liberty books no energy for it: about twice f_t - f_h, 28.6 fJ at the 0.1225 ns slew (the sum of both flips less two held falls).

## Events at one load

An event is taken at one load per slew only where it moves by less than 0.2% (the step study's bound on energies) between the smallest and the largest load of the grid. Both ends of the load axis run the arc bench at the fastest and the slowest slew, and the move is the difference over the smallest load's figure.

| event | CLK slew (ns) | smallest load (fJ) | largest load (fJ) | move (%) | taken |
|---|---|---|---|---|---|
| r_h.q0 | 0.01 | 17.4510 | 17.4509 | 0.0004 | at one load |
| r_h.q1 | 0.01 | 17.2217 | 17.2217 | 0.0000 | at one load |
| f_h.q0 | 0.01 | 22.2773 | 22.2773 | 0.0000 | at one load |
| f_h.q1 | 0.01 | 22.5113 | 22.5111 | 0.0008 | at one load |
| f_a.q0 | 0.01 | 23.0659 | 23.0848 | 0.0819 | at one load |
| f_a.q1 | 0.01 | 23.3306 | 23.3506 | 0.0856 | at one load |
| f_ta.to0 | 0.01 | 39.3894 | 39.3916 | 0.0055 | at one load |
| f_ta.to1 | 0.01 | 35.6545 | 35.6720 | 0.0490 | at one load |
| d_rise | 0.01 | 0.2120 | 0.2120 | 0.0025 | at one load |
| d_fall | 0.01 | 5.0153 | 5.0153 | 0.0004 | at one load |
| r_h.q0 | 1.5 | 17.1329 | 17.1329 | 0.0000 | at one load |
| r_h.q1 | 1.5 | 16.9067 | 16.9067 | 0.0000 | at one load |
| f_h.q0 | 1.5 | 22.0676 | 22.0676 | 0.0000 | at one load |
| f_h.q1 | 1.5 | 22.3037 | 22.3037 | 0.0000 | at one load |
| f_a.q0 | 1.5 | 22.8511 | 22.8698 | 0.0819 | at one load |
| f_a.q1 | 1.5 | 23.1263 | 23.3436 | 0.9394 | over the grid |
| f_ta.to0 | 1.5 | 39.8500 | 39.8522 | 0.0054 | at one load |
| f_ta.to1 | 1.5 | 35.0729 | 35.0902 | 0.0493 | at one load |
| d_rise | 1.5 | 0.9023 | 0.9022 | 0.0062 | at one load |
| d_fall | 1.5 | 5.6719 | 5.6719 | 0.0000 | at one load |

f_a.q1 moved by 0.2% or more, so it is the median over the loads of the toggle bench, which runs it at every point of the grid. Every other event is taken at the middle load.

## Energy of the CLK rise that toggles Q

E_t per Q edge in fJ, as the paper defines it (rows CLK slew in ns, columns load in fF).

| Q rise | 0.5 | 1.605 | 5.151 | 16.53 | 53.06 | 170.3 | 546.6 |
|---|---|---|---|---|---|---|---|
| 0.01 | 54.20 | 56.07 | 62.04 | 81.08 | 141.41 | 332.64 | 942.97 |
| 0.02305 | 54.12 | 55.99 | 61.96 | 81.00 | 141.33 | 332.55 | 942.88 |
| 0.05313 | 53.95 | 55.82 | 61.79 | 80.83 | 141.16 | 332.41 | 942.70 |
| 0.1225 | 53.55 | 55.42 | 61.39 | 80.43 | 140.76 | 332.01 | 942.28 |
| 0.2823 | 53.14 | 55.01 | 60.98 | 80.02 | 140.35 | 331.60 | 941.87 |
| 0.6507 | 53.00 | 54.87 | 60.84 | 79.87 | 140.20 | 331.45 | 941.69 |
| 1.5 | 53.54 | 55.40 | 61.37 | 80.40 | 140.71 | 331.96 | 942.05 |

| Q fall | 0.5 | 1.605 | 5.151 | 16.53 | 53.06 | 170.3 | 546.6 |
|---|---|---|---|---|---|---|---|
| 0.01 | 55.63 | 55.71 | 56.01 | 56.93 | 58.30 | 59.21 | 59.57 |
| 0.02305 | 55.54 | 55.62 | 55.93 | 56.84 | 58.21 | 59.12 | 59.48 |
| 0.05313 | 55.35 | 55.42 | 55.73 | 56.64 | 58.02 | 58.93 | 59.29 |
| 0.1225 | 54.97 | 55.04 | 55.35 | 56.26 | 57.64 | 58.55 | 58.91 |
| 0.2823 | 54.67 | 54.75 | 55.06 | 55.97 | 57.34 | 58.25 | 58.61 |
| 0.6507 | 54.71 | 54.79 | 55.10 | 56.01 | 57.38 | 58.29 | 58.65 |
| 1.5 | 55.49 | 55.57 | 55.87 | 56.79 | 58.16 | 59.07 | 59.43 |

## Leakage

Each state is clocked in by a 10 ns transient, and its leakage is the DC operating point that ngspice reaches from every net's voltage at the end of that transient, with every input at its static level, so floating nodes in transistor stacks are fully relaxed. Q and every storage node must read within 10% of the rails the state names. Power is from every source (the supply and both input drivers).

| state | power (pW) | supply alone (pW) |
|---|---|---|
| !CLK&!D&!Q | 24.645 | 24.645 |
| !CLK&!D&Q | 13.064 | 13.064 |
| !CLK&D&!Q | 26.296 | 26.296 |
| !CLK&D&Q | 14.559 | 14.559 |
| CLK&!D&!Q | 20.490 | 20.490 |
| CLK&!D&Q | 10.747 | 10.747 |
| CLK&D&!Q | 28.611 | 28.611 |
| CLK&D&Q | 18.714 | 18.714 |

cell_leakage_power, the mean of the states, is 19.641 pW.

## Pin capacitance

Charge over swing at the middle slew of the grid, the largest over the other input's two levels.

| pin | rise (fF) | fall (fF) |
|---|---|---|
| CLK | 2.0373 | 2.0372 |
| D | 1.6944 | 1.6944 |

## Grid

The index grid is the kit's tt_025C_1v80 grid (the kit corner nearest in supply, then in temperature). It was used unchanged.

## Slot

The arc bench's slot is 8 ns, the shortest of the ladder in which Q reads back and the supply current has settled before the next edge at the grid's slowest slew and largest load.

## Signoff

```
SIGNOFF PASS hd: 7 passed; not applicable: spec, goals

figures: kit_median_error_tt_025C_1v80_extracted_pct=3.861
```

## Benchmark

Figures of the last characterisation that started from an empty cache.

| figure | value |
|---|---|
| tables | 20 |
| ngspice sessions | 29 |
| sessions from the cache | 0 |
| transients run | 76 |
| ngspice CPU time, user plus system (s) | 138.3 |
| wall time with --jobs 3 (s) | 53.3 |
| CPU time over wall time | 2.59 |

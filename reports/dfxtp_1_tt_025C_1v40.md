# sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v40, extracted netlist

Made by `zeflop lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v40 --netlist extracted --out build/liberty/extracted/tt_025C_1v40/sky130_fd_sc_hd__dfxtp_1.lib --report reports/dfxtp_1_tt_025C_1v40.md --signoff build/signoff-dvfs.out` at commit 7efc123. Every figure below is from that run.

## Clock and data energies

Event energies follow section III of the paper on accelerated characterisation of multi-bit flip-flops: supply charge times VDD over the 32 ns slot, less the median end-of-slot leakage times the slot, less CL VDD^2 / 2 on a rising output. The toggle bench runs the events that toggle Q (the D edge while CLK is high, the master's flip on the CLK fall and the CLK rise that toggles Q, for each Q edge) at every point of the grid, and the flips f_t are the median over the loads. The arc bench runs every event in 27 slots at the middle load of each slew (12.48 fF), and the other per-slew figures below come from it, except any event that the section on events at one load keeps over the grid. Energies are in fJ.

A CLK fall carries the history of the rise before it, so the bench measures four kinds of fall: f_h after a held rise that itself followed a held fall, f_a the first held fall after a rise that toggled Q, f_t a fall on which the master flips because D changed while CLK was high, and f_ta a flip right after a toggling rise (every fall at full toggle rate). r_h is a held rise after f_h, and the D edges are taken while CLK is high.

| CLK slew (ns) | r_h, Q = 0 | r_h, Q = 1 | f_h, Q = 0 | f_h, Q = 1 | f_a, Q = 0 | f_a, Q = 1 | f_t, master to 1 | f_t, master to 0 | D rise | D fall |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 11.75 | 10.95 | 13.93 | 14.73 | 14.44 | 15.23 | 22.16 | 23.74 | -0.05 | 3.47 |
| 0.03162 | 11.72 | 10.92 | 13.85 | 14.65 | 14.36 | 15.16 | 22.08 | 23.66 | -0.11 | 3.36 |
| 0.1 | 11.60 | 10.81 | 13.71 | 14.51 | 14.22 | 15.02 | 21.94 | 23.52 | -0.20 | 3.28 |
| 0.3162 | 11.29 | 10.50 | 13.52 | 14.33 | 14.03 | 14.83 | 21.72 | 23.30 | -0.30 | 3.22 |
| 1 | 10.99 | 10.20 | 13.25 | 14.05 | 13.75 | 14.56 | 21.33 | 23.06 | -0.36 | 3.19 |
| 3.162 | 10.80 | 10.00 | 13.05 | 13.85 | 13.55 | 14.36 | 20.89 | 23.28 | -0.35 | 3.20 |
| 10 | 10.83 | 10.02 | 13.04 | 13.85 | 13.54 | 14.36 | 20.74 | 23.98 | -0.19 | 3.33 |

Both CLK groups of the Liberty hold r_h and f_h (each the mean of its two Q values). The Q arc holds E_t - r_h + (f_t - f_h) + (f_a - f_h), and its fall table that less CL VDD^2 / 2, because OpenSTA books CL VDD^2 / 2 as switching on each output edge (switching_power_split_model), so Q falls depart from the rising-output rule above. A cycle in which Q toggles is booked as the toggling rise, the flip before it and the history after it. At full toggle rate every fall is an f_ta, and the booking is exact when f_ta equals f_t + f_a - f_h, with f_a and f_h those of the Q level before the flip (the Liberty takes the mean f_h, which moves half the difference of the two f_h from one flip to the other and cancels over a rise and a fall of Q):

| CLK slew (ns) | f_ta, master to 1 | f_t + f_a - f_h | difference | f_ta, master to 0 | f_t + f_a - f_h | difference |
|---|---|---|---|---|---|---|
| 0.01 | 22.66 | 22.66 | -0.00 | 24.22 | 24.24 | -0.02 |
| 0.03162 | 22.58 | 22.58 | -0.00 | 24.15 | 24.16 | -0.02 |
| 0.1 | 22.44 | 22.44 | -0.00 | 24.00 | 24.02 | -0.02 |
| 0.3162 | 22.23 | 22.23 | -0.00 | 23.79 | 23.80 | -0.02 |
| 1 | 21.83 | 21.83 | -0.00 | 23.55 | 23.56 | -0.02 |
| 3.162 | 21.39 | 21.39 | -0.00 | 23.77 | 23.78 | -0.02 |
| 10 | 21.24 | 21.24 | -0.00 | 24.47 | 24.49 | -0.02 |

A D pulse that starts and ends within one CLK-low phase flips the master twice and leaves Q unchanged. The Liberty books no energy for it: about twice f_t - f_h, 17.2 fJ at the 0.3162 ns slew (the sum of both flips less two held falls).

## Events at one load

An event is taken at one load per slew only where it moves by less than 0.2% (the step study's bound on energies) between the smallest and the largest load of the grid. Both ends of the load axis run the arc bench at the fastest and the slowest slew, and the move is the difference over the smallest load's figure.

| event | CLK slew (ns) | smallest load (fJ) | largest load (fJ) | move (%) | taken |
|---|---|---|---|---|---|
| r_h.q0 | 0.01 | 11.7502 | 11.7503 | 0.0001 | at one load |
| r_h.q1 | 0.01 | 10.9531 | 10.9531 | 0.0001 | at one load |
| f_h.q0 | 0.01 | 13.9306 | 13.9306 | 0.0001 | at one load |
| f_h.q1 | 0.01 | 14.7299 | 14.7300 | 0.0010 | at one load |
| f_a.q0 | 0.01 | 14.4285 | 14.4280 | 0.0039 | at one load |
| f_a.q1 | 0.01 | 15.2290 | 15.2300 | 0.0064 | at one load |
| f_ta.to0 | 0.01 | 24.2183 | 24.2182 | 0.0006 | at one load |
| f_ta.to1 | 0.01 | 22.6516 | 22.6510 | 0.0025 | at one load |
| d_rise | 0.01 | -0.0540 | -0.0540 | 0.0171 | at one load |
| d_fall | 0.01 | 3.4732 | 3.4732 | 0.0004 | at one load |
| r_h.q0 | 10 | 10.8236 | 10.8245 | 0.0080 | at one load |
| r_h.q1 | 10 | 10.0192 | 10.0191 | 0.0010 | at one load |
| f_h.q0 | 10 | 13.0410 | 13.0410 | 0.0002 | at one load |
| f_h.q1 | 10 | 13.8463 | 13.8478 | 0.0103 | at one load |
| f_a.q0 | 10 | 13.5353 | 13.5347 | 0.0047 | at one load |
| f_a.q1 | 10 | 14.3540 | 14.5370 | 1.2748 | over the grid |
| f_ta.to0 | 10 | 24.4595 | 24.4655 | 0.0246 | at one load |
| f_ta.to1 | 10 | 21.2310 | 21.2310 | 0.0000 | at one load |
| d_rise | 10 | -0.1874 | -0.1875 | 0.0172 | at one load |
| d_fall | 10 | 3.3299 | 3.3300 | 0.0055 | at one load |

f_a.q1 moved by 0.2% or more, so it is the median over the loads of the toggle bench, which runs it at every point of the grid. Every other event is taken at the middle load.

## Energy of the CLK rise that toggles Q

E_t per Q edge in fJ, as the paper defines it (rows CLK slew in ns, columns load in fF).

| Q rise | 0.5 | 1.461 | 4.269 | 12.48 | 36.46 | 106.5 | 311.3 |
|---|---|---|---|---|---|---|---|
| 0.01 | 23.15 | 24.13 | 26.97 | 35.15 | 58.79 | 127.52 | 328.20 |
| 0.03162 | 23.12 | 24.11 | 26.95 | 35.12 | 58.75 | 127.49 | 328.17 |
| 0.1 | 23.00 | 23.99 | 26.83 | 35.00 | 58.63 | 127.37 | 328.05 |
| 0.3162 | 22.65 | 23.64 | 26.48 | 34.65 | 58.27 | 127.02 | 327.70 |
| 1 | 22.27 | 23.26 | 26.10 | 34.27 | 57.90 | 126.64 | 327.32 |
| 3.162 | 21.98 | 22.96 | 25.80 | 33.97 | 57.60 | 126.35 | 327.02 |
| 10 | 21.82 | 22.80 | 25.63 | 33.80 | 57.43 | 126.19 | 326.70 |

| Q fall | 0.5 | 1.461 | 4.269 | 12.48 | 36.46 | 106.5 | 311.3 |
|---|---|---|---|---|---|---|---|
| 0.01 | 24.62 | 24.70 | 24.83 | 24.93 | 24.97 | 24.98 | 24.98 |
| 0.03162 | 24.59 | 24.67 | 24.80 | 24.90 | 24.94 | 24.95 | 24.95 |
| 0.1 | 24.45 | 24.53 | 24.66 | 24.76 | 24.80 | 24.81 | 24.81 |
| 0.3162 | 24.12 | 24.20 | 24.33 | 24.43 | 24.47 | 24.48 | 24.48 |
| 1 | 23.85 | 23.94 | 24.06 | 24.17 | 24.21 | 24.22 | 24.22 |
| 3.162 | 23.75 | 23.83 | 23.96 | 24.06 | 24.10 | 24.11 | 24.11 |
| 10 | 23.89 | 23.98 | 24.10 | 24.21 | 24.25 | 24.26 | 24.26 |

## Leakage

Each state is clocked in by a 10 ns transient, and its leakage is the DC operating point that ngspice reaches from every net's voltage at the end of that transient, with every input at its static level, so floating nodes in transistor stacks are fully relaxed. Q and every storage node must read within 10% of the rails the state names. Power is from every source (the supply and both input drivers).

| state | power (pW) | supply alone (pW) |
|---|---|---|
| !CLK&!D&!Q | 0.676 | 0.676 |
| !CLK&!D&Q | 0.619 | 0.619 |
| !CLK&D&!Q | 0.829 | 0.829 |
| !CLK&D&Q | 0.690 | 0.690 |
| CLK&!D&!Q | 0.576 | 0.576 |
| CLK&!D&Q | 0.628 | 0.628 |
| CLK&D&!Q | 0.821 | 0.821 |
| CLK&D&Q | 0.791 | 0.791 |

cell_leakage_power, the mean of the states, is 0.704 pW.

## Pin capacitance

Charge over swing at the middle slew of the grid, the largest over the other input's two levels.

| pin | rise (fF) | fall (fF) |
|---|---|---|
| CLK | 1.9484 | 1.9484 |
| D | 1.7607 | 1.7607 |

## Grid

The index grid is the kit's ss_n40C_1v40 grid (the kit corner nearest in supply, then in temperature). It was used unchanged.

## Slot

The arc bench's slot is 32 ns, the shortest of the ladder in which Q reads back and the supply current has settled before the next edge at the grid's slowest slew and largest load. Shorter slots turned down:

- 8 ns: shorter than the 16.67 ns ramp
- 12 ns: shorter than the 16.67 ns ramp
- 16 ns: shorter than the 16.67 ns ramp
- 24 ns: slot 8 (e_t.rise) ends at 4373 nA above the quietest slot, slot 20 (unbooked) ends at 4358 nA above the quietest slot, slot 26 (unbooked) ends at 4390 nA above the quietest slot

## Signoff

```
SIGNOFF PASS dvfs: 5 passed; not applicable: reference, spec, goals, faults
```

## Benchmark

Figures of the last characterisation that started from an empty cache.

| figure | value |
|---|---|
| tables | 21 |
| ngspice sessions | 30 |
| sessions from the cache | 0 |
| transients run | 77 |
| ngspice CPU time, user plus system (s) | 184.5 |
| wall time with --jobs 8 (s) | 92.8 |
| CPU time over wall time | 1.99 |

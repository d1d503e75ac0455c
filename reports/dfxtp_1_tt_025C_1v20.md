# sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v20, extracted netlist

Made by `zeflop lib --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v20 --netlist extracted --out build/liberty/extracted/tt_025C_1v20/sky130_fd_sc_hd__dfxtp_1.lib --report reports/dfxtp_1_tt_025C_1v20.md --signoff build/signoff-dvfs.out` at commit 7efc123. Every figure below is from that run.

## Clock and data energies

Event energies follow section III of the paper on accelerated characterisation of multi-bit flip-flops: supply charge times VDD over the 24 ns slot, less the median end-of-slot leakage times the slot, less CL VDD^2 / 2 on a rising output. The toggle bench runs the events that toggle Q (the D edge while CLK is high, the master's flip on the CLK fall and the CLK rise that toggles Q, for each Q edge) at every point of the grid, and the flips f_t are the median over the loads. The arc bench runs every event in 27 slots at the middle load of each slew (6.85 fF), and the other per-slew figures below come from it, except any event that the section on events at one load keeps over the grid. Energies are in fJ.

A CLK fall carries the history of the rise before it, so the bench measures four kinds of fall: f_h after a held rise that itself followed a held fall, f_a the first held fall after a rise that toggled Q, f_t a fall on which the master flips because D changed while CLK was high, and f_ta a flip right after a toggling rise (every fall at full toggle rate). r_h is a held rise after f_h, and the D edges are taken while CLK is high.

| CLK slew (ns) | r_h, Q = 0 | r_h, Q = 1 | f_h, Q = 0 | f_h, Q = 1 | f_a, Q = 0 | f_a, Q = 1 | f_t, master to 1 | f_t, master to 0 | D rise | D fall |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 8.66 | 8.07 | 10.14 | 10.73 | 10.48 | 11.08 | 16.15 | 17.27 | -0.00 | 2.55 |
| 0.02817 | 8.65 | 8.06 | 10.12 | 10.70 | 10.45 | 11.05 | 16.12 | 17.25 | -0.02 | 2.49 |
| 0.07937 | 8.62 | 8.04 | 10.06 | 10.65 | 10.39 | 11.00 | 16.07 | 17.20 | -0.06 | 2.44 |
| 0.2236 | 8.52 | 7.93 | 9.98 | 10.57 | 10.31 | 10.92 | 15.99 | 17.11 | -0.11 | 2.39 |
| 0.63 | 8.33 | 7.75 | 9.87 | 10.46 | 10.20 | 10.81 | 15.86 | 16.98 | -0.17 | 2.36 |
| 1.775 | 8.15 | 7.56 | 9.71 | 10.30 | 10.04 | 10.65 | 15.63 | 16.79 | -0.21 | 2.34 |
| 5 | 8.00 | 7.41 | 9.56 | 10.15 | 9.88 | 10.50 | 15.32 | 16.95 | -0.24 | 2.32 |

Both CLK groups of the Liberty hold r_h and f_h (each the mean of its two Q values). The Q arc holds E_t - r_h + (f_t - f_h) + (f_a - f_h), and its fall table that less CL VDD^2 / 2, because OpenSTA books CL VDD^2 / 2 as switching on each output edge (switching_power_split_model), so Q falls depart from the rising-output rule above. A cycle in which Q toggles is booked as the toggling rise, the flip before it and the history after it. At full toggle rate every fall is an f_ta, and the booking is exact when f_ta equals f_t + f_a - f_h, with f_a and f_h those of the Q level before the flip (the Liberty takes the mean f_h, which moves half the difference of the two f_h from one flip to the other and cancels over a rise and a fall of Q):

| CLK slew (ns) | f_ta, master to 1 | f_t + f_a - f_h | difference | f_ta, master to 0 | f_t + f_a - f_h | difference |
|---|---|---|---|---|---|---|
| 0.01 | 16.48 | 16.48 | -0.00 | 17.61 | 17.62 | -0.01 |
| 0.02817 | 16.45 | 16.46 | -0.00 | 17.59 | 17.60 | -0.01 |
| 0.07937 | 16.40 | 16.40 | -0.00 | 17.53 | 17.54 | -0.01 |
| 0.2236 | 16.32 | 16.32 | -0.00 | 17.45 | 17.46 | -0.01 |
| 0.63 | 16.19 | 16.19 | -0.00 | 17.32 | 17.33 | -0.01 |
| 1.775 | 15.96 | 15.97 | -0.00 | 17.13 | 17.14 | -0.01 |
| 5 | 15.64 | 15.64 | -0.00 | 17.29 | 17.30 | -0.01 |

A D pulse that starts and ends within one CLK-low phase flips the master twice and leaves Q unchanged. The Liberty books no energy for it: about twice f_t - f_h, 12.6 fJ at the 0.2236 ns slew (the sum of both flips less two held falls).

## Events at one load

An event is taken at one load per slew only where it moves by less than 0.2% (the step study's bound on energies) between the smallest and the largest load of the grid. Both ends of the load axis run the arc bench at the fastest and the slowest slew, and the move is the difference over the smallest load's figure.

| event | CLK slew (ns) | smallest load (fJ) | largest load (fJ) | move (%) | taken |
|---|---|---|---|---|---|
| r_h.q0 | 0.01 | 8.6585 | 8.6585 | 0.0001 | at one load |
| r_h.q1 | 0.01 | 8.0702 | 8.0703 | 0.0006 | at one load |
| f_h.q0 | 0.01 | 10.1433 | 10.1432 | 0.0004 | at one load |
| f_h.q1 | 0.01 | 10.7303 | 10.7304 | 0.0009 | at one load |
| f_a.q0 | 0.01 | 10.4710 | 10.4705 | 0.0049 | at one load |
| f_a.q1 | 0.01 | 11.0756 | 11.0755 | 0.0014 | at one load |
| f_ta.to0 | 0.01 | 17.6096 | 17.6094 | 0.0007 | at one load |
| f_ta.to1 | 0.01 | 16.4749 | 16.4744 | 0.0029 | at one load |
| d_rise | 0.01 | -0.0049 | -0.0049 | 0.0982 | at one load |
| d_fall | 0.01 | 2.5521 | 2.5521 | 0.0000 | at one load |
| r_h.q0 | 5 | 7.9995 | 7.9997 | 0.0018 | at one load |
| r_h.q1 | 5 | 7.4103 | 7.4102 | 0.0006 | at one load |
| f_h.q0 | 5 | 9.5543 | 9.5543 | 0.0001 | at one load |
| f_h.q1 | 5 | 10.1459 | 10.1459 | 0.0000 | at one load |
| f_a.q0 | 5 | 9.8788 | 9.8783 | 0.0053 | at one load |
| f_a.q1 | 5 | 10.4924 | 10.4924 | 0.0006 | at one load |
| f_ta.to0 | 5 | 17.2818 | 17.2816 | 0.0014 | at one load |
| f_ta.to1 | 5 | 15.6358 | 15.6353 | 0.0031 | at one load |
| d_rise | 5 | -0.2347 | -0.2357 | 0.4166 | over the grid |
| d_fall | 5 | 2.3211 | 2.3211 | 0.0010 | at one load |

d_rise moved by 0.2% or more. The toggle bench does not book d_rise, so the arc bench ran over the whole grid in place of the toggle bench, and every event that moved is the median over the loads.

## Energy of the CLK rise that toggles Q

E_t per Q edge in fJ, as the paper defines it (rows CLK slew in ns, columns load in fF).

| Q rise | 0.5 | 1.196 | 2.863 | 6.85 | 16.39 | 39.22 | 93.85 |
|---|---|---|---|---|---|---|---|
| 0.01 | 16.90 | 17.43 | 18.66 | 21.59 | 28.53 | 45.04 | 84.41 |
| 0.02817 | 16.90 | 17.42 | 18.66 | 21.58 | 28.53 | 45.03 | 84.40 |
| 0.07937 | 16.87 | 17.39 | 18.63 | 21.56 | 28.50 | 45.01 | 84.37 |
| 0.2236 | 16.76 | 17.28 | 18.52 | 21.44 | 28.38 | 44.89 | 84.26 |
| 0.63 | 16.54 | 17.06 | 18.29 | 21.22 | 28.16 | 44.67 | 84.04 |
| 1.775 | 16.31 | 16.83 | 18.07 | 20.99 | 27.93 | 44.44 | 83.81 |
| 5 | 16.10 | 16.62 | 17.85 | 20.78 | 27.72 | 44.23 | 83.61 |

| Q fall | 0.5 | 1.196 | 2.863 | 6.85 | 16.39 | 39.22 | 93.85 |
|---|---|---|---|---|---|---|---|
| 0.01 | 17.92 | 17.96 | 18.02 | 18.08 | 18.11 | 18.12 | 18.12 |
| 0.02817 | 17.91 | 17.95 | 18.01 | 18.07 | 18.11 | 18.11 | 18.11 |
| 0.07937 | 17.88 | 17.92 | 17.98 | 18.04 | 18.07 | 18.08 | 18.08 |
| 0.2236 | 17.75 | 17.79 | 17.85 | 17.91 | 17.94 | 17.95 | 17.95 |
| 0.63 | 17.56 | 17.60 | 17.66 | 17.72 | 17.75 | 17.76 | 17.76 |
| 1.775 | 17.41 | 17.45 | 17.51 | 17.57 | 17.61 | 17.61 | 17.61 |
| 5 | 17.32 | 17.36 | 17.42 | 17.48 | 17.52 | 17.52 | 17.52 |

## Leakage

Each state is clocked in by a 10 ns transient, and its leakage is the DC operating point that ngspice reaches from every net's voltage at the end of that transient, with every input at its static level, so floating nodes in transistor stacks are fully relaxed. Q and every storage node must read within 10% of the rails the state names. Power is from every source (the supply and both input drivers).

| state | power (pW) | supply alone (pW) |
|---|---|---|
| !CLK&!D&!Q | 0.191 | 0.191 |
| !CLK&!D&Q | 0.224 | 0.224 |
| !CLK&D&!Q | 0.270 | 0.270 |
| !CLK&D&Q | 0.247 | 0.247 |
| CLK&!D&!Q | 0.193 | 0.193 |
| CLK&!D&Q | 0.273 | 0.273 |
| CLK&D&!Q | 0.221 | 0.221 |
| CLK&D&Q | 0.245 | 0.245 |

cell_leakage_power, the mean of the states, is 0.233 pW.

## Pin capacitance

Charge over swing at the middle slew of the grid, the largest over the other input's two levels.

| pin | rise (fF) | fall (fF) |
|---|---|---|
| CLK | 1.8851 | 1.8851 |
| D | 1.7117 | 1.7117 |

## Grid

The index grid is the kit's ss_n40C_1v28 grid (the kit corner nearest in supply, then in temperature). It was used unchanged.

## Slot

The arc bench's slot is 24 ns, the shortest of the ladder in which Q reads back and the supply current has settled before the next edge at the grid's slowest slew and largest load. Shorter slots turned down:

- 8 ns: shorter than the 8.333 ns ramp
- 12 ns: arc point slew 5 ns load 93.85 fF: Q after slot 20 reads 1.055 V, expected high ; Q after slot 26 reads 1.055 V, expected high ; Q after slot 8 reads 1.055 V, expected high ; 
- 16 ns: slot 8 (e_t.rise) ends at 507.5 nA above the quietest slot, slot 20 (unbooked) ends at 485.3 nA above the quietest slot, slot 26 (unbooked) ends at 479 nA above the quietest slot

## Signoff

```
SIGNOFF PASS dvfs: 5 passed; not applicable: reference, spec, goals, faults
```

## Benchmark

Figures of the last characterisation that started from an empty cache.

| figure | value |
|---|---|
| tables | 29 |
| ngspice sessions | 45 |
| sessions from the cache | 0 |
| transients run | 127 |
| ngspice CPU time, user plus system (s) | 348.5 |
| wall time with --jobs 8 (s) | 141.4 |
| CPU time over wall time | 2.46 |

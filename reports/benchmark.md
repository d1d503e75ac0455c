# Engine benchmark: sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80

Made by `zeflop bench --jobs 4 --report reports/benchmark.md` at commit e3aeed3. Every figure below is from that run.

Every run below starts from an empty cache, in an emptied build folder of its own under build/benchmark that holds a copy of the extracted netlist, with --jobs 4. CPU is that of the ngspice processes, user plus system, from the operating system's accounting of each child. Wall time is that of the pool.

## A cell-corner before and after the toggle bench

Before, the characterisation ran as at commit 4fcc104. The slot run (cell::choose_slot at the slowest kit slew and the largest load) came first. The 27-slot arc bench (arc_sequence) then ran at every load of each kit slew, with the leakage and capacitance tables in the same pool, and last the row added past the kit grid. Each arc table ran as a costing copy, whose control block also counts the accepted time points of every slot after each transient. The product decks are unchanged. The slot was 12 ns, and the slews were 0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5, 1.9 ns.

| bench | tables | sessions | transients | CPU (s) |
|---|---|---|---|---|
| slot run | 2 | 2 | 2 | 5.7 |
| arc tables | 7 | 14 | 49 | 164.5 |
| leakage | 1 | 2 | 8 | 1.4 |
| capacitance | 1 | 2 | 8 | 3.0 |
| added row | 1 | 2 | 7 | 17.5 |
| whole run | 12 | 22 | 74 | 192.0 |

After, cell::characterise ran as it stands at this commit: the slot run, the toggle bench (toggle_sequence, 12 slots) at every load, arc_sequence at the middle load of each slew and at both ends of the load axis at the fastest and the slowest slew, leakage and capacitance. The slot was 12 ns, and the slews were 0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5, 1.9 ns.

| bench | tables | sessions | transients | CPU (s) |
|---|---|---|---|---|
| slot run | 2 | 2 | 2 | 5.1 |
| toggle | 8 | 16 | 56 | 62.3 |
| one load | 8 | 8 | 8 | 25.0 |
| load ends | 4 | 4 | 4 | 14.0 |
| leakage | 1 | 2 | 8 | 1.3 |
| capacitance | 1 | 2 | 8 | 2.9 |
| whole run | 24 | 34 | 86 | 110.5 |

Benches that share the pool share its wall time, so wall time is given per pool run.

| method | pool run | wall (s) |
|---|---|---|
| before | slot run | 5.7 |
| before | arc tables, leakage and capacitance in one pool | 45.2 |
| before | added row | 10.0 |
| before | whole run | 60.9 |
| after | slot run | 5.1 |
| after | the other benches, in the pool after the slot run | 29.0 |
| after | whole run | 34.1 |

The method before took 1.74 times the CPU of the method after and 1.79 times its wall time.

### Where the time went before

The CPU of each 27-slot arc table (the kit rows and the added row, 182.0 s together) is apportioned to its slots by their accepted time points, summed over the table's points. Slot k spans k to k + 1 times the slot length, and its edge opens it.

| slot | edge | kind | time points | share | CPU (s) |
|---|---|---|---|---|---|
| 0 |  | first slot, no edge | 10675 | 0.8% | 1.4 |
| 1 | CLK rise | not booked: CLK rise | 66342 | 5.0% | 9.1 |
| 2 | CLK fall | not booked: CLK fall | 51878 | 3.9% | 7.1 |
| 3 | CLK rise | not booked: CLK rise | 46440 | 3.5% | 6.3 |
| 4 | CLK fall | f_h | 49089 | 3.7% | 6.7 |
| 5 | CLK rise | r_h | 46434 | 3.5% | 6.3 |
| 6 | D rise | D edge with CLK high (d_rise, d_fall) | 32980 | 2.5% | 4.5 |
| 7 | CLK fall | f_t | 57637 | 4.3% | 7.9 |
| 8 | CLK rise | e_t | 59459 | 4.5% | 8.1 |
| 9 | CLK fall | f_a | 49418 | 3.7% | 6.7 |
| 10 | CLK rise | not booked: CLK rise | 48191 | 3.6% | 6.6 |
| 11 | CLK fall | f_h | 47715 | 3.6% | 6.5 |
| 12 | CLK rise | r_h | 48295 | 3.6% | 6.6 |
| 13 | D fall | D edge with CLK high (d_rise, d_fall) | 30249 | 2.3% | 4.1 |
| 14 | CLK fall | f_t | 61928 | 4.6% | 8.5 |
| 15 | CLK rise | e_t | 66114 | 5.0% | 9.1 |
| 16 | CLK fall | f_a | 51905 | 3.9% | 7.1 |
| 17 | CLK rise | not booked: CLK rise | 46402 | 3.5% | 6.3 |
| 18 | D rise | not booked: D edge | 33031 | 2.5% | 4.5 |
| 19 | CLK fall | not booked: CLK fall | 57557 | 4.3% | 7.9 |
| 20 | CLK rise | not booked: CLK rise, Q toggles | 59434 | 4.5% | 8.1 |
| 21 | D fall | not booked: D edge | 30177 | 2.3% | 4.1 |
| 22 | CLK fall | f_ta | 62511 | 4.7% | 8.6 |
| 23 | CLK rise | not booked: CLK rise, Q toggles | 65589 | 4.9% | 9.0 |
| 24 | D rise | not booked: D edge | 33038 | 2.5% | 4.5 |
| 25 | CLK fall | f_ta | 59907 | 4.5% | 8.2 |
| 26 | CLK rise | not booked: CLK rise, Q toggles | 59421 | 4.5% | 8.1 |

By kind:

| kind | slots | share | CPU (s) |
|---|---|---|---|
| first slot, no edge | 0 | 0.8% | 1.4 |
| not booked: CLK rise | 1, 3, 10, 17 | 15.6% | 28.4 |
| not booked: CLK fall | 2, 19 | 8.2% | 15.0 |
| f_h | 4, 11 | 7.3% | 13.2 |
| r_h | 5, 12 | 7.1% | 12.9 |
| D edge with CLK high (d_rise, d_fall) | 6, 13 | 4.7% | 8.6 |
| f_t | 7, 14 | 9.0% | 16.4 |
| e_t | 8, 15 | 9.4% | 17.2 |
| f_a | 9, 16 | 7.6% | 13.8 |
| not booked: D edge | 18, 21, 24 | 7.2% | 13.1 |
| not booked: CLK rise, Q toggles | 20, 23, 26 | 13.8% | 25.3 |
| f_ta | 22, 25 | 9.2% | 16.8 |

## The engine against one process a point and the whole tt section

The arc points are the toggle tables of the kit grid (7 slews by 7 loads, the 12 ns slot of the run after). They run three ways. The engine splits every table into sessions of 4 points, each of which loads the models once. One process a point runs each point as an ngspice session of its own on the same deck. The whole section runs each point as a session of its own whose deck loads the corner's whole section of the kit's combined model library (`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`) in place of the FET models alone. The runs alternate (engine, one process a point, whole section, whole section, one process a point, engine) so that a change in the machine's load falls on every way.

| run | way | points | sessions | wall (s) | CPU (s) |
|---|---|---|---|---|---|
| 1 | engine | 49 | 14 | 15.2 | 56.5 |
| 2 | one process a point | 49 | 49 | 17.0 | 64.6 |
| 3 | whole tt section a point | 49 | 49 | 82.6 | 321.0 |
| 4 | whole tt section a point | 49 | 49 | 64.2 | 248.8 |
| 5 | one process a point | 49 | 49 | 15.7 | 59.8 |
| 6 | engine | 49 | 14 | 14.8 | 54.5 |

Over both runs of each way, one process a point took 1.12 times the engine's CPU and 1.09 times its wall time. The whole section a point took 5.13 times the engine's CPU and 4.90 times its wall time.

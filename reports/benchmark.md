# Engine benchmark: sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80

Made by `zeflop bench --jobs 4 --report reports/benchmark.md` at commit c1abaad. Every figure below is from that run.

Every run below starts from an empty cache, in an emptied build folder of its own under build/benchmark that holds a copy of the extracted netlist, with --jobs 4. CPU is that of the ngspice processes, user plus system, from the operating system's accounting of each child. Wall time is that of the pool.

## A cell-corner before and after the toggle bench

Before, the characterisation ran as at commit 4fcc104. The slot run (cell::choose_slot at the slowest kit slew and the largest load) came first. The 27-slot arc bench (arc_sequence) then ran at every load of each kit slew, with the leakage and capacitance tables in the same pool, and last the row added past the kit grid. Each arc table ran as a costing copy, whose control block also counts the accepted time points of every slot after each transient. The product decks are unchanged. The slot was 12 ns, and the slews were 0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5, 1.9 ns.

| bench | tables | sessions | transients | CPU (s) |
|---|---|---|---|---|
| slot run | 2 | 2 | 2 | 5.5 |
| arc tables | 7 | 14 | 49 | 175.6 |
| leakage | 1 | 2 | 8 | 1.3 |
| capacitance | 1 | 2 | 8 | 3.2 |
| added row | 1 | 2 | 7 | 18.6 |
| whole run | 12 | 22 | 74 | 204.3 |

After, cell::characterise ran as it stands at this commit: the slot run, the toggle bench (toggle_sequence, 12 slots) at every load, arc_sequence at the middle load of each slew and at both ends of the load axis at the fastest and the slowest slew, leakage and capacitance. The slot was 12 ns, and the slews were 0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5, 1.9 ns.

| bench | tables | sessions | transients | CPU (s) |
|---|---|---|---|---|
| slot run | 2 | 2 | 2 | 5.3 |
| toggle | 8 | 16 | 56 | 86.5 |
| one load | 8 | 8 | 8 | 27.5 |
| load ends | 4 | 4 | 4 | 15.1 |
| leakage | 1 | 2 | 8 | 1.2 |
| capacitance | 1 | 2 | 8 | 3.1 |
| whole run | 24 | 34 | 86 | 138.8 |

Benches that share the pool share its wall time, so wall time is given per pool run.

| method | pool run | wall (s) |
|---|---|---|
| before | slot run | 5.6 |
| before | arc tables, leakage and capacitance in one pool | 48.9 |
| before | added row | 10.4 |
| before | whole run | 64.9 |
| after | slot run | 5.3 |
| after | the other benches, in the pool after the slot run | 37.2 |
| after | whole run | 42.5 |

The method before took 1.47 times the CPU of the method after and 1.53 times its wall time.

### Where the time went before

The CPU of each 27-slot arc table (the kit rows and the added row, 194.2 s together) is apportioned to its slots by their accepted time points, summed over the table's points. Slot k spans k to k + 1 times the slot length, and its edge opens it.

| slot | edge | kind | time points | share | CPU (s) |
|---|---|---|---|---|---|
| 0 |  | first slot, no edge | 10675 | 0.8% | 1.5 |
| 1 | CLK rise | not booked: CLK rise | 66342 | 5.0% | 9.7 |
| 2 | CLK fall | not booked: CLK fall | 51878 | 3.9% | 7.6 |
| 3 | CLK rise | not booked: CLK rise | 46440 | 3.5% | 6.8 |
| 4 | CLK fall | f_h | 49089 | 3.7% | 7.2 |
| 5 | CLK rise | r_h | 46434 | 3.5% | 6.8 |
| 6 | D rise | D edge with CLK high (d_rise, d_fall) | 32980 | 2.5% | 4.8 |
| 7 | CLK fall | f_t | 57637 | 4.3% | 8.4 |
| 8 | CLK rise | e_t | 59459 | 4.5% | 8.7 |
| 9 | CLK fall | f_a | 49418 | 3.7% | 7.2 |
| 10 | CLK rise | not booked: CLK rise | 48191 | 3.6% | 7.0 |
| 11 | CLK fall | f_h | 47715 | 3.6% | 6.9 |
| 12 | CLK rise | r_h | 48295 | 3.6% | 7.0 |
| 13 | D fall | D edge with CLK high (d_rise, d_fall) | 30249 | 2.3% | 4.4 |
| 14 | CLK fall | f_t | 61928 | 4.6% | 9.1 |
| 15 | CLK rise | e_t | 66114 | 5.0% | 9.7 |
| 16 | CLK fall | f_a | 51905 | 3.9% | 7.6 |
| 17 | CLK rise | not booked: CLK rise | 46402 | 3.5% | 6.8 |
| 18 | D rise | not booked: D edge | 33031 | 2.5% | 4.8 |
| 19 | CLK fall | not booked: CLK fall | 57557 | 4.3% | 8.4 |
| 20 | CLK rise | not booked: CLK rise, Q toggles | 59434 | 4.5% | 8.7 |
| 21 | D fall | not booked: D edge | 30177 | 2.3% | 4.3 |
| 22 | CLK fall | f_ta | 62511 | 4.7% | 9.2 |
| 23 | CLK rise | not booked: CLK rise, Q toggles | 65589 | 4.9% | 9.6 |
| 24 | D rise | not booked: D edge | 33038 | 2.5% | 4.8 |
| 25 | CLK fall | f_ta | 59907 | 4.5% | 8.8 |
| 26 | CLK rise | not booked: CLK rise, Q toggles | 59421 | 4.5% | 8.7 |

By kind:

| kind | slots | share | CPU (s) |
|---|---|---|---|
| first slot, no edge | 0 | 0.8% | 1.5 |
| not booked: CLK rise | 1, 3, 10, 17 | 15.6% | 30.3 |
| not booked: CLK fall | 2, 19 | 8.2% | 16.0 |
| f_h | 4, 11 | 7.3% | 14.1 |
| r_h | 5, 12 | 7.1% | 13.8 |
| D edge with CLK high (d_rise, d_fall) | 6, 13 | 4.7% | 9.1 |
| f_t | 7, 14 | 9.0% | 17.5 |
| e_t | 8, 15 | 9.4% | 18.4 |
| f_a | 9, 16 | 7.6% | 14.8 |
| not booked: D edge | 18, 21, 24 | 7.2% | 13.9 |
| not booked: CLK rise, Q toggles | 20, 23, 26 | 13.8% | 27.0 |
| f_ta | 22, 25 | 9.2% | 17.9 |

## The engine against one process a point and the whole tt section

The arc points are the toggle tables of the kit grid (7 slews by 7 loads, the 12 ns slot of the run after). They run three ways. The engine splits every table into sessions of 4 points, each of which loads the models once. One process a point runs each point as an ngspice session of its own on the same deck. The whole section runs each point as a session of its own whose deck loads the corner's whole section of the kit's combined model library (`.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt`) in place of the FET models alone. The runs alternate (engine, one process a point, whole section, whole section, one process a point, engine) so that a change in the machine's load falls on every way.

| run | way | points | sessions | wall (s) | CPU (s) |
|---|---|---|---|---|---|
| 1 | engine | 49 | 14 | 20.6 | 73.2 |
| 2 | one process a point | 49 | 49 | 23.2 | 85.4 |
| 3 | whole tt section a point | 49 | 49 | 71.8 | 269.9 |
| 4 | whole tt section a point | 49 | 49 | 65.6 | 241.5 |
| 5 | one process a point | 49 | 49 | 19.8 | 72.0 |
| 6 | engine | 49 | 14 | 19.4 | 68.0 |

Over both runs of each way, one process a point took 1.12 times the engine's CPU and 1.07 times its wall time. The whole section a point took 3.62 times the engine's CPU and 3.43 times its wall time.

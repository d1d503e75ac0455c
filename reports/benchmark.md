# Engine benchmark: the arc points of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80

Made by `zeflop bench --jobs 6 --report reports/benchmark.md` at commit a60a2f9. Every figure below is from that run.

The arc points of the kit's grid (7 slews by 7 loads) run two ways in one sitting, each from an empty cache in a build folder of its own, with --jobs 6: through the engine, which splits every table into sessions of 4 points that load the models once, and as one ngspice process a point. The runs alternate (engine, one process a point, one process a point, engine) so that a change in the machine's load falls on both ways. CPU is that of the ngspice processes, from the operating system's accounting of each child; wall time is that of the whole pool.

| run | way | points | sessions | wall (s) | CPU (s) |
|---|---|---|---|---|---|
| 1 | engine | 49 | 14 | 318.3 | 1533.0 |
| 2 | one process a point | 49 | 49 | 337.6 | 1911.7 |
| 3 | one process a point | 49 | 49 | 362.7 | 2023.0 |
| 4 | engine | 49 | 14 | 311.1 | 1532.3 |

Over both runs of each way, one process a point took 1.11 times the engine's wall time and 1.28 times its CPU. The plan aimed at five times or more.

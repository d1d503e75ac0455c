# Device sweeps and fits at tt_025C

Made by `zeflop devices --corner tt_025C --jobs 6 --report reports/devices_tt_025C.md --plots reports/plots` at commit 3884ef3. Every figure below is from that run (tt models, 25 C).

We sweep nfet_01v8 and pfet_01v8_hvt, the hd cells' main devices, at every width that the six cells of the specification use at L = 0.15 um. The widths are read from the cells' plain netlists (the kit's own subcircuits). The cells' special_nfet_01v8 (W = 0.36 um) is not swept here. Each device is a kit subcircuit with no drain or source diffusion (ad, as, pd and ps at the subcircuit's default of zero) and its source tied to its bulk, and the pfet's source sits at 1.95 V, so its voltages are source minus gate and source minus drain. The supply scaling does not use these off-current laws. It sweeps the cell's own transistors with their drawn diffusions instead (reports/scaling_dfxtp_1.md). Every deck carries `.option gmin=1e-15 abstol=1e-18` in its body, because off-currents are tens of fA and ngspice's default abstol is 1 pA.

| Table | Sweep | Measured |
|---|---|---|
| drain current | Vgs and Vds from 0 to 1.95 V in 50 mV steps, one nested DC sweep | Id |
| off-current | the Vgs = 0 row of the drain-current table | Ioff |
| gate capacitance | Vgs from 0 to 1.95 V, at Vds = 0 and at Vds = Vgs | Cgg from the model's operating point (BSIM4's cgg, which is the intrinsic part, plus the overlap capacitances cgso, cgdo and cgbo) |

The direct points of the playback are DC sweeps of the same decks on the halfway grid (25 mV to 1.925 V in 50 mV steps), each point an operating point that no fit and no table holds. One width of each device, the middle one, is kept out of every fit and predicted from the widths on either side.

| Device | Widths (um) | Left out (um) |
|---|---|---|
| nfet_01v8 | 0.42, 0.64, 0.65 | 0.64 |
| pfet_01v8_hvt | 0.42, 0.64, 0.75, 0.84, 1 | 0.75 |

## Drive law

Id = K (W/L) (V - Vth)^alpha at Vgs = Vds = V, fitted by least squares on ln Id over every fitted width (ln K and alpha are linear at each Vth, and Vth is found by a scan and a golden-section search of fixed counts). The domain is V from 1.1 to 1.95 V, the supplies that the scaling study visits, 1.1 V being its lowest unseen supply. The residuals are model over table, less one, at the fitted points.

| Device | K (uA) | Vth (V) | alpha | points | worst residual | at | median | rms |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 70.0760 | 0.8355 | 1.1366 | 36 | +2.14% | W = 0.42 um, V = 1.950 V | 1.42% | 1.42% |
| pfet_01v8_hvt | 23.1099 | 0.8944 | 1.4757 | 72 | -5.79% | W = 0.64 um, V = 1.100 V | 1.32% | 1.80% |

## Off-current law

I0 (W/L) exp(s Vds) (1 - exp(-Vds / vT)) + A (W/L) (Vds - E) exp(-B / (Vds - E)) above E, zero below, with s = eta / (n vT) (one sweep over Vds cannot split eta from n) and vT = kT/q = 25.693 mV. The two amplitudes are linear least squares on relative errors at each (s, B, E), which a damped Gauss-Newton search of fixed counts finds from 56 starts. The kit's models are binned by width, and the off-current per um differs from width to width (table below), so the law is fitted at each width and the left-out width takes the currents of the widths on either side, linear in width.

| Device | W (um) | Ioff at 1.8 V (pA/um) | I0 (fA) | s (1/V) | A (fA/V) | B (V) | E (V) | worst residual | median | subthreshold term alone, worst | both terms from 50 mV, worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | 0.1000 | 4.138 | 0.7026 | 0.1966 | 0.0139 | 0.0428 | +1.27% | 0.10% | +2.07% | +4.34% |
| nfet_01v8 | 0.65 | 0.1923 | 3.148 | 0.9813 | 6.645 | 1.0394 | -0.6158 | +1.23% | 0.24% | +14.27% | +1.14% |
| pfet_01v8_hvt | 0.42 | 5.3876 | 3.745 | 0.1646 | 4.175e+07 | 21.7858 | -0.0950 | +1.86% | 0.18% | -99.45% | +5.85% |
| pfet_01v8_hvt | 0.64 | 2.2593 | 2.515 | 0.2622 | 1.989e+07 | 22.2854 | -0.1145 | +1.49% | 0.09% | -98.93% | +5.19% |
| pfet_01v8_hvt | 0.84 | 1.7656 | 1.866 | 0.2526 | 1.567e+07 | 22.3143 | -0.1156 | +1.47% | 0.08% | -99.00% | +5.36% |
| pfet_01v8_hvt | 1 | 1.5154 | 1.549 | 0.2378 | 1.333e+07 | 22.2768 | -0.1142 | +1.51% | 0.09% | -99.06% | +5.49% |

The domain is Vds from 0.1 to 1.95 V. Fitted from 50 mV, the law misses by the last column's figure, because below about 4 vT its drain-voltage factor departs from the model's. The column before it is the fit without the drain-leakage term, which pfet_01v8_hvt needs: its off-current is nearly flat to about 1 V and then rises by two decades.

## Playback

Each law and each table against the direct points: the halfway voltages at the fitted widths (for the tables, at every width), and at the left-out width both its own sweep and its halfway points. The error is prediction over direct point, less one, over the law's domain; the tables are read from Vds = 50 mV for currents (at Vds = 0 the current is zero). Every worst error must be within 5%, and CI fails otherwise.

| Device | Comparison | points | worst | at | median |
|---|---|---|---|---|---|
| nfet_01v8 | drive law, halfway voltages | 34 | +2.04% | W = 0.42 um, Vgs = 1.925 V, Vds = 1.925 V | 1.38% |
| nfet_01v8 | off-current law, halfway voltages | 74 | -0.70% | W = 0.65 um, Vgs = 0.000 V, Vds = 0.225 V | 0.15% |
| nfet_01v8 | drive law, left-out W = 0.64 um | 35 | -1.44% | W = 0.64 um, Vgs = 1.675 V, Vds = 1.675 V | 1.20% |
| nfet_01v8 | off-current law, left-out W = 0.64 um | 75 | +1.30% | W = 0.64 um, Vgs = 0.000 V, Vds = 0.100 V | 0.24% |
| nfet_01v8 | drain-current table, halfway voltages | 4446 | -2.86% | W = 0.42 um, Vgs = 0.825 V, Vds = 0.075 V | 0.01% |
| nfet_01v8 | off-current table, halfway voltages | 114 | -1.90% | W = 0.42 um, Vgs = 0.000 V, Vds = 0.075 V | 0.02% |
| nfet_01v8 | Cgg table at Vds = 0, halfway voltages | 117 | +0.01% | W = 0.42 um, Vgs = 0.525 V, Vds = 0.000 V | 0.00% |
| nfet_01v8 | Cgg table at Vds = Vgs, halfway voltages | 117 | +0.02% | W = 0.65 um, Vgs = 0.025 V, Vds = 0.025 V | 0.00% |
| nfet_01v8 | drain-current table, left-out W = 0.64 um | 3042 | -2.48% | W = 0.64 um, Vgs = 0.825 V, Vds = 0.075 V | 0.21% |
| nfet_01v8 | off-current table, left-out W = 0.64 um | 77 | -1.66% | W = 0.64 um, Vgs = 0.000 V, Vds = 0.075 V | 0.04% |
| nfet_01v8 | Cgg table at Vds = 0, left-out W = 0.64 um | 79 | -0.02% | W = 0.64 um, Vgs = 0.550 V, Vds = 0.000 V | 0.00% |
| nfet_01v8 | Cgg table at Vds = Vgs, left-out W = 0.64 um | 79 | +0.02% | W = 0.64 um, Vgs = 0.025 V, Vds = 0.025 V | 0.00% |
| pfet_01v8_hvt | drive law, halfway voltages | 68 | +4.25% | W = 0.42 um, Vgs = 1.225 V, Vds = 1.225 V | 1.30% |
| pfet_01v8_hvt | off-current law, halfway voltages | 148 | +0.74% | W = 0.42 um, Vgs = 0.000 V, Vds = 0.125 V | 0.11% |
| pfet_01v8_hvt | drive law, left-out W = 0.75 um | 35 | -4.47% | W = 0.75 um, Vgs = 1.100 V, Vds = 1.100 V | 1.43% |
| pfet_01v8_hvt | off-current law, left-out W = 0.75 um | 75 | +1.63% | W = 0.75 um, Vgs = 0.000 V, Vds = 0.100 V | 0.10% |
| pfet_01v8_hvt | drain-current table, halfway voltages | 7410 | -3.61% | W = 0.42 um, Vgs = 0.025 V, Vds = 0.075 V | 0.02% |
| pfet_01v8_hvt | off-current table, halfway voltages | 190 | -1.95% | W = 1 um, Vgs = 0.000 V, Vds = 0.075 V | 0.01% |
| pfet_01v8_hvt | Cgg table at Vds = 0, halfway voltages | 195 | +0.01% | W = 0.42 um, Vgs = 0.575 V, Vds = 0.000 V | 0.00% |
| pfet_01v8_hvt | Cgg table at Vds = Vgs, halfway voltages | 195 | +0.03% | W = 0.42 um, Vgs = 0.025 V, Vds = 0.025 V | 0.00% |
| pfet_01v8_hvt | drain-current table, left-out W = 0.75 um | 3042 | -3.87% | W = 0.75 um, Vgs = 0.875 V, Vds = 0.075 V | 0.52% |
| pfet_01v8_hvt | off-current table, left-out W = 0.75 um | 77 | -1.78% | W = 0.75 um, Vgs = 0.000 V, Vds = 0.075 V | 0.06% |
| pfet_01v8_hvt | Cgg table at Vds = 0, left-out W = 0.75 um | 79 | -0.16% | W = 0.75 um, Vgs = 0.725 V, Vds = 0.000 V | 0.02% |
| pfet_01v8_hvt | Cgg table at Vds = Vgs, left-out W = 0.75 um | 79 | -0.14% | W = 0.75 um, Vgs = 0.725 V, Vds = 0.725 V | 0.02% |

Every comparison is within the bound.

## Reading the tables

A table is read between points with a Lagrange cubic through the four grid points around the wanted voltage (a quadratic through three in the first and last interval), on each axis in turn. Currents are read in their logarithm, so that the subthreshold exponential is followed, and capacitances as they are. A left-out width is read from the tables on either side, linear in width.

## Plots

![devices_tt_025C_nfet_01v8_id](plots/devices_tt_025C_nfet_01v8_id.png)

![devices_tt_025C_nfet_01v8_ioff](plots/devices_tt_025C_nfet_01v8_ioff.png)

![devices_tt_025C_pfet_01v8_hvt_id](plots/devices_tt_025C_pfet_01v8_hvt_id.png)

![devices_tt_025C_pfet_01v8_hvt_ioff](plots/devices_tt_025C_pfet_01v8_hvt_ioff.png)


## Run

| figure | value |
|---|---|
| tables | 4 |
| ngspice sessions | 6 |
| sessions from the cache | 0 |
| transients run | 0 |
| ngspice CPU time, user plus system (s) | 69.3 |
| wall time with --jobs 6 (s) | 14.0 |
| CPU time over wall time | 4.97 |

# Supply scaling of sky130_fd_sc_hd__dfxtp_1, extracted netlist

Made by `zeflop scaling --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80 --jobs 8 --report reports/scaling_dfxtp_1.md --plots reports/plots --csv build/scaling/sky130_fd_sc_hd__dfxtp_1.csv` at commit 4ec81e5. Every figure below is from that run, at the process and temperature of tt_025C_1v80, with the device fits of tt_025C (reports/devices_tt_025C.md).

We measure the cell's energies and leakage at the training supplies and at the check supplies, fit one law per figure on the training supplies alone, and predict every supply. Every supply is set up as a library at that supply would be. It takes the index grid and thresholds of the kit corner nearest in supply (of two equally near, the lower), and its slot from the ladder at that grid's slowest slew and largest load. The arc bench then runs two points at the supply's slot, the 0.05313 ns CK slew with the 3.435 fF load (the light point) and with the 93.85 fF load (the heavy point, the largest load that every training supply's grid holds). The leakage bench runs every state, clocked in and read back as in the library. Each figure is an energy per cycle as the written Liberty sums it. The clock-only cycle is r_h + f_h, and a cycle in which Q toggles adds the Q arc (rise and fall averaged), the D edge (averaged) and CL VDD^2 / 2 of switching.

| Supplies | V |
|---|---|
| training (the fits see these alone) | 1.2, 1.4, 1.6, 1.8, 1.95 |
| check (the gate) | 1.1, 1.3, 1.5, 1.7 |

## Grids and slots

The slot is the shortest rung of the ladder (8, 12, 16, 24, 32 ns) at which the arc bench reads Q back within 10% of its rails and the supply current has settled before the next edge (the end current above the quietest slot's, carried on for 1 ns, adds less than 0.1% of the largest slot charge), at the grid's slowest slew and largest load. A rung shorter than that slew's ramp is passed over. Each slot's leakage, taken off its event energy, is the median end-of-slot current over the supply's three arc points (the slot run and the two scaling points), all at the supply's slot.

An earlier rule took every supply's grid from the base corner, set its slot at the two scaling points themselves and put the heavy point at the base grid's largest load (162.1 fF). At 1.4 V it chose a 12 ns slot, in which the 162.1 fF point's Q rise had not settled, and the median of two end currents in that slot (57 nA against 1.5 nA settled) took about 0.3 fJ off the toggle figure at the light point. A scratch program (not committed) ran the scaling points through that code (commit 5101599) and gave 51.608 fJ at 1.4 V. Through the code of 83791b7 the same points with a 93.85 fF heavy point gave 51.938 fJ, and at the library's 32 ns slot 51.985 fJ, against 51.999 fJ that the tt_025C_1v40 library of e3aeed3 sums to at the light point.

| VDD (V) | grid corner | slowest slew (ns) | largest load (fF) | slot (ns) | shorter slots rejected |
|---|---|---|---|---|---|
| 1.10 | ss_n40C_1v28 | 5 | 93.85 | 24 | 8 ns: shorter than the 8.333 ns ramp; 12 ns: arc point slew 5 ns load 93.85 fF: Q after slot 20 reads 0.5587 V, expected high ; Q after slot 26 reads 0.5589 V, expected high ; Q after slot 8 reads 0.5584 V, expected high ; ; 16 ns: arc point slew 5 ns load 93.85 fF: Q after slot 20 reads 0.9616 V, expected high ; Q after slot 26 reads 0.9617 V, expected high ; Q after slot 8 reads 0.9614 V, expected high ;  |
| 1.20 | ss_n40C_1v28 | 5 | 93.85 | 24 | 8 ns: shorter than the 8.333 ns ramp; 12 ns: arc point slew 5 ns load 93.85 fF: Q after slot 20 reads 1.055 V, expected high ; Q after slot 26 reads 1.055 V, expected high ; Q after slot 8 reads 1.055 V, expected high ; ; 16 ns: slot 8 (e_t.rise) ends at 507.5 nA above the quietest slot, slot 20 (unbooked) ends at 485.3 nA above the quietest slot, slot 26 (unbooked) ends at 479 nA above the quietest slot |
| 1.30 | ss_n40C_1v28 | 5 | 93.85 | 16 | 8 ns: shorter than the 8.333 ns ramp; 12 ns: slot 8 (e_t.rise) ends at 2778 nA above the quietest slot, slot 20 (unbooked) ends at 2778 nA above the quietest slot, slot 26 (unbooked) ends at 2797 nA above the quietest slot |
| 1.40 | ss_n40C_1v40 | 10 | 311.3 | 32 | 8 ns: shorter than the 16.67 ns ramp; 12 ns: shorter than the 16.67 ns ramp; 16 ns: shorter than the 16.67 ns ramp; 24 ns: slot 8 (e_t.rise) ends at 4373 nA above the quietest slot, slot 20 (unbooked) ends at 4358 nA above the quietest slot, slot 26 (unbooked) ends at 4390 nA above the quietest slot |
| 1.50 | ss_n40C_1v44 | 5 | 177 | 16 | 8 ns: shorter than the 8.333 ns ramp; 12 ns: slot 8 (e_t.rise) ends at 5459 nA above the quietest slot, slot 20 (unbooked) ends at 5440 nA above the quietest slot, slot 26 (unbooked) ends at 5395 nA above the quietest slot |
| 1.60 | ss_n40C_1v60 | 5 | 263.2 | 24 | 8 ns: shorter than the 8.333 ns ramp; 12 ns: slot 8 (e_t.rise) ends at 1.644e+04 nA above the quietest slot, slot 20 (unbooked) ends at 1.768e+04 nA above the quietest slot, slot 26 (unbooked) ends at 1.812e+04 nA above the quietest slot; 16 ns: slot 8 (e_t.rise) ends at 860.1 nA above the quietest slot, slot 20 (unbooked) ends at 920.7 nA above the quietest slot, slot 26 (unbooked) ends at 898.1 nA above the quietest slot |
| 1.70 | ff_n40C_1v65 | 1.5 | 161.1 | 12 | 8 ns: slot 8 (e_t.rise) ends at 1138 nA above the quietest slot, slot 20 (unbooked) ends at 1139 nA above the quietest slot, slot 26 (unbooked) ends at 1165 nA above the quietest slot |
| 1.80 | tt_025C_1v80 | 1.5 | 162.1 | 12 | 8 ns: slot 8 (e_t.rise) ends at 610.5 nA above the quietest slot, slot 20 (unbooked) ends at 623.6 nA above the quietest slot, slot 26 (unbooked) ends at 610.4 nA above the quietest slot |
| 1.95 | ff_n40C_1v95 | 1.5 | 216.1 | 12 | 8 ns: slot 8 (e_t.rise) ends at 2586 nA above the quietest slot, slot 20 (unbooked) ends at 2663 nA above the quietest slot, slot 26 (unbooked) ends at 2593 nA above the quietest slot |

## Full-rate run

The toggle figure is a sum of events booked slot by slot. A direct run checks it at 1.5 V, a check supply. CLK runs with half periods of the supply's slot (16 ns), and D moves in the middle of every high phase, so Q toggles on every cycle. Both inputs ramp at the light point's slew into the light point's load. The same run at half the clock must give the same energy per cycle within 0.1%, which shows the clock settled. The energy per cycle is the cell's supply charge times VDD over 4 whole cycles, less the mean state leakage (1.526 pW) over each cycle. It must agree with the toggle figure within 0.5%, or the command fails.

| VDD (V) | slew (ns) | load (fF) | full-rate run (fJ) | at half the clock (fJ) | toggle figure (fJ) | difference |
|---|---|---|---|---|---|---|
| 1.50 | 0.05313 | 3.435 | 59.7472 | 59.7783 | 59.7113 | -0.06% |

The tests hold the figures at 1.2, 1.4, 1.6 and 1.8 V against each written library's own sum at the same point, read as OpenSTA reads it, within 0.2%.


## Laws

Each energy is fitted as E(V) = a Cg(V)/Cg(1.8) V^2 + b V max(0, V - Vtn - |Vtp|)^(alpha + 1), and each state's leakage as P(V) = V (c_n In(V) + c_p Ip(V)), by least squares on relative errors. From the device fits: Vtn = 0.8355 V, |Vtp| = 0.8944 V and alpha = 1.3061 (the mean of the two devices' drive laws), so the second term is zero below 1.730 V, where the base is clamped at zero.

Cg(V), In and Ip come from the cell's own 24 transistors (12 nfets and 12 pfets of sky130_fd_pr__nfet_01v8, sky130_fd_pr__special_nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt), each swept alone with the sizes and diffusions (ad, as, pd, ps) that the extracted netlist draws for it. Cg(V) is their summed Cgg at Vgs = V, Vds = 0. In is the off-current law fitted to the nfets' summed current at Vgs = 0 over Vds, and Ip the same for the pfets, both over 0.1 to 1.95 V. The diffusions change the off-current, and the kit subcircuit's default of zero for ad, as, pd and ps gives another, so laws of the devices without diffusions predicted seven of the eight states 5.2% to 6.2% high at 1.1 V (the run at commit c66b20c, before this sweep). The leakage coefficients are held at zero or above.

| Law | devices | total W (um) | I0 (fA) | s (1/V) | A (fA/V) | B (V) | E (V) | worst residual | at | median |
|---|---|---|---|---|---|---|---|---|---|---|
| In | 12 | 5.48 | 0.804 | 1.314 | 6.51 | 0.8843 | -0.4569 | +1.48% | Vds = 0.100 V | +0.42% |
| Ip | 12 | 6.97 | 0.258 | 1.196 | 1.026e+07 | 18.57 | 0.03278 | +8.40% | Vds = 0.100 V | +1.71% |

| Figure | a (fJ/V^2) or c_n | b (fJ/V^(alpha+2)) or c_p |
|---|---|---|
| clock-only energy per cycle at 0.05313 ns, 3.435 fF | 13.1272 | -18.2981 |
| toggle energy per cycle at 0.05313 ns, 3.435 fF | 26.8311 | -14.8068 |
| clock-only energy per cycle at 0.05313 ns, 93.85 fF | 13.1273 | -18.2944 |
| toggle energy per cycle at 0.05313 ns, 93.85 fF | 72.7272 | -56.8282 |
| leakage of !CLK&!D&!Q | 0.3012 | 0.3887 |
| leakage of !CLK&!D&Q | 0.4076 | 0.2877 |
| leakage of !CLK&D&!Q | 0.4673 | 0.4239 |
| leakage of !CLK&D&Q | 0.4479 | 0.3227 |
| leakage of CLK&!D&!Q | 0.3387 | 0.2878 |
| leakage of CLK&!D&Q | 0.5353 | 0.2284 |
| leakage of CLK&D&!Q | 0.3391 | 0.4834 |
| leakage of CLK&D&Q | 0.4102 | 0.4237 |

## Measured and predicted

The error is predicted over measured, less one. At a check supply it must be within 5% with no absolute floor, and CI fails otherwise. Rows at training supplies are residuals of the fit.

### clock-only energy per cycle at 0.05313 ns, 3.435 fF

| VDD (V) | role | measured (fJ) | predicted (fJ) | error |
|---|---|---|---|---|
| 1.10 | check | 15.6973 | 15.1953 | -3.20% |
| 1.20 | training | 18.7265 | 18.3738 | -1.88% |
| 1.30 | check | 21.9896 | 21.7713 | -0.99% |
| 1.40 | training | 25.4833 | 25.4068 | -0.30% |
| 1.50 | check | 29.2166 | 29.2935 | +0.26% |
| 1.60 | training | 33.1809 | 33.4402 | +0.78% |
| 1.70 | check | 37.3938 | 37.8520 | +1.23% |
| 1.80 | training | 41.8536 | 42.4606 | +1.45% |
| 1.95 | training | 49.0274 | 48.9725 | -0.11% |

### toggle energy per cycle at 0.05313 ns, 3.435 fF

| VDD (V) | role | measured (fJ) | predicted (fJ) | error |
|---|---|---|---|---|
| 1.10 | check | 31.7567 | 31.0580 | -2.20% |
| 1.20 | training | 37.9824 | 37.5547 | -1.13% |
| 1.30 | check | 44.7037 | 44.4989 | -0.46% |
| 1.40 | training | 51.9853 | 51.9294 | -0.11% |
| 1.50 | check | 59.7113 | 59.8736 | +0.27% |
| 1.60 | training | 68.0125 | 68.3491 | +0.49% |
| 1.70 | check | 76.8010 | 77.3666 | +0.74% |
| 1.80 | training | 86.2044 | 86.8746 | +0.78% |
| 1.95 | training | 101.4995 | 101.4383 | -0.06% |

### clock-only energy per cycle at 0.05313 ns, 93.85 fF

| VDD (V) | role | measured (fJ) | predicted (fJ) | error |
|---|---|---|---|---|
| 1.10 | check | 15.6975 | 15.1953 | -3.20% |
| 1.20 | training | 18.7266 | 18.3739 | -1.88% |
| 1.30 | check | 21.9905 | 21.7714 | -1.00% |
| 1.40 | training | 25.4834 | 25.4069 | -0.30% |
| 1.50 | check | 29.2177 | 29.2936 | +0.26% |
| 1.60 | training | 33.1808 | 33.4403 | +0.78% |
| 1.70 | check | 37.3939 | 37.8522 | +1.23% |
| 1.80 | training | 41.8539 | 42.4608 | +1.45% |
| 1.95 | training | 49.0278 | 48.9729 | -0.11% |

### toggle energy per cycle at 0.05313 ns, 93.85 fF

| VDD (V) | role | measured (fJ) | predicted (fJ) | error |
|---|---|---|---|---|
| 1.10 | check | 86.5742 | 84.1846 | -2.76% |
| 1.20 | training | 103.2370 | 101.7943 | -1.40% |
| 1.30 | check | 121.3094 | 120.6172 | -0.57% |
| 1.40 | training | 140.8585 | 140.7580 | -0.07% |
| 1.50 | check | 161.7657 | 162.2911 | +0.32% |
| 1.60 | training | 184.1684 | 185.2646 | +0.60% |
| 1.70 | check | 207.9612 | 209.7071 | +0.84% |
| 1.80 | training | 233.2842 | 235.4137 | +0.91% |
| 1.95 | training | 274.1568 | 273.9630 | -0.07% |

### leakage of !CLK&!D&!Q

| VDD (V) | role | measured (pW) | predicted (pW) | error |
|---|---|---|---|---|
| 1.10 | check | 0.1352 | 0.1359 | +0.58% |
| 1.20 | training | 0.1909 | 0.1904 | -0.22% |
| 1.30 | check | 0.3247 | 0.3234 | -0.39% |
| 1.40 | training | 0.6762 | 0.6776 | +0.20% |
| 1.50 | check | 1.5584 | 1.5743 | +1.02% |
| 1.60 | training | 3.5956 | 3.6490 | +1.48% |
| 1.70 | check | 7.9334 | 8.0335 | +1.26% |
| 1.80 | training | 16.5151 | 16.5792 | +0.39% |
| 1.95 | training | 44.5573 | 43.7062 | -1.91% |

### leakage of !CLK&!D&Q

| VDD (V) | role | measured (pW) | predicted (pW) | error |
|---|---|---|---|---|
| 1.10 | check | 0.1677 | 0.1686 | +0.54% |
| 1.20 | training | 0.2243 | 0.2237 | -0.28% |
| 1.30 | check | 0.3401 | 0.3389 | -0.33% |
| 1.40 | training | 0.6193 | 0.6203 | +0.16% |
| 1.50 | check | 1.2947 | 1.3057 | +0.85% |
| 1.60 | training | 2.8273 | 2.8661 | +1.37% |
| 1.70 | check | 6.0649 | 6.1394 | +1.23% |
| 1.80 | training | 12.4424 | 12.4964 | +0.43% |
| 1.95 | training | 33.2062 | 32.6311 | -1.73% |

### leakage of !CLK&D&!Q

| VDD (V) | role | measured (pW) | predicted (pW) | error |
|---|---|---|---|---|
| 1.10 | check | 0.1987 | 0.1994 | +0.33% |
| 1.20 | training | 0.2703 | 0.2699 | -0.16% |
| 1.30 | check | 0.4300 | 0.4276 | -0.55% |
| 1.40 | training | 0.8286 | 0.8283 | -0.03% |
| 1.50 | check | 1.8069 | 1.8228 | +0.88% |
| 1.60 | training | 4.0456 | 4.1043 | +1.45% |
| 1.70 | check | 8.7933 | 8.9077 | +1.30% |
| 1.80 | training | 18.1665 | 18.2527 | +0.47% |
| 1.95 | training | 48.7525 | 47.8833 | -1.78% |

### leakage of !CLK&D&Q

| VDD (V) | role | measured (pW) | predicted (pW) | error |
|---|---|---|---|---|
| 1.10 | check | 0.1849 | 0.1857 | +0.42% |
| 1.20 | training | 0.2472 | 0.2467 | -0.18% |
| 1.30 | check | 0.3771 | 0.3752 | -0.51% |
| 1.40 | training | 0.6899 | 0.6898 | -0.03% |
| 1.50 | check | 1.4460 | 1.4575 | +0.80% |
| 1.60 | training | 3.1634 | 3.2063 | +1.36% |
| 1.70 | check | 6.7911 | 6.8763 | +1.25% |
| 1.80 | training | 13.9381 | 14.0047 | +0.48% |
| 1.95 | training | 37.2081 | 36.5850 | -1.67% |

### leakage of CLK&!D&!Q

| VDD (V) | role | measured (pW) | predicted (pW) | error |
|---|---|---|---|---|
| 1.10 | check | 0.1424 | 0.1432 | +0.57% |
| 1.20 | training | 0.1932 | 0.1928 | -0.21% |
| 1.30 | check | 0.3032 | 0.3018 | -0.45% |
| 1.40 | training | 0.5756 | 0.5761 | +0.08% |
| 1.50 | check | 1.2425 | 1.2536 | +0.89% |
| 1.60 | training | 2.7679 | 2.8052 | +1.35% |
| 1.70 | check | 5.9949 | 6.0690 | +1.24% |
| 1.80 | training | 12.3596 | 12.4160 | +0.46% |
| 1.95 | training | 33.1052 | 32.5356 | -1.72% |

### leakage of CLK&!D&Q

| VDD (V) | role | measured (pW) | predicted (pW) | error |
|---|---|---|---|---|
| 1.10 | check | 0.2119 | 0.2117 | -0.08% |
| 1.20 | training | 0.2735 | 0.2724 | -0.40% |
| 1.30 | check | 0.3846 | 0.3832 | -0.36% |
| 1.40 | training | 0.6275 | 0.6285 | +0.16% |
| 1.50 | check | 1.1856 | 1.1977 | +1.02% |
| 1.60 | training | 2.4298 | 2.4648 | +1.44% |
| 1.70 | check | 5.0273 | 5.0958 | +1.36% |
| 1.80 | training | 10.1257 | 10.1796 | +0.53% |
| 1.95 | training | 26.7092 | 26.2303 | -1.79% |

### leakage of CLK&D&!Q

| VDD (V) | role | measured (pW) | predicted (pW) | error |
|---|---|---|---|---|
| 1.10 | check | 0.1546 | 0.1560 | +0.91% |
| 1.20 | training | 0.2212 | 0.2210 | -0.10% |
| 1.30 | check | 0.3854 | 0.3831 | -0.61% |
| 1.40 | training | 0.8206 | 0.8199 | -0.08% |
| 1.50 | check | 1.9146 | 1.9310 | +0.85% |
| 1.60 | training | 4.4451 | 4.5065 | +1.38% |
| 1.70 | check | 9.8310 | 9.9540 | +1.25% |
| 1.80 | training | 20.4818 | 20.5759 | +0.46% |
| 1.95 | training | 55.2488 | 54.3023 | -1.71% |

### leakage of CLK&D&Q

| VDD (V) | role | measured (pW) | predicted (pW) | error |
|---|---|---|---|---|
| 1.10 | check | 0.1776 | 0.1783 | +0.42% |
| 1.20 | training | 0.2448 | 0.2443 | -0.20% |
| 1.30 | check | 0.3986 | 0.3967 | -0.47% |
| 1.40 | training | 0.7906 | 0.7913 | +0.09% |
| 1.50 | check | 1.7607 | 1.7784 | +1.00% |
| 1.60 | training | 3.9930 | 4.0509 | +1.45% |
| 1.70 | check | 8.7303 | 8.8428 | +1.29% |
| 1.80 | training | 18.0931 | 18.1721 | +0.44% |
| 1.95 | training | 48.6607 | 47.7671 | -1.84% |

The worst error at a check supply is -3.20% (clock-only energy per cycle at 0.05313 ns, 93.85 fF at 1.1 V). Every prediction is within the bound.

## Energy per cycle by part

The parts of the toggle energy per cycle, in fJ.

| VDD (V) | load (fF) | r_h | f_h | Q arc | D edge | CL VDD^2 / 2 | clock-only | toggle |
|---|---|---|---|---|---|---|---|---|
| 1.10 | 3.43 | 7.019 | 8.678 | 12.949 | 1.032 | 2.078 | 15.697 | 31.757 |
| 1.10 | 93.85 | 7.019 | 8.678 | 13.064 | 1.033 | 56.780 | 15.697 | 86.574 |
| 1.20 | 3.43 | 8.345 | 10.381 | 15.575 | 1.208 | 2.473 | 18.726 | 37.982 |
| 1.20 | 93.85 | 8.346 | 10.381 | 15.729 | 1.208 | 67.573 | 18.727 | 103.237 |
| 1.30 | 3.43 | 9.769 | 12.221 | 18.419 | 1.392 | 2.902 | 21.990 | 44.704 |
| 1.30 | 93.85 | 9.770 | 12.221 | 18.622 | 1.392 | 79.305 | 21.990 | 121.309 |
| 1.40 | 3.43 | 11.287 | 14.196 | 21.552 | 1.585 | 3.366 | 25.483 | 51.985 |
| 1.40 | 93.85 | 11.288 | 14.196 | 21.816 | 1.585 | 91.974 | 25.483 | 140.859 |
| 1.50 | 3.43 | 12.903 | 16.313 | 24.845 | 1.785 | 3.864 | 29.217 | 59.711 |
| 1.50 | 93.85 | 12.904 | 16.313 | 25.180 | 1.785 | 105.583 | 29.218 | 161.766 |
| 1.60 | 3.43 | 14.612 | 18.569 | 28.439 | 1.997 | 4.396 | 33.181 | 68.013 |
| 1.60 | 93.85 | 14.612 | 18.569 | 28.861 | 1.997 | 120.130 | 33.181 | 184.168 |
| 1.70 | 3.43 | 16.420 | 20.973 | 32.224 | 2.221 | 4.963 | 37.394 | 76.801 |
| 1.70 | 93.85 | 16.421 | 20.973 | 32.731 | 2.221 | 135.615 | 37.394 | 207.961 |
| 1.80 | 3.43 | 18.328 | 23.525 | 36.326 | 2.461 | 5.564 | 41.854 | 86.204 |
| 1.80 | 93.85 | 18.328 | 23.525 | 36.930 | 2.461 | 152.039 | 41.854 | 233.284 |
| 1.95 | 3.43 | 21.384 | 27.643 | 43.083 | 2.860 | 6.530 | 49.027 | 101.500 |
| 1.95 | 93.85 | 21.384 | 27.643 | 43.834 | 2.860 | 178.435 | 49.028 | 274.157 |

## Plots

![scaling_dfxtp_1_energy](plots/scaling_dfxtp_1_energy.png)

![scaling_dfxtp_1_leakage](plots/scaling_dfxtp_1_leakage.png)


## Run

| figure | value |
|---|---|
| tables | 44 |
| ngspice sessions | 56 |
| sessions from the cache | 56 |
| transients run | 0 |
| ngspice CPU time, user plus system (s) | 0.0 |
| wall time with --jobs 8 (s) | 0.3 |
| CPU time over wall time | 0.00 |

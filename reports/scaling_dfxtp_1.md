# Supply scaling of sky130_fd_sc_hd__dfxtp_1, extracted netlist

Made by `zeflop scaling --cell sky130_fd_sc_hd__dfxtp_1 --corner tt_025C_1v80 --jobs 2 --report reports/scaling_dfxtp_1.md --plots reports/plots` at commit 5101599. Every figure below is from that run, at the process and temperature of tt_025C_1v80, with the device fits of tt_025C (reports/devices_tt_025C.md).

We measure the cell's energies and leakage at the training supplies and at the check supplies, fit one law per figure on the training supplies alone, and predict every supply. The arc bench runs two of the grid's points at every supply, the 0.0531 ns CK slew with the 3.43 fF load and with the heaviest load, and the leakage bench every state, clocked in and read back as in the library. The grid and thresholds are those of the kit's corner nearest in supply and temperature, tt_025C_1v80. Each figure is an energy per cycle as the written Liberty sums it: the clock-only cycle is r_h + f_h, and a cycle in which Q toggles adds the Q arc (rise and fall averaged), the D edge (averaged) and CL VDD^2 / 2 of switching.

| Supplies | V |
|---|---|
| training (the fits see these alone) | 1.2, 1.4, 1.6, 1.8, 1.95 |
| check (the gate) | 1.1, 1.3, 1.5, 1.7 |

## Slots

The arc bench's slot is set per supply from a ladder of 8, 12, 16, 24, 32 ns: a supply runs at the shortest slot at which both points read Q back within 10% of its rails and the supply current has settled before the next edge (the end current above the quietest slot's, carried on for 1 ns, adds less than 0.1% of the largest slot charge).

| VDD (V) | slot (ns) | shorter slots rejected |
|---|---|---|
| 1.10 | 32 | 8 ns: arc point slew 0.05313 ns load 162.1 fF: Q after slot 20 reads 0.5302 V, expected high ; Q after slot 26 reads 0.5303 V, expected high ; Q after slot 8 reads 0.53 V, expected high ; ; 12 ns: arc point slew 0.05313 ns load 162.1 fF: Q after slot 20 reads 0.7917 V, expected high ; Q after slot 26 reads 0.7917 V, expected high ; Q after slot 8 reads 0.7915 V, expected high ; ; 16 ns: slot 8 (e_t.rise) ends at 6530 nA above the quietest slot, slot 20 (unbooked) ends at 6544 nA above the quietest slot, slot 26 (unbooked) ends at 6533 nA above the quietest slot; 24 ns: slot 8 (e_t.rise) ends at 399 nA above the quietest slot, slot 20 (unbooked) ends at 404.5 nA above the quietest slot, slot 26 (unbooked) ends at 400 nA above the quietest slot |
| 1.20 | 24 | 8 ns: arc point slew 0.05313 ns load 162.1 fF: Q after slot 20 reads 0.927 V, expected high ; Q after slot 26 reads 0.927 V, expected high ; Q after slot 8 reads 0.927 V, expected high ; ; 12 ns: slot 8 (e_t.rise) ends at 4738 nA above the quietest slot, slot 20 (unbooked) ends at 4724 nA above the quietest slot, slot 26 (unbooked) ends at 4807 nA above the quietest slot; 16 ns: slot 8 (e_t.rise) ends at 493.9 nA above the quietest slot, slot 20 (unbooked) ends at 493.5 nA above the quietest slot, slot 26 (unbooked) ends at 493 nA above the quietest slot |
| 1.30 | 16 | 8 ns: slot 8 (e_t.rise) ends at 1.067e+04 nA above the quietest slot, slot 20 (unbooked) ends at 1.069e+04 nA above the quietest slot, slot 26 (unbooked) ends at 1.052e+04 nA above the quietest slot; 12 ns: slot 8 (e_t.rise) ends at 591.5 nA above the quietest slot, slot 20 (unbooked) ends at 602.5 nA above the quietest slot, slot 26 (unbooked) ends at 608.3 nA above the quietest slot |
| 1.40 | 12 | 8 ns: slot 8 (e_t.rise) ends at 3422 nA above the quietest slot, slot 20 (unbooked) ends at 3481 nA above the quietest slot, slot 26 (unbooked) ends at 3378 nA above the quietest slot |
| 1.50 | 12 | 8 ns: slot 8 (e_t.rise) ends at 1100 nA above the quietest slot, slot 20 (unbooked) ends at 1118 nA above the quietest slot, slot 26 (unbooked) ends at 1116 nA above the quietest slot |
| 1.60 | 12 | 8 ns: slot 8 (e_t.rise) ends at 398.2 nA above the quietest slot, slot 20 (unbooked) ends at 396.7 nA above the quietest slot, slot 26 (unbooked) ends at 379.6 nA above the quietest slot |
| 1.70 | 8 | none |
| 1.80 | 8 | none |
| 1.95 | 8 | none |

## Laws

Each energy is fitted as E(V) = a Cg(V)/Cg(1.8) V^2 + b V max(0, V - Vtn - |Vtp|)^(alpha + 1), and each state's leakage as P(V) = V (c_n In(V) + c_p Ip(V)), by least squares on relative errors. From the device fits: Vtn = 0.8355 V, |Vtp| = 0.8944 V and alpha = 1.3061 (the mean of the two devices' drive laws), so the second term is zero below 1.730 V, where the base is clamped at zero.

Cg(V), In and Ip come from the cell's own 24 transistors (12 nfets and 12 pfets of sky130_fd_pr__nfet_01v8, sky130_fd_pr__special_nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt), each swept alone with the sizes and diffusions (ad, as, pd, ps) that the extracted netlist draws for it. Cg(V) is their summed Cgg at Vgs = V, Vds = 0. In is the off-current law fitted to the nfets' summed current at Vgs = 0 over Vds, and Ip the same for the pfets, both over 0.1 to 1.95 V. The diffusions change the off-current, and the kit subcircuit's default of zero for ad, as, pd and ps gives another, so laws of the devices without diffusions predicted seven of the eight states 5.2% to 6.2% high at 1.1 V (the run at commit c66b20c, before this sweep). The leakage coefficients are held at zero or above.

| Law | devices | total W (um) | I0 (fA) | s (1/V) | A (fA/V) | B (V) | E (V) | worst residual | at | median |
|---|---|---|---|---|---|---|---|---|---|---|
| In | 12 | 5.48 | 0.804 | 1.314 | 6.51 | 0.8843 | -0.4569 | +1.48% | Vds = 0.100 V | +0.42% |
| Ip | 12 | 6.97 | 0.258 | 1.196 | 1.026e+07 | 18.57 | 0.03278 | +8.40% | Vds = 0.100 V | +1.71% |

| Figure | a (fJ/V^2) or c_n | b (fJ/V^(alpha+2)) or c_p |
|---|---|---|
| clock-only energy per cycle at 0.05313 ns, 3.435 fF | 13.1285 | -18.3363 |
| toggle energy per cycle at 0.05313 ns, 3.435 fF | 26.7474 | -12.0468 |
| clock-only energy per cycle at 0.05313 ns, 162.1 fF | 13.1287 | -18.3518 |
| toggle energy per cycle at 0.05313 ns, 162.1 fF | 107.1546 | -87.7055 |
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
| 1.10 | check | 15.6966 | 15.1967 | -3.18% |
| 1.20 | training | 18.7265 | 18.3756 | -1.87% |
| 1.30 | check | 21.9901 | 21.7734 | -0.99% |
| 1.40 | training | 25.4879 | 25.4092 | -0.31% |
| 1.50 | check | 29.2182 | 29.2962 | +0.27% |
| 1.60 | training | 33.1845 | 33.4433 | +0.78% |
| 1.70 | check | 37.3971 | 37.8556 | +1.23% |
| 1.80 | training | 41.8568 | 42.4645 | +1.45% |
| 1.95 | training | 49.0299 | 48.9750 | -0.11% |

### toggle energy per cycle at 0.05313 ns, 3.435 fF

| VDD (V) | role | measured (fJ) | predicted (fJ) | error |
|---|---|---|---|---|
| 1.10 | check | 31.6543 | 30.9611 | -2.19% |
| 1.20 | training | 37.9537 | 37.4376 | -1.36% |
| 1.30 | check | 44.5642 | 44.3602 | -0.46% |
| 1.40 | training | 51.6076 | 51.7675 | +0.31% |
| 1.50 | check | 59.6395 | 59.6869 | +0.08% |
| 1.60 | training | 67.9637 | 68.1360 | +0.25% |
| 1.70 | check | 76.2146 | 77.1254 | +1.20% |
| 1.80 | training | 85.8978 | 86.6144 | +0.83% |
| 1.95 | training | 101.3489 | 101.2832 | -0.06% |

### clock-only energy per cycle at 0.05313 ns, 162.1 fF

| VDD (V) | role | measured (fJ) | predicted (fJ) | error |
|---|---|---|---|---|
| 1.10 | check | 15.6966 | 15.1969 | -3.18% |
| 1.20 | training | 18.7268 | 18.3758 | -1.87% |
| 1.30 | check | 21.9901 | 21.7737 | -0.98% |
| 1.40 | training | 25.4882 | 25.4095 | -0.31% |
| 1.50 | check | 29.2195 | 29.2967 | +0.26% |
| 1.60 | training | 33.1851 | 33.4438 | +0.78% |
| 1.70 | check | 37.3971 | 37.8562 | +1.23% |
| 1.80 | training | 41.8572 | 42.4650 | +1.45% |
| 1.95 | training | 49.0297 | 48.9748 | -0.11% |

### toggle energy per cycle at 0.05313 ns, 162.1 fF

| VDD (V) | role | measured (fJ) | predicted (fJ) | error |
|---|---|---|---|---|
| 1.10 | check | 127.7386 | 124.0357 | -2.90% |
| 1.20 | training | 152.3205 | 149.9814 | -1.54% |
| 1.30 | check | 178.8093 | 177.7146 | -0.61% |
| 1.40 | training | 207.3279 | 207.3896 | +0.03% |
| 1.50 | check | 238.4324 | 239.1161 | +0.29% |
| 1.60 | training | 271.4265 | 272.9646 | +0.57% |
| 1.70 | check | 305.9451 | 308.9776 | +0.99% |
| 1.80 | training | 343.4765 | 346.8376 | +0.98% |
| 1.95 | training | 403.7207 | 403.4146 | -0.08% |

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

The worst error at a check supply is -3.18% (clock-only energy per cycle at 0.05313 ns, 3.435 fF at 1.1 V). Every prediction is within the bound.

## Energy per cycle by part

The parts of the toggle energy per cycle, in fJ.

| VDD (V) | load (fF) | r_h | f_h | Q arc | D edge | CL VDD^2 / 2 | clock-only | toggle |
|---|---|---|---|---|---|---|---|---|
| 1.10 | 3.43 | 7.019 | 8.678 | 12.847 | 1.033 | 2.078 | 15.697 | 31.654 |
| 1.10 | 162.06 | 7.019 | 8.678 | 12.964 | 1.033 | 98.045 | 15.697 | 127.739 |
| 1.20 | 3.43 | 8.345 | 10.381 | 15.546 | 1.208 | 2.473 | 18.726 | 37.954 |
| 1.20 | 162.06 | 8.346 | 10.381 | 15.704 | 1.208 | 116.682 | 18.727 | 152.321 |
| 1.30 | 3.43 | 9.770 | 12.221 | 18.280 | 1.392 | 2.902 | 21.990 | 44.564 |
| 1.30 | 162.06 | 9.770 | 12.221 | 18.488 | 1.392 | 136.939 | 21.990 | 178.809 |
| 1.40 | 3.43 | 11.290 | 14.198 | 21.169 | 1.585 | 3.366 | 25.488 | 51.608 |
| 1.40 | 162.06 | 11.290 | 14.198 | 21.438 | 1.585 | 158.817 | 25.488 | 207.328 |
| 1.50 | 3.43 | 12.904 | 16.314 | 24.772 | 1.785 | 3.864 | 29.218 | 59.639 |
| 1.50 | 162.06 | 12.905 | 16.314 | 25.112 | 1.786 | 182.315 | 29.220 | 238.432 |
| 1.60 | 3.43 | 14.613 | 18.571 | 28.386 | 1.997 | 4.396 | 33.185 | 67.964 |
| 1.60 | 162.06 | 14.613 | 18.572 | 28.811 | 1.997 | 207.434 | 33.185 | 271.427 |
| 1.70 | 3.43 | 16.422 | 20.975 | 31.634 | 2.221 | 4.963 | 37.397 | 76.215 |
| 1.70 | 162.06 | 16.422 | 20.975 | 32.154 | 2.221 | 234.174 | 37.397 | 305.945 |
| 1.80 | 3.43 | 18.330 | 23.527 | 36.017 | 2.460 | 5.564 | 41.857 | 85.898 |
| 1.80 | 162.06 | 18.330 | 23.527 | 36.625 | 2.461 | 262.534 | 41.857 | 343.477 |
| 1.95 | 3.43 | 21.385 | 27.644 | 42.930 | 2.860 | 6.530 | 49.030 | 101.349 |
| 1.95 | 162.06 | 21.385 | 27.645 | 43.719 | 2.859 | 308.113 | 49.030 | 403.721 |

## Plots

![scaling_dfxtp_1_energy](plots/scaling_dfxtp_1_energy.png)

![scaling_dfxtp_1_leakage](plots/scaling_dfxtp_1_leakage.png)


## Run

| figure | value |
|---|---|
| tables | 33 |
| ngspice sessions | 45 |
| sessions from the cache | 0 |
| transients run | 114 |
| ngspice CPU time, user plus system (s) | 333.8 |
| wall time with --jobs 2 (s) | 186.1 |
| CPU time over wall time | 1.79 |

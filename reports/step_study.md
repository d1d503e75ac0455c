# Transient step study of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80

Made by `zeflop step-study --jobs 5 --report reports/step_study.md` at commit 4b1dc57. Every figure below is from that run.

Each bench runs its study points at a reference cap of 1 ps on the transient step and at every candidate setting, where a setting caps the step at a fraction of the bench's input ramp (its 0 to 100% time) and at most at a ceiling, and sets ngspice's truncation-error control: its defaults, or a tighter reltol, chgtol and trtol. ngspice's default chgtol of 1e-14 C is above the charges on a cell's nodes, so at the defaults the cap rather than the error control sets the steps; the reference runs at the defaults. A candidate passes when every delay and slew stays within 0.1 ps or 0.1% of the reference, whichever is larger, and every event energy (or charge) within 0.2%. The bench takes the passing candidate with the fewest time points over its study points, and decks/steps.toml holds the choice. The arc bench (every event of the booking in 27 slots, run at one load per slew) and the toggle bench (the events that toggle Q, run over the whole grid) take both ends of the slew and load axes and the middle of both as study points, each in the 8 ns slot and again in a 24 ns slot (the 1.2 V corner's), so that a setting's cost counts the long quiet stretches of the DVFS corners; the held, data-while-low and history benches run at the fastest slew with the smallest load, the slowest with the largest and the middle of both. The worst error is the largest over every figure, as a share of its bound (1 is the bound).

## arc

The reference runs 4321640 time points. The next cheaper candidate (1 of the ramp, at most 50 ps, error control reltol 0.0001, chgtol 1e-19 C, trtol 1) misses on d_rise, point 0 at 1.44 times its bound.

| fraction of the ramp | ceiling (ps) | error control | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|---|
| 1/16 | 1 | ngspice's defaults | 4321640 | 0 | cell_rise, point 0 | yes |
| 1/16 | 2 | ngspice's defaults | 2956520 | 1.45 | d_rise, point 0 | no |
| 1/16 | 5 | ngspice's defaults | 2178920 | 3.18 | fall_transition, point 0 | no |
| 1/16 | 10 | ngspice's defaults | 1919720 | 21 | fall_transition, point 0 | no |
| 1/16 | 20 | ngspice's defaults | 1814636 | 77.2 | fall_transition, point 0 | no |
| 1/16 | 50 | ngspice's defaults | 1762796 | 218 | rise_transition, point 0 | no |
| 1/8 | 1 | ngspice's defaults | 4321640 | 0 | cell_rise, point 0 | yes |
| 1/8 | 2 | ngspice's defaults | 2161640 | 27.7 | d_rise, point 0 | no |
| 1/8 | 5 | ngspice's defaults | 1349480 | 28.9 | d_rise, point 0 | no |
| 1/8 | 10 | ngspice's defaults | 1090280 | 28.9 | d_rise, point 0 | no |
| 1/8 | 20 | ngspice's defaults | 960680 | 117 | d_rise, point 0 | no |
| 1/8 | 50 | ngspice's defaults | 899525 | 218 | rise_transition, point 0 | no |
| 1/4 | 1 | ngspice's defaults | 4321640 | 0 | cell_rise, point 0 | yes |
| 1/4 | 2 | ngspice's defaults | 2161640 | 27.7 | d_rise, point 0 | no |
| 1/4 | 5 | ngspice's defaults | 934760 | 52.2 | d_rise, point 0 | no |
| 1/4 | 10 | ngspice's defaults | 675560 | 52.2 | d_rise, point 0 | no |
| 1/4 | 20 | ngspice's defaults | 545960 | 117 | d_rise, point 0 | no |
| 1/4 | 50 | ngspice's defaults | 468200 | 356 | d_rise, point 0 | no |
| 1 | 1 | ngspice's defaults | 4321640 | 0 | cell_rise, point 0 | yes |
| 1 | 2 | ngspice's defaults | 2161640 | 27.7 | d_rise, point 0 | no |
| 1 | 5 | ngspice's defaults | 865640 | 34.8 | d_rise, point 0 | no |
| 1 | 10 | ngspice's defaults | 433640 | 60.2 | d_rise, point 0 | no |
| 1 | 20 | ngspice's defaults | 234920 | 173 | d_rise, point 0 | no |
| 1 | 50 | ngspice's defaults | 157160 | 356 | d_rise, point 0 | no |
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 535259 | 0.568 | d_rise, point 0 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 345621 | 0.673 | d_rise, point 0 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 274555 | 1.44 | d_rise, point 0 | no |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 251824 | 1.63 | d_rise, point 0 | no |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 240609 | 1.53 | d_rise, point 0 | no |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 596064 | 0.408 | d_rise, point 0 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 408087 | 0.443 | d_rise, point 0 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 337705 | 0.556 | e_t.rise, point 0 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 315077 | 0.603 | d_rise, point 0 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 304094 | 0.515 | d_rise, point 0 | yes, chosen |

## toggle

The reference runs 1920740 time points. The next cheaper candidate (1 of the ramp, at most 100 ps, error control reltol 0.0001, chgtol 1e-19 C, trtol 1) misses on e_t.rise, point 0 at 1 times its bound.

| fraction of the ramp | ceiling (ps) | error control | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|---|
| 1/16 | 1 | ngspice's defaults | 1920740 | 0 | cell_rise, point 0 | yes |
| 1/16 | 2 | ngspice's defaults | 1314020 | 0.635 | fall_transition, point 0 | yes |
| 1/16 | 5 | ngspice's defaults | 968420 | 3.18 | fall_transition, point 0 | no |
| 1/16 | 10 | ngspice's defaults | 853220 | 21 | fall_transition, point 0 | no |
| 1/16 | 20 | ngspice's defaults | 806516 | 77.2 | fall_transition, point 0 | no |
| 1/16 | 50 | ngspice's defaults | 783476 | 218 | rise_transition, point 0 | no |
| 1/8 | 1 | ngspice's defaults | 1920740 | 0 | cell_rise, point 0 | yes |
| 1/8 | 2 | ngspice's defaults | 960740 | 0.635 | fall_transition, point 0 | yes |
| 1/8 | 5 | ngspice's defaults | 599780 | 3.18 | fall_transition, point 0 | no |
| 1/8 | 10 | ngspice's defaults | 484580 | 21 | fall_transition, point 0 | no |
| 1/8 | 20 | ngspice's defaults | 426980 | 77.2 | fall_transition, point 0 | no |
| 1/8 | 50 | ngspice's defaults | 399800 | 218 | rise_transition, point 0 | no |
| 1/4 | 1 | ngspice's defaults | 1920740 | 0 | cell_rise, point 0 | yes |
| 1/4 | 2 | ngspice's defaults | 960740 | 0.635 | fall_transition, point 0 | yes |
| 1/4 | 5 | ngspice's defaults | 415460 | 3.18 | fall_transition, point 0 | no |
| 1/4 | 10 | ngspice's defaults | 300260 | 21 | fall_transition, point 0 | no |
| 1/4 | 20 | ngspice's defaults | 242660 | 77.2 | fall_transition, point 0 | no |
| 1/4 | 50 | ngspice's defaults | 208100 | 218 | rise_transition, point 0 | no |
| 1 | 1 | ngspice's defaults | 1920740 | 0 | cell_rise, point 0 | yes |
| 1 | 2 | ngspice's defaults | 960740 | 0.635 | fall_transition, point 0 | yes |
| 1 | 5 | ngspice's defaults | 384740 | 3.18 | fall_transition, point 0 | no |
| 1 | 10 | ngspice's defaults | 192740 | 21 | fall_transition, point 0 | no |
| 1 | 20 | ngspice's defaults | 104420 | 77.2 | fall_transition, point 0 | no |
| 1 | 50 | ngspice's defaults | 69860 | 218 | rise_transition, point 0 | no |
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 236856 | 0.348 | rise_transition, point 0 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 152494 | 0.352 | rise_transition, point 0 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 120936 | 0.226 | fall_transition, point 0 | yes, chosen |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 110724 | 1 | e_t.rise, point 0 | no |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 105671 | 1.23 | rise_transition, point 0 | no |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 263141 | 0.249 | rise_transition, point 0 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 179515 | 0.221 | rise_transition, point 0 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 148059 | 0.422 | e_t.rise, point 0 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 138074 | 0.647 | rise_transition, point 0 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 132979 | 1.22 | e_t.rise, point 0 | no |

## capacitance

The reference runs 97888 time points. The next cheaper candidate (1/16 of the ramp, at most 10 ps, error control ngspice's defaults) misses on q_data, point 7 at 2.09 times its bound.

| fraction of the ramp | ceiling (ps) | error control | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|---|
| 1/16 | 1 | ngspice's defaults | 97888 | 0 | q_clock, point 0 | yes |
| 1/16 | 2 | ngspice's defaults | 49072 | 0.207 | q_clock, point 0 | yes |
| 1/16 | 5 | ngspice's defaults | 19784 | 0.806 | q_clock, point 1 | yes |
| 1/16 | 10 | ngspice's defaults | 10016 | 2.09 | q_data, point 7 | no |
| 1/16 | 20 | ngspice's defaults | 7920 | 2.25 | q_data, point 7 | no |
| 1/16 | 50 | ngspice's defaults | 7920 | 2.25 | q_data, point 7 | no |
| 1/8 | 1 | ngspice's defaults | 97888 | 0 | q_clock, point 0 | yes |
| 1/8 | 2 | ngspice's defaults | 49072 | 0.207 | q_clock, point 0 | yes |
| 1/8 | 5 | ngspice's defaults | 19784 | 0.806 | q_clock, point 1 | yes |
| 1/8 | 10 | ngspice's defaults | 10016 | 2.09 | q_data, point 7 | no |
| 1/8 | 20 | ngspice's defaults | 5136 | 9.65 | q_data, point 4 | no |
| 1/8 | 50 | ngspice's defaults | 4080 | 6.51 | q_data, point 7 | no |
| 1/4 | 1 | ngspice's defaults | 97888 | 0 | q_clock, point 0 | yes |
| 1/4 | 2 | ngspice's defaults | 49072 | 0.207 | q_clock, point 0 | yes |
| 1/4 | 5 | ngspice's defaults | 19784 | 0.806 | q_clock, point 1 | yes |
| 1/4 | 10 | ngspice's defaults | 10016 | 2.09 | q_data, point 7 | no |
| 1/4 | 20 | ngspice's defaults | 5136 | 9.65 | q_data, point 4 | no |
| 1/4 | 50 | ngspice's defaults | 2208 | 12 | q_data, point 5 | no |
| 1 | 1 | ngspice's defaults | 97888 | 0 | q_clock, point 0 | yes |
| 1 | 2 | ngspice's defaults | 49072 | 0.207 | q_clock, point 0 | yes |
| 1 | 5 | ngspice's defaults | 19784 | 0.806 | q_clock, point 1 | yes |
| 1 | 10 | ngspice's defaults | 10016 | 2.09 | q_data, point 7 | no |
| 1 | 20 | ngspice's defaults | 5136 | 9.65 | q_data, point 4 | no |
| 1 | 50 | ngspice's defaults | 2208 | 12 | q_data, point 5 | no |
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 24042 | 0.164 | q_clock, point 2 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 20118 | 0.158 | q_data, point 6 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 17935 | 0.158 | q_clock, point 2 | yes |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 16926 | 0.149 | q_data, point 7 | yes, chosen |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 16952 | 0.153 | q_data, point 7 | yes |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 32308 | 0.161 | q_clock, point 2 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 28263 | 0.162 | q_clock, point 2 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 25983 | 0.183 | q_clock, point 3 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 25539 | 0.243 | q_clock, point 1 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 24998 | 0.165 | q_clock, point 0 | yes |

## held

The reference runs 384300 time points. The next cheaper candidate (1 of the ramp, at most 20 ps, error control ngspice's defaults) misses on rise, point 1 at 3.39 times its bound.

| fraction of the ramp | ceiling (ps) | error control | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|---|
| 1/16 | 1 | ngspice's defaults | 384300 | 0 | rise, point 0 | yes |
| 1/16 | 2 | ngspice's defaults | 251180 | 0.0999 | rise, point 1 | yes |
| 1/16 | 5 | ngspice's defaults | 174380 | 0.0999 | rise, point 1 | yes |
| 1/16 | 10 | ngspice's defaults | 148780 | 1.12 | rise, point 1 | no |
| 1/16 | 20 | ngspice's defaults | 139612 | 1.69 | rise, point 1 | no |
| 1/16 | 50 | ngspice's defaults | 135772 | 5.22 | fall, point 1 | no |
| 1/8 | 1 | ngspice's defaults | 384300 | 0 | rise, point 0 | yes |
| 1/8 | 2 | ngspice's defaults | 192300 | 0.0605 | rise, point 0 | yes |
| 1/8 | 5 | ngspice's defaults | 112940 | 0.0679 | rise, point 0 | yes |
| 1/8 | 10 | ngspice's defaults | 87340 | 1.12 | rise, point 1 | no |
| 1/8 | 20 | ngspice's defaults | 74540 | 2.08 | rise, point 0 | no |
| 1/8 | 50 | ngspice's defaults | 69324 | 5.22 | fall, point 1 | no |
| 1/4 | 1 | ngspice's defaults | 384300 | 0 | rise, point 0 | yes |
| 1/4 | 2 | ngspice's defaults | 192300 | 0.0605 | rise, point 0 | yes |
| 1/4 | 5 | ngspice's defaults | 82220 | 0.837 | fall, point 0 | yes |
| 1/4 | 10 | ngspice's defaults | 56620 | 1.12 | rise, point 1 | no |
| 1/4 | 20 | ngspice's defaults | 43820 | 2.08 | rise, point 0 | no |
| 1/4 | 50 | ngspice's defaults | 36140 | 7.75 | rise, point 1 | no |
| 1 | 1 | ngspice's defaults | 384300 | 0 | rise, point 0 | yes |
| 1 | 2 | ngspice's defaults | 192300 | 0.0605 | rise, point 0 | yes |
| 1 | 5 | ngspice's defaults | 77100 | 0.11 | rise, point 1 | yes |
| 1 | 10 | ngspice's defaults | 38700 | 1.12 | rise, point 1 | no |
| 1 | 20 | ngspice's defaults | 20780 | 3.39 | rise, point 1 | no |
| 1 | 50 | ngspice's defaults | 13100 | 7.75 | rise, point 1 | no |
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 54967 | 0.0728 | rise, point 0 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 38613 | 0.0775 | rise, point 0 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 32036 | 0.116 | rise, point 1 | yes |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 30051 | 0.102 | rise, point 0 | yes |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 29030 | 0.102 | rise, point 0 | yes, chosen |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 65125 | 0.0728 | rise, point 0 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 48931 | 0.0776 | rise, point 0 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 42630 | 0.0776 | rise, point 0 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 40503 | 0.107 | rise, point 0 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 39457 | 0.0829 | rise, point 0 | yes |

## data_low

The reference runs 144114 time points. The next cheaper candidate (1 of the ramp, at most 20 ps, error control ngspice's defaults) misses on clock_rise, point 0 at 5.25 times its bound.

| fraction of the ramp | ceiling (ps) | error control | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|---|
| 1/16 | 1 | ngspice's defaults | 144114 | 0 | clock_fall, point 0 | yes |
| 1/16 | 2 | ngspice's defaults | 94194 | 0.0493 | clock_rise, point 0 | yes |
| 1/16 | 5 | ngspice's defaults | 65394 | 0.136 | data, point 0 | yes |
| 1/16 | 10 | ngspice's defaults | 55794 | 0.48 | clock_rise, point 0 | yes |
| 1/16 | 20 | ngspice's defaults | 52356 | 2.75 | data, point 0 | no |
| 1/16 | 50 | ngspice's defaults | 50916 | 5.85 | next_fall, point 0 | no |
| 1/8 | 1 | ngspice's defaults | 144114 | 0 | clock_fall, point 0 | yes |
| 1/8 | 2 | ngspice's defaults | 72114 | 0.479 | data, point 0 | yes |
| 1/8 | 5 | ngspice's defaults | 42354 | 0.539 | data, point 0 | yes |
| 1/8 | 10 | ngspice's defaults | 32754 | 0.539 | data, point 0 | yes |
| 1/8 | 20 | ngspice's defaults | 27954 | 4.04 | data, point 0 | no |
| 1/8 | 50 | ngspice's defaults | 25998 | 5.85 | next_fall, point 0 | no |
| 1/4 | 1 | ngspice's defaults | 144114 | 0 | clock_fall, point 0 | yes |
| 1/4 | 2 | ngspice's defaults | 72114 | 0.479 | data, point 0 | yes |
| 1/4 | 5 | ngspice's defaults | 30834 | 0.799 | clock_fall, point 0 | yes |
| 1/4 | 10 | ngspice's defaults | 21234 | 0.799 | clock_fall, point 0 | yes |
| 1/4 | 20 | ngspice's defaults | 16434 | 4.04 | data, point 0 | no |
| 1/4 | 50 | ngspice's defaults | 13554 | 14.6 | data, point 0 | no |
| 1 | 1 | ngspice's defaults | 144114 | 0 | clock_fall, point 0 | yes |
| 1 | 2 | ngspice's defaults | 72114 | 0.479 | data, point 0 | yes |
| 1 | 5 | ngspice's defaults | 28914 | 0.942 | clock_rise, point 0 | yes |
| 1 | 10 | ngspice's defaults | 14514 | 1.97 | clock_rise, point 0 | no |
| 1 | 20 | ngspice's defaults | 7794 | 5.25 | clock_rise, point 0 | no |
| 1 | 50 | ngspice's defaults | 4914 | 14.6 | data, point 0 | no |
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 21029 | 0.143 | clock_rise, point 0 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 14943 | 0.141 | clock_rise, point 0 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 12456 | 0.315 | clock_rise, point 0 | yes |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 11686 | 0.438 | clock_rise, point 0 | yes |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 11330 | 0.649 | clock_rise, point 0 | yes, chosen |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 24998 | 0.15 | clock_rise, point 0 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 18933 | 0.15 | clock_rise, point 0 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 16501 | 0.356 | clock_rise, point 0 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 15736 | 0.195 | clock_rise, point 0 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 15357 | 1.18 | clock_rise, point 0 | no |

## history

The reference runs 2017680 time points. The next cheaper candidate (1 of the ramp, at most 50 ps, error control ngspice's defaults) misses on first, point 2 at 11 times its bound.

| fraction of the ramp | ceiling (ps) | error control | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|---|
| 1/16 | 1 | ngspice's defaults | 2017680 | 0 | first, point 0 | yes |
| 1/16 | 2 | ngspice's defaults | 1318800 | 0.0823 | first, point 2 | yes |
| 1/16 | 5 | ngspice's defaults | 915600 | 0.121 | first, point 2 | yes |
| 1/16 | 10 | ngspice's defaults | 781200 | 0.189 | first, point 3 | yes |
| 1/16 | 20 | ngspice's defaults | 733076 | 0.782 | first, point 2 | yes |
| 1/16 | 50 | ngspice's defaults | 712916 | 11 | first, point 2 | no |
| 1/8 | 1 | ngspice's defaults | 2017680 | 0 | first, point 0 | yes |
| 1/8 | 2 | ngspice's defaults | 1009680 | 0.0823 | first, point 2 | yes |
| 1/8 | 5 | ngspice's defaults | 593040 | 0.121 | first, point 2 | yes |
| 1/8 | 10 | ngspice's defaults | 458640 | 0.189 | first, point 3 | yes |
| 1/8 | 20 | ngspice's defaults | 391440 | 0.996 | last, point 1 | yes |
| 1/8 | 50 | ngspice's defaults | 364056 | 11 | first, point 2 | no |
| 1/4 | 1 | ngspice's defaults | 2017680 | 0 | first, point 0 | yes |
| 1/4 | 2 | ngspice's defaults | 1009680 | 0.0823 | first, point 2 | yes |
| 1/4 | 5 | ngspice's defaults | 431760 | 0.837 | last, point 1 | yes |
| 1/4 | 10 | ngspice's defaults | 297360 | 0.837 | last, point 1 | yes |
| 1/4 | 20 | ngspice's defaults | 230160 | 0.996 | last, point 1 | yes |
| 1/4 | 50 | ngspice's defaults | 189840 | 11 | first, point 2 | no |
| 1 | 1 | ngspice's defaults | 2017680 | 0 | first, point 0 | yes |
| 1 | 2 | ngspice's defaults | 1009680 | 0.0823 | first, point 2 | yes |
| 1 | 5 | ngspice's defaults | 404880 | 0.121 | first, point 2 | yes |
| 1 | 10 | ngspice's defaults | 203280 | 0.647 | first, point 1 | yes |
| 1 | 20 | ngspice's defaults | 109200 | 0.996 | last, point 1 | yes, chosen |
| 1 | 50 | ngspice's defaults | 68880 | 11 | first, point 2 | no |
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 301767 | 0.117 | first, point 2 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 216684 | 0.112 | first, point 2 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 183125 | 0.115 | first, point 2 | yes |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 172769 | 0.119 | first, point 2 | yes |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 167749 | 0.131 | first, point 2 | yes |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 362041 | 0.119 | first, point 2 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 279015 | 0.116 | first, point 2 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 246578 | 0.121 | first, point 2 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 235770 | 0.131 | first, point 2 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 231065 | 0.132 | first, point 2 | yes |

## full_rate

The reference runs 1440768 time points. The next cheaper candidate (1 of the ramp, at most 20 ps, error control ngspice's defaults) misses on cycles, point 0 at 1.31 times its bound.

| fraction of the ramp | ceiling (ps) | error control | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|---|
| 1/16 | 1 | ngspice's defaults | 1440768 | 0 | cycles, point 0 | yes |
| 1/16 | 2 | ngspice's defaults | 941568 | 0.0214 | cycles, point 0 | yes |
| 1/16 | 5 | ngspice's defaults | 653568 | 0.019 | cycles, point 0 | yes |
| 1/16 | 10 | ngspice's defaults | 557568 | 0.181 | cycles, point 0 | yes |
| 1/16 | 20 | ngspice's defaults | 523200 | 0.363 | cycles, point 0 | yes |
| 1/16 | 50 | ngspice's defaults | 508800 | 0.52 | cycles, point 0 | yes |
| 1/8 | 1 | ngspice's defaults | 1440768 | 0 | cycles, point 0 | yes |
| 1/8 | 2 | ngspice's defaults | 720768 | 0.0986 | cycles, point 0 | yes |
| 1/8 | 5 | ngspice's defaults | 423168 | 0.0932 | cycles, point 0 | yes |
| 1/8 | 10 | ngspice's defaults | 327168 | 0.181 | cycles, point 0 | yes |
| 1/8 | 20 | ngspice's defaults | 279168 | 1.27 | cycles, point 0 | no |
| 1/8 | 50 | ngspice's defaults | 259587 | 1.08 | cycles, point 0 | no |
| 1/4 | 1 | ngspice's defaults | 1440768 | 0 | cycles, point 0 | yes |
| 1/4 | 2 | ngspice's defaults | 720768 | 0.0986 | cycles, point 0 | yes |
| 1/4 | 5 | ngspice's defaults | 307968 | 0.019 | cycles, point 0 | yes |
| 1/4 | 10 | ngspice's defaults | 211968 | 0.181 | cycles, point 0 | yes |
| 1/4 | 20 | ngspice's defaults | 163968 | 1.27 | cycles, point 0 | no |
| 1/4 | 50 | ngspice's defaults | 135168 | 0.625 | cycles, point 0 | yes |
| 1 | 1 | ngspice's defaults | 1440768 | 0 | cycles, point 0 | yes |
| 1 | 2 | ngspice's defaults | 720768 | 0.0986 | cycles, point 0 | yes |
| 1 | 5 | ngspice's defaults | 288768 | 0.0274 | cycles, point 0 | yes |
| 1 | 10 | ngspice's defaults | 144768 | 0.499 | cycles, point 0 | yes |
| 1 | 20 | ngspice's defaults | 77568 | 1.31 | cycles, point 0 | no |
| 1 | 50 | ngspice's defaults | 48768 | 1.31 | cycles, point 0 | no |
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 193289 | 0.00783 | cycles, point 0 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 130221 | 0.00587 | cycles, point 0 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 104677 | 0.0104 | cycles, point 0 | yes |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 96450 | 0.03 | cycles, point 0 | yes |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 92480 | 0.00713 | cycles, point 0 | yes, chosen |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 222731 | 0.0119 | cycles, point 0 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 160543 | 0.0119 | cycles, point 0 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 134946 | 0.0131 | cycles, point 0 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 126991 | 0.0209 | cycles, point 0 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 123145 | 0.0119 | cycles, point 0 | yes |

## leakage

The reference runs 80256 time points.

| fraction of the ramp | ceiling (ps) | error control | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|---|
| 1/16 | 1 | ngspice's defaults | 80256 | 0 | power, point 0 | yes |
| 1/16 | 2 | ngspice's defaults | 40256 | 0 | power, point 0 | yes |
| 1/16 | 5 | ngspice's defaults | 16256 | 0 | power, point 0 | yes |
| 1/16 | 10 | ngspice's defaults | 13056 | 0.000728 | power, point 4 | yes |
| 1/16 | 20 | ngspice's defaults | 13056 | 0.000728 | power, point 4 | yes |
| 1/16 | 50 | ngspice's defaults | 13056 | 0.000728 | power, point 4 | yes |
| 1/8 | 1 | ngspice's defaults | 80256 | 0 | power, point 0 | yes |
| 1/8 | 2 | ngspice's defaults | 40256 | 0 | power, point 0 | yes |
| 1/8 | 5 | ngspice's defaults | 16256 | 0 | power, point 0 | yes |
| 1/8 | 10 | ngspice's defaults | 8256 | 0.00327 | power, point 0 | yes |
| 1/8 | 20 | ngspice's defaults | 6656 | 0 | power, point 0 | yes |
| 1/8 | 50 | ngspice's defaults | 6656 | 0 | power, point 0 | yes |
| 1/4 | 1 | ngspice's defaults | 80256 | 0 | power, point 0 | yes |
| 1/4 | 2 | ngspice's defaults | 40256 | 0 | power, point 0 | yes |
| 1/4 | 5 | ngspice's defaults | 16256 | 0 | power, point 0 | yes |
| 1/4 | 10 | ngspice's defaults | 8256 | 0.00327 | power, point 0 | yes |
| 1/4 | 20 | ngspice's defaults | 4256 | 0.00599 | power, point 0 | yes |
| 1/4 | 50 | ngspice's defaults | 3456 | 0.000728 | power, point 4 | yes |
| 1 | 1 | ngspice's defaults | 80256 | 0 | power, point 0 | yes |
| 1 | 2 | ngspice's defaults | 40256 | 0 | power, point 0 | yes |
| 1 | 5 | ngspice's defaults | 16256 | 0 | power, point 0 | yes |
| 1 | 10 | ngspice's defaults | 8256 | 0.00327 | power, point 0 | yes |
| 1 | 20 | ngspice's defaults | 4256 | 0.00599 | power, point 0 | yes |
| 1 | 50 | ngspice's defaults | 1856 | 0.00599 | power, point 0 | yes, chosen |
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 23475 | 0.0196 | power, point 0 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 20199 | 0.0196 | power, point 0 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 18423 | 0.0174 | power, point 0 | yes |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 17754 | 0.0202 | power, point 0 | yes |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 17754 | 0.0202 | power, point 0 | yes |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 32103 | 0.0196 | power, point 0 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 28754 | 0.0163 | power, point 0 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 27055 | 0.0202 | power, point 0 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 26144 | 0.0202 | power, point 0 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 26144 | 0.0202 | power, point 0 | yes |

## register

The reference runs 124518 time points. The next cheaper candidate (1/4 of the ramp, at most 5 ps, error control ngspice's defaults) misses on data fall, point 0 at 3.68 times its bound.

| fraction of the ramp | ceiling (ps) | error control | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|---|
| 1/16 | 1 | ngspice's defaults | 124518 | 0 | power, point 0 | yes |
| 1/16 | 2 | ngspice's defaults | 99718 | 0.0865 | data fall, point 0 | yes |
| 1/16 | 5 | ngspice's defaults | 99718 | 0.0865 | data fall, point 0 | yes |
| 1/16 | 10 | ngspice's defaults | 99718 | 0.0865 | data fall, point 0 | yes |
| 1/16 | 20 | ngspice's defaults | 99718 | 0.0865 | data fall, point 0 | yes |
| 1/16 | 50 | ngspice's defaults | 99718 | 0.0865 | data fall, point 0 | yes |
| 1/8 | 1 | ngspice's defaults | 124518 | 0 | power, point 0 | yes |
| 1/8 | 2 | ngspice's defaults | 62518 | 0.472 | data fall, point 0 | yes |
| 1/8 | 5 | ngspice's defaults | 50118 | 0.851 | data fall, point 0 | yes |
| 1/8 | 10 | ngspice's defaults | 50118 | 0.851 | data fall, point 0 | yes |
| 1/8 | 20 | ngspice's defaults | 50118 | 0.851 | data fall, point 0 | yes |
| 1/8 | 50 | ngspice's defaults | 50118 | 0.851 | data fall, point 0 | yes, chosen |
| 1/4 | 1 | ngspice's defaults | 124518 | 0 | power, point 0 | yes |
| 1/4 | 2 | ngspice's defaults | 62518 | 0.472 | data fall, point 0 | yes |
| 1/4 | 5 | ngspice's defaults | 25318 | 3.68 | data fall, point 0 | no |
| 1/4 | 10 | ngspice's defaults | 25318 | 3.68 | data fall, point 0 | no |
| 1/4 | 20 | ngspice's defaults | 25318 | 3.68 | data fall, point 0 | no |
| 1/4 | 50 | ngspice's defaults | 25318 | 3.68 | data fall, point 0 | no |
| 1 | 1 | ngspice's defaults | 124518 | 0 | power, point 0 | yes |
| 1 | 2 | ngspice's defaults | 62518 | 0.472 | data fall, point 0 | yes |
| 1 | 5 | ngspice's defaults | 25318 | 3.68 | data fall, point 0 | no |
| 1 | 10 | ngspice's defaults | 12918 | 13.2 | data fall, point 0 | no |
| 1 | 20 | ngspice's defaults | 6718 | 17.5 | data fall, point 0 | no |
| 1 | 50 | ngspice's defaults | 6718 | 17.5 | data fall, point 0 | no |
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 95034 | 0.13 | data fall, point 0 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 92107 | 0.134 | data fall, point 0 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 92107 | 0.134 | data fall, point 0 | yes |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 92107 | 0.134 | data fall, point 0 | yes |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 92107 | 0.134 | data fall, point 0 | yes |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 147566 | 0.122 | data fall, point 0 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 144745 | 0.139 | data fall, point 0 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 144745 | 0.139 | data fall, point 0 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 144745 | 0.139 | data fall, point 0 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 144745 | 0.139 | data fall, point 0 | yes |

## thesis

The reference runs 22260 time points. The next cheaper candidate (1/8 of the ramp, at most 5 ps, error control ngspice's defaults) misses on D fall, point 0 at 1.15 times its bound.

| fraction of the ramp | ceiling (ps) | error control | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|---|
| 1/16 | 1 | ngspice's defaults | 22260 | 0 | power, point 0 | yes |
| 1/16 | 2 | ngspice's defaults | 17860 | 0.0659 | CK fall, point 0 | yes |
| 1/16 | 5 | ngspice's defaults | 17860 | 0.0659 | CK fall, point 0 | yes |
| 1/16 | 10 | ngspice's defaults | 17860 | 0.0659 | CK fall, point 0 | yes |
| 1/16 | 20 | ngspice's defaults | 17860 | 0.0659 | CK fall, point 0 | yes |
| 1/16 | 50 | ngspice's defaults | 17860 | 0.0659 | CK fall, point 0 | yes |
| 1/8 | 1 | ngspice's defaults | 22260 | 0 | power, point 0 | yes |
| 1/8 | 2 | ngspice's defaults | 11260 | 0.368 | D fall, point 0 | yes |
| 1/8 | 5 | ngspice's defaults | 9060 | 1.15 | D fall, point 0 | no |
| 1/8 | 10 | ngspice's defaults | 9060 | 1.15 | D fall, point 0 | no |
| 1/8 | 20 | ngspice's defaults | 9060 | 1.15 | D fall, point 0 | no |
| 1/8 | 50 | ngspice's defaults | 9060 | 1.15 | D fall, point 0 | no |
| 1/4 | 1 | ngspice's defaults | 22260 | 0 | power, point 0 | yes |
| 1/4 | 2 | ngspice's defaults | 11260 | 0.368 | D fall, point 0 | yes |
| 1/4 | 5 | ngspice's defaults | 4660 | 2.24 | CK fall, point 0 | no |
| 1/4 | 10 | ngspice's defaults | 4660 | 2.24 | CK fall, point 0 | no |
| 1/4 | 20 | ngspice's defaults | 4660 | 2.24 | CK fall, point 0 | no |
| 1/4 | 50 | ngspice's defaults | 4660 | 2.24 | CK fall, point 0 | no |
| 1 | 1 | ngspice's defaults | 22260 | 0 | power, point 0 | yes |
| 1 | 2 | ngspice's defaults | 11260 | 0.368 | D fall, point 0 | yes, chosen |
| 1 | 5 | ngspice's defaults | 4660 | 2.24 | CK fall, point 0 | no |
| 1 | 10 | ngspice's defaults | 2460 | 17.6 | D fall, point 0 | no |
| 1 | 20 | ngspice's defaults | 1360 | 65.1 | D fall, point 0 | no |
| 1 | 50 | ngspice's defaults | 1360 | 65.1 | D fall, point 0 | no |
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 40501 | 0.147 | CK fall, point 0 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 40189 | 0.122 | CK fall, point 0 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 40189 | 0.122 | CK fall, point 0 | yes |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 40189 | 0.122 | CK fall, point 0 | yes |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 40189 | 0.122 | CK fall, point 0 | yes |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 60421 | 0.176 | D fall, point 0 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 60482 | 0.17 | CK fall, point 0 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 60482 | 0.17 | CK fall, point 0 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 60482 | 0.17 | CK fall, point 0 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 60482 | 0.17 | CK fall, point 0 | yes |

# Transient step study of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80

Made by `zeflop step-study --jobs 6 --report reports/step_study.md` at commit 22e001d. Every figure below is from that run.

Each bench runs its study points at a reference cap of 1 ps on the transient step and at every candidate setting, where a setting caps the step at a fraction of the bench's input ramp (its 0 to 100% time) and at most at a ceiling, and sets ngspice's truncation-error control: its defaults, or a tighter reltol, chgtol and trtol. ngspice's default chgtol of 1e-14 C is above the charges on a cell's nodes, so at the defaults the cap rather than the error control sets the steps; the reference runs at the defaults. A candidate passes when every delay and slew stays within 0.1 ps or 0.1% of the reference, whichever is larger, and every event energy (or charge) within 0.2%. The bench takes the passing candidate with the fewest time points over its study points, and decks/steps.toml holds the choice. The arc bench's study points are both ends of the slew and load axes and the middle of both, each in the 8 ns slot and again in a 24 ns slot (the 1.2 V corner's), so that a setting's cost counts the long quiet stretches of the DVFS corners; the held, data-while-low and history benches run at the fastest slew with the smallest load, the slowest with the largest and the middle of both. The worst error is the largest over every figure, as a share of its bound (1 is the bound).

## arc

The reference runs 4321640 time points. The next cheaper candidate (1 of the ramp, at most 50 ps, error control reltol 0.0001, chgtol 1e-19 C, trtol 1) misses on d_rise, point 0 at 1.16 times its bound.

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
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 535008 | 0.565 | d_rise, point 0 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 345390 | 0.71 | d_rise, point 0 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 274513 | 1.16 | d_rise, point 0 | no |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 251852 | 1.48 | d_rise, point 0 | no |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 240414 | 1.23 | d_rise, point 0 | no |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 595659 | 0.427 | d_rise, point 0 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 408125 | 0.384 | d_rise, point 0 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 337969 | 0.594 | e_t.rise, point 0 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 314987 | 0.757 | e_t.rise, point 0 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 304156 | 0.619 | e_t.rise, point 0 | yes, chosen |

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
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 23828 | 0.161 | q_clock, point 2 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 20015 | 0.172 | q_clock, point 3 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 17701 | 0.194 | q_clock, point 3 | yes |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 16969 | 0.134 | q_data, point 7 | yes |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 16701 | 0.218 | q_clock, point 3 | yes, chosen |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 32209 | 0.162 | q_clock, point 2 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 28085 | 0.162 | q_clock, point 2 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 25974 | 0.161 | q_clock, point 2 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 25550 | 0.24 | q_clock, point 1 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 24989 | 0.164 | q_clock, point 2 | yes |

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
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 54984 | 0.0776 | rise, point 0 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 38610 | 0.0824 | rise, point 0 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 32044 | 0.092 | rise, point 0 | yes |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 30004 | 0.102 | rise, point 0 | yes |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 28947 | 0.106 | rise, point 0 | yes, chosen |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 65009 | 0.0728 | rise, point 0 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 48961 | 0.0823 | rise, point 0 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 42470 | 0.0776 | rise, point 0 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 40480 | 0.0824 | rise, point 0 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 39502 | 0.0876 | rise, point 0 | yes |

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
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 21123 | 0.143 | clock_rise, point 0 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 14896 | 0.232 | clock_rise, point 0 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 12415 | 0.253 | clock_rise, point 0 | yes |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 11715 | 1.05 | clock_rise, point 0 | no |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 11324 | 0.548 | clock_rise, point 0 | yes, chosen |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 24900 | 0.148 | clock_rise, point 0 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 18952 | 0.15 | clock_rise, point 0 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 16519 | 0.602 | clock_rise, point 0 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 15769 | 0.94 | clock_rise, point 0 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 15351 | 0.251 | clock_rise, point 0 | yes |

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
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 301557 | 0.119 | first, point 2 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 216618 | 0.113 | first, point 2 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 183133 | 0.116 | first, point 2 | yes |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 172715 | 0.117 | first, point 2 | yes |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 167630 | 0.166 | first, point 3 | yes |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 362245 | 0.119 | first, point 2 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 278891 | 0.119 | first, point 2 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 245997 | 0.12 | first, point 2 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 235825 | 0.128 | first, point 2 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 230950 | 0.132 | first, point 2 | yes |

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
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 23546 | 0.0196 | power, point 0 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 20278 | 0.0196 | power, point 0 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 18236 | 0.0202 | power, point 0 | yes |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 17827 | 0.0202 | power, point 0 | yes |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 17827 | 0.0202 | power, point 0 | yes |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 31930 | 0.0196 | power, point 0 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 28936 | 0.0196 | power, point 0 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 27305 | 0.0202 | power, point 0 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 26621 | 0.0202 | power, point 0 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 26621 | 0.0202 | power, point 0 | yes |

## register

The reference runs 124518 time points. The next cheaper candidate (1/4 of the ramp, at most 5 ps, error control ngspice's defaults) misses on data fall, point 0 at 3.68 times its bound.

| fraction of the ramp | ceiling (ps) | error control | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|---|
| 1/16 | 1 | ngspice's defaults | 124518 | 0 | power, point 0 | yes |
| 1/16 | 2 | ngspice's defaults | 99718 | 0.0849 | data fall, point 0 | yes |
| 1/16 | 5 | ngspice's defaults | 99718 | 0.0849 | data fall, point 0 | yes |
| 1/16 | 10 | ngspice's defaults | 99718 | 0.0849 | data fall, point 0 | yes |
| 1/16 | 20 | ngspice's defaults | 99718 | 0.0849 | data fall, point 0 | yes |
| 1/16 | 50 | ngspice's defaults | 99718 | 0.0849 | data fall, point 0 | yes |
| 1/8 | 1 | ngspice's defaults | 124518 | 0 | power, point 0 | yes |
| 1/8 | 2 | ngspice's defaults | 62518 | 0.468 | data fall, point 0 | yes |
| 1/8 | 5 | ngspice's defaults | 50118 | 0.844 | data fall, point 0 | yes |
| 1/8 | 10 | ngspice's defaults | 50118 | 0.844 | data fall, point 0 | yes |
| 1/8 | 20 | ngspice's defaults | 50118 | 0.844 | data fall, point 0 | yes |
| 1/8 | 50 | ngspice's defaults | 50118 | 0.844 | data fall, point 0 | yes, chosen |
| 1/4 | 1 | ngspice's defaults | 124518 | 0 | power, point 0 | yes |
| 1/4 | 2 | ngspice's defaults | 62518 | 0.468 | data fall, point 0 | yes |
| 1/4 | 5 | ngspice's defaults | 25318 | 3.68 | data fall, point 0 | no |
| 1/4 | 10 | ngspice's defaults | 25318 | 3.68 | data fall, point 0 | no |
| 1/4 | 20 | ngspice's defaults | 25318 | 3.68 | data fall, point 0 | no |
| 1/4 | 50 | ngspice's defaults | 25318 | 3.68 | data fall, point 0 | no |
| 1 | 1 | ngspice's defaults | 124518 | 0 | power, point 0 | yes |
| 1 | 2 | ngspice's defaults | 62518 | 0.468 | data fall, point 0 | yes |
| 1 | 5 | ngspice's defaults | 25318 | 3.68 | data fall, point 0 | no |
| 1 | 10 | ngspice's defaults | 12918 | 13.2 | data fall, point 0 | no |
| 1 | 20 | ngspice's defaults | 6718 | 17.4 | data fall, point 0 | no |
| 1 | 50 | ngspice's defaults | 6718 | 17.4 | data fall, point 0 | no |
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 91424 | 0.148 | data fall, point 0 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 87964 | 0.149 | data fall, point 0 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 87964 | 0.149 | data fall, point 0 | yes |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 87964 | 0.149 | data fall, point 0 | yes |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 87964 | 0.149 | data fall, point 0 | yes |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 140283 | 0.155 | data fall, point 0 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 137111 | 0.154 | data fall, point 0 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 137111 | 0.154 | data fall, point 0 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 137111 | 0.154 | data fall, point 0 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 137111 | 0.154 | data fall, point 0 | yes |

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
| 1 | 10 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 40368 | 0.145 | CK fall, point 0 | yes |
| 1 | 20 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 40421 | 0.177 | D fall, point 0 | yes |
| 1 | 50 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 40421 | 0.177 | D fall, point 0 | yes |
| 1 | 100 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 40421 | 0.177 | D fall, point 0 | yes |
| 1 | 200 | reltol 0.0001, chgtol 1e-19 C, trtol 1 | 40421 | 0.177 | D fall, point 0 | yes |
| 1 | 10 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 60418 | 0.17 | CK fall, point 0 | yes |
| 1 | 20 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 60442 | 0.171 | D fall, point 0 | yes |
| 1 | 50 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 60442 | 0.171 | D fall, point 0 | yes |
| 1 | 100 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 60442 | 0.171 | D fall, point 0 | yes |
| 1 | 200 | reltol 3e-05, chgtol 1e-19 C, trtol 1 | 60442 | 0.171 | D fall, point 0 | yes |

# Transient step study of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80

Made by `zeflop step-study --jobs 6 --report reports/step_study.md` at commit 999fded. Every figure below is from that run.

Each bench runs its study points at a reference cap of 1 ps on the transient step and at every candidate setting, where a setting caps the step at a fraction of the bench's input ramp (its 0 to 100% time) and at most at a ceiling. A candidate passes when every delay and slew stays within 0.1 ps or 0.1% of the reference, whichever is larger, and every event energy (or charge) within 0.2%. The bench takes the passing candidate with the fewest time points over its study points, and decks/steps.toml holds the choice. The arc bench's study points are both ends of the slew and load axes and the middle of both; the held, data-while-low and history benches run at the fastest slew with the smallest load, the slowest with the largest and the middle of both. The worst error is the largest over every figure, as a share of its bound (1 is the bound).

## arc

The reference runs 1080820 time points. No candidate cheaper than the reference met every bound, so the bench runs at the reference's cap. The next cheaper candidate (1/32 of the ramp, at most 5 ps) misses on fall_transition, point 0 at 3.17 times its bound.

| fraction of the ramp | ceiling (ps) | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|
| 1/32 | 1 | 1478260 | 0.393 | d_rise, point 0 | yes |
| 1/32 | 2 | 1154260 | 0.633 | fall_transition, point 0 | yes |
| 1/32 | 5 | 959860 | 3.17 | fall_transition, point 0 | no |
| 1/32 | 10 | 907318 | 21 | fall_transition, point 0 | no |
| 1/32 | 20 | 885718 | 77.2 | fall_transition, point 0 | no |
| 1/32 | 50 | 872758 | 218 | rise_transition, point 0 | no |
| 1/16 | 1 | 1080820 | 0 | cell_rise, point 0 | yes |
| 1/16 | 2 | 739540 | 1.45 | d_rise, point 0 | no |
| 1/16 | 5 | 545140 | 3.17 | fall_transition, point 0 | no |
| 1/16 | 10 | 480340 | 21 | fall_transition, point 0 | no |
| 1/16 | 20 | 454069 | 77.2 | fall_transition, point 0 | no |
| 1/16 | 50 | 441109 | 218 | rise_transition, point 0 | no |
| 1/8 | 1 | 1080820 | 0 | cell_rise, point 0 | yes |
| 1/8 | 2 | 540820 | 27.7 | d_rise, point 0 | no |
| 1/8 | 5 | 337780 | 28.9 | d_rise, point 0 | no |
| 1/8 | 10 | 272980 | 28.9 | d_rise, point 0 | no |
| 1/8 | 20 | 240580 | 117 | d_rise, point 0 | no |
| 1/8 | 50 | 225298 | 218 | rise_transition, point 0 | no |
| 1/4 | 1 | 1080820 | 0 | cell_rise, point 0 | yes |
| 1/4 | 2 | 540820 | 27.7 | d_rise, point 0 | no |
| 1/4 | 5 | 234100 | 52.1 | d_rise, point 0 | no |
| 1/4 | 10 | 169300 | 52.1 | d_rise, point 0 | no |
| 1/4 | 20 | 136900 | 117 | d_rise, point 0 | no |
| 1/4 | 50 | 117460 | 356 | d_rise, point 0 | no |
| 1 | 1 | 1080820 | 0 | cell_rise, point 0 | yes, chosen |
| 1 | 2 | 540820 | 27.7 | d_rise, point 0 | no |
| 1 | 5 | 216820 | 34.7 | d_rise, point 0 | no |
| 1 | 10 | 108820 | 60.2 | d_rise, point 0 | no |
| 1 | 20 | 59140 | 172 | d_rise, point 0 | no |
| 1 | 50 | 39700 | 356 | d_rise, point 0 | no |

## capacitance

The reference runs 97888 time points. The next cheaper candidate (1/32 of the ramp, at most 10 ps) misses on q_clock, point 1 at 1.22 times its bound.

| fraction of the ramp | ceiling (ps) | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|
| 1/32 | 1 | 97888 | 0 | q_clock, point 0 | yes |
| 1/32 | 2 | 49072 | 0.207 | q_clock, point 0 | yes |
| 1/32 | 5 | 19784 | 0.806 | q_clock, point 1 | yes |
| 1/32 | 10 | 15568 | 1.22 | q_clock, point 1 | no |
| 1/32 | 20 | 15568 | 1.22 | q_clock, point 1 | no |
| 1/32 | 50 | 15568 | 1.22 | q_clock, point 1 | no |
| 1/16 | 1 | 97888 | 0 | q_clock, point 0 | yes |
| 1/16 | 2 | 49072 | 0.207 | q_clock, point 0 | yes |
| 1/16 | 5 | 19784 | 0.806 | q_clock, point 1 | yes |
| 1/16 | 10 | 10016 | 2.09 | q_data, point 7 | no |
| 1/16 | 20 | 7920 | 2.25 | q_data, point 7 | no |
| 1/16 | 50 | 7920 | 2.25 | q_data, point 7 | no |
| 1/8 | 1 | 97888 | 0 | q_clock, point 0 | yes |
| 1/8 | 2 | 49072 | 0.207 | q_clock, point 0 | yes |
| 1/8 | 5 | 19784 | 0.806 | q_clock, point 1 | yes |
| 1/8 | 10 | 10016 | 2.09 | q_data, point 7 | no |
| 1/8 | 20 | 5136 | 9.65 | q_data, point 4 | no |
| 1/8 | 50 | 4080 | 6.51 | q_data, point 7 | no |
| 1/4 | 1 | 97888 | 0 | q_clock, point 0 | yes |
| 1/4 | 2 | 49072 | 0.207 | q_clock, point 0 | yes |
| 1/4 | 5 | 19784 | 0.806 | q_clock, point 1 | yes |
| 1/4 | 10 | 10016 | 2.09 | q_data, point 7 | no |
| 1/4 | 20 | 5136 | 9.65 | q_data, point 4 | no |
| 1/4 | 50 | 2208 | 12 | q_data, point 5 | no |
| 1 | 1 | 97888 | 0 | q_clock, point 0 | yes |
| 1 | 2 | 49072 | 0.207 | q_clock, point 0 | yes |
| 1 | 5 | 19784 | 0.806 | q_clock, point 1 | yes, chosen |
| 1 | 10 | 10016 | 2.09 | q_data, point 7 | no |
| 1 | 20 | 5136 | 9.65 | q_data, point 4 | no |
| 1 | 50 | 2208 | 12 | q_data, point 5 | no |

## held

The reference runs 384300 time points. The next cheaper candidate (1/8 of the ramp, at most 20 ps) misses on rise, point 0 at 2.08 times its bound.

| fraction of the ramp | ceiling (ps) | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|
| 1/32 | 1 | 502060 | 0.0355 | rise, point 1 | yes |
| 1/32 | 2 | 374060 | 0.0355 | rise, point 1 | yes |
| 1/32 | 5 | 297260 | 0.0679 | rise, point 0 | yes |
| 1/32 | 10 | 278924 | 0.177 | rise, point 1 | yes |
| 1/32 | 20 | 272524 | 0.404 | fall, point 1 | yes |
| 1/32 | 50 | 268684 | 5.22 | fall, point 1 | no |
| 1/16 | 1 | 384300 | 0 | rise, point 0 | yes |
| 1/16 | 2 | 251180 | 0.0999 | rise, point 1 | yes |
| 1/16 | 5 | 174380 | 0.0999 | rise, point 1 | yes |
| 1/16 | 10 | 148780 | 1.12 | rise, point 1 | no |
| 1/16 | 20 | 139612 | 1.69 | rise, point 1 | no |
| 1/16 | 50 | 135772 | 5.22 | fall, point 1 | no |
| 1/8 | 1 | 384300 | 0 | rise, point 0 | yes |
| 1/8 | 2 | 192300 | 0.0605 | rise, point 0 | yes |
| 1/8 | 5 | 112940 | 0.0679 | rise, point 0 | yes |
| 1/8 | 10 | 87340 | 1.12 | rise, point 1 | no |
| 1/8 | 20 | 74540 | 2.08 | rise, point 0 | no |
| 1/8 | 50 | 69324 | 5.22 | fall, point 1 | no |
| 1/4 | 1 | 384300 | 0 | rise, point 0 | yes |
| 1/4 | 2 | 192300 | 0.0605 | rise, point 0 | yes |
| 1/4 | 5 | 82220 | 0.837 | fall, point 0 | yes |
| 1/4 | 10 | 56620 | 1.12 | rise, point 1 | no |
| 1/4 | 20 | 43820 | 2.08 | rise, point 0 | no |
| 1/4 | 50 | 36140 | 7.75 | rise, point 1 | no |
| 1 | 1 | 384300 | 0 | rise, point 0 | yes |
| 1 | 2 | 192300 | 0.0605 | rise, point 0 | yes |
| 1 | 5 | 77100 | 0.11 | rise, point 1 | yes, chosen |
| 1 | 10 | 38700 | 1.12 | rise, point 1 | no |
| 1 | 20 | 20780 | 3.39 | rise, point 1 | no |
| 1 | 50 | 13100 | 7.75 | rise, point 1 | no |

## data_low

The reference runs 144114 time points. The next cheaper candidate (1/4 of the ramp, at most 20 ps) misses on data, point 0 at 4.04 times its bound.

| fraction of the ramp | ceiling (ps) | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|
| 1/32 | 1 | 188274 | 0.0615 | data, point 0 | yes |
| 1/32 | 2 | 140274 | 0.0615 | data, point 0 | yes |
| 1/32 | 5 | 111474 | 0.136 | data, point 0 | yes |
| 1/32 | 10 | 104598 | 0.284 | data, point 0 | yes |
| 1/32 | 20 | 102198 | 1.09 | data, point 0 | no |
| 1/32 | 50 | 100758 | 5.85 | next_fall, point 0 | no |
| 1/16 | 1 | 144114 | 0 | clock_fall, point 0 | yes |
| 1/16 | 2 | 94194 | 0.0493 | clock_rise, point 0 | yes |
| 1/16 | 5 | 65394 | 0.136 | data, point 0 | yes |
| 1/16 | 10 | 55794 | 0.48 | clock_rise, point 0 | yes |
| 1/16 | 20 | 52356 | 2.75 | data, point 0 | no |
| 1/16 | 50 | 50916 | 5.85 | next_fall, point 0 | no |
| 1/8 | 1 | 144114 | 0 | clock_fall, point 0 | yes |
| 1/8 | 2 | 72114 | 0.479 | data, point 0 | yes |
| 1/8 | 5 | 42354 | 0.539 | data, point 0 | yes |
| 1/8 | 10 | 32754 | 0.539 | data, point 0 | yes |
| 1/8 | 20 | 27954 | 4.04 | data, point 0 | no |
| 1/8 | 50 | 25998 | 5.85 | next_fall, point 0 | no |
| 1/4 | 1 | 144114 | 0 | clock_fall, point 0 | yes |
| 1/4 | 2 | 72114 | 0.479 | data, point 0 | yes |
| 1/4 | 5 | 30834 | 0.799 | clock_fall, point 0 | yes |
| 1/4 | 10 | 21234 | 0.799 | clock_fall, point 0 | yes, chosen |
| 1/4 | 20 | 16434 | 4.04 | data, point 0 | no |
| 1/4 | 50 | 13554 | 14.6 | data, point 0 | no |
| 1 | 1 | 144114 | 0 | clock_fall, point 0 | yes |
| 1 | 2 | 72114 | 0.479 | data, point 0 | yes |
| 1 | 5 | 28914 | 0.942 | clock_rise, point 0 | yes |
| 1 | 10 | 14514 | 1.97 | clock_rise, point 0 | no |
| 1 | 20 | 7794 | 5.25 | clock_rise, point 0 | no |
| 1 | 50 | 4914 | 14.6 | data, point 0 | no |

## history

The reference runs 2017680 time points. The next cheaper candidate (1 of the ramp, at most 50 ps) misses on first, point 2 at 11 times its bound.

| fraction of the ramp | ceiling (ps) | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|
| 1/32 | 1 | 2635920 | 0.0727 | first, point 2 | yes |
| 1/32 | 2 | 1963920 | 0.0823 | first, point 2 | yes |
| 1/32 | 5 | 1560720 | 0.121 | first, point 2 | yes |
| 1/32 | 10 | 1464456 | 0.14 | first, point 2 | yes |
| 1/32 | 20 | 1430856 | 0.782 | first, point 2 | yes |
| 1/32 | 50 | 1410696 | 11 | first, point 2 | no |
| 1/16 | 1 | 2017680 | 0 | first, point 0 | yes |
| 1/16 | 2 | 1318800 | 0.0823 | first, point 2 | yes |
| 1/16 | 5 | 915600 | 0.121 | first, point 2 | yes |
| 1/16 | 10 | 781200 | 0.189 | first, point 3 | yes |
| 1/16 | 20 | 733076 | 0.782 | first, point 2 | yes |
| 1/16 | 50 | 712916 | 11 | first, point 2 | no |
| 1/8 | 1 | 2017680 | 0 | first, point 0 | yes |
| 1/8 | 2 | 1009680 | 0.0823 | first, point 2 | yes |
| 1/8 | 5 | 593040 | 0.121 | first, point 2 | yes |
| 1/8 | 10 | 458640 | 0.189 | first, point 3 | yes |
| 1/8 | 20 | 391440 | 0.996 | last, point 1 | yes |
| 1/8 | 50 | 364056 | 11 | first, point 2 | no |
| 1/4 | 1 | 2017680 | 0 | first, point 0 | yes |
| 1/4 | 2 | 1009680 | 0.0823 | first, point 2 | yes |
| 1/4 | 5 | 431760 | 0.837 | last, point 1 | yes |
| 1/4 | 10 | 297360 | 0.837 | last, point 1 | yes |
| 1/4 | 20 | 230160 | 0.996 | last, point 1 | yes |
| 1/4 | 50 | 189840 | 11 | first, point 2 | no |
| 1 | 1 | 2017680 | 0 | first, point 0 | yes |
| 1 | 2 | 1009680 | 0.0823 | first, point 2 | yes |
| 1 | 5 | 404880 | 0.121 | first, point 2 | yes |
| 1 | 10 | 203280 | 0.647 | first, point 1 | yes |
| 1 | 20 | 109200 | 0.996 | last, point 1 | yes, chosen |
| 1 | 50 | 68880 | 11 | first, point 2 | no |

## leakage

The reference runs 80256 time points.

| fraction of the ramp | ceiling (ps) | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|
| 1/32 | 1 | 80256 | 0 | power, point 0 | yes |
| 1/32 | 2 | 40256 | 0 | power, point 0 | yes |
| 1/32 | 5 | 25856 | 0 | power, point 0 | yes |
| 1/32 | 10 | 25856 | 0 | power, point 0 | yes |
| 1/32 | 20 | 25856 | 0 | power, point 0 | yes |
| 1/32 | 50 | 25856 | 0 | power, point 0 | yes |
| 1/16 | 1 | 80256 | 0 | power, point 0 | yes |
| 1/16 | 2 | 40256 | 0 | power, point 0 | yes |
| 1/16 | 5 | 16256 | 0 | power, point 0 | yes |
| 1/16 | 10 | 13056 | 0.000728 | power, point 4 | yes |
| 1/16 | 20 | 13056 | 0.000728 | power, point 4 | yes |
| 1/16 | 50 | 13056 | 0.000728 | power, point 4 | yes |
| 1/8 | 1 | 80256 | 0 | power, point 0 | yes |
| 1/8 | 2 | 40256 | 0 | power, point 0 | yes |
| 1/8 | 5 | 16256 | 0 | power, point 0 | yes |
| 1/8 | 10 | 8256 | 0.00327 | power, point 0 | yes |
| 1/8 | 20 | 6656 | 0 | power, point 0 | yes |
| 1/8 | 50 | 6656 | 0 | power, point 0 | yes |
| 1/4 | 1 | 80256 | 0 | power, point 0 | yes |
| 1/4 | 2 | 40256 | 0 | power, point 0 | yes |
| 1/4 | 5 | 16256 | 0 | power, point 0 | yes |
| 1/4 | 10 | 8256 | 0.00327 | power, point 0 | yes |
| 1/4 | 20 | 4256 | 0.00599 | power, point 0 | yes |
| 1/4 | 50 | 3456 | 0.000728 | power, point 4 | yes |
| 1 | 1 | 80256 | 0 | power, point 0 | yes |
| 1 | 2 | 40256 | 0 | power, point 0 | yes |
| 1 | 5 | 16256 | 0 | power, point 0 | yes |
| 1 | 10 | 8256 | 0.00327 | power, point 0 | yes |
| 1 | 20 | 4256 | 0.00599 | power, point 0 | yes |
| 1 | 50 | 1856 | 0.00599 | power, point 0 | yes, chosen |

## register

The reference runs 124518 time points. The next cheaper candidate (1/4 of the ramp, at most 5 ps) misses on data fall, point 0 at 3.68 times its bound.

| fraction of the ramp | ceiling (ps) | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|
| 1/32 | 1 | 198918 | 0.104 | data fall, point 0 | yes |
| 1/32 | 2 | 198918 | 0.104 | data fall, point 0 | yes |
| 1/32 | 5 | 198918 | 0.104 | data fall, point 0 | yes |
| 1/32 | 10 | 198918 | 0.104 | data fall, point 0 | yes |
| 1/32 | 20 | 198918 | 0.104 | data fall, point 0 | yes |
| 1/32 | 50 | 198918 | 0.104 | data fall, point 0 | yes |
| 1/16 | 1 | 124518 | 0 | power, point 0 | yes |
| 1/16 | 2 | 99718 | 0.0849 | data fall, point 0 | yes |
| 1/16 | 5 | 99718 | 0.0849 | data fall, point 0 | yes |
| 1/16 | 10 | 99718 | 0.0849 | data fall, point 0 | yes |
| 1/16 | 20 | 99718 | 0.0849 | data fall, point 0 | yes |
| 1/16 | 50 | 99718 | 0.0849 | data fall, point 0 | yes |
| 1/8 | 1 | 124518 | 0 | power, point 0 | yes |
| 1/8 | 2 | 62518 | 0.468 | data fall, point 0 | yes |
| 1/8 | 5 | 50118 | 0.844 | data fall, point 0 | yes |
| 1/8 | 10 | 50118 | 0.844 | data fall, point 0 | yes |
| 1/8 | 20 | 50118 | 0.844 | data fall, point 0 | yes |
| 1/8 | 50 | 50118 | 0.844 | data fall, point 0 | yes, chosen |
| 1/4 | 1 | 124518 | 0 | power, point 0 | yes |
| 1/4 | 2 | 62518 | 0.468 | data fall, point 0 | yes |
| 1/4 | 5 | 25318 | 3.68 | data fall, point 0 | no |
| 1/4 | 10 | 25318 | 3.68 | data fall, point 0 | no |
| 1/4 | 20 | 25318 | 3.68 | data fall, point 0 | no |
| 1/4 | 50 | 25318 | 3.68 | data fall, point 0 | no |
| 1 | 1 | 124518 | 0 | power, point 0 | yes |
| 1 | 2 | 62518 | 0.468 | data fall, point 0 | yes |
| 1 | 5 | 25318 | 3.68 | data fall, point 0 | no |
| 1 | 10 | 12918 | 13.2 | data fall, point 0 | no |
| 1 | 20 | 6718 | 17.4 | data fall, point 0 | no |
| 1 | 50 | 6718 | 17.4 | data fall, point 0 | no |

## thesis

The reference runs 22260 time points. The next cheaper candidate (1/8 of the ramp, at most 5 ps) misses on D fall, point 0 at 1.15 times its bound.

| fraction of the ramp | ceiling (ps) | time points | worst error (share of bound) | worst figure | passes |
|---|---|---|---|---|---|
| 1/32 | 1 | 35460 | 0.167 | D fall, point 0 | yes |
| 1/32 | 2 | 35460 | 0.167 | D fall, point 0 | yes |
| 1/32 | 5 | 35460 | 0.167 | D fall, point 0 | yes |
| 1/32 | 10 | 35460 | 0.167 | D fall, point 0 | yes |
| 1/32 | 20 | 35460 | 0.167 | D fall, point 0 | yes |
| 1/32 | 50 | 35460 | 0.167 | D fall, point 0 | yes |
| 1/16 | 1 | 22260 | 0 | power, point 0 | yes |
| 1/16 | 2 | 17860 | 0.0659 | CK fall, point 0 | yes |
| 1/16 | 5 | 17860 | 0.0659 | CK fall, point 0 | yes |
| 1/16 | 10 | 17860 | 0.0659 | CK fall, point 0 | yes |
| 1/16 | 20 | 17860 | 0.0659 | CK fall, point 0 | yes |
| 1/16 | 50 | 17860 | 0.0659 | CK fall, point 0 | yes |
| 1/8 | 1 | 22260 | 0 | power, point 0 | yes |
| 1/8 | 2 | 11260 | 0.368 | D fall, point 0 | yes |
| 1/8 | 5 | 9060 | 1.15 | D fall, point 0 | no |
| 1/8 | 10 | 9060 | 1.15 | D fall, point 0 | no |
| 1/8 | 20 | 9060 | 1.15 | D fall, point 0 | no |
| 1/8 | 50 | 9060 | 1.15 | D fall, point 0 | no |
| 1/4 | 1 | 22260 | 0 | power, point 0 | yes |
| 1/4 | 2 | 11260 | 0.368 | D fall, point 0 | yes |
| 1/4 | 5 | 4660 | 2.24 | CK fall, point 0 | no |
| 1/4 | 10 | 4660 | 2.24 | CK fall, point 0 | no |
| 1/4 | 20 | 4660 | 2.24 | CK fall, point 0 | no |
| 1/4 | 50 | 4660 | 2.24 | CK fall, point 0 | no |
| 1 | 1 | 22260 | 0 | power, point 0 | yes |
| 1 | 2 | 11260 | 0.368 | D fall, point 0 | yes, chosen |
| 1 | 5 | 4660 | 2.24 | CK fall, point 0 | no |
| 1 | 10 | 2460 | 17.6 | D fall, point 0 | no |
| 1 | 20 | 1360 | 65.1 | D fall, point 0 | no |
| 1 | 50 | 1360 | 65.1 | D fall, point 0 | no |

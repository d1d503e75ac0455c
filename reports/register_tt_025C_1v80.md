# 4-bit register of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80

Made by `zeflop register --lib build/liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib --corner tt_025C_1v80 --jobs 3 --report reports/register_tt_025C_1v80.md` at commit 7efc123. Every figure below is from that run.

The register is four extracted sky130_fd_sc_hd__dfxtp_1 in a chain (FF0.Q to FF1.D and so on), each on its own supply source at the corner's 1.80 V, so that each flop's supply current is measured alone. An ideal clock source drives the CK pins through two kit sky130_fd_sc_hd__inv_1 (extracted netlist), an ideal pattern source drives FF0.D through a third, and a fourth hangs at the end of FF3.Q's net as its load. The drivers and the load inverter share a supply of their own, also at 1.80 V. ngspice power is each flop's supply current times VDD, averaged over whole pattern repeats and summed over the four flops.

OpenSTA reads one Liberty, the one under test (build/liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib, library zeflop_sky130_fd_sc_hd__dfxtp_1_extracted_tt_025C_1v80), and a gate-level netlist of the four flops alone, in which FF3.Q's net q3 ends at an output port. Its clock is ideal and D comes from an input port wired to FF0.D, so the netlist leaves out the clock inverters and the data driver. The slews that ngspice measures at the flop pins are given to OpenSTA, the CK slews through set_clock_transition and D's through set_input_transition. The load inverter is given as set_load -pin_load on the port q3, at its input capacitance measured in the same run (2.4238 fF at 100%, below).

## Bench

| choice | value | reason |
|---|---|---|
| clock period | 4 ns | the same at every corner. Every edge's supply current settles within its half period, as in the arc bench's event windows. The largest flop supply current in the last 0.1 ns of a half period is 13.7 nA, 0.115% of the largest flop's mean current. |
| data phase | FF0.D moves 1364 ps after CK at FF0 | D changes while CK is high, at least an eighth of a period from either CK rise at FF0, as the chain's own D pins do (FF1.D moves 363 to 370 ps after CK at FF0) |
| patterns | D changes on one cycle in eight (12.5%) and on every cycle (100%) | the two data activities of the power gate |
| flush | D holds 0 for the first 6 edges | every flop holds a defined value before the pattern starts |
| window | 16 periods from a quarter period before edge 14 | whole pattern repeats (at 12.5% two repeats of eight cycles, one rise and one fall of every D), after FF3 has toggled in the pattern |
| transient step | at most 2.5 ps, ngspice's defaults | the step study's setting of the register bench in decks/steps.toml |

Q of every flop is read back just before every edge from edge 4 on (104 samples a run), and every sample lies within 10% of the rail that the pattern names.

### Nets and parasitics

The SPEF that OpenSTA reads and the deck's resistors and capacitors are written from one table of nets. The load inverter's output net is in the deck alone, and in the deck its A pin hangs from q3's port node through a zero-volt source, vload.

| net | driver | loads | wire capacitance (fF) | resistors (ohm) | read by |
|---|---|---|---|---|---|
| clk | clk | ff0:CLK, ff1:CLK, ff2:CLK, ff3:CLK | 8 | 25, 10, 25, 10, 25, 10, 25, 10 | ngspice and OpenSTA |
| d | d | ff0:D | 1 | 10, 10 | ngspice and OpenSTA |
| q0 | ff0:Q | ff1:D | 1.5 | 10, 10, 10 | ngspice and OpenSTA |
| q1 | ff1:Q | ff2:D | 1.5 | 10, 10, 10 | ngspice and OpenSTA |
| q2 | ff2:Q | ff3:D | 1.5 | 10, 10, 10 | ngspice and OpenSTA |
| q3 | ff3:Q | q3 | 1.5 | 10, 10, 10 | ngspice and OpenSTA |
| q_bar | load:Y | q_bar | 0.5 | 10, 10 | ngspice |

### Load on FF3.Q

The load inverter's input capacitance is the charge through vload over a Q3 rise divided by the supply. The charge is integrated from a quarter period before the first edge in the power window that makes Q3 rise to a quarter period before the next edge, so Q3 is settled at both ends. Each pattern's OpenSTA session takes its own run's figure, and report_net must give q3 a total capacitance of its SPEF wire capacitance and that pin load.

| pattern | window (ns) | charge (fC) | capacitance (fF) | set_load -pin_load (library units) | q3 wire (fF) | q3 total in report_net (fF) |
|---|---|---|---|---|---|---|
| 12.5% | 103 to 107 | 4.3625 | 2.4236 | 0.0024236 | 1.5 | 3.9236 |
| 100% | 63 to 67 | 4.3629 | 2.4238 | 0.00242383889 | 1.5 | 3.9238 |

## Power

OpenSTA's figures are the sum of the four flops' report_power, with set_power_activity on the data input at 0.125 and 1.0 transitions per clock period.

| pattern | ngspice (uW) | OpenSTA internal (uW) | switching (uW) | leakage (pW) | OpenSTA total (uW) | error | gate (10%) |
|---|---|---|---|---|---|---|---|
| 12.5% | 46.731 | 46.109 | 0.704 | 61.06 | 46.814 | +0.18% | pass |
| 100% | 85.491 | 80.032 | 5.634 | 61.06 | 85.667 | +0.21% | pass |

Per flop, in uW:

| pattern | FF0 ngspice | FF0 OpenSTA | FF1 ngspice | FF1 OpenSTA | FF2 ngspice | FF2 OpenSTA | FF3 ngspice | FF3 OpenSTA |
|---|---|---|---|---|---|---|---|---|
| 12.5% | 11.677 | 11.697 | 11.674 | 11.695 | 11.674 | 11.695 | 11.705 | 11.726 |
| 100% | 21.324 | 21.366 | 21.306 | 21.351 | 21.306 | 21.351 | 21.556 | 21.599 |

## Arrivals

CK at the launching flop's pin to D at the next flop, both at 50%, from the 100% run. OpenSTA's clock is ideal, so its arrival at D is the launching flop's CK-to-Q delay and the Q net's wire delay. The SDF is written by the OpenSTA session that read the SPEF and read back by a second session without it.

| path | ngspice (ps) | OpenSTA with SPEF (ps) | error | gate (10%) | OpenSTA from SDF (ps) | SDF less SPEF (ps) |
|---|---|---|---|---|---|---|
| FF1.D, rise | 363.26 | 355.87 | -2.03% | pass | 355.871 | -0.0010 |
| FF1.D, fall | 369.93 | 361.86 | -2.18% | pass | 361.861 | 0.0000 |
| FF2.D, rise | 363.28 | 355.87 | -2.04% | pass | 355.871 | -0.0010 |
| FF2.D, fall | 370.00 | 361.86 | -2.20% | pass | 361.861 | 0.0000 |
| FF3.D, rise | 363.30 | 355.87 | -2.04% | pass | 355.871 | -0.0010 |
| FF3.D, fall | 370.01 | 361.86 | -2.20% | pass | 361.861 | 0.0000 |

The worst is FF3.D, fall, -2.20% from ngspice. The Q nets' wire delay in OpenSTA's timed paths is 0.078 ps, from the SPEF, and OpenSTA finds 0 drivers without parasitics. The 12.5% run gives arrivals within 0.26 ps of the 100% run.

## Slews given to OpenSTA

Slews are 20% to 80% times, which is what the Liberty's transition means with its 20/80 thresholds. The CK slew given is the mean over the four CK pins.

| pattern | CK rise (ps) | CK fall (ps) | CK spread over the pins (ps) | D rise at FF0 (ps) | D fall at FF0 (ps) |
|---|---|---|---|---|---|
| 12.5% | 190.25 | 71.76 | 0.257 | 45.70 | 16.75 |
| 100% | 189.80 | 71.76 | 0.254 | 45.70 | 16.75 |

## Hand calculation at 100%

Each flop's OpenSTA power is rebuilt from the Liberty tables with OpenSTA's own slews and loads. The CK internal power is the held and toggling groups' rise table at the CK rise slew and fall table at the CK fall slew, averaged, each group weighted by the probability of its when string (one half each), times two transitions per period. The Q arc's rise table is read at the CK rise slew and its fall table at the CK fall slew, both at the Q net's load, averaged and taken once per Q transition. D's tables are read at D's own rise and fall slews. Switching is CL VDD^2 / 2 per transition of Q, and leakage is the mean of the eight states, each of which has probability one eighth. Tables are interpolated linearly in each axis and extrapolated from the last interval, as OpenSTA does.

| flop | D slews (ps) | Q load (fF) | CK (uW) | Q arc (uW) | D (uW) | internal, hand / OpenSTA (uW) | error | switching, hand / OpenSTA (uW) | error | leakage, hand / OpenSTA (pW) | error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff0 | 45.77 / 16.81 | 3.3295 | 10.3161 | 9.0592 | 0.6424 | 20.0178 / 20.0178 | -0.0000% | 1.3484 / 1.3484 | -0.0000% | 15.2653 / 15.2653 | -0.0000% |
| ff1 | 50.92 / 28.94 | 3.3295 | 10.3161 | 9.0592 | 0.6271 | 20.0025 / 20.0025 | -0.0000% | 1.3484 / 1.3484 | -0.0000% | 15.2653 / 15.2653 | -0.0000% |
| ff2 | 50.92 / 28.94 | 3.3295 | 10.3161 | 9.0592 | 0.6271 | 20.0025 / 20.0025 | -0.0000% | 1.3484 / 1.3484 | -0.0000% | 15.2653 / 15.2653 | -0.0000% |
| ff3 | 50.92 / 28.94 | 3.9238 | 10.3161 | 9.0665 | 0.6271 | 20.0098 / 20.0098 | +0.0000% | 1.5892 / 1.5892 | +0.0000% | 15.2653 / 15.2653 | -0.0000% |

The CK slews are those set on the clock (189.80 ps rise, 71.76 ps fall). A factor of 2 in one activity moves its part by the whole part, so the tolerance must lie below the smallest part's share of its component. That is D internal power, 3.13% of the internal power, so we compare every component within 0.5%. The hand calculation reads OpenSTA's figures to nine digits, so rounding stays far below that.

## OpenSTA conventions

- set_power_activity -activity counts transitions per clock period (of the fastest clock when none is named), so one D change on one cycle in eight is 0.125 and a change on every cycle is 1.0. The duty is the probability of the high level, 0.5 here. A register's Q takes D's activity and duty.
- An input pin's internal power reads each edge's table at the pin's own slew of that edge, averages the two edges and multiplies by the pin's transitions per second and the when string's probability. For a pin on an ideal clock the slew is the clock's set_clock_transition of that edge, not a propagated one.
- An output pin's internal power reads each output edge's table at the related pin's slew of the matching edge for a positive-unate or non-unate arc (the opposite edge for a negative-unate one) and the output's total net capacitance, averages the two edges and multiplies by the output's transitions per second. The Q fall table is therefore read at the CK fall slew, although Q falls on a CK rise.
- The load of the Q arc's power and of switching is the net's pin capacitance plus the SPEF's wire capacitance, with the larger of an input pin's rise and fall capacitance. On q3 the pin capacitance is the pin load set on the port.
- Of two libraries that hold the same cell, the instances link to the one read first, but timing and power use the one read last, and each remap warns about every arc that one cell lacks (the kit's dfxtp_1 has setup, hold and width arcs that the written Liberty lacks). The kit ships typical tables at 1.8 V only, so the check reads no kit Liberty at all, and the load inverter stands in OpenSTA as a pin load on the port.

## Library links

Every session read the Liberty under test alone, library zeflop_sky130_fd_sc_hd__dfxtp_1_extracted_tt_025C_1v80 (build/liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib), and linked every instance to it.

| instance | cell | library | file |
|---|---|---|---|
| ff0 | sky130_fd_sc_hd__dfxtp_1 | zeflop_sky130_fd_sc_hd__dfxtp_1_extracted_tt_025C_1v80 | build/liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib |
| ff1 | sky130_fd_sc_hd__dfxtp_1 | zeflop_sky130_fd_sc_hd__dfxtp_1_extracted_tt_025C_1v80 | build/liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib |
| ff2 | sky130_fd_sc_hd__dfxtp_1 | zeflop_sky130_fd_sc_hd__dfxtp_1_extracted_tt_025C_1v80 | build/liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib |
| ff3 | sky130_fd_sc_hd__dfxtp_1 | zeflop_sky130_fd_sc_hd__dfxtp_1_extracted_tt_025C_1v80 | build/liberty/extracted/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib |

## Benchmark

Figures of the last check whose 2 ngspice tables all started from an empty cache, run with --jobs 8. CPU time is that of the child processes as the operating system counts it.

| figure | value |
|---|---|
| ngspice CPU time (s) | 70.3 |
| OpenSTA CPU time (s) | 0.2 |
| wall time (s) | 93.8 |

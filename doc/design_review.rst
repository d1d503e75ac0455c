Design review findings
======================

The plan had five reviews. The first found ten faults by short ngspice probes, and the second
added three cases found by reading the plan. The third read the plan again after dfxtp_1 landed
(fall history, engine cost and bad input, the register testbench, the DVFS configuration) and
showed seven more, and the fourth read the cells design and the settled-leakage rule and showed
seven. The fifth read the budget and the repairs of the register check, the scaling figure and
the engine's bad-input rules, and showed four. These tables give each case in our own words, what was done about it, and what covers it. A
row whose part is not built yet says so and stands in ``signoff/pending``, where the rule it must
keep is written into the pending row of that part. Figures named here come from the runs they name.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The toggling CLK group carried the master's flip, so OpenSTA, which weights both CLK
       groups one half at any toggle rate, was 12.7% high at a = 12.5% and 7.9% low at 100% on
       the 4-bit register.
     - high
     - Both CLK groups have the same rise plus fall, and the master's flip is booked on the Q
       arc, which OpenSTA weights by the data's toggle rate. The second review's case 1 goes
       further, and both groups now hold r_h and f_h edge by edge.
     - ``WhenStrings.*`` and the ``when_swapped`` fault; ``HiddenPower.HeldGroupAgainstClockWithDataHeld``;
       the register power gate at 12.5% and 100% (``make register``, reports/register_tt_025C_1v80.md)
       and the ``flip_off_the_q_arc`` fault, which it must catch at 100%.
   * - 2
     - Q fall_power kept CL VDD^2 / 2, which OpenSTA and signoff book again as switching energy,
       so a dfxtp_1 driving 23.6 fF at full toggle rate was charged about 25% too much.
     - high
     - Reports keep the paper's event energies. Liberty takes CL VDD^2 / 2 off the falling
       output as well (the kit's split model), so rise plus fall is the supply energy less CL VDD^2.
     - ``EventEnergy.HandCalculationRiseAndFall`` and the ``cl_on_falling_edge`` and
       ``leakage_unsubtracted`` faults; the register power gate and its hand calculation of
       switching power at 100%. The kit internal-power comparison is not built yet
       (``zeflop:unbuilt:plain-netlists``).
   * - 3
     - The short-circuit base V - Vtn - abs(Vtp) is negative at low training supplies, and the
       fit turned to NaN, which a check written as "not above the bound" would pass.
     - high
     - The base is clamped at zero, and a non-finite coefficient or prediction fails. The
       scaling gate that uses it runs in CI (``make libraries``).
     - ``Scaling.SupplyBelowTheThresholdsGivesAFinitePrediction``; the scaling gate
       (``make scaling``, reports/scaling_dfxtp_1.md)
   * - 4
     - One exponential missed pfet_01v8_hvt off-current by up to 395%, and a 2 fJ floor hid
       leakage misses at reduced supply.
     - high
     - The off-current law has a subthreshold and a GIDL term, fitted at each width, and it is
       played back within 5% at voltages and a width that no fit saw; the subthreshold term
       alone falls short of pfet_01v8_hvt's off-current by up to 99% (reports/devices_tt_025C.md). Each
       state's leakage is fitted as V (c_n In + c_p Ip), with a bound of 5% of the state's power and no
       floor. With In and Ip from the kit's devices without diffusions, seven of the eight states
       were predicted 5.20% to 6.19% high at 1.1 V (run at commit c66b20c). The law's device currents
       were then changed, after that miss was seen: In and Ip are now laws fitted to the summed
       off-currents of the cell's own transistors, each swept with the diffusions that the
       extracted netlist draws. Without them the kit subcircuit leaks 16% more than dfxtp_1's X0
       (nfet_01v8) at 1.1 V and 2.8 times X4 (pfet_01v8_hvt); the physical cause in the models was
       not traced. The check supplies enter no fit.
     - ``DeviceFit.OffLawRecoversBothTerms``; the playback gate (``make devices``, reports/devices_tt_025C.md);
       ``DeviceSecondLook.DrawnOffCurrentAgainstAnOperatingPoint``; the scaling gate
       (``make scaling``, reports/scaling_dfxtp_1.md)
   * - 5
     - ``reset`` drops options set in ``.control``, so leakage read after a reset was 3 to 4
       times the figure at gmin = 1e-15.
     - high
     - Every deck carries ``.option gmin=1e-15`` in its body, and ``signoff/hd.toml`` sets the
       same option in its [spice] table.
     - ``SettledLeakage.SameStateFirstAndLastPointOfALoop``; signoff's three leakage items pass
       (``make lib``).
   * - 6
     - A bare operating point of dfxtp_1 settled in the wrong state, and at 1.6 V in a
       metastable one drawing 7.65 uW.
     - high
     - Each leakage state is clocked in by a transient, and its settled power is a DC operating
       point started from every node's voltage at the end of the clock-in, read back at that
       point. Q and the four storage nodes must lie within 10% of the rails the state names, or
       the point fails.
       The arc bench also reads Q back after every event window. The readback failed state
       CLK&!D&Q on the first leakage deck, which raised CLK after moving D and so captured D
       again; the deck now moves CLK first.
     - ``SettledLeakage.ReadbackJustPastTheLimitFails``, ``Readback.JustPastEachLimit``,
       ``ArcPoint.WrongStateAfterASlotFails``
   * - 7
     - The kit ships tt at 1.8 V only, so voltages taken from its header were wrong at DVFS
       corners, and its slew grid ends below dfxtp_1's slowest transition at 1.2 V.
     - medium
     - The writer takes nom_voltage, voltage_map and operating_conditions from the corner, and
       units, thresholds and the driver waveform from the kit's tt_025C_1v80 header. Each corner
       takes its index grid from the kit corner nearest in supply, then in temperature:
       ss_n40C_1v28, ss_n40C_1v40 and ss_n40C_1v60 for the three DVFS corners, whose slews run
       to 5 ns. A slew point is added where a measured transition passes the last index (1.9 ns
       at tt_025C_1v80, where the largest transition is 1.715 ns in the run that
       reports/dfxtp_1_tt_025C_1v80.md names), and default_max_transition is raised to the
       grid's last slew. The DVFS libraries are built in CI and signed off by signoff/dvfs.toml.
     - ``LibertyWriter.VoltagesAreTheCornersOwn``, ``GridCorner.*``; signoff/dvfs.toml in CI
   * - 8
     - Driving D from Q through an inverter makes dlxtp_1 ring while its gate is open, so the
       thesis searches are not monotonic.
     - high
     - The thesis bench is built for dfxtp_1, whose D comes from Q through a kit inverter. Before a
       bisection result is used, the bracket's ends and its midpoint are run, and equal ends fail
       the search with the values printed. The latch bench, whose D is to come from the testbench
       and change once per cycle in the middle of the closed phase, is not built yet.
     - ``Search.NotMonotonicFailsWithBothValues``, ``Search.BoundaryOutsideTheBracketFails``;
       ``zeflop:unbuilt:cell/sky130_fd_sc_hd__dlxtp_1``
   * - 9
     - "D and Q differ" is true for edfxtp_1 with DE = 0 although nothing is captured, and
       sdfxtp_1 with SCE = 1 captures SCD.
     - medium
     - Held means next_state equals IQ. Both when strings are derived from next_state and never
       typed. The capture tables of edfxtp_1 and sdfxtp_1 are not built yet.
     - ``WhenStrings.EdfxtpHeldIncludesDisabledEnable``, ``WhenStrings.SdfxtpFollowsScanEnable``;
       ``zeflop:unbuilt:cell/sky130_fd_sc_hd__edfxtp_1``
   * - 10
     - The CI sample could not produce a figure for the device, unseen-supply or plain-netlist
       gates, so none of them could fail CI.
     - medium
     - Each gate joins CI in the issue that builds its part. The sample now holds extracted
       dfxtp_1 at tt_025C_1v80 with signoff, the device sweeps with their playback gate, the
       thesis bench at 1.8 V with its direct 12.5% run, the register gates, the planted faults
       and the bench tests.
     - ``.ci/run``; the parts not built are listed in ``signoff/pending``

Second review
-------------

The second review read the plan against the first issues and found three cases without a probe:
data that arrives while CLK is low, libraries that no signoff run judges, and a 2 fJ allowance in
the unseen-supply energy check. The first is fixed and tested, the second is fixed for the corners
built so far, and the third is built with the supply-scaling gate.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Status
     - Fix, or the reason for none
     - Covered by
   * - 1
     - With the toggling CLK rise written as r_h - (f_t - f_h), data that arrives while CLK is
       low flips the master at the D edge, and a state-tracking engine never books that flip.
     - fixed
     - The case held. Both CLK groups now hold r_h and f_h, and the Q arc holds
       E_t - r_h + (f_t - f_h). OpenSTA's total is unchanged, because it weights both groups one
       half. A swap of the when strings no longer changes any figure, so the strings are
       checked against next_state instead. The sequence (held CLK fall, D rise while CLK is low,
       CLK rise that toggles Q, 10 ps slew, 0.5 fF) simulates to 75.92 fJ and is booked at
       74.95 fJ from the committed sample, as the test prints. With the old toggling rise the
       booking would lack f_t - f_h, which is 12.1 fJ at that slew in
       reports/dfxtp_1_tt_025C_1v80.md.
     - ``HiddenPower.DataWhileClockLowIsBookedWhole`` (5%); ``WhenStrings.*``
   * - 2
     - ``make lib`` writes libraries that no signoff run judges, so a wrong table at another
       corner would ship.
     - partly built
     - ``make lib`` runs ``signoff run signoff/hd.toml`` on the tt_025C_1v80 library it has just
       built, and ``signoff run signoff/dvfs.toml`` on the three DVFS libraries, and fails unless
       each verdict is PASS or OPEN. The kit's other corners and the plain netlists need a
       corner entry, or a 'tool:' row, before their Liberty is committed.
     - ``make lib``; ``zeflop:unbuilt:kit-corners``, ``zeflop:unbuilt:plain-netlists``
   * - 3
     - A 2 fJ allowance lets clock energy at 1.1 V miss by over 20% per edge and 11% per cycle.
     - fixed
     - The unseen-supply energy check holds clock-only and toggle energy per cycle within 5% at
       every check supply, with no absolute floor, and CI fails on a miss.
     - ``Scaling.JustPastTheBoundFails``; the scaling gate (``make scaling``,
       reports/scaling_dfxtp_1.md)

Third review
------------

After dfxtp_1 landed, probes measured a history effect in the clock-fall energy, the engine's cost
and its handling of bad input. The plan was changed, and a reviewer read the changed plan whole.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Status
     - Fix, or the reason for none
     - Covered by
   * - 11
     - Comparing our internal power with the shipped tables compares differently booked tables:
       with every event energy equal to the kit's, the master's flip and f_a on our Q arc alone
       give a median error of 79% over dfxtp_1's Q entries, and the kit's negative D rise entries
       make relative errors unbounded.
     - not built yet
     - The comparison is to be like with like: the kit's CLK tables against r_h and f_h, its Q
       tables against E_t - r_h, its D tables against the D edge, each as rise plus fall at every
       grid point, with the flip and f_a reported apart. The rule stands in the pending row.
     - ``zeflop:unbuilt:plain-netlists``
   * - 12
     - A fixed 8 ns arc slot is too short at 1.2 V: at the (1.5 ns, 162 fF) point Q is still near
       76% at the next edge, part of the rise lands in the next slot and the end-of-window
       current is charging current.
     - fixed
     - The slot is the shortest rung of a ladder (8 to 32 ns) at which a first run at the
       slowest slew and the largest load reads Q back and has its supply current settled before
       the next edge. At 1.2 V that point reads Q at 0.717 V at the end of an 8 ns slot and
       settles at 24 ns (as the test below printed at commit dd6d12b). Every characterisation
       now chooses its slot this way first, at its own grid's slowest slew and largest load, and
       passes by a rung shorter than that slew's ramp, whose PWL times would run backwards: a
       first 1.2 V slot run on the 5 ns ss grid, an 8.33 ns ramp in an 8 ns slot, ended in
       "timestep too small" under the tighter error control, and ran without a word at ngspice's
       defaults. A row added past the grid must settle in the chosen slot too.
     - ``SlotPerCorner.*``, ``GridCorner.*``
   * - 13
     - The CI budget was understated, so nine supplies and the new gates would not fit.
     - fixed
     - The budget is itemised in the plan, and full libraries are built only at tt_025C_1v80 and
       the DVFS corners. The step study (``make step-study``) runs outside CI and chooses each
       bench's transient step cap, and since d60f37a its truncation-error control, from a 1 ps
       reference at ngspice's defaults. At those defaults the arc bench needed the reference's cap
       itself, because ngspice's default chgtol of 1e-14 C is above the charges on the cell's
       nodes, so the cap rather than the error control sets the steps and holds the accuracy of
       the near-zero D rise energy (about -0.24 fJ). The arc bench's study points run in the
       8 ns slot and again in the 24 ns slot of the 1.2 V corner, so that a setting's cost counts
       the DVFS corners' long quiet stretches. With reltol 3e-5, chgtol 1e-19 C and trtol 1 under
       a 200 ps cap, the arc bench runs 304,156 time points over its study points in both slots
       against the reference's 4,321,640, with its worst figure at 0.619 of its bound; the
       capacitance, held and data-while-low benches take reltol 1e-4 with the same chgtol and
       trtol (reports/step_study.md, the run at commit 22e001d). A tighter control (reltol 1e-5, chgtol 1e-20 C) was left out of the
       candidates after one register run at it ended in "timestep too small" after 678 s. CI runs
       one point of every bench whose setting is not the reference against it. Every ngspice
       session also spent about 8 s of CPU loading the whole tt section of the kit's model
       library, so the decks now load its FET models alone. The three devices' off-currents agree
       in every printed digit (``DeviceSecondLook.FetModelsAgainstTheWholeSection``), the
       tt_025C_1v80 Liberty from an empty cache equals the committed sample, and the scaling
       report's figures moved by at most one unit in their last printed digit (at 3884ef3 and at
       5101599). With the nine supplies in CI, a run
       of ``.ci/run`` on a clean clone with 2 cores took 65 min 1 s before that change (at
       7e1818e), and 41 min 16 s after it with the thesis bench against the DVFS libraries added
       (at 9489eb7).
     - ``StepStudy.FirstPointOfEachBenchAgainstTheReference``; CI time on 2 cores, given at each
       landing
   * - 14
     - Splitting tables by pool size makes decks and cache keys depend on ``--jobs``.
     - fixed
     - Every table is split into sessions of four points whatever ``--jobs`` says, and all
       sessions of a command's tables run in one pool.
     - ``RunTables.CacheFilledWithTwoJobsServesSix``, ``Sessions.CacheFilledWithTwoJobsServesThree``
   * - 15
     - Run folders named by process number collide across commands and cluster tasks.
     - fixed
     - Every session runs in a folder created with a unique name (mkdtemp) under build/runs, and a
       failed session keeps it for its log. Every deck prints its own cache key before its first
       point, and output without it, or with another deck's key, is rejected.
     - ``RunTables.TwoRunsInOneBuildFolder``, ``RunSession.TwoSessionsInOneFolder``,
       ``RunSession.LogOfAnotherDeckIsRejected``, ``Sessions.TwoCommandsInOneBuildFolder``
   * - 16
     - The cache key does not hold the version of the log checks.
     - fixed
     - The key holds a version of the log checks, and every entry carries its point count and the
       SHA-256 of its own key and its value lines, so that an entry copied under another key does
       not match. An entry that does not match is removed and simulated again.
     - ``CacheKey.HoldsTheLogChecksVersion``, ``RunTables.ChangedCheckVersionMissesTheCache``,
       ``RunTables.DamagedEntryIsSimulatedAgain``, ``Cache.EntryCopiedUnderAnotherKeyIsBad``,
       ``RunTables.EntryCopiedUnderAnotherKeyIsSimulatedAgain``
   * - 17
     - A D pulse within one CLK-low phase flips the master twice and leaves Q unchanged, and no
       group books it.
     - stated
     - The cell report states it as a limit of the booking, with the figure (twice f_t - f_h)
       from its own run.
     - reports/dfxtp_1_tt_025C_1v80.md

Fourth review
-------------

The cells design (keyed results, derived side states and leakage states, one bench file per kind)
and the settled-leakage rule were read by one reviewer with four short probes on the kit's plain
netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Status
     - Fix, or the reason for none
     - Covered by
   * - 18
     - One Liberty file per corner with all six cells fails signoff's rebuilt check on every
       landing, because CI builds only the sample.
     - built
     - Each cell is its own file per corner and netlist (liberty/extracted/CORNER/CELL.lib, library
       zeflop_CELL_NETLIST_CORNER), and signoff/hd.toml has one [[rebuilt]] entry per file of the
       sample's cells, dfxtp_1 and dfxtp_4 at tt_025C_1v80. The sign-off of the whole library by a
       configuration of its own comes with ``make release``, and the rule stands in the rows of the
       other cells.
     - signoff/hd.toml's two rebuilt items in CI, ``LibertyUnchanged.Dfxtp1AtEveryCorner``,
       ``MappingTogether.*``, and the rows ``zeflop:unbuilt:release`` and ``zeflop:unbuilt:cell/*``
   * - 19
     - dfrtp_2 clocked during reset with D = 1 flips the master on both clock edges, so one held
       group either overcharges normal operation or under-books reset.
     - not built yet
     - dfrtp_2 is to have CLK groups for reset with D high and with D low, with their own tables,
       and the master's expected value per clock phase in the readback.
     - ``zeflop:unbuilt:cell/sky130_fd_sc_hd__dfrtp_2``
   * - 20
     - Removal and the latch's setup and hold launch no CK-to-Q edge, so a pass rule that
       measures one fails every search.
     - not built yet
     - Each constraint kind names the event it watches, as the plan's table of constraints gives.
     - ``zeflop:unbuilt:constraints``, and the rows of dfrtp_2 and dlxtp_1
   * - 21
     - An event key of pin, edge, side state and stored value cannot tell f_h from f_a, or f_t
       from f_ta, so the Q arc's history term would be zero without a word.
     - built
     - Results are keyed. An event's key holds its pin, edge, side state, the stored value before
       and after it, and what came before it (whether the last clock rise toggled the stored value,
       and whether data moved while the clock was high). The key of each labelled slot of the arc
       bench is derived from the slot list and the cell's function, and a label that does not name
       its slot's event, or two slots of one event, fail. The booking is a rule over the keys, and
       two results under one key fail.
     - ``EventKeys.PriorTellsTheFallsApart``, ``EventKeys.KeysThatDifferInThePriorBookDifferentEnergies``,
       ``EventKeys.TwoResultsUnderOneKeyFail``, ``EventKeys.TwoSlotsOfOneEventFail``,
       ``History.EightHeldCyclesAfterAToggle`` and the ``fall_history_ignored`` fault
   * - 22
     - An edfxtp_1 D edge costs about 6 fJ a pair at DE = 1 and nothing at DE = 0, so one D table
       overcharges a holding enable flop with a toggling D bus.
     - not built yet
     - The D groups are to be split by DE, and sdfxtp_1's D and SCD groups by SCE.
     - ``zeflop:unbuilt:cell/sky130_fd_sc_hd__edfxtp_1``, ``zeflop:unbuilt:cell/sky130_fd_sc_hd__sdfxtp_1``
   * - 23
     - A 10 ms leakage hold under trapezoidal integration rings or reads the wrong sign.
     - fixed
     - The leakage decks use Gear. The settled figure is a DC operating point, and a 10 ms Gear
       hold is its second simulation at one state at 1.8 V and 1.2 V.
     - ``SettledLeakage.SettledAgreesWithTenMillisecondHold``
   * - 24
     - The list of bench kinds had no pulse-width builder.
     - not built yet
     - A pulse-width bench is to come with the constraints.
     - ``zeflop:unbuilt:constraints``

Fifth review
------------

After dfxtp_1 reached four corners, the register check moved to the flop pins, the scaling figure
was tied to the library's booking, the engine gained rules from a bad-input probe, and the budget
became a fixed CI sample with ``make release`` beside it. One reviewer read these changes against
the requirements and the whole plan and showed four faults. The bad-input cases that the review's
probe measured are listed after the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 25
     - The budget did not add up for six cells. At 4 CPU minutes a cell-corner, five more cells
       bring CI from 40.4 to about 50 minutes before their constraint searches, sign-off items,
       planted faults and thesis benches, and only 4 of the arc transient's 27 slots carry nothing
       but held events.
     - high
     - A cell-corner is to cost 5 CPU minutes or less. The Q-toggling events run over the grid in
       an 11-slot toggle bench and the rest at one load per slew, every bench has the step
       study's error-controlled candidates, the planted faults compile only the files their
       patch touches, and CI prints its own budget table. dfxtp_1 at tt_025C_1v80 took 110.5 CPU
       seconds from an empty cache against 192.0 before (reports/benchmark.md, ``make bench`` at
       e3aeed3). Constraint searches are not built yet.
     - CI's budget table (``.ci/budget``), ``ToggleSequence.OnePointAgainstTheArcSequence``,
       ``zeflop:unbuilt:constraints``
   * - 26
     - ``make release`` could never be cut, because a plain library or a kit corner that misses is
       left out and listed, and the later releases' row stands by definition.
     - medium
     - No change to the rule. A release is cut only when ``signoff/pending`` is empty, so every
       left-out cell, corner or netlist must pass first. The plain dfxtp_1 probe met the 25%
       median at 23.8%, so the rule is not out of reach. ``make release`` and its report are not
       built yet.
     - ``zeflop:unbuilt:release``
   * - 27
     - The register check did not run at tt_025C_1v20 and tt_025C_1v60, although CI builds and
       commits both libraries, so a power error at 1.2 V within signoff's factor of 1.35 met no
       check made to catch it.
     - medium
     - The register check runs at every committed corner. OpenSTA reads the library under test
       alone, and the load inverter on FF3.Q becomes a pin load on an output port, measured in the
       same ngspice run as charge over swing on a Q3 rise. At 1.2 V the first run missed the
       arrival gate at FF1.D by 25%, because FF0.D moved 53 ps after CK at FF0, inside FF0's hold
       window. FF0.D now moves 3/8 of a period after the clock source, and the check fails when
       it moves within an eighth of a period of a CK rise.
     - ``make register`` (one part per corner, in CI),
       ``RegisterCorners.EveryCommittedCornerHasARegisterCheck``,
       ``RegisterPattern.DataPhaseAwayFromTheClockEdges``, ``RegisterLoad.ChargeOverSwing``
   * - 28
     - The scaling figure could not equal the Liberty's at the DVFS supplies, because their grids
       come from other kit corners, the 162.1 fF point lies past tt_025C_1v20's largest load, and
       the check supplies follow no library. At 1.5 V two kit corners are equally near.
     - medium
     - Every scaling supply takes its grid corner (ties to the lower supply) and its slot by the
       library's rule, the heavy point is the largest load that every training grid holds, and the
       slot leakage is the median of the supply's three arc points. The earlier 1.0% gap at 1.4 V
       came from the leakage median. A 12 ns slot left the 162.1 fF point's Q rise unsettled, and
       the median of two end currents took about 0.3 fJ off the light point. A full-rate run at
       1.5 V checks the toggle figure directly.
     - ``ScalingAgainstLibraries.EveryLibrarySupplyWithinTwoTenthsOfAPercent``,
       ``ScalingAgainstLibraries.FullRateRunAtTheDirectSupply``,
       ``GridCorner.TieInSupplyGoesToTheLowerSupply``

The review's bad-input probe measured eight cases. Each now fails cleanly, and each has a test that
failed before its repair.

.. list-table::
   :header-rows: 1
   :widths: 36 36 28

   * - Case
     - Repair
     - Covered by
   * - tt_025C_3v30 wrote a Liberty at 3.3 V with exit 0.
     - A corner above 1.95 V or outside -40 C to 100 C fails before any session, in every command
       that takes a corner or a supply. A supply at which Q does not read back at the ladder's
       longest slot fails as below the cell's working range.
     - ``CornerLimits.*``, ``LadderFailure.*``
   * - ``pin = ["CLK"]`` or ``storage = [1]`` in a cell description ended in a segmentation fault.
     - Every key of a description is checked for its type, and a wrong type, a missing or an
       unknown key fails naming the file and the key.
     - ``CellDescription.*``
   * - A whole valid cache entry copied under another table's key was served.
     - The entry's digest covers its own key.
     - ``Cache.EntryCopiedUnderAnotherKeyIsBad``,
       ``RunTables.EntryCopiedUnderAnotherKeyIsSimulatedAgain``
   * - ngspice children ran on for about 20 s after a SIGKILL or a SIGHUP of zeflop.
     - Each child gets a parent-death signal, SIGHUP is handled as SIGTERM, and no queued session
       starts or gets a run folder after a signal.
     - ``Interrupt.KilledDriverLeavesNoNgspiceChild``,
       ``Interrupt.EndsEveryNgspiceChild``, ``Interrupt.NoRunFolderForAQueuedSession``
   * - ``--jobs 0`` started as many sessions as the machine has cores, ignoring the CPU affinity.
     - The default is the count of the CPU affinity.
     - ``Sessions.DefaultPoolFollowsTheAffinity``, ``RunTables.AllowedCoresAreTheAffinity``
   * - ``--out`` could name one of the command's own inputs and replace it.
     - Every output is compared with every input by file identity and by its normalised path
       before anything runs.
     - ``OwnInputs.*``
   * - ``zeflop devices --device X`` rewrote fits.toml without the other device's fits.
     - A run for some of the devices merges its fits into the existing file, read strictly first.
     - ``DeviceFits.OneDeviceRunKeepsTheOther``, ``DeviceFitsFile.WriterForOneDeviceKeepsTheOther``
   * - A fits.toml cut at a valid number was read.
     - The file ends with the SHA-256 of every line before it, and every reader checks it.
     - ``DeviceFitsFile.CutChangedOrUnsealedFileFails``

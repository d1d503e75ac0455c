Design review findings
======================

The plan had two reviews. The first found ten faults by short ngspice probes, and the
second added three cases found by reading the plan. This table gives each case in our own words,
what was done about it, and what covers it. A row whose part is not built yet says so and stands in
``signoff/pending``. Figures named here come from the runs they name.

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
     - ``WhenStrings.*`` and the ``when_swapped`` fault; ``HiddenPower.HeldGroupAgainstClockWithDataHeld``.
       The register power check is not built yet (``zeflop:unbuilt:register-power``).
   * - 2
     - Q fall_power kept CL VDD^2 / 2, which OpenSTA and signoff book again as switching energy,
       so a dfxtp_1 driving 23.6 fF at full toggle rate was charged about 25% too much.
     - high
     - Reports keep the paper's event energies. Liberty takes CL VDD^2 / 2 off the falling
       output as well (the kit's split model), so rise plus fall is the supply energy less CL VDD^2.
     - ``EventEnergy.HandCalculationRiseAndFall`` and the ``cl_on_falling_edge`` and
       ``leakage_unsubtracted`` faults. The register check and the kit internal-power comparison
       are not built yet.
   * - 3
     - The short-circuit base V - Vtn - abs(Vtp) is negative at low training supplies, and the
       fit turned to NaN, which a check written as "not above the bound" would pass.
     - high
     - Not built yet. The base is to be clamped at zero, and a non-finite coefficient or
       prediction is to fail.
     - ``zeflop:unbuilt:supply-scaling``
   * - 4
     - One exponential missed pfet_01v8_hvt off-current by up to 395%, and a 2 fJ floor hid
       leakage misses at reduced supply.
     - high
     - Not built yet. The off-current law has a subthreshold and a GIDL term, each state's
       leakage is V (c_n In + c_p Ip), and the bound is 5% of the state's power with no floor.
     - ``zeflop:unbuilt:device-fits``, ``zeflop:unbuilt:supply-scaling``
   * - 5
     - ``reset`` drops options set in ``.control``, so leakage read after a reset was 3 to 4
       times the figure at gmin = 1e-15.
     - high
     - Every deck carries ``.option gmin=1e-15`` in its body, and ``signoff/hd.toml`` sets the
       same option in its [spice] table.
     - ``Leakage.SameStateFirstAndLastPointOfALoop``; signoff's three leakage items pass
       (``make lib``).
   * - 6
     - A bare operating point of dfxtp_1 settled in the wrong state, and at 1.6 V in a
       metastable one drawing 7.65 uW.
     - high
     - Each leakage state is clocked in by a transient, held for 10 us and read back. Q and the
       four storage nodes must lie within 10% of the rails the state names, or the point fails.
       The arc bench also reads Q back after every event window. The readback failed state
       CLK&!D&Q on the first leakage deck, which raised CLK after moving D and so captured D
       again; the deck now moves CLK first.
     - ``Leakage.SameStateFirstAndLastPointOfALoop`` (a wrong storage description must fail),
       ``Readback.JustPastEachLimit``, ``ArcPoint.WrongStateAfterASlotFails``
   * - 7
     - The kit ships tt at 1.8 V only, so voltages taken from its header were wrong at DVFS
       corners, and its slew grid ends below dfxtp_1's slowest transition at 1.2 V.
     - medium
     - The writer takes nom_voltage, voltage_map and operating_conditions from the corner. A slew
       point is added where a measured transition passes the last index (1.9 ns at
       tt_025C_1v80, where the largest transition is 1.715 ns in the run that
       reports/dfxtp_1_tt_025C_1v80.md names). The DVFS corners are not built yet.
     - ``LibertyWriter.VoltagesAreTheCornersOwn``; ``zeflop:unbuilt:dvfs-corners``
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
       dfxtp_1 at tt_025C_1v80 with signoff, the thesis bench at 1.8 V with its direct 12.5% run,
       the four planted faults and the bench tests.
     - ``.ci/run``; the parts not built are listed in ``signoff/pending``

Second review
-------------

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
     - ``make lib`` runs ``signoff run signoff/hd.toml`` on the library it has just built and
       fails unless the verdict is PASS or OPEN. It builds only the tt_025C_1v80 sample so far.
       The locked limits name that corner alone, so every other corner and the plain netlists
       need a corner entry, or a 'tool:' row, before their Liberty is committed.
     - ``make lib``; ``zeflop:unbuilt:kit-corners``, ``zeflop:unbuilt:plain-netlists``
   * - 3
     - A 2 fJ allowance lets clock energy at 1.1 V miss by over 20% per edge and 11% per cycle.
     - not built yet
     - The unseen-supply energy check is to hold clock-only and toggle energy per cycle within
       5% at every unseen supply, with no absolute floor.
     - ``zeflop:unbuilt:supply-scaling``

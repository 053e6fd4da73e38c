Design review
=============

The table holds one row per finding against the plan and per case found
since: the first review's rounds in design-review.md of the shared folder
(O, L and B, the surrogate probe P, the second look S and the first project
review R), the second review of the plan (V), the smaller notes of the first
round (X), cases found while building (N), the review of the landed work
(W), the review of its repairs (Q), two walkthroughs as a new user
would run the commands (U), the review of their repairs (R11), the
series stacks (T) and their review (R12). Severity is high where a wrong number or model could ship or a gate
could pass wrongly, medium where a run fails loudly, costs time or lacks a
check that a later step would still make, and low for documents and layout.

A row is "covered" when the named test or run exists and passes, "partly"
when part of the case is covered and the rest waits for the part named,
"not yet" when a later part of the plan will cover it, and "open" when no
fix is built and the row gives the reason. Test names are GoogleTest
``Suite.Test`` in tests/unit/, run by ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 28 8

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - O1 / L3a
     - A deck that ramps SLEEP_B with D static cannot measure
       inputisolatch_1's SLEEP_B->Q ``rising_edge`` arc, because ``.op``
       picks the loop's start state and Q makes one edge or none.
     - medium
     - templates/edge.sp runs two transients per point, each presetting Q
       through the open latch, changing D while closed and opening with the
       point's slew, with a guard on Q before each opening edge. The trigger
       edge comes from ``timing_type``.
     - ``EdgeDeck.BothEdgesMeasuredAndAMidRailPresetFailsTheGuard`` (a copy
       that never closes leaves Q at 1.04 V and fails its point),
       ``GuardFailure.QMustSitNearTheOppositeRail``,
       ``LatchDecks.ActiveLowEnableTurnsEveryLevelAndEdge``. Run: ``make
       lib``, where every fit and dense point of the enable arc passes its
       guards.
     - covered
   * - O2 / L1
     - A verify miss could not leave a cell out. With one unseen cell_fall
       miss on clkinvkapwr_2 the merged library already held the cell, and a
       stale cells/\*.lib could be merged back.
     - high
     - verify writes cells.list of the cells whose every arc passed and make
       merges only those. write empties cells/ and leaves out a cell with a
       failed fit, point or capacitance.
     - ``VerifyVerdict.PassFailMissingAndUnchecked``,
       ``VerifyDecide.FailWithoutRowNamesTheKeyAndTheWorstError``,
       ``VerifyDecide.PassWithRowAsksForItsRemoval``,
       ``VerifyDecide.TwoCellsInBothOrders``,
       ``Write.ACellWithAFailedPointIsLeftOutAndNamed``,
       ``Write.AFailedFitLeavesTheCellOut``,
       ``Write.AStaleCellFileNeverReachesTheMerge``. Run: the plane fault's
       copy, where verify left clkinvkapwr_2 out and exited 1 for want of its
       pending row.
     - covered
   * - O3
     - The chain's OpenSTA run saw another launch slew, edge and load than
       our own sum. Without ``set_clock_transition`` SLEEP_B had slew 0, 11%
       apart at stage 1.
     - high
     - ``create_clock`` and ``set_clock_transition`` set the launch slew, both
       edges are reported and simulated, and loads take the rise or fall
       capacitance of the driver's edge.
     - The chain: stage load against OpenSTA's Cap within 0.1 fF.
     - not yet: the chain
   * - O4
     - verify checked written points only, so a cell_fall 3.9% off at a point
       plus 1% of interpolation could pass verify and fail signoff between
       points.
     - medium
     - verify --dense also simulates the centre of every written cell and
       compares the bilinear value STA reads.
     - ``VerifyCentres.MiddleOfEachCellAndTheBilinearValue``. Run: ``make
       lib`` (reports/verify_plain_tt_025C_1v80.md), 144 centres of
       clkinvkapwr_2's A->Y all within 5% or 2 ps.
     - covered
   * - O5
     - The chain printed a period half the true one, because ``Tclk2q + sum +
       Tsetup`` on a ``setup_falling`` latch is the SLEEP_B high time.
     - high
     - Print the high time and the period at the stated duty, checked against
       OpenSTA's time-borrow figure.
     - The chain: a hand calculation at one point.
     - not yet: the chain
   * - L2
     - The faults could not reach the checks. fit rejected the plane
       surrogate on its own residual, and loads 1000x heavier left every
       measure missing, so verify and signoff had nothing to fail.
     - high
     - fit fails only on non-physical output and accuracy is verify's alone.
       The unit fault writes loads 1000x lighter. Both are ``[[fault]]``
       entries of signoff/obra-plain.toml, each run once on a copy before
       commit.
     - ``Surrogate.TooFewStepsFailsTheFitNamingThePoint``,
       ``StageChain.TooFewStepsIsAFailureNotANumber``. Run: signoff's faults
       check, with verify's plane miss at 0.0531329 ns, 0.395518 pF (exit 1)
       and the arcs check failing clkinvkapwr_2's fall slew (6.27 ps written,
       9.06 ps in ngspice).
     - covered
   * - L3b
     - Constraint bisection had no bracket check. The kit's tt setup_falling
       reaches -0.34 ns and hold_falling -0.58 ns, and a bisection on [0, x]
       returns 0 without an error.
     - high
     - templates/constraint.sp checks both bracket ends before stepping and
       echoes an unbracketed grid point as failed.
     - ``ConstraintSearch.FindsNegativeConstraintsAndRefusesAMissingBracket``
       (setup -0.17 ns and hold -0.58 ns within 1 ps),
       ``ConstraintSearch.PassCriterionAtItsLimits`` (9% late passes, 11%
       fails), ``ConstraintDeck.SetupSearchAgreesWithAScanOfSingleTrials``.
       Run: verify's trial on each side of every written value.
     - covered
   * - L4
     - Corner switches were silently wrong. ``operating_conditions.process``
       is 1.0 at tt, ss and ff, a deck without ``.temp`` runs at 27 C, and
       ss grids run to 10 ns and 1.1 pF.
     - high
     - The model section comes from the corner name, ``.temp`` and supply
       from operating_conditions, and each point's window from its slew and
       load (``plan::edge_timing``). ss and ff fixtures join the study before
       those corners.
     - ``Plan.CornerSetsSectionTemperatureAndSupply``,
       ``Plan.SectionComesFromTheCornerNameNotOperatingConditions``,
       ``ArcDeck.SsCornerRendersItsSectionAndTemperature`` (``.temp 100``,
       1.4 V), ``Plan.NokitIsAnErrorNamingTheKnownKitsAndWritesNothing``,
       ``Plan.UnknownCornerNamesTheKnownCornersAndWritesNothing``.
     - partly: the ss and ff fixtures come with the corners
   * - L5
     - Grid refinement had no floor and no count limit. isobufsrc_4's
       SLEEP->X cell_fall lies near 8.8 ps and crosses zero at ff, where 1% of
       it never stops inserting rows.
     - medium
     - Candidates are fixed (geometric midpoints of the kit's values, at most
       2n - 1 per axis of n), and the tolerance at the centres they split is
       max(1%, 0.5 ps).
     - ``RefineGrid.JustInsideAndJustPastTheRule``,
       ``RefineGrid.ATableCrossingZeroStopsWithinTheCandidates``,
       ``RefineGrid.CurvatureInOneAxisInsertsOnlyThere``.
     - covered
   * - B1
     - One ngspice process per verify point blew the CI budget: 800 points at
       about 6 s on 2 workers take 40 min per view.
     - medium
     - Points are batched into at most two decks per arc, and plan counts
       transient points and refuses a plan above a fixed count.
     - ``RunPoints.AtMostDecksPerGroupContiguousAndBalanced``,
       ``Plan.TransientLimitIsACount``,
       ``Plan.TooManyCellsAreRefusedBeforeAnythingIsWritten``. Run: CI wall
       time per step, printed by .ci/run.
     - covered
   * - B2
     - Ten points could not cover the slow-input, light-load quadrant where
       cell_fall missed by 37%, and 7x7 study fixtures would not see it.
     - medium
     - Fixtures at written density. Design ``spread`` with the residual's
       length scale 0.4 was chosen on them (``plan::kDefaultDesign``,
       ``fit::ArcSetup::length_scale``), from the same arcs that verify
       reports, none held out.
     - Run: ``make study-designs`` (reports/fit_study_designs.md), both
       designs at budgets 10, 8 and 6 on all eight combinational arcs. Seven arcs hold every
       unseen check down to budget 8, not at 6, and the plan keeps 10.
     - covered
   * - B3
     - Every change to the fit re-ran the whole dense grid, because the cache
       was keyed by whole batch decks.
     - medium
     - A cache key per point, and point names from their values
       (``plan::point_id``), so a point keeps its key in any grid.
     - ``RunPoints.SecondRunIsAllCacheHitsAndRunsNoDeck``,
       ``RunPoints.DamagedEntryReRunsExactlyThatPoint``,
       ``RunPoints.ChangedIncludeOrStanzaMissesTheCache``,
       ``PointKey.ChangesWithAnIncludedFileAndWithTheStanza``,
       ``PointKey.AliasesMakeTheKeyIndependentOfTheFolder``.
     - covered
   * - B4
     - The savings figure rewarded curvature (496 "saved" on clkinvkapwr_2)
       and hid verify's cost of five times a brute-force run.
     - medium
     - Saved is the kit grid less the fit points, and verify's cost is printed
       in its own table as the check's.
     - ``VerifySimCount.SavedIsKitGridLessFitPoints`` (hand count, 10 points:
       39). Run: reports/verify_plain_tt_025C_1v80.md.
     - covered
   * - B5
     - ss and ff triple every count, and signoff judges every cell at every
       corner of a configuration.
     - medium
     - One signoff configuration per corner, study fixtures first, and CI
       within the transient count.
     - The corners: CI time per step for each corner added.
     - not yet: the corners
   * - P1
     - No closed form of delay and transition holds 5% or 2 ps from 10 points.
       On clkinvkapwr_2 seven forms left 100 to 250 of 1,212 checks outside
       even with points chosen by an oracle.
     - high
     - A current-source surrogate (DC sweeps of each stage, fitted node and
       Miller capacitances, a Gaussian-process residual). The closed form
       stays as the study's baseline.
     - Run: ``make study`` (reports/fit_study.md). With 10 points the
       surrogate fails 0 of 1,212 and 0 of 684 unseen checks on
       clkinvkapwr_2 and clkbufkapwr_8, the baseline 287 and 185 (worst
       11.08% and 15.91%). ``ClosedForm.*`` holds the baseline to its own
       truth.
     - covered
   * - P2
     - Nodes of clkbufkapwr_8 started at the wrong rail gave no threshold
       crossing in 261 of 1,252 predictions, and sweeps bounded at the rails
       let a Miller-coupled node run away.
     - high
     - Each node starts at its steady value for the input's starting level,
       and sweeps run past each rail of voltage_map (0.6 V since T2). Capacitances start
       from the device sizes, without which LM left the inner node past its
       sweep at 0.01 ns, 0.0218 pF.
     - ``StageChain.TwoInvertersStartAtTheirSteadyLevels``,
       ``StageChain.MillerCoupledPairMatchesTheTwoByTwoAnswer``,
       ``StageChain.LookupOutsideTheSweepFails``, ``StagePath.*``,
       ``ChannelConnectedComponents.*``,
       ``Plan.BufferHasTwoStagesAndItsSweepVariant``. Run: ``make lib``,
       clkbufkapwr_8's 684 unseen checks within 5% or 2 ps.
     - covered
   * - S1
     - The latch is no stage chain. One channel-connected component holds D's
       clocked inverter, the enable's transmission devices and the feedback
       (a_629_21#), so a structural rule rejected D->Q.
     - medium
     - Devices held off by the static levels are pruned before the split.
       Both latch arcs are node graphs of branch tables, with a_629_21# as a
       state and the preset from the edge deck's sequence.
     - ``Prune.*``, ``StagePath.KitLatchDataArcIsTwoStages``,
       ``StagePath.CombinationalCellsKeepTheirStages``,
       ``NodeGraph.KitLatchEnableArcOutputRises``,
       ``NodeGraph.KitLatchEnableArcOutputFalls``, ``BranchSubckt.*``,
       ``GraphForm.*``. Run: ``make lib``, every unseen point of both latch
       arcs within 2.23%.
     - covered
   * - S2
     - The deck's second edge did not start at the rail. On clkinvkapwr_2 at
       1.5 ns, 0.3955 pF, Y was still about 56 mV off VGND when A fell, so
       cell_rise read 1-3% short and verify could not see it.
     - high
     - Two ``tran`` per point, each from its own operating point
       (templates/arc.sp). A run left unsettled by more than 1% of the supply
       fails its point (``plan::unsettled``).
     - ``ArcDeck.OneEdgeAloneEqualsTheSameEdgeInThePair`` (within 0.1% at
       1.5 ns, 0.3955 pF).
     - covered
   * - S3
     - Fixed-step RK4 on a stiff coupled system. An explicit node-by-node
       update lags the Miller coupling, and a 1-2 ps output node over a
       16.7 ns ss ramp goes unstable.
     - medium
     - The capacitance matrix is solved at every step, capacitances are
       exp(theta), the step comes from the tables under a count limit, and
       sweeps span voltage_map +- 0.6 V (T2).
     - ``StageChain.MillerCoupledPairMatchesTheTwoByTwoAnswer``,
       ``StageChain.OnePicosecondNodeOverA17nsWindowStaysFiniteAndExact``,
       ``StageChain.StepFollowsEachNodesOwnTimeConstant``,
       ``StageChain.MillerTiedLightNodesGetAStepForTheirCommonMode``,
       ``StageChain.TooFewStepsIsAFailureNotANumber``,
       ``Plan.InverterHasOneNegativeUnateArcOnTheWrittenGrid``.
     - covered
   * - S4
     - The first work item was two or three times its size, so whatever had
       no visible output would have been skipped.
     - low
     - Split into the pipeline with a direct-run library, then the surrogate
       and verify's gate, then the closed-form baseline with the study.
     - The issue split (issues 2 to 6).
     - covered
   * - S5
     - Constant capacitances shared by both edges. clkbufkapwr_8's inner
       node, loaded by 8 pfet and 8 nfet gates, left 13 fall_transition
       misses (up to 6.6%).
     - high
     - The study chose the residual relative to the form, (y - y0) /
       max(\|y0\|, 2 ps), with length scale 0.4 and design ``spread``
       (``fit::ArcSetup::relative_residual``). The node model alpha *
       C_dev(V) + beta was not needed for these arcs and is not built.
     - Run: ``make study-alternatives``. reports/fit_study_designs.md holds every unseen check of
       seven arcs at budgets 10 and 8, while the absolute residual
       (reports/fit_study_absolute.md) and length scales 0.3 and 0.5
       (reports/fit_study_length_*.md) leave misses. Fixtures record their
       sweeps' keys (tests/study/\*.meta).
     - covered
   * - R1
     - ``obra plan --budget 10`` with inputisolatch_1 stopped. SLEEP_B->Q's
       graph had five switching and four inner stack nodes, needing 19
       points, and ``design_points`` threw inside the arc loop.
     - medium
     - A node graph takes its devices' capacitance tables, for the nodes on
       the path as for the stack nodes and those off it, and fits one
       bounded factor of them, so it needs 2 points whatever its node count.
       This is stricter than the issue's rule (fitted capacitances on the
       path nodes): with the tables every graph arc passes, and a fitted
       capacitance per path node would cost points the budget lacks. An
       arc still over its budget is left out by name and the others are
       planned.
     - ``Plan.LatchArcsAreNodeGraphsWithCapacitanceGroupsAndThreeConstraints``
       (the enable arc planned with 10 points),
       ``PlanStack.ArcsPastTheBudgetAreLeftOutAndTheOthersPlanned`` (an
       arc over its budget is left out by name and the rest are planned;
       the six cells plan at budget 10)
     - covered
   * - R2
     - A missing latch silently removed the timed-path gate. With the latch
       left out no path figure exists, and the ``obra:chain`` row does not
       match CI's guard for accuracy gates.
     - high
     - The combinational path through the cells in cells.list is timed on
       every run, only the latch ends stay pending while it is out, and CI
       fails when the chain report holds no path figure.
     - The chain and Yosys mapping work: CI's chain step.
     - not yet: the chain
   * - R3
     - The path gate was 5% in one sentence and 10% in another, and 5% had no
       margin against the 4.8% between OpenSTA and ngspice on the probe's
       five-stage chain.
     - medium
     - One figure, the specification's 10%, with the margin printed. 5% is
       our aim, not a gate.
     - The chain and Yosys mapping work: the chain report.
     - not yet: the chain
   * - R4
     - The 60-minute CI limit was not budgeted. Both views of six cells, the
       latch, the study, the chain and samples at ss, ff and hdll add up to
       54 to 59 minutes on 8 cores.
     - medium
     - A measured per-step budget for 2 cores. The run-cost levers (a model
       file reduced to the cells' devices, one ``wrdata`` per DC sweep, fewer
       processes) come before the second view, and CI characterises a fixed
       sample beyond tt.
     - The first run-cost work (rows K1 to K10). Run: CI time per step,
       printed by .ci/run: 1,218 s on 2 cores in the CI run of 7ccab48
       (1,401 s for 613e99c) against 2,740 s at 51cc5a4. The tables' resolution, the second lever,
       is its own work.
     - partly (K1 to K10)
   * - R5
     - The mapping check failed a correct library. On the kit's six cells the
       Yosys log holds "Latch inferred", ABC's "network is combinational"
       and unmapped flip-flop types, and ``synth`` removes the buffer.
     - medium
     - Unmapped is judged from ``stat`` (no ``$_`` cell left), warnings
       against a stated list of expected ones, and clkbufkapwr_8
       instantiated by name.
     - The chain and Yosys mapping work (``obra:yosys-map``): the check
       passes on the kit's library and fails on a design left with a ``$_``
       cell.
     - not yet: Yosys mapping
   * - V1
     - Constraints and pin capacitance had no independent check. Signoff
       compares pin capacitance only within a factor of 1.35, so a swapped
       ``rise_constraint`` and ``fall_constraint`` or a pin capacitance 2x
       off would pass everything.
     - high
     - Pin capacitance is held to a trapezoid integration of the same source
       current outside ngspice. verify runs one fresh trial inside and one
       outside every written constraint value.
     - ``PinCapDeck.ChargeOverSwingMatchesAHandIntegration`` (within 1%,
       and clkinvkapwr_2's rise and fall differ by more than 3%, so a swap
       fails), ``ConstraintVerdict.*``,
       ``VerifyConstraints.AWrittenCellWithoutItsConstraintGroupFails``. Run:
       signoff's fault ``constraint_edges_swapped``, which verify names.
     - covered
   * - V2
     - One failed point or unlisted miss stopped ``make lib`` before the
       merge, so fit, write, verify and the merge never ran and an older
       merged library could stay for signoff to judge.
     - high
     - ``make lib`` deletes the merged library first and records the exit
       status of ``obra run`` and ``obra verify`` instead of stopping. Left-out
       cells are named in left_out.tsv, the merge takes cells.list, and make
       exits non-zero at the end where run failed or a left-out cell lacks its
       pending row.
     - ``Write.ACellWithAFailedPointIsLeftOutAndNamed``,
       ``Write.AStaleCellFileNeverReachesTheMerge``, ``VerifyDecide.*``.
     - covered
   * - X1
     - A deck without ``.temp`` runs at 27 C, whatever the corner.
     - high
     - Every deck writes ``.temp`` from the corner's operating_conditions.
     - ``ArcDeck.LoadIsWrittenInFaradsWithItsSuffix`` (``.temp 25``),
       ``ArcDeck.SsCornerRendersItsSectionAndTemperature`` (``.temp 100``).
     - covered
   * - X2
     - OpenSTA reads a kapwr cell without its KAPWR ``pg_pin`` without a
       word.
     - high
     - write emits ``pg_pin`` KAPWR as ``backup_power``, and
       ``related_power_pin`` KAPWR on the pins that the netlist's pull-up
       ties to it.
     - ``Write.KapwrCellHasBackupPowerAndRelatedPowerPinKapwr`` (A and Y of
       clkinvkapwr_2).
     - covered
   * - X3
     - The trigger edge of a ``rising_edge`` arc taken without its
       ``timing_type`` measures the wrong edge of an active-low enable.
     - high
     - edge.sp and constraint.sp take the trigger edge from ``timing_type``
       and the latch group.
     - ``LatchDecks.ActiveLowEnableTurnsEveryLevelAndEdge``,
       ``KitLatch.ActiveLowEnableOpensOnItsFallingEdge``.
     - covered
   * - N1
     - The shared factor of the nodes off the path ran to 0.003 and made the
       latch's feedback node 8 aF, a 4 fs step: ``obra fit`` took 3 min 20 s
       and ``obra write`` 5 min 30 s for one arc.
     - medium
     - The factor is exp(B tanh(theta / B)), never beyond 1/4 or 4. fit now
       takes 35 s and write 10 s.
     - ``GraphForm.NodesOffThePathShareOneFactorOfTheirDeviceEstimate``.
     - covered
   * - N2
     - A two-axis branch table echoed as one line of 11,025 currents failed
       with "echo: too many args", since ngspice's echo takes about ten
       thousand words.
     - medium
     - Every DC table is now written by one ``wrdata`` into the run folder
       and read from there, so no echo carries it.
     - ``BranchDeck.WrittenTableEqualsTheEchoedRows``,
       ``ParsePoints.VectorMeasureTakesExactlyItsCount``. Run: ``make lib``,
       every branch table swept.
     - covered
   * - N3
     - With fitted constant capacitances the latch's Q fall_transition missed
       on 8 and 10 unseen points of its two delay arcs (worst 7.71%), and Q's
       own stage was up to 11% off even when fed the exact input.
     - high
     - Both latch arcs take the devices' small-signal capacitances dQ_i/dV_j
       over a voltage grid (templates/cap.sp) under one fitted factor (0.998
       and 1.000). The combinational cells keep the constant form.
     - ``GraphForm.ConstantCapacitanceTablesEqualTheFittedConstants``,
       ``GraphForm.AVoltageDependentCapacitanceFollowsItsChargeLaw``,
       ``GraphForm.OneFactorScalesEveryEntryOfItsTables``,
       ``CapacitanceDeck.OutputInverterAndAThreeNetStack``,
       ``NodeGraph.KitLatchDataArcKeepsTheFeedbackInverterAsALoad``,
       ``Plan.FitParametersArePrintedByNameWithTheirLimits``. Run: ``make
       lib``, the latch's worst unseen error 2.23%.
     - covered
   * - N4
     - A PWL whose time points do not increase only warns, and ngspice runs
       on with a broken waveform.
     - high
     - "non-increasing" is a trouble word of the measures parser, so the
       point fails.
     - ``ParsePoints.EveryTroubleWordFails``.
     - covered
   * - N5
     - Inner nets of series stacks are no states. On D->Q, 0.5 fF more on
       a_381_369# moves cell_fall 4.3% at 0.4286 ns, 0.5 fF (a review
       probe).
     - high
     - An inner net becomes a stack node, a state of the node graph, where
       a switching gate touches it and held devices tie it to its node
       (T1). The latch's D->Q has two, a_381_47# and a_381_369#.
     - ``NodeGraph.StackRuleOnTheKitCells``; ``make lib`` (D->Q passes,
       worst 2.23% on the latch)
     - covered
   * - N6
     - verify tried one grid point per constraint table, so a written setup
       table with rows 0 and 2 off by 0.5 ns still passed (a review probe).
     - high
     - Every written value gets one trial inside and one outside it.
     - ``LatchDecks.ChecksOfSeveralGridPointsShareOneGroup``,
       ``ConstraintVerdict.*``. Run: ``make lib``, verify's constraint
       trials.
     - covered
   * - N7
     - min_pulse_width accepted runt pulses that peak below the rail: 0.179 ns
       at a 1.5 ns transition, peaking at 54% of the supply.
     - high
     - A pulse passes only when it is at least as wide as its full ramp.
     - ``ConstraintSearch.FindsNegativeConstraintsAndRefusesAMissingBracket``.
     - covered
   * - N8
     - A bisection that ended by its step count wrote a coarser value.
     - high
     - Where the bracket is still wider than 1 ps, the grid point is written
       as failed.
     - ``ConstraintSearch.FindsNegativeConstraintsAndRefusesAMissingBracket``
       (``count_short``, 1.51 ps).
     - covered
   * - N9
     - A latch group's clear or preset was dropped. The kit's dlrtp_1 failed
       on an unrelated pin instead.
     - high
     - A clear or preset is refused by name.
     - ``KitLatch.AClearOrPresetIsRefusedByName``.
     - covered
   * - N10
     - Capacitance samples on a rail fell on the model's drain-source swap.
       X1/X6's C(Q,Q) is 1.25 fF just below 1.8 V and 0.74 fF just above, and
       the grid point "1.8" came out as 1.8 + 2e-16.
     - high
     - A sample on a rail is taken 1 mV inside it.
     - ``CapacitanceDeck.SamplesOnARailAreTakenInsideIt``. Run: ``make lib``,
       the latch's worst unseen error 1.98% before and 2.23% after.
     - covered
   * - N11
     - The 0.2 V grid of three-net capacitance tables is coarse. Along
       a_629_21# in X0/X3 interpolation misses up to 26% of a coupling.
     - medium
     - None built. At 0.1 V the latch's verify errors moved by 0.02 points at
       most, but 137,000 small-signal runs pass the limit of 100,000.
     - No check compares a table with a finer grid.
     - open
   * - N12
     - The step rule takes only the tables' least self capacitances, leaving
       out the couplings, and the matrix is not checked to be positive
       definite.
     - medium
     - None built. On the latch the symmetric part's least eigenvalue stays
       at 0.40 fF or more over 4,000 random states, and an unstable step ends
       in a non-finite voltage or a lookup outside a sweep, which fails the
       point.
     - No check of the matrix.
     - open
   * - N13
     - A capacitance group over one net is refused, although a device whose
       only signal net is one node is a grounded capacitance.
     - medium
     - None built. plan refuses such a cell, naming the arc and the group,
       and no cell of the six has one.
     - None.
     - open
   * - N14
     - ``make study`` kept driver objects built on older headers: the
       Makefile included their dependency files before the list of them was
       set, so a changed ``fit::ArcSetup`` crashed the study in its
       destructor.
     - medium
     - The study's dependency files are included after the list is set.
     - Run: ``make study`` after the change of ``fit::ChainForm``, all
       fixtures studied.
     - covered
   * - N15
     - plane_surrogate.patch stopped applying after surrogate.cpp's includes
       changed, so signoff's faults check ended in ERROR on the clean-clone
       CI run of 3cfcffd.
     - medium
     - The patch's context is taken from the file as it stands, and it was
       run once on a copy: verify still reports the miss at 0.0531329 ns,
       0.395518 pF. A change to a file that a fault patch touches must run
       that fault again before commit; whether a patch applies is signoff's
       own check, so no test of ours repeats it.
     - Run: signoff's faults check in the clean-clone CI run of 50ed609.
     - covered
   * - W1
     - The design review is kept as REVIEW.md, without severity, beside a
       prose design_review.rst of the second review's two cases, where the
       brief asks for one short table.
     - low
     - One table in doc/design_review.rst with a row per finding: id, failing
       case, severity, fix and the test or run with its state. REVIEW.md is
       removed and the README points at the table.
     - This table.
     - covered
   * - W2
     - signoff/pending lacks the Yosys mapping of a small design with each
       written library, the patch that drops the KAPWR pg_pin and the hdll
       twins of the next release.
     - medium
     - Rows ``obra:yosys-map``, ``obra:fault:drop-kapwr`` and ``obra:hdll``,
       each with its reason, and any other unbuilt part that is not listed:
       ``obra:provenance`` (step manifests, the work-folder lock, reports in
       the work folder), ``obra:install`` (templates next to the binary,
       ``make install``) and ``obra:bench``.
     - signoff/pending, printed by every CI run.
     - covered
   * - W3
     - The written Liberty drops the kit's ``is_isolation_cell``,
       ``isolation_cell_enable_pin``, ``isolation_cell_data_pin``,
       ``always_on`` and ``power_down_function``, so Yosys's abc builds
       ordinary AND and OR logic from isolation cells.
     - high
     - plan reads the five attributes at cell and pin level where the kit
       states them, as it reads ``function``, and write emits them. They are
       attributes, never table values. A flag other than true or false, or a
       ``power_down_function`` that names anything but the cell's pg_pins,
       stops plan naming the line. Yosys 0.69's abc still maps AND and OR onto
       the isolation cells with the attributes present (a small design mapped
       by hand onto clkinvkapwr_2, inputiso0n_1 and inputiso1p_1), because it
       does not read them; a flow that must keep them out marks them
       ``dont_use``.
     - ``PowerIntent.KitIsolationAndAlwaysOnCellsAsTheKitStatesThem``,
       ``PowerIntent.PlanCarriesThemToTheWrittenCellAndACellWithoutGetsNone``,
       ``PowerIntent.AFalseFlagIsKeptAndGarbledOnesFail``,
       ``Write.KapwrCellHasBackupPowerAndRelatedPowerPinKapwr``; run:
       ``make lib``, OpenSTA reads the merged library without a warning.
     - partly: the attributes are written; abc still maps onto the cells
       (``obra:yosys-map``)
   * - W4
     - ``obra fit`` drives clkinvkapwr_2's node capacitance to 8.5e-254 fF
       (exp(-583)) and prints it unlabelled, while the Miller capacitance
       carries the node and the residual hides the rest.
     - medium
     - LM runs inside a box that holds every chain capacitance within a
       factor of 10 of its size-based start. A node capacitance that ends on
       its lower bound is merged into its stage's Miller capacitance and the
       rest fitted again; the merge is kept where it fits the points no
       worse, and the bounds are checked again after each refit. fit prints
       each capacitance as node or Miller per stage beside its start, and a
       theta below 1e-3 of its start fails by name. The inverter's output
       node is merged (Miller 1.21 fF against a start of 1.15 fF); every other
       fitted capacitance lies inside its bounds, where the fit is the
       unbounded one bit for bit. Against the run before
       (reports/verify_plain_tt_025C_1v80.md and reports/fit_study.md of
       e420234) every other arc's figures are unchanged, and the inverter's
       worst unseen error moves from 3.48% to 3.50% (cell_fall) and from
       2.89% to 2.90% (rise_transition). The kit's netlists carry no drain
       areas, so the node holds no junction: AC runs of the output devices
       give 0.19 to 0.20 fF/um of drain against the start rule's 1 fF/um.
       Drains started at 0.2 fF/um moved isobufsrc_4's SLEEP->X to another
       minimum (32 to 49 failing unseen checks), so the rule stays.
     - ``StageChain.CapacitancesStayWithinAFactorOfTenOfTheirStarts``,
       ``StageChain.AMergedNodeHasNoCapacitanceAndTakesNoParameter``,
       ``LevenbergMarquardt.BoundsHoldEachParameterInsideItsBox``,
       ``Surrogate.ANodeDrivenToItsBoundIsMergedIntoItsMillerCapacitance``,
       ``Surrogate.AMergeThatFitsThePointsWorseIsNotKept``,
       ``Surrogate.AParameterPastItsUpperBoundStopsThereWithThetaInside``,
       ``Surrogate.ACapacitanceFarBelowItsStartFailsNamingIt``,
       ``FitTable.MergedStagesReadBackAndAGarbledListFails``,
       ``Plan.FitParametersArePrintedByNameWithTheirLimits``; runs:
       ``make lib`` (fit's printout, reports/verify_plain_tt_025C_1v80.md),
       ``make study`` (reports/fit_study.md)
     - covered; the inverter 0.02 points worse
   * - W5
     - src/plan/ holds 27% of the lines and all five commands' steps
       (fit_step, write_step, verify_step, results), so a reader looking for
       the fit or the verify step is misled.
     - low
     - The steps move to src/steps/ and src/plan/ keeps planning, with no
       change of behaviour. ``make lib`` is then all cache hits and the
       committed samples are unchanged.
     - Run: ``make lib`` on the moved tree took every point from the cache and
       wrote the same samples; the unit tests keep their names.
     - covered
   * - Q1
     - A node at its lower bound was always merged, though the bound only
       says its start was 10 times too high: a true node of 0.35 fF under a
       3.84 fF start merged to a Miller 27% high and a form 5.79% off (a
       review probe on the inverter's DC table).
     - medium
     - The merge is kept only where it fits the points no worse than the
       bounded fit.
     - ``Surrogate.AMergeThatFitsThePointsWorseIsNotKept``
     - covered
   * - Q2
     - The clamp left a parameter that LM stepped past it with no gradient,
       so it could never come back, and a capacitance at a bound passed
       unmarked.
     - medium
     - LM projects each step into the box and takes the backward difference
       on an upper bound. A capacitance on a bound is printed so by
       ``obra fit``; fit does not fail on it, because fit judges no accuracy
       (L2) and verify judges the tables.
     - ``LevenbergMarquardt.BoundsHoldEachParameterInsideItsBox``,
       ``Surrogate.AParameterPastItsUpperBoundStopsThereWithThetaInside``
     - covered
   * - Q3
     - The check that a capacitance below 1e-3 of its start fails could not
       fire in the product, because the bound holds every capacitance at a
       tenth of its start or more.
     - low
     - The check reads theta as given, before the clamp: a fit table with
       such a theta fails to rebuild, naming the parameter. No fit inside
       the bounds can reach it, which is the point of the bound.
     - ``Surrogate.ACapacitanceFarBelowItsStartFailsNamingIt``
     - covered
   * - Q4
     - ``steps::rebuild`` marked the merged stages but kept two starts per
       stage, so a refit from a rebuilt setup threw.
     - low
     - rebuild keeps the starts of the parameters only
       (``ChainForm::parameters_of``, shared with the fit).
     - ``StageChain.AMergedNodeHasNoCapacitanceAndTakesNoParameter``
     - covered
   * - Q5
     - ``Plan::read`` took any text in the power-intent columns:
       ``always_on : maybe`` and ``power_down_function : "(!NOSUCH+VGND"``
       reached the written Liberty.
     - medium
     - The flags must be true, false or -, and power_down_function is parsed
       against the cell's pg_pins, as plan does on the kit.
     - ``PowerIntent.GarbledPlanTablesFailNamingTheLine``
     - covered
   * - Q6
     - ``always_on`` was read at cell level only; the kit's bleeder_1 states
       it on its SHORT pin.
     - low
     - Read and written at pin level too.
     - ``PowerIntent.APinsAlwaysOnIsReadAsTheCells``
     - covered
   * - Q7
     - The study's report shows the new figures only, not beside the old.
     - low
     - The figures before are the same report of e420234; this table and
       the closing note give both. The report holds no column of its own
       for them.
     - reports/fit_study.md here and at e420234
     - open
   * - Q8
     - W3 was marked covered while abc still maps AND and OR onto the
       isolation cells.
     - low
     - W3 is now partly, with the mapping check left to ``obra:yosys-map``.
     - W3
     - covered
   * - U1
     - ``obra run -j 2`` killed by SIGTERM after 5 of 12 points left 0
       entries in the cache, and both ngspice children ran on after obra
       died.
     - high
     - A point is stored as its end line arrives. ngspice runs in a process
       group of its own, ended on SIGINT and SIGTERM and killed with
       ``run`` (``PR_SET_PDEATHSIG``).
     - ``Interrupt.SigtermKeepsEveryEndedPointAndEndsTheGroup`` (6 points,
       the stand-in ngspice hangs after 4: 4 entries kept, the rerun runs
       2), ``Interrupt.KilledRunTakesItsNgspiceGroupAlong``,
       ``RunPoints.PointStoredEarlyLeavesTheCacheWhenItsDeckFails
     - covered
   * - U2
     - Two ``obra run`` on one work folder shared ``runs/w1``; the results
       table was whichever ended last, and a failed deck stayed in
       ``failed/`` after a clean rerun.
     - high
     - An exclusive ``flock`` on ``<work>/obra.lock`` for the whole
       command; a second fails at once naming the holder. Old ``failed/``
       entries of points that now pass are removed.
     - ``WorkLock.ASecondHolderFailsAtOnceNamingTheFirst``,
       ``Cli.ASecondCommandOnAHeldFolderFailsAtOnceAndChangesNothing``,
       ``RunPoints.OldFailedDeckGoesOnceEveryPointItNamesHoldsAValue
     - covered
   * - U3
     - ``obra plan --budget 3`` over a budget-10 fit, then ``obra write``,
       exited 0 with a model rebuilt from the old fit and the new points.
     - high
     - Each step writes a manifest of the SHA-256 of its inputs and
       outputs and checks those of the steps before it, naming the
       earliest step to run again.
     - ``Cli.ANewPlanMakesFitAndWriteRefuseNamingRun``,
       ``Provenance.ANewPlanMakesRunStaleAndTheEarliestStepIsNamed``,
       ``Provenance.AChangedKitFileMakesThePlanStale``
     - covered
   * - U4
     - ``obra verify --dense`` checked the old ``lib/`` after ``write -o
       lib3`` and passed.
     - high
     - ``write`` records its library folder; ``verify`` reads it from that
       manifest and has no ``--lib``.
     - ``Cli.VerifyChecksTheLibraryThatWriteWroteAndNoOther``,
       ``Provenance.WriteRecordsItsLibraryFolder``
     - covered
   * - U5
     - One digit changed in the results table went through ``fit`` and
       ``write``, giving a negative cell_rise.
     - high
     - The run's manifest holds the table's SHA-256; fit refuses a table
       changed since.
     - ``Cli.ADigitChangedInTheResultsFailsFit``,
       ``Provenance.AChangedResultsDigitIsRefusedNamingRun``
     - covered
   * - U6
     - ``fit`` with a failed arc and ``write`` with a left-out cell exited 0.
     - medium
     - Both exit 1 naming the arcs or cells; ``make lib`` records their
       statuses and fails at the end.
     - ``Cli.AFailedArcFailsFitAndItsLeftOutCellFailsWrite``
     - covered
   * - U7
     - From another folder ``obra run`` could not find its templates, and
       ``verify`` simulated 313 points before failing on a missing
       ``signoff/pending``.
     - medium
     - Templates are found beside the binary (checkout or ``make install``
       layout). A pending list is read only where ``--pending`` names one,
       and verify reads every input before it simulates.
     - ``TemplatesDir.TheCheckoutLayoutThenTheInstalledOneElseBothNamed``,
       ``Cli.RunFromAnotherFolderFindsTheTemplatesBesideTheBinary``,
       ``Cli.VerifyReadsThePendingListBeforeItSimulates``, and the CI step
       "installed obra outside the checkout"
     - covered
   * - U8
     - ``obra verify --dense`` on a one-cell plan overwrote the committed
       ``reports/verify_plain_tt_025C_1v80.md``.
     - medium
     - verify writes its report under ``<work>/reports/``; ``make lib``
       copies it to ``reports/``.
     - ``make lib`` in CI, whose copy fails when verify wrote no report;
       verify removes its old report and ``cells.list`` before it starts
       (R11-1). No unit test, as it needs a dense run.
     - covered
   * - U9
     - ``obra query --load -0.01`` printed a delay before refusing, and a
       library in ps answered in ns.
     - medium
     - query reads ``time_unit`` and ``capacitive_load_unit``, refuses a
       slew or load not above zero, prints no number off the grid and
       exits 3 there.
     - ``Query.PicosecondFemtofaradLibraryAnswersAsTheNanosecondPicofaradOne``,
       ``Query.JustPastEachEndOfEachAxisIsNoAnswer``,
       ``Query.NegativeOrZeroSlewOrLoadIsRefusedWithoutALibrary``,
       ``Query.MissingOrUnknownLibraryUnitIsRefusedNamingIt``,
       ``Query.CommandLineAnswersInNsAndRefusesExtrapolation``
     - covered
   * - U10
     - A garbled number in the kit's ``cell_fall`` index_1 was accepted, as
       plan read the grid from ``cell_rise`` only.
     - medium
     - plan reads the index of every table of an arc and refuses a
       disagreement, naming file, cell and table.
     - ``KitGrid.GarbledCellFallIndexNamesFileCellGroupAndTable``,
       ``KitGrid.UnorderedOrNonPositiveAxisNamesTheTable``,
       ``KitGrid.EachTableOffTheGridOfCellRiseIsRefusedNamingBoth``,
       ``KitGrid.BothTablesOfAConstraintShareOneGrid``
     - covered
   * - U11
     - A run killed after a point's end line keeps that point's value even
       where its deck would have failed later of its own accord (an error
       after the last end line, or a non-zero exit); the same holds when a
       worker stops on an error of its own, such as a full disk.
     - low
     - None: the plan stores each point as its end line arrives, so that a
       killed run keeps what finished. The point's own measures are whole
       and checked when it is stored; a deck that fails in a later run
       still fails its points there.
     - ``RunPoints.PointStoredEarlyLeavesTheCacheWhenItsDeckFails`` (the
       case without a kill)
     - open
   * - R11-1
     - A verify that stopped before it wrote (a garbled pending list, an
       interrupt) left write's ``cells.list`` and an older report, so
       ``make lib`` merged an unverified cell and copied the old report.
     - medium
     - verify removes ``cells.list``, its report and its manifest before
       it reads anything else; ``make lib`` stops when verify wrote no
       report.
     - ``make lib`` in CI; a run by hand with a garbled pending list on a
       copy of the work folder
     - covered
   * - R11-2
     - query read index_1 as the slew whatever the template said; a
       library whose template names the load first gave 0.077 ns where
       OpenSTA gives 0.258 ns.
     - medium
     - query reads the table's ``lu_table_template`` and its
       ``variable_1``/``variable_2``, and refuses other variables or a
       missing template.
     - ``Query.ATemplateThatNamesTheLoadFirstIsReadByItsVariables``,
       ``Query.ATableWithoutItsTemplateOrOverOtherVariablesIsRefused``
     - covered
   * - R11-3
     - query's default is the merged library, which only ``make merge``
       builds, so an installed obra could not query what it wrote.
     - medium
     - ``--lib`` also takes the folder write wrote (``header.lib`` and
       ``cells/<cell>.lib``).
     - ``Cli.QueryReadsTheFolderWriteWrote``; the CI step "installed obra
       outside the checkout"
     - covered
   * - R11-4
     - verify read ``constraint.sp`` and the written constraint tables only
       after the dense runs.
     - medium
     - The constraint trials are built (and run) before the dense runs.
     - ``make lib`` in CI (the latch's trials before its dense runs)
     - covered
   * - R11-5
     - verify in a copied work folder checks and rewrites the original's
       library, whose lock it does not hold.
     - low
     - verify prints the library it checks before anything else. A library
       may lie anywhere, so it is not refused.
     - none
     - open
   * - R11-6
     - A row taken out of a manifest left its file unchecked, and the
       netlists plan writes were in no manifest.
     - low
     - Every file a step leaves must be in its manifest; ``netlists/`` is
       plan's.
     - ``Provenance.AFileTheManifestDoesNotHoldIsRefused``
     - covered
   * - R11-7
     - The report's commit came from the folder verify ran in, which may be
       another project's repository.
     - low
     - The commit is read from the checkout that built the binary
       (``bin/..``), else "unknown".
     - the CI report's run line
     - covered
   * - R11-8
     - Review rows U1, U2 and U9 had place-holders or broken markup.
     - low
     - Filled in.
     - this table
     - covered
   * - R11-9
     - query exited 2 on a bad option, where errors exit 1 and 3 means off
       the grid.
     - low
     - query's option errors exit 1.
     - a run by hand (``--load abc``)
     - covered
   * - R11-10
     - The CI step that installs obra left its two scratch folders.
     - low
     - Removed when the step ends.
     - .ci/run
     - covered
   * - R11-11
     - A second Ctrl-C sent SIGTERM again, so an ngspice that outlives
       SIGTERM held the run.
     - low
     - A second signal sends SIGKILL to every group.
     - ``Interrupt.ASecondSignalKillsANgspiceThatOutlivesSigterm``
     - covered
   * - U12
     - Once verify read a pending list only by ``--pending``, signoff's run
       of each fault command on the clean tree failed: the clean library
       leaves isobufsrc_4 out, and nothing excused it.
     - medium
     - The fault commands pass ``--pending signoff/pending``, as ``make
       lib`` does; the faulted copies still exit 1 for want of a row.
     - signoff's faults check in CI
     - covered
   * - T1
     - isobufsrc_4's SLEEP->X missed 32 unseen points, worst 13.44% (5.25
       ps) on rise_transition at 0.185946 ns, 0.0005 pF: its one-node stage
       left out the pull-up's inner net a_27_297#, which carries charge of
       its own.
     - high
     - An inner net that a switching gate touches and that held devices
       tie to its node is a stack node. Each series piece is its own DC
       table, one between two nodes drawing its current from the source
       node, and the node's charge comes from the devices' capacitance
       tables under the arc's one fitted factor. Such an arc is a node
       graph; the others keep their chains.
     - ``NodeGraph.KitIsobufsrcSleepArcHasItsPullUpInnerNetAsAStackNode``,
       ``StackGraph.TwoPfetStackAgreesWithADirectTransientAndItsStackNodeStartsAtTheOperatingPoint``
       (within 2% of ngspice with nothing fitted), ``make lib``
       (isobufsrc_4 passes)
     - covered
   * - T2
     - A fitted form drove a stage node to -0.400003 V, just past the 0.4 V
       margin of its DC sweep, at the fastest input of clkbufkapwr_1,
       isobufsrc_8 and isobufsrc_16, so their points failed; isobufsrc_4's
       node graph went to -0.4007 V.
     - medium
     - Every DC sweep runs 0.6 V past each rail, where the drain junctions
       begin to hold the node; the forms reach at most 0.54 V past. Plan's
       DC points stay under the fixed limit (922,474 of 1,000,000 for the
       six cells). The margin is a fixed number, not a bound on where a
       form can go: fits the LM rejects reach 0.81 V, and a stronger Miller
       kick than these cells have would meet the table's end again, loudly
       and by name (R12-5).
     - ``StageChainAgainstNgspice.MillerKickPastTheRailsStaysInsideTheSweep``
       (delays and transitions within 2% of ngspice; fails on a 0.4 V table),
       ``IvDeck.EverySweepReachesTheMarginPastBothRails``,
       ``GridTable.ALookupJustPastEitherEndNamesTheBranchAndTheVoltage``
     - partly: a form bounded by the junctions is not built
   * - T3
     - A stack node held only by leakage (the two-pfet stack with IN high)
       starts at 0.24 V in the node graph against 0.48 V at ngspice's
       ``.op``. The table between two nodes measures the current into one
       node only, and the junction leakage to the body at the other is
       lost.
     - low
     - None yet: both terminal currents would need measuring. The same
       start holds on the shipped SLEEP arcs: isobufsrc_4's a_27_297# starts
       at 0.244 V against 0.448 V at ``.op``, which moves cell_rise at 0.01
       ns, 0.0005 pF by 1.4% (0.58 ps) in a direct transient started there
       (R12-2); verify holds every point of that arc. A listed miss.
     - ``StackGraph.TwoPfetStackAgreesWithADirectTransientAndItsStackNodeStartsAtTheOperatingPoint``
       (prints "listed miss T3")
     - open
   * - T4
     - Beyond the six cells, the stack rule marks 1,185 arcs of 300 hd
       cells that build as chains today, and 625 of them do not yet build
       as node graphs. The causes are a one-node capacitance group whose
       inner net follows its node (452), a pruned group sharing an inner net
       with a table (155), and parallel-finger stacks touching two nodes
       and a rail (18).
     - medium
     - None yet: such an arc is left out by name, never guessed. The
       cells of the first release are not affected.
     - a probe over the kit's hd cells (plan only)
     - open
   * - T5
     - ``obra plan`` printed a left-out arc only as "0 points".
     - low
     - It prints the reason beside the count.
     - a run by hand (``obra plan --budget 1``)
     - covered
   * - R12-1
     - ``obra write -o <work>/lib`` put the library inside the work folder,
       so write's manifest held its files relative to it, and ``verify``
       read them from where it ran: it failed after all its runs.
     - medium
     - A recorded path is opened through ``steps::on_disk``, relative to the
       work folder.
     - ``Provenance.WriteRecordsItsLibraryFolder``
     - covered
   * - R12-2
     - A leakage-held stack node starts away from ``.op`` (T3).
     - low
     - See T3.
     - T3
     - open
   * - R12-3
     - The limits' comments still gave the 0.4 V sweeps' sizes.
     - low
     - They give 121 x 121 and 61 cubed, with times scaled by points.
     - src/plan/plan.h, graph_plan.h
     - covered
   * - R12-4
     - The six cells now plan 922,474 of the 1,000,000 DC points. The limit
       is over the whole plan, so one more cell with a three-axis table
       would stop the plan rather than leave one arc out.
     - medium
     - None yet: the limit guards run time and is kept. A plan over it stops
       with the count and the limit named, before anything is written.
     - ``obra plan`` (prints the count)
     - open
   * - R12-5
     - The wider sweep is a fixed margin; the Miller test asserted delays
       only.
     - medium
     - The test now asserts both transitions too; the margin's limit is
       stated in T2.
     - ``StageChainAgainstNgspice.MillerKickPastTheRailsStaysInsideTheSweep``
     - partly (T2)
   * - R12-6
     - The node graph fits one factor for every node, where the issue asks
       for fitted capacitances on the path nodes.
     - low
     - A decision, stated in R1: every graph arc passes with the device
       tables under one factor.
     - R1
     - covered
   * - R12-7
     - R1 said an arc over its budget stops plan.
     - low
     - The row now says it is left out by name.
     - R1
     - covered
   * - K1
     - Every ngspice process parsed the kit's whole model library, 6 to 7 s
       before it simulated anything, and run started about a hundred.
     - medium
     - plan writes ``plan/models_<corner>.spice``, the section's statements
       and only the device subcircuits the cell library instantiates, which
       every deck includes (0.12 s to load against 7.0 s). Its header holds
       the SHA-256 of every kit file it was read from.
     - ``ReducedModelsAgainstNgspice.ClkinvkapwrPointEqualsTheFullLibrary``,
       ``ReducedModelsAgainstNgspice.InputisolatchDToQEqualsTheFullLibrary``,
       ``ReducedModels.ChangedKitFileChangesTheFileAndThePointKey``,
       ``ReducedModels.FamilyTheSectionLacksIsRefusedNamingIt``,
       ``CheckFamilies.RunAndVerifyRefuseAModelFileLackingAFamily``. Run:
       ``obra run`` of the six cells, before and after (README).
     - covered
   * - K2
     - A model file reduced to the planned cells' families made a point's
       key depend on the cells planned with it: the inverter alone had
       another file than the six cells, so a ``make lib CELLS=`` subset and
       signoff's one-cell fault copies missed the cache.
     - medium
     - The file keeps the families of the kit's whole cell netlist (six, of
       which the six cells use three), 724 kB against 714 kB. The review
       timed an inverter deck at 0.30 s with six families and 0.33 s with
       three.
     - ``PlanModels.APointsKeyDoesNotDependOnTheOtherCellsPlanned``
     - covered
   * - K3
     - A first reduction joined continuation lines and lost parameters: the
       kit has comment lines between ``+`` lines and ``;`` comments, and
       ``sw_func_tox_lv_ratio`` and ``sw_mm_vth0_*`` came out undefined.
     - high
     - Statements are copied as the physical lines they are, in order.
     - ``ReducedModels.SectionReadFlatAgainstItsExpectedText``
     - covered
   * - K4
     - The netlists plan writes named the kit's absolute folder in their
       first line, and their text is part of every key, so keys changed
       with where the kit lies.
     - low
     - They name it as ``$PDK_ROOT``.
     - ``PlanModels.PlansInTwoWorkFoldersGiveEqualKeys``
     - covered
   * - K5
     - A DC sweep echoed its 14,641 currents one at a time (2.2 to 3.0 s a
       deck), and a three-axis branch table its rows (1.6 to 2.1 s).
     - medium
     - One ``wrdata`` per table into the run folder (``numdgt`` 15), read by
       run as its line arrives; a missing, short, long or garbled table
       fails its point.
     - ``IvDeck.WrittenTableEqualsTheEchoedOne``,
       ``BranchDeck.WrittenTableEqualsTheEchoedRows``,
       ``RunPoints.TableIsReadFromItsFileAndAShortOrMissingOneFailsItsPoint``,
       ``TableLine.BadTablesFailTheirPointNamingTheFile``
     - covered
   * - K6
     - A worker empties its run folder before its next deck, so a table read
       after the deck's end would be gone.
     - medium
     - The table is read when the line that names it arrives.
     - ``RunPoints.TableOutlivesItsRunFolder``
     - covered
   * - K7
     - In one deck for all arcs of a cell, a point could inherit the levels,
       loads or ramp of the point before it, and a held input with a ramp
       time of its own would add breakpoints.
     - high
     - Every point sets every input's levels and every output's load; all
       inputs share one ramp time; an input neither ramped nor held is
       refused.
     - ``ArcDeck.ArcsOfOneCellShareADeckAndLeaveNothingToTheNext``,
       ``ArcDeck.AnInputNeitherRampedNorHeldIsRefused``. Run: the 100 fit
       points and 10 pin capacitances of the six cells equal those of the
       per-arc decks of 51cc5a4 in every printed digit.
     - covered
   * - K8
     - A plan written before the model file failed at reading with "no row
       'model_file'" and no word of what to run.
     - low
     - The message says to run ``obra plan``.
     - ``Plan.APlanWithoutItsModelFileRowSaysToPlanAgain``
     - covered
   * - K9
     - A table that failed is not kept under ``failed/``, because the run
       folder is emptied for the next deck.
     - low
     - None yet: the deck and its log are kept, and running the deck again
       writes the table.
     - none
     - open
   * - K10
     - ``obra fit`` and ``obra write`` worked one arc at a time: 145 s and 70 s
       of OBRA's 364 s for the six cells in the first bench run, on 2 cores.
     - medium
     - Both take ``-j`` and run arcs on threads; what they write does not
       depend on the count.
     - ``FitArcs.ThreadsGiveTheFitsOfOneThreadInThePlansOrder``,
       ``Write.ThreadsWriteTheFilesOfOneThread``. Run: ``make bench``
       (README).
     - covered
   * - K11
     - In wall time OBRA is still behind brute force on the kit's grid for
       the six cells (``make bench``, README): the node graphs' capacitance
       sweeps and the fit cost more than the transients they save.
     - medium
     - None in this work: the tables' resolution is the next lever, and the
       bench shows each step's time.
     - ``make bench``
     - open
   * - R13-1
     - The study fixtures held the DC keys of older decks, so CI's ``make
       study`` stopped on a key mismatch after the model file and the
       ``wrdata`` stanzas changed every DC key.
     - medium
     - Fixtures made again, and a unit test computes the keys of today's
       decks without simulating and holds the fixtures to them.
     - ``StudyFixture.CommittedFixturesHoldTheKeysOfTodaysDecks``
     - covered
   * - R13-2
     - With a cell's points in one group and two decks a group, ``-j 4`` left
       two workers idle on a one-cell library.
     - medium
     - A cell's points go into as many decks as workers, at least two.
     - ``RunPoints.AtMostDecksPerGroupContiguousAndBalanced``; the setting in
       run, verify and bench. Run: ``make lib JOBS=4``.
     - covered
   * - R13-3
     - The bench counted only the delay points' transients (200 against 980),
       where the plan counts 970 for run.
     - medium
     - It prints the delay transients, the pin capacitances and constraint
       runs, and every transient at most, for both.
     - ``BenchReport.RatioIsOBRAOverBruteForceAndTransientsTwiceThePoints``
     - covered
   * - R13-4
     - Each end line parsed the deck's whole log so far, quadratic in the
       deck's points (7.3 s for a 600-point deck), and decks now hold a
       whole cell.
     - low
     - Each end line parses the deck's header and the log since the end
       before it; the whole log still has the last word. A first version
       left the header out, so a run killed after two points of a deck whose
       header held an error kept both; the header is parsed with every point.
     - ``RunPoints.PointStoredEarlyLeavesTheCacheWhenItsDeckFails``,
       ``Interrupt.SigtermKeepsEveryEndedPointAndEndsTheGroup``,
       ``Interrupt.AnErrorInTheHeaderKeepsEveryEndedPointOut``
     - covered
   * - R13-5
     - The plan's sections 4 and 13 still describe decks that read the kit's
       whole library, a pin capacitance template of its own and two decks
       per arc.
     - low
     - None here: the plan lies in the shared folder. README.md and this
       table give the design as built.
     - none
     - open
   * - I29
     - README did not name Q's 1 fF load in the constraint runs; at 0.5 fF,
       6 of 9 setup fall_constraint values and every hold value fail their
       trial.
     - low
     - README names it under run and Figures.
     - ``LatchDecks.TimesAndLoadsCarryTheirSuffixes``
     - covered

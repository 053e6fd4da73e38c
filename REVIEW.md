# Design-review findings and what covers them

One row per finding of the shared design-review.md (first round O, L, B; the
surrogate probe P; the second look S; the first project review R) and per
case found since (N, several from an independent review of the latch work). "covered" means the named test or run
exists and passes; "not yet" names the part of the plan that will cover it.
Test names are GoogleTest `Suite.Test` in tests/unit/ (`make check`).

| id | finding (short) | covered by | state |
|---|---|---|---|
| O1 / L3a | enable arc needs a preset edge deck | templates/edge.sp: per point two transients, each from the open latch at the old data level, closed, data changed while closed, opened with the point's slew; guards on Q before each opening edge: `EdgeDeck.BothEdgesMeasuredAndAMidRailPresetFailsTheGuard` (a copy that never closes leaves Q at 1.04 V and fails its point), `GuardFailure.QMustSitNearTheOppositeRail`; the trigger edge from timing_type: `LatchDecks.ActiveLowEnableTurnsEveryLevelAndEdge`; run: `make lib`, the enable arc's fit points and dense runs all pass their guards | covered |
| O2 / L1 | a miss must leave its cell out | verify writes cells.list of the cells whose every arc passed and make merges only those: `VerifyVerdict.PassFailMissingAndUnchecked`, `VerifyDecide.FailWithoutRowNamesTheKeyAndTheWorstError`, `VerifyDecide.PassWithRowAsksForItsRemoval`, `VerifyDecide.TwoCellsInBothOrders`; write empties cells/ and leaves out a cell with a failed fit, point or capacitance: `Write.ACellWithAFailedPointIsLeftOutAndNamed`, `Write.AFailedFitLeavesTheCellOut`, `Write.AStaleCellFileNeverReachesTheMerge`; run: the plane fault's copy, where verify left clkinvkapwr_2 out and exited 1 for want of its pending row | covered |
| O3 | chain's OpenSTA run saw another slew, edge and load | stage load against OpenSTA's Cap | not yet: the chain |
| O4 | verify must check cell centres | verify --dense simulates the centre of every written cell and compares the bilinear value STA reads: `VerifyCentres.MiddleOfEachCellAndTheBilinearValue`; run: `make lib` (reports/verify_plain_tt_025C_1v80.md: 144 centres of clkinvkapwr_2's A->Y, all within 5% / 2 ps) | covered |
| O5 | chain printed half the period | hand calculation at one point | not yet: the chain |
| L2 | fit judges no accuracy; the faults must reach the checks | fit fails only on non-physical output: `Surrogate.TooFewStepsFailsTheFitNamingThePoint`, `StageChain.TooFewStepsIsAFailureNotANumber`. Both faults are `[[fault]]`s of signoff/obra-plain.toml, each run on a copy before commit and caught by signoff's faults check: the plane (tests/faults/plane_surrogate.patch; verify printed the unseen miss at 0.0531329 ns, 0.395518 pF and exited 1) and the loads 1000x lighter (tests/faults/load_unit_fF.patch; caught by arcs: clkinvkapwr_2 fall slew 6.27 ps in the table against 9.06 ps in ngspice) | covered |
| L3b | bisection without a bracket returns 0 | templates/constraint.sp checks both bracket ends before stepping and echoes an unbracketed grid point as `failed`: `ConstraintSearch.FindsNegativeConstraintsAndRefusesAMissingBracket` (setup -0.17 ns and hold -0.58 ns found within 1 ps; passing everywhere is a failed point; one step fewer ends by count at 1.51 ps), `ConstraintSearch.PassCriterionAtItsLimits` (9% late passes, 11% fails), `ConstraintDeck.SetupSearchAgreesWithAScanOfSingleTrials`; a written table checked by one fresh trial each side (verify, `steps/verify_constraints`) | covered |
| L4 | corner switches silently wrong | `Plan.CornerSetsSectionTemperatureAndSupply`, `Plan.SectionComesFromTheCornerNameNotOperatingConditions`, `ArcDeck.SsCornerRendersItsSectionAndTemperature` (`.lib ... ss`, `.temp 100`, 1.4 V), `Plan.NokitIsAnErrorNamingTheKnownKitsAndWritesNothing`, `Plan.UnknownCornerNamesTheKnownCornersAndWritesNothing`; tstop per point from its slew and load (`plan::edge_timing`) | covered for plan and decks; ss/ff study fixtures not yet (corners) |
| L5 | grid refinement without floor or count limit | fixed candidates (geometric midpoints of kit values) and max(1%, 0.5 ps) at the centres they split: `RefineGrid.JustInsideAndJustPastTheRule`, `RefineGrid.ATableCrossingZeroStopsWithinTheCandidates`, `RefineGrid.CurvatureInOneAxisInsertsOnlyThere` | covered |
| B1 | one process per point blew CI | points batched into at most two decks per arc: `RunPoints.AtMostDecksPerGroupContiguousAndBalanced`; the count limit: `Plan.TransientLimitIsACount`, `Plan.TooManyCellsAreRefusedBeforeAnythingIsWritten`; CI wall time per step printed by .ci/run | covered |
| B2 | the point design must be chosen on written-density fixtures | `make study` (reports/fit_study.md): both designs (`first`, `spread`) at budgets 10, 8 and 6 on the dense fixtures of all eight combinational arcs of the five cells; `spread` with the residual's length scale 0.4 chosen (`plan::kDefaultDesign`, `fit::ArcSetup::length_scale`): it holds every unseen check of the seven arcs that pass down to budget 8, not at 6; the plan keeps 10. The choice was made on the same arcs that verify reports; none is held out | covered |
| B3 | cache keyed by whole decks | per-point keys: `RunPoints.SecondRunIsAllCacheHitsAndRunsNoDeck`, `RunPoints.DamagedEntryReRunsExactlyThatPoint`, `RunPoints.ChangedIncludeOrStanzaMissesTheCache`, `PointKey.ChangesWithAnIncludedFileAndWithTheStanza`, `PointKey.AliasesMakeTheKeyIndependentOfTheFolder`; point names from their values (`plan::point_id`), so a point keeps its key in any grid | covered |
| B4 | savings figure rewarded curvature | saved = kit grid - fit points, verify's cost in its own table labelled as the check's: `VerifySimCount.SavedIsKitGridLessFitPoints` (hand count, 10 points: 39); run: reports/verify_plain_tt_025C_1v80.md | covered |
| B5 | growth multiplies CI time | one signoff configuration per corner | not yet: corners |
| P1 | no closed form holds 5% / 2 ps | `make study` (reports/fit_study.md): on the dense fixtures of clkinvkapwr_2 and clkbufkapwr_8 with the plan's 10 points, the surrogate fails 0 of 1,212 and 0 of 684 unseen checks, the closed-form baseline 287 and 185 (worst 11.08% and 15.91%); the baseline on its own truth: `ClosedForm.*` in fit_closed_form_test.cpp | covered |
| P2 | multi-stage traps (start values, sweep range) | each node starts at its steady value for the input's starting level: `StageChain.TwoInvertersStartAtTheirSteadyLevels`; the Miller-coupled pair against the 2x2 answer: `StageChain.MillerCoupledPairMatchesTheTwoByTwoAnswer`; sweeps 0.4 V past each rail of voltage_map and a lookup outside them an error: `StageChain.LookupOutsideTheSweepFails`; stages from the netlist: `StagePath.*` and `Components.*` in netlist_stages_test.cpp; fixed starts from the device sizes (`Plan.BufferHasTwoStagesAndItsSweepVariant`), without which LM left clkbufkapwr_8's inner node past its sweep at 0.01 ns, 0.0218 pF; run: `make lib`, clkbufkapwr_8's 684 unseen checks within 5% / 2 ps | covered |
| S1 | the latch is no stage chain | devices held off by static levels pruned before the split, dead-end components loads: `Prune.*`, `StagePath.KitLatchDataArcIsTwoStages`, `StagePath.CombinationalCellsKeepTheirStages`; both latch arcs are node graphs of branch tables with the feedback node a_629_21# as a state and the preset from the edge deck's sequence (the data arc from the related pin's level before its edge): `NodeGraph.KitLatchEnableArcOutputRises`, `NodeGraph.KitLatchEnableArcOutputFalls`, `BranchSubckt.*`, `GraphForm.*` (a chain as a graph equals the chain form; the preset picks a bistable pair's state); run: `make lib`, every unseen point of both latch arcs within 1.98% | covered |
| S2 | the second edge did not start at the rail | two `tran` per point, each from its own operating point (templates/arc.sp): `ArcDeck.OneEdgeAloneEqualsTheSameEdgeInThePair` (within 0.1%, at 1.5 ns / 0.3955 pF); an unsettled run fails the point (`plan::unsettled`, 1% of the supply) | covered |
| S3 | fixed-step RK4 on a stiff coupled system | capacitance matrix solved at every step, capacitances as exp(theta), step from the tables under a count limit: `StageChain.MillerCoupledPairMatchesTheTwoByTwoAnswer`, `StageChain.OnePicosecondNodeOverA17nsWindowStaysFiniteAndExact`, `StageChain.StepFollowsEachNodesOwnTimeConstant`, `StageChain.MillerTiedLightNodesGetAStepForTheirCommonMode`, `StageChain.TooFewStepsIsAFailureNotANumber`; sweep range from voltage_map +- 0.4 V (`Plan.InverterHasOneNegativeUnateArcOnTheWrittenGrid`) | covered |
| S4 | the first work item was too large | split into issues 2 to 6 | covered by the issue split |
| S5 | constant capacitances shared by both edges | probed first on clkbufkapwr_8 (10 points, design `first`, verify --dense in a scratch work folder; the per-edge variant was temporary code, not kept): constant capacitances with the absolute residual left 1 fall_transition miss (5.93%), per-edge constants 6. The study then weighed the residual on all eight arcs (`make study`): relative to the form on the fit's own measure, (y - y0) / max(|y0|, 2 ps), with length scale 0.4 and design `spread` (reports/fit_study.md) holds every unseen check of the seven arcs that pass at budgets 10 and 8; the absolute residual leaves misses on clkbufkapwr_8 and inputiso0n_1 (reports/fit_study_absolute.md); length scale 0.3 leaves misses at budget 8 and 0.5 one at budget 8 (reports/fit_study_length_*.md). Chosen: `fit::ArcSetup::relative_residual`, `length_scale = 0.4`, `plan::kDefaultDesign = spread`. The device-capacitance node model alpha * C_dev(V) + beta was not needed for these arcs and is not built. Fixtures record their sweeps' keys (tests/study/*.meta) | covered |
| extra | deck `.temp` | `ArcDeck.LoadIsWrittenInFaradsWithItsSuffix` (`.temp 25`), `ArcDeck.SsCornerRendersItsSectionAndTemperature` (`.temp 100`) | covered |
| extra | KAPWR pg_pin (OpenSTA reads a cell without it without a word) | `Write.KapwrCellHasBackupPowerAndRelatedPowerPinKapwr` (pg_pin KAPWR backup_power; related_power_pin KAPWR on A and Y, derived from the netlist's pull-up) | covered |
| extra | trigger edge of a rising_edge arc from timing_type | edge.sp and constraint.sp: `LatchDecks.ActiveLowEnableTurnsEveryLevelAndEdge`; derived from the latch group: `KitLatch.ActiveLowEnableOpensOnItsFallingEdge` | covered |
| R1 | the enable arc needs more parameters than the budget | a latch arc's graph takes its devices' capacitance tables (N3) and fits one bounded factor of them, so it needs 2 points: `Plan.LatchArcsAreNodeGraphsWithCapacitanceGroupsAndThreeConstraints`; an arc needing more than its budget still stops plan | partly: leaving such an arc out and planning the rest comes with issue 12 |
| N1 | the shared factor of the nodes off the path ran to 0.003 | the latch's feedback node became an 8 aF node: a 4 fs step, obra fit 3 min 20 s and obra write 5 min 30 s for one arc. The factor is now exp(B tanh(theta/B)), never beyond 1/4 or 4: `GraphForm.NodesOffThePathShareOneFactorOfTheirDeviceEstimate`; fit 35 s, write 10 s | covered |
| N2 | ngspice's echo takes about ten thousand words | a two-axis branch table echoed as one line of 11,025 currents failed with "echo: too many args"; each line now holds the node's sweep at one gate setting: `ParsePoints.VectorMeasureTakesExactlyItsCount`; run: `make lib`, every branch table swept | covered |
| N3 | the latch's Q fall transition missed at light loads with fitted constant capacitances | both delay arcs missed fall_transition on 8 and 10 unseen points (worst 7.71%); the fit left the Miller capacitance of a_476_47# vanished and the shared factor at its bound. A probe against ngspice waveforms found Q's own stage off by up to 11% even when fed the exact input, fixed by the devices' small-signal capacitance matrices over two voltages, not by one-voltage alpha C_dev(V) + beta (S5), and found that the feedback node and the pruned stacks still load a_476_47#. Both latch arcs are now node graphs whose capacitances are the devices' own dQ_i/dV_j (templates/cap.sp: AC at every point of a grid over each device group's nets), under one fitted factor (0.998 and 1.000): `GraphForm.ConstantCapacitanceTablesEqualTheFittedConstants`, `GraphForm.AVoltageDependentCapacitanceFollowsItsChargeLaw`, `GraphForm.OneFactorScalesEveryEntryOfItsTables`, `CapacitanceDeck.OutputInverterAndAThreeNetStack` (against hand AC runs), `NodeGraph.KitLatchDataArcKeepsTheFeedbackInverterAsALoad`, `Plan.LatchArcsAreNodeGraphsWithCapacitanceGroupsAndThreeConstraints`; run: `make lib`, worst unseen error 1.98%, `obra fit` names a parameter at its limit (`Plan.FitParametersArePrintedByNameWithTheirLimits`) | covered for the latch; the combinational cells keep the constant form |
| N5 | inner nets of series stacks are no states | the architecture's series-stack rule makes them states with device capacitances; here each branch table holds its stack's inner net at DC and each capacitance table takes its charge quasi-statically. On D->Q, 0.5 fF more on the inner net a_381_369# moves cell_fall 4.3% at 0.4286 ns, 0.5 fF (a review probe); with the capacitance tables both latch arcs hold without it | not yet for isobufsrc_4: issue 12 (series stacks) |
| N6 | verify tried one grid point per constraint table | a written setup table with rows 0 and 2 off by 0.5 ns still passed verify (a review probe). Every written value now gets its trial inside and outside: `LatchDecks.ChecksOfSeveralGridPointsShareOneGroup`, `ConstraintVerdict.*`; run: `make lib`, verify's constraint trials | covered |
| N7 | a pulse narrower than its ramps was written | min_pulse_width accepted runt pulses that peak below the rail (0.179 ns at a 1.5 ns transition, peaking at 54% of the supply). A pulse now passes only when it is at least as wide as its full ramp: `ConstraintSearch.FindsNegativeConstraintsAndRefusesAMissingBracket` | covered |
| N8 | a bisection that ended by its step count wrote a coarser value | the written value is now a failed grid point where the bracket is still wider than 1 ps: `ConstraintSearch.FindsNegativeConstraintsAndRefusesAMissingBracket` (`count_short`) | covered |
| N9 | a latch group's clear or preset was dropped | the kit's dlrtp_1 failed on an unrelated pin; a clear or preset is now refused by name: `KitLatch.AClearOrPresetIsRefusedByName` | covered |
| N4 | a PWL whose time points do not increase only warns | ngspice runs on with a broken waveform; "non-increasing" is a trouble word of the measures parser: `ParsePoints.EveryTroubleWordFails` | covered |
| N10 | capacitance samples on a rail fell on the model's drain-source swap | X1/X6's C(Q,Q) is 1.25 fF just below 1.8 V and 0.74 fF just above, and the grid point "1.8" came out as 1.8 + 2e-16 (a second review, against transient ramps); a sample on a rail is now taken 1 mV inside it: `CapacitanceDeck.SamplesOnARailAreTakenInsideIt`; run: `make lib`, the latch's worst unseen error 1.98% before, 2.23% after | covered |
| N11 | the 0.2 V grid of three-net capacitance tables is coarse | along a_629_21# in X0/X3 interpolation misses up to 26% of a coupling; at 0.1 V the latch's verify errors moved by 0.02 points at most, but 137,000 small-signal runs pass the limit of 100,000 | open: no check compares a table with a finer grid; named in the closing note |
| N12 | the step rule takes only the tables' least self capacitances | their couplings are left out and the matrix is not checked to be positive definite; on the latch its symmetric part's least eigenvalue stays at 0.40 fF or more over 4,000 random states (a second review), and an unstable step ends in a non-finite voltage or a lookup outside a sweep, failing the point | open: a check of the matrix is not built |
| N13 | a capacitance group over one net is refused | a device whose only signal net is one node is a grounded capacitance, but plan refuses the cell; no cell of the six has one | open: not built |

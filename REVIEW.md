# Design-review findings and what covers them

One row per finding of the shared design-review.md (first round O, L, B; the
surrogate probe P; the second look S). "covered" means the named test or run
exists and passes; "not yet" names the part of the plan that will cover it.
Test names are GoogleTest `Suite.Test` in tests/unit/ (`make check`).

| id | finding (short) | covered by | state |
|---|---|---|---|
| O1 / L3a | enable arc needs a preset edge deck | templates/edge.sp with its guard test | not yet: the latch (issue 6) |
| O2 / L1 | a miss must leave its cell out | `Write.ACellWithAFailedPointIsLeftOutAndNamed`, `Write.AFailedCapacitanceLeavesTheCellOut`, `Write.AStaleCellFileNeverReachesTheMerge`; make lib merges only cells.list and deletes the old merged file first | partly: a failed point leaves its cell out; verify's accuracy gate and its pending-row rule come with verify (issue 3) |
| O3 | chain's OpenSTA run saw another slew, edge and load | stage load against OpenSTA's Cap | not yet: the chain |
| O4 | verify must check cell centres | verify --dense centres | not yet: verify (issue 3); every written value is a direct run for now |
| O5 | chain printed half the period | hand calculation at one point | not yet: the chain |
| L2 | fit judges no accuracy; the plane fault must reach verify | the plane fault in signoff's faults check | not yet: the surrogate (issue 3) |
| L3b | bisection without a bracket returns 0 | negative setup and hold tests | not yet: the latch (issue 6) |
| L4 | corner switches silently wrong | `Plan.CornerSetsSectionTemperatureAndSupply`, `Plan.SectionComesFromTheCornerNameNotOperatingConditions`, `ArcDeck.SsCornerRendersItsSectionAndTemperature` (`.lib ... ss`, `.temp 100`, 1.4 V), `Plan.NokitIsAnErrorNamingTheKnownKitsAndWritesNothing`, `Plan.UnknownCornerNamesTheKnownCornersAndWritesNothing`; tstop per point from its slew and load (`plan::edge_timing`) | covered for plan and decks; ss/ff study fixtures not yet (corners) |
| L5 | grid refinement without floor or count limit | the fixed candidate set: `Plan.InverterHasOneNegativeUnateArcOnTheWrittenGrid` (13 values per axis from 7) | partly: insertion by the surrogate's error comes with issue 3 |
| B1 | one process per point blew CI | points batched into at most two decks per arc: `RunPoints.AtMostDecksPerGroupContiguousAndBalanced`; the count limit: `Plan.TransientLimitIsACount`, `Plan.TooManyCellsAreRefusedBeforeAnythingIsWritten`; CI wall time per step printed by .ci/run | covered |
| B2 | the point design must be chosen on written-density fixtures | reports/fit_study.md | not yet: the fit study (issues 4, 5) |
| B3 | cache keyed by whole decks | per-point keys: `RunPoints.SecondRunIsAllCacheHitsAndRunsNoDeck`, `RunPoints.DamagedEntryReRunsExactlyThatPoint`, `RunPoints.ChangedIncludeOrStanzaMissesTheCache`, `PointKey.ChangesWithAnIncludedFileAndWithTheStanza`, `PointKey.AliasesMakeTheKeyIndependentOfTheFolder`; point names from their values (`plan::point_id`), so a point keeps its key in any grid | covered |
| B4 | savings figure rewarded curvature | hand count on one arc | not yet: verify's simulation count (issue 3) |
| B5 | growth multiplies CI time | one signoff configuration per corner | not yet: corners |
| P1 | no closed form holds 5% / 2 ps | the study's report, surrogate beside baseline | not yet: issues 3, 4 |
| P2 | multi-stage traps (start values, sweep range) | two-stage form test | not yet: issue 4 |
| S1 | the latch is no stage chain | pruning and node-graph tests | not yet: issue 6 |
| S2 | the second edge did not start at the rail | two `tran` per point, each from its own operating point (templates/arc.sp): `ArcDeck.OneEdgeAloneEqualsTheSameEdgeInThePair` (within 0.1%, at 1.5 ns / 0.3955 pF); an unsettled run fails the point (`plan::unsettled`, 1% of the supply) | covered |
| S3 | fixed-step RK4 on a stiff coupled system | matrix form and step rule tests | not yet: issue 3 |
| S4 | the first work item was too large | split into issues 2 to 6 | covered by the issue split |
| S5 | constant capacitances shared by both edges | the study | not yet: issue 4 |
| extra | deck `.temp` | `ArcDeck.LoadIsWrittenInFaradsWithItsSuffix` (`.temp 25`), `ArcDeck.SsCornerRendersItsSectionAndTemperature` (`.temp 100`) | covered |
| extra | KAPWR pg_pin (OpenSTA reads a cell without it without a word) | `Write.KapwrCellHasBackupPowerAndRelatedPowerPinKapwr` (pg_pin KAPWR backup_power; related_power_pin KAPWR on A and Y, derived from the netlist's pull-up) | covered |
| extra | trigger edge of a rising_edge arc from timing_type | edge.sp | not yet: issue 6 |

Design review: cases from the second review of the plan
=======================================================

Cases found by reading the plan and its specification (issue 8) that held
for the plan, in the project's words, with what answers each now. REVIEW.md
holds the first review's findings.

1. Constraints and pin capacitance had no independent check
------------------------------------------------------------

Signoff simulates delay and slew tables and compares the kit median; it
compares pin capacitance only roughly (within a factor of 1.35) and takes
setup, hold and pulse width from the written tables for the chain, so a
swapped ``rise_constraint`` / ``fall_constraint`` or a pin capacitance a
factor of 2 off would pass everything.

* Pin capacitance: ``PinCapDeck.ChargeOverSwingMatchesAHandIntegration``
  integrates the same source current by trapezoids outside ngspice and holds
  the deck's ``INTEG`` to it within 1%; the rise and fall values of
  clkinvkapwr_2 differ by more than 3%, so a swap fails it, and the value is
  bounded to a few fF, so a factor of 1000 fails it too.
* Constraints: not built yet. The rule for the latch's issue: for each
  constraint type and data edge, one point is simulated in a separate deck
  with unequal related and constrained slews, just inside the written value
  (the latch must capture) and just outside it (it must not). Listed as
  ``obra:constraint-check`` in signoff/pending.

2. One failed point or unlisted miss stopped make lib before the merge
----------------------------------------------------------------------

``obra run`` exiting non-zero stopped make, so fit, write, verify and the
merge never ran and an older merged library could stay for signoff to judge.

* ``make lib`` deletes the merged library first; records the exit status of
  ``obra run`` and ``obra verify`` instead of stopping; fit and write leave
  out the arcs and cells that lack values (``left_out.tsv`` says why); verify
  writes ``cells.list`` of the cells whose every arc passed; the merge takes
  those; and ``make lib`` exits non-zero at the end where run failed or a
  left-out cell lacks its pending row (or a passing cell still has one).
  Tests: ``Write.ACellWithAFailedPointIsLeftOutAndNamed``,
  ``Write.AStaleCellFileNeverReachesTheMerge`` and the verify decision tests
  (``VerifyDecide.*``).

# OBRA

OBRA characterises standard cells: it writes NLDM Liberty (delay and slew
tables, input capacitances) for the sky130_fd_sc_hd lpflow cells of the
sky130A kit, from its own ngspice runs, and measures the error of what it
writes. Its users test delay calculators, STA engines and Liberty table code
against it, so every number in its Liberty traces to one of its own runs.
The plan is architecture.md in the shared folder; the findings against it and
what covers each are in [REVIEW.md](REVIEW.md).

State: the pipeline stands on one cell, `lpflow_clkinvkapwr_2`, at tt
(plain view), with every table value a direct ngspice run. The surrogate that
predicts the tables from a few runs, verify's accuracy gate and the other five
cells are not built yet; `signoff/pending` lists each part not built.

## On a fresh machine

Install, build and characterise (the main job):

    bash .ci/run

Run the tests (what `.ci/run` calls):

    make check

`.ci/run` installs the Debian packages it uses (g++, make, libgtest-dev,
libssl-dev, libboost-program-options-dev, libeigen3-dev), checks that
ngspice, OpenSTA (`sta`), Yosys and `signoff` are on the PATH and that
`$PDK_ROOT` holds sky130A, then builds, runs `make check`, `make lib`, prints
`signoff/pending` and runs `signoff run signoff/obra-plain.toml`.

## Sign-off

`signoff` is a tool the project needs: the machine's sign-off command, which
simulates the written Liberty again and compares it with the kit. Its last
line decides: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on `signoff/pending`, the one list of what is not
met or not built yet. The specification it judges against is the locked
`signoff/obra-plain.limits.toml` (and `obra-extracted.limits.toml`), copied
unchanged from the shared lock.

## Commands

Every command reads and writes one work folder, `build/obra/` (`--work`).

    obra plan --kit sky130A --corner tt --cells cells.txt
    obra run -j 2
    obra write -o lib

- `plan` reads the kit's Liberty for the corner (units, thresholds,
  operating conditions, voltage_map, each cell's pins, function and grid),
  derives each arc and its `timing_sense` from the function by Boolean
  difference and compares them with the kit's, takes the model section from
  the corner name and `.temp` and supply from `operating_conditions`, and
  prints the transient count, refused above a fixed 8,000. `tt`, `ss`, `ff`
  are short for `tt_025C_1v80`, `ss_100C_1v40`, `ff_n40C_1v95`. An unknown
  kit, corner or cell is an error naming the known ones, and nothing is
  written.
- `run` renders `templates/arc.sp` (two transients per point, one per input
  edge, each from the operating point at its starting level; a run whose
  output has not settled within 1% of its rail fails) and
  `templates/pincap.sp` (charge over swing), takes each point from the cache
  (`build/obra/cache/<SHA-256 key>/`) or batches the misses into at most two
  decks per arc, and runs them on `-j` workers, one run folder and one
  ngspice thread each, with a progress line. A failed point gets no value,
  its deck's log is kept under `build/obra/failed/`, and `run` exits 1 naming
  it.
- `write` writes `lib/<view>/<corner>/cells/<cell>.lib`, `header.lib`,
  `grid.tsv` (the written index values: the kit's 7 plus the geometric
  midpoint of each neighbouring pair, 13 x 13) and `cells.list` (the cells
  written whole; a cell with a failed point is left out and named).

`make lib` runs the three and merges `header.lib` and the cells of
`cells.list` into `lib/plain/tt_025C_1v80/obra_sky130_fd_sc_hd__tt_025C_1v80.lib`
(it deletes the old merged file first; a failed point leaves its cell out of
the merge and makes `make lib` fail at the end). `make lib CELLS="..."
CORNER=tt` does a subset; `make samples` refreshes the committed sample under
`samples/`; `make signoff` runs `signoff run signoff/obra-plain.toml`.

## Figures

Figures are written here with the run that made them, once a CI run has made
them; see the closing notes of the issues for the latest.

# OBRA

OBRA characterises standard cells: it writes NLDM Liberty (delay and slew
tables, input capacitances) for the sky130_fd_sc_hd lpflow cells of the
sky130A kit, from its own ngspice runs, and measures the error of what it
writes. Its users test delay calculators, STA engines and Liberty table code
against it, so every number in its Liberty traces to one of its own runs.
The plan is architecture.md in the shared folder; the findings against it and
what covers each are in [REVIEW.md](REVIEW.md).

State: the five combinational cells of the first release at tt (plain
view). `lpflow_clkinvkapwr_2` (one stage), `lpflow_clkbufkapwr_8` (two
stages), `lpflow_inputiso1p_1` and `lpflow_inputiso0n_1` (two stages, each
arc with its `when`) are in the library: each arc's four tables are predicted
by a current-source surrogate from 10 transient points and one DC sweep per
stage, and `verify --dense` holds every unseen written point and cell centre
to 5% or 2 ps against a direct ngspice run. `lpflow_isobufsrc_4` is left out
and listed in `signoff/pending` with its measured error: its SLEEP->X arc
misses. The latch, the extracted view and the other corners are not built
yet; `signoff/pending` lists each part not built.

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

    obra plan --kit sky130A --corner tt --cells cells.txt --budget 10
    obra run -j 2
    obra fit
    obra write -o lib
    obra verify --dense

- `plan` reads the kit's Liberty for the corner (units, thresholds,
  operating conditions, voltage_map, each cell's pins, function and grid),
  derives each arc and its `timing_sense` from the function by Boolean
  difference and compares them with the kit's, takes the model section from
  the corner name and `.temp` and supply from `operating_conditions`, puts
  the arc's `--budget` transient points on the kit's grid by the fixed point
  design (`obra plan --explain` prints it; a budget below the form's
  parameter count plus one is an error), plans one DC sweep per stage, and
  prints the transient count of run and verify, refused above a fixed 8,000
  (and above 40 DC sweeps). `tt`, `ss`, `ff` are short for `tt_025C_1v80`,
  `ss_100C_1v40`, `ff_n40C_1v95`. An unknown kit, corner or cell is an error
  naming the known ones, and nothing is written.
- `run` renders `templates/arc.sp` (two transients per point, one per input
  edge, each from the operating point at its starting level; a run whose
  output has not settled within 1% of its rail fails), `templates/iv.sp`
  (the stage's output current over its input and output voltages, each 0.4 V
  past the rails, 25 mV steps) and `templates/pincap.sp` (charge over swing
  while the input ramps), takes each point from the cache
  (`build/obra/cache/<SHA-256 key>/`) or batches the misses into at most two
  decks per arc, and runs them on `-j` workers, one run folder and one
  ngspice thread each, with a progress line. A failed point gets no value,
  its deck and log are kept under `build/obra/failed/`, and `run` exits 1
  naming it.
- `fit` fits each arc's current-source form (architecture section 5: the
  stage's DC current, its node and Miller capacitances as exp(theta), fitted
  by Levenberg-Marquardt to all four quantities of the budget points) and
  its Gaussian-process residual. It judges no accuracy; a fit fails only on
  non-physical output, and the arc is left out.
- `write` writes `lib/<view>/<corner>/cells/<cell>.lib`, `header.lib`,
  `grid.tsv` and `left_out.tsv`. Every table value is a prediction; the
  kit's index values are kept and the geometric midpoint of a neighbouring
  pair is inserted where bilinear interpolation of the surrogate misses it by
  more than max(1%, 0.5 ps) at a cell centre it splits (13 values per axis at
  most).
- `verify --dense` simulates every written point and every written cell's
  centre directly, through the same cache, and holds each unseen one to 5%
  or 2 ps (at a centre, the bilinear value STA reads). It writes
  `cells.list` (the cells whose every arc passed), the dense results under
  `build/obra/verify/`, and `reports/verify_plain_tt_025C_1v80.md` (unseen
  errors per table, the median against the kit's tables, the simulation
  count per arc). A left-out cell needs its row
  `obra-plain:liberty:<cell>/tt/present` in `signoff/pending` with its
  measured error, and a listed cell must have none: verify exits 1 otherwise.

`make lib` runs the five and merges `header.lib` and the cells of
`cells.list` into `lib/plain/tt_025C_1v80/obra_sky130_fd_sc_hd__tt_025C_1v80.lib`.
It deletes the old merged file first; a failed point or a verify miss leaves
its cell out of the merge, and `make lib` fails at the end where run failed
or a pending row is missing or stale. `make lib CELLS="..." CORNER=tt
BUDGET=10` does a subset; `make samples` refreshes the committed sample under
`samples/`; `make fixtures` copies verify's dense runs into `tests/study/`;
`make signoff` runs `signoff run signoff/obra-plain.toml`.

## Figures

From the clean-clone `.ci/run` of commit 960bf8b (2026-12-20, an 8-core
machine; `make lib` on 2 ngspice workers):

| figure | value |
|---|---|
| clkinvkapwr_2 A->Y: fit points, DC sweeps, saved against the 49-point kit grid | 10, 1, 39 |
| written grid per table | 13 x 13 (every midpoint inserted by the 1% / 0.5 ps rule) |
| unseen checks per table (written points and centres) | 303 |
| worst unseen error: cell_rise, cell_fall, rise_transition, fall_transition | 1.71%, 2.74%, 4.11%, 2.70% (bound 5% or 2 ps) |
| median unseen error, same order | 0.19%, 0.39%, 0.19%, 0.27% |
| median error against the kit's tt tables | 8.70% (verify), 8.63% (signoff's reference) |
| signoff arcs items | 9 of 9 passed |
| CI wall time: install, build, make check, make lib, signoff | 4 s, 104 s, 74 s, 60 s, 66 s (308 s in all) |

The verify figures are in reports/verify_plain_tt_025C_1v80.md, rewritten by
every `make lib`.

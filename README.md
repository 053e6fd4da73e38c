# OBRA

OBRA characterises standard cells: it writes NLDM Liberty (delay and slew
tables, input capacitances) for the sky130_fd_sc_hd lpflow cells of the
sky130A kit, from its own ngspice runs, and measures the error of what it
writes. Its users test delay calculators, STA engines and Liberty table code
against it, so every number in its Liberty traces to one of its own runs.
The plan is architecture.md in the shared folder; the findings against it and
what covers each are in [doc/design_review.rst](doc/design_review.rst).

State: the six cells of the first release at tt (plain view) are all in
the library: `lpflow_clkinvkapwr_2` (one stage), `lpflow_clkbufkapwr_8`
(two stages), `lpflow_inputiso1p_1` and `lpflow_inputiso0n_1` (two stages,
each arc with its `when`), `lpflow_isobufsrc_4` and the isolation latch
`lpflow_inputisolatch_1` (its latch group, D->Q when SLEEP_B, SLEEP_B->Q
`rising_edge`, setup, hold and pulse width). Each combinational arc's four
tables are predicted by a current-source surrogate from 10 transient points
and one DC sweep per stage. An arc whose path holds a series stack with an
inner node that switches (the SLEEP arcs of isobufsrc_4, inputiso1p_1 and
inputiso0n_1, and the latch's D->Q) and both latch arcs are node graphs of
the devices' DC and capacitance tables from the same 10 points; and `verify --dense` holds
every unseen written point and cell centre to 5% or 2 ps against a direct
ngspice run. The latch's constraint tables are bisection results, each
written value checked by a fresh trial on each side. Each cell carries the
kit's power intent as the kit states it (`is_isolation_cell`, `always_on`,
`isolation_cell_data_pin`, `isolation_cell_enable_pin`,
`power_down_function`). The extracted view and the other corners are not
built yet; `signoff/pending` lists each part not built.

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
The commands run from any folder. `obra` finds its deck templates beside
its own binary: `bin/../templates` in the checkout, or
`<prefix>/share/obra/templates` after `make install PREFIX=<prefix>`, which
installs `<prefix>/bin/obra` with them (`--templates` names another folder).
From anywhere else:

    make install PREFIX=$HOME/.local
    cd /some/project
    obra plan --cells cells.txt --work build/obra
    obra run -j 2 --work build/obra   # then fit, write -o lib, verify --dense

Each step writes a manifest beside its tables with the SHA-256 of every
file it read and wrote (`plan/plan.manifest`, `results/<view>/<corner>.manifest`,
and the same under `fit/`, `write/` and `verify/`). Before it reads
anything, a step checks the manifests of the steps before it: a table
changed since its step wrote it, or written from inputs that have changed
since (a new plan, another kit file), is refused with the step to run again
(`results/plain/tt_025C_1v80.tsv is older than plan/points.tsv: run obra
run`). `write` records the library folder it wrote, and `verify` checks that
folder and no other. A command holds an exclusive lock on the work folder
(`obra.lock`) for its whole run; a second command on the same folder fails
at once and names the holder's command and process id.

    obra plan --kit sky130A --corner tt --cells cells.txt --budget 10
    obra run -j 2
    obra fit
    obra write -o lib
    obra verify --dense
    obra query --cell lpflow_clkinvkapwr_2 --arc 'A->Y' --edge rise --slew 0.1 --load 0.01

- `plan` reads the kit's Liberty for the corner (units, thresholds,
  operating conditions, voltage_map, each cell's pins, function and grid),
  derives each arc and its `timing_sense` from the function by Boolean
  difference and compares them with the kit's, takes the model section from
  the corner name and `.temp` and supply from `operating_conditions`, puts
  the arc's `--budget` transient points on the kit's grid by the fixed point
  design (`obra plan --explain` prints it; a budget below the form's
  parameter count plus one is an error), plans one DC sweep per stage, and
  prints the transient count of run and verify, refused above a fixed 8,000
  (and above 40 DC sweeps or a million DC points). A cell with a `latch`
  group gets its arcs from that group: data to output `combinational` with
  `when` the enable, enable to output `rising_edge` (`falling_edge` for an
  active-low enable), and the constraints `setup_falling`, `hold_falling`
  and the enable's `min_pulse_width`, each checked against the kit's group.
  Devices that the static levels hold off are pruned before the netlist is
  split; both latch arcs are node graphs whose branch tables plan lists (one
  DC table per group of series branches into a node, over at most two
  switching gates and the node) with their device groups for the
  capacitance tables (at most 100,000 small-signal runs). Another arc is a
  node graph where an inner net of a series stack switches: a switching
  gate touches it and held devices tie it to its node (isobufsrc_4's
  a_27_297# between SLEEP's pfets and the held-on lower pfets). That net is
  a stack node, a state of its own; the piece between it and its node is
  a DC table over both, whose current leaves the stack node. An arc whose
  form needs more points than its budget is left out and named, and the
  other arcs are planned. `tt`, `ss`, `ff` are short for `tt_025C_1v80`,
  `ss_100C_1v40`, `ff_n40C_1v95`. An unknown kit, corner or cell is an error
  naming the known ones, and nothing is written.
  plan also writes the corner's reduced models,
  `plan/models_<corner>.spice`, which every deck includes in place of the
  kit's whole library: the section's statements outside subcircuits, as
  their physical lines and in their order, and only the device subcircuits
  that the cells of the kit's netlist instantiate (six families, three of
  them used by the six cells). ngspice loads it in about 0.1 s against 7 s
  for the whole library. It holds the families of the whole cell library,
  not only of the planned cells, so the file and every point's key are the
  same whichever cells are planned together. Its header names every kit file
  it was read from with its SHA-256, so a changed kit file changes every
  key, and plan's manifest lists those files. A planned cell whose netlist
  uses a family that the section does not define is refused by plan, and
  run and verify refuse a netlist whose family the model file lacks, before
  any deck runs.
- `run` renders `templates/arc.sp` for every combinational arc and input
  pin of a cell (two transients per point, one per input edge, each from the
  operating point at its starting level; a run whose output has not settled
  within 1% of its rail fails; an input capacitance is the charge over the
  swing while the input ramps). Every input has a source and every output a
  load of its own in the deck, and each point sets them all, so the points
  of all arcs of a cell share a deck and a point's key is the same in run
  and in verify. `templates/iv.sp` sweeps the stage's output current over its
  input and output voltages, each 0.6 V past the rails in 25 mV steps, so
  that the drain junctions that hold a node kicked past a rail are in the
  table. run takes each point from the cache
  (`build/obra/cache/<SHA-256 key>/`) or batches the misses into at most two
  decks per cell (per enable arc for a latch), and runs them on `-j` workers, one run folder and one
  ngspice thread each, with a progress line that counts the cache hits. A
  point is stored in the cache as its end line arrives, so a run stopped by
  SIGINT or SIGTERM keeps every point that finished and ends its ngspice
  runs with it (each runs in a process group of its own, which also dies
  with `run`). A failed point gets no value, its deck and log are kept under
  `build/obra/failed/` until a later run passes them, and `run` exits 1
  naming it. For a latch it also renders `templates/edge.sp` (the enable
  arc: per point two transients, each presetting Q through the open latch,
  closing it, changing D while closed and opening it with the point's slew;
  a Q that was not within 10% of the opposite rail before the opening edge
  fails the point), `templates/branch.sp` (the node graph's DC tables, from
  a subcircuit of each table's devices alone), `templates/cap.sp` (their
  capacitance tables) and `templates/constraint.sp`
  (setup, hold and pulse width by bisection inside `.control` with 1 fF
  on Q, one run per table and data edge: the bracket checked at both ends
  first, an unbracketed grid point a failed run, then a fixed count of
  steps to 1 ps;
  a trial passes when Q holds the right level at the sampling time and, for
  setup and pulse width, arrives within 10% of its unconstrained delay, for
  hold, never moves more than 10% of the supply).
- `fit` fits each arc's current-source form (architecture section 5: the
  stage's DC current, its node and Miller capacitances as exp(theta), fitted
  by Levenberg-Marquardt to all four quantities of the budget points) and
  its Gaussian-process residual. A node graph (a latch's arcs, and an arc
  with a stack node) has every net that switches as a state, its current the sum of its branch tables, and
  its capacitances the devices' own small-signal matrices (`templates/cap.sp`:
  an AC run at every point of a grid over each device group's nets, 0.1 V
  steps for two nets and 0.2 V for three), taken at the state of every
  integration step; the fit keeps one factor of them, bounded to 1/4 .. 4.
  The state before the edge is the DC solution nearest the preset's levels.
  `obra fit` prints each parameter by name and flags one at its limit. It judges no accuracy; a fit fails only on
  non-physical output, and the arc is left out: `fit` then exits 1 naming
  the arcs.
- `write` writes `lib/<view>/<corner>/cells/<cell>.lib`, `header.lib`,
  `grid.tsv` and `left_out.tsv`, and exits 1 naming each cell it left out. A latch gets its `latch` group, `clock :
  true` on the enable, and its constraint tables on the kit's grid as the
  bisection found them (`vio_3_3` and the 1-D `constraint_3` templates); a
  pulse width is the larger of the two data levels' widths. Every table value is a prediction; the
  kit's index values are kept and the geometric midpoint of a neighbouring
  pair is inserted where bilinear interpolation of the surrogate misses it by
  more than max(1%, 0.5 ps) at a cell centre it splits (13 values per axis at
  most).
- `verify --dense` simulates every written point and every written cell's
  centre directly, through the same cache, and holds each unseen one to 5%
  or 2 ps (at a centre, the bilinear value STA reads). It writes
  `cells.list` (the cells whose every arc passed), the dense results under
  `build/obra/verify/`, and `build/obra/reports/verify_plain_tt_025C_1v80.md`
  (unseen errors per table, the median against the kit's tables, the
  simulation count per arc), with histograms of the error against the kit
  per arc class and kind (delay, transition). It first removes its old
  report and `cells.list`, so a verify that stops early leaves none for the
  merge, and it reads every input before the first simulation. A left-out cell makes it exit 1, unless
  `--pending` names a pending list that holds the cell's row
  `obra-plain:liberty:<cell>/tt/present` with its measured error; a listed
  cell must have no row.
  A latch's constraint tables are not bisected again: each gets one fresh
  trial on each side of its written value at the middle grid point, moved
  by max(5%, 2 ps), which must pass inside and fail outside (a trial that
  does not leaves the cell out), and the report sets them beside the kit's.

- `query` reads cell_<edge> and <edge>_transition from the written library
  as STA does (bilinear in the written table, its axes taken from the
  table's `lu_table_template`). `--lib` is a merged library or the folder
  `write` wrote (`--lib lib/plain/tt_025C_1v80`, its `header.lib` and the
  cell's file under `cells/`). `--slew` is in ns and
  `--load` in pF whatever the library's units; the library's `time_unit`
  and `capacitive_load_unit` convert them, and a slew or load that is not
  above zero is refused. A slew or load outside the written grid prints no
  number, only the axis and distance, and exits 3: no answer outside the
  characterised range (the seed *Cell characterization data*, "Common
  Characterization Pitfalls", pitfall 1). Errors, a bad option among them,
  exit 1.
- `plan` reads the index of all four tables of each arc (both tables of a
  constraint) and refuses a disagreement or an axis that is garbled or not
  increasing, naming the kit file, the cell, the timing group and the table.
- `bench` (`make bench`) empties its folder (`build/bench`), then runs
  `plan`, `run`, `fit` and `write` of the cells from an empty cache, each
  timed, and then brute force on the same workers: every point of the kit's
  grid of every arc that plan kept, through the same decks and pool, with the
  same pin capacitances and constraint runs, from an empty cache of its own.
  It prints the points, transients and wall time of both and the ratio of
  the wall times, and writes `reports/bench_<view>_<corner>.md`. A step
  that fails stops it, and no figure is printed. It is a benchmark, not a
  test, and nothing gates on its time.

`make lib` runs the first five (verify with `--pending signoff/pending`),
copies verify's report to `reports/` for commit, and merges `header.lib`
and the cells of `cells.list` into
`lib/plain/tt_025C_1v80/obra_sky130_fd_sc_hd__tt_025C_1v80.lib`. It deletes
the old merged file first; a failed point, a failed fit or a verify miss
leaves its cell out of the merge, and `make lib` fails at the end where run,
fit or write failed or a pending row is missing or stale. `make lib CELLS="..." CORNER=tt
BUDGET=10` does a subset; `make samples` refreshes the committed sample under
`samples/`; `make fixtures` copies verify's dense runs into `tests/study/`;
`make signoff` runs `signoff run signoff/obra-plain.toml`.

## Figures

From the `make lib JOBS=4` run of commit cd7e434 and the `make study` run
of commit b0cc7ee on this machine (2026-12-21, 8 cores;
reports/verify_plain_tt_025C_1v80.md and reports/fit_study.md are the
copies those runs wrote), tt, plain view, design `spread`, budget 10.
`make study` refits every arc on its dense fixture and holds every unseen
check of all ten arcs:

| arc | fit points, DC runs, saved of 49 | written grid (index_1 x index_2) | unseen checks | worst unseen error (table) | kit median |
|---|---|---|--:|---|--:|
| clkinvkapwr_2 A->Y | 10, 1, 39 | 13 x 13 | 1,212 | 3.47% (cell_fall) | 8.57% |
| clkbufkapwr_8 A->X | 10, 2, 39 | 10 x 10 | 684 | 4.35% (fall_transition) | 17.35% |
| inputiso1p_1 A->X when !SLEEP | 10, 2, 39 | 11 x 10 | 760 | 2.63% (fall_transition) | 13.93% |
| inputiso1p_1 SLEEP->X when !A | 10, 8 (4 DC tables, 4 capacitance sweeps), 39 | 11 x 9 | 676 | 3.09% (rise_transition) | 14.51% |
| inputiso0n_1 SLEEP_B->X when A | 10, 8 (4 DC tables, 4 capacitance sweeps), 39 | 11 x 8 | 592 | 1.77% (cell_rise) | 13.70% |
| inputiso0n_1 A->X when SLEEP_B | 10, 2, 39 | 11 x 10 | 760 | 3.43% (rise_transition) | 13.06% |
| isobufsrc_4 A->X when !SLEEP | 10, 2, 39 | 10 x 10 | 684 | 4.41% (fall_transition) | 10.81% |
| isobufsrc_4 SLEEP->X when A | 10, 6 (3 DC tables, 3 capacitance sweeps), 39 | 12 x 11 | 928 | 5.05% (cell_fall, 1.35 ps: under the 2 ps floor) | 13.24% |
| inputisolatch_1 D->Q when SLEEP_B | 10, 14 (6 DC tables, 8 capacitance sweeps), 39 | 10 x 10 | 684 | 1.10% (cell_rise) | 14.00% |
| inputisolatch_1 SLEEP_B->Q rising_edge | 10, 18 (8 DC tables, 10 capacitance sweeps), 39 | 10 x 10 | 684 | 2.23% (fall_transition) | 19.18% |

Before the series-stack form (the CI run of 1b1a0ee), isobufsrc_4's SLEEP->X
missed 32 unseen points, worst 13.44% (rise_transition, 5.25 ps), and was
left out; the SLEEP arcs of inputiso1p_1 and inputiso0n_1 passed as stage
chains at 3.02% and 3.91%, and D->Q at 2.20%. The one-node stages moved by
at most 0.03 points with the wider DC sweep (clkinvkapwr_2 3.50% to 3.47%,
inputiso0n_1 A->X 3.38% to 3.41%). The DC tables read from one `wrdata`
carry 16 significant digits where the echoes carried 6, which moved
inputiso0n_1 A->X to 3.43% and no other worst error by 0.01 points or
more; every fit point, pin capacitance and constraint that run simulates
is the same in every printed digit with the reduced models and the cell
decks as with the kit's library and the per-arc decks of 51cc5a4.

### The run's cost

| figure | before (51cc5a4) | after |
|---|--:|--:|
| ngspice loading an empty deck | 7.0 s (the kit's library) | 0.12 s (plan/models_tt_025C_1v80.spice, 724 kB) |
| writing a DC sweep's 14,641 currents | 2.2 to 3.0 s (an echo each) | 0.01 to 0.02 s (one `wrdata`) |
| arc and pin capacitance decks of the six cells in `obra run -j 2` | 28 | 12 (two a cell) |
| `obra run -j 2` of the six cells, empty cache, 2 cores (`taskset`) | 499 s | 185 s |

`make bench` of commit 59f00f1 (reports/bench_plain_tt_025C_1v80.md; 2
workers on 2 cores of this machine, each run from an empty cache), the six
cells at tt:

| | OBRA (plan, run, fit, write) | brute force on the kit's grid |
|---|--:|--:|
| delay points, their transients | 100, 200 | 490, 980 |
| transients in all, at most (pin capacitances and constraint trials the same in both) | 970 | 1,750 |
| DC and capacitance sweeps | 63 | 0 |
| wall time | 283.2 s (plan 0.6, run 152.8, fit 85.0, write 44.8) | 160.8 s |

OBRA takes 1.76 times the wall time of brute force on the kit's grid for
these cells. It saves 390 of 490 delay points, but the node graphs'
capacitance sweeps in run and the fit cost more than those transients; the
tables' resolution is the next lever (design review K11).

The latch's constraints, by bisection on the kit's 3 x 3 grid (1-D for the
pulse width) with 1 fF on Q, each written value checked by one fresh
trial on each side (42 of 42 hold), against the kit's tables:

| constraint | table | median and worst difference from the kit |
|---|---|---|
| D setup_falling | rise_constraint | 17.3 ps, 44.3 ps |
| D setup_falling | fall_constraint | 133.0 ps, 176.6 ps (ours need less setup) |
| D hold_falling | rise_constraint | 23.4 ps, 65.9 ps |
| D hold_falling | fall_constraint | 59.3 ps, 74.2 ps |
| SLEEP_B min_pulse_width | rise_constraint | 0.8 ps, 145.9 ps (at 0.5 and 1.5 ns both are the full ramp; at 0.01 ns ours is 0.166 ns) |

| figure | value |
|---|---|
| library median against the kit's tt tables | 13.96% (verify of cd7e434, 1,960 entries); 13.15% (signoff's reference in the CI run of 613e99c, all six cells); constraints 21.5% (signoff, not judged) |
| signoff (the CI runs of 613e99c and 7ccab48) | SIGNOFF PASS: rebuilt 3 of 3, liberty 22 of 22, reference, logic 6 of 6, arcs 95 of 95 (the latch's setup, hold and pulse width among them), faults 3 of 3 (the plane, the fF/pF slip, the swapped constraint tables) |
| the study at budgets 8 and 6, and the other residuals | not rerun with the series-stack form: `make study-alternatives` is eleven passes over the fixtures, about an hour of one core now that five arcs are node graphs (one pass took 5.7 minutes here), so it left CI. reports/fit_study_designs.md, fit_study_absolute.md and fit_study_length_*.md are the runs of 50ed609 (the latch's two arcs then held every unseen check at both budgets, with either design) |
| closed-form baseline, same 10 points | 67 to 345 failing checks per arc, 197 and 214 on the latch's, where the surrogate fails none (reports/fit_study.md) |
| CI wall time (the clean-clone CI run of 7ccab48 on 2 cores of this machine, `taskset -c 0,1`): install, build, make check, installed obra, make lib, make study, signoff | 3 s, 113 s, 231 s, 2 s, 574 s, 148 s, 147 s (1,218 s in all; 433 unit tests). The run of 613e99c took 1,401 s (build 351 s, make lib 458 s): the steps vary by a minute or two between runs. At 51cc5a4, also on 2 cores: 2,740 s, make lib 1,382 s, make study 297 s, signoff 322 s |
| fitted chain capacitances | within a factor of 10 of their size-based starts; clkinvkapwr_2's output node merged into its Miller capacitance (1.21 fF), the fit's printout (`make lib`) |

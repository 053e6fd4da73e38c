# verify: plain, tt_025C_1v80

Run: 2026-12-20 15:39 UTC, commit 2af84e8 with uncommitted changes, `obra verify --dense -j 2 --work build/obra`

## Unseen points

Every written point but the fit's own, and every written cell's centre (the bilinear value STA reads), against its direct ngspice run; a miss is beyond 5% or 2 ps, whichever is larger. Worst: the point nearest its limit.

| cell | arc | table | unseen | misses | worst % | worst ps | where | median % |
|---|---|---|--:|--:|--:|--:|---|--:|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A->Y | cell_rise | 303 | 0 | 1.54 | 9.93 | 1.24399 ns, 0.0586727 pF (centre) | 0.11 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A->Y | cell_fall | 303 | 0 | 3.69 | 1.55 | 1.24399 ns, 0.00208612 pF (centre) | 0.53 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A->Y | rise_transition | 303 | 0 | 3.26 | 0.71 | 0.0669007 ns, 0.00208612 pF (centre) | 0.55 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A->Y | fall_transition | 303 | 0 | 11.29 | 1.05 | 0.0349964 ns, 0.0005 pF (point) | 0.41 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A->X | cell_rise | 171 | 0 | 1.56 | 1.27 | 0.01 ns, 0.0116193 pF (point) | 0.24 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A->X | cell_fall | 171 | 0 | 1.44 | 1.48 | 0.0531329 ns, 0.0005 pF (point) | 0.37 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A->X | rise_transition | 171 | 0 | 2.01 | 0.81 | 0.01 ns, 0.0217982 pF (point) | 0.57 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A->X | fall_transition | 171 | 0 | 4.99 | 1.69 | 0.0230506 ns, 0.0217982 pF (point) | 1.16 |

## Against the kit

Relative error `|ours - kit| / |kit|` at each kit grid point of the same corner, median over the arc's four tables. The median's gate is signoff's reference check.

| arc | median % |
|---|--:|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2:A->Y | 8.76 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8:A->X | 17.38 |

Library median: 15.37% over 392 entries.

## Simulation count per arc

The method's cost, information only: saved = kit-grid brute force - fit points.

| arc | fit points | DC sweeps | kit grid | saved |
|---|--:|--:|--:|--:|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2:A->Y | 10 | 1 | 49 | 39 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8:A->X | 10 | 2 | 49 | 39 |

The check's cost, not the method's: verify's direct runs.

| arc | written points | centres | verify runs | wall s |
|---|--:|--:|--:|--:|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2:A->Y | 169 | 144 | 313 | 83.8 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8:A->X | 100 | 81 | 181 | 83.8 |

## Cells

2 listed in cells.list, 0 left out.

| cell | cells.list | worst |
|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | listed | worst unseen error 3.69% (1.55 ps) at A->Y cell_fall 1.24399 ns, 0.00208612 pF (centre) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | listed | worst unseen error 4.99% (1.69 ps) at A->X fall_transition 0.0230506 ns, 0.0217982 pF (point) |

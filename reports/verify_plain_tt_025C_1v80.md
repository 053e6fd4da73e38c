# verify: plain, tt_025C_1v80

Run: 2026-12-20 15:00 UTC, commit 2413bf8, `obra verify --dense -j 2 --work build/obra`

## Unseen points

Every written point but the fit's own, and every written cell's centre (the bilinear value STA reads), against its direct ngspice run; a miss is beyond 5% or 2 ps, whichever is larger. Worst: the point nearest its limit.

| cell | arc | table | unseen | misses | worst % | worst ps | where | median % |
|---|---|---|--:|--:|--:|--:|---|--:|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A->Y | cell_rise | 303 | 0 | 1.71 | 0.62 | 0.0440646 ns, 0.00363793 pF (centre) | 0.19 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A->Y | cell_fall | 303 | 0 | 2.74 | 1.15 | 1.24399 ns, 0.00208612 pF (centre) | 0.39 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A->Y | rise_transition | 303 | 0 | 4.11 | 0.89 | 0.0669007 ns, 0.00208612 pF (centre) | 0.19 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A->Y | fall_transition | 303 | 0 | 2.70 | 0.70 | 0.101571 ns, 0.00208612 pF (centre) | 0.27 |

## Against the kit

Relative error `|ours - kit| / |kit|` at each kit grid point of the same corner, median over the arc's four tables. The median's gate is signoff's reference check.

| arc | median % |
|---|--:|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2:A->Y | 8.70 |

Library median: 8.70% over 196 entries.

## Simulation count per arc

The method's cost, information only: saved = kit-grid brute force - fit points.

| arc | fit points | DC sweeps | kit grid | saved |
|---|--:|--:|--:|--:|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2:A->Y | 10 | 1 | 49 | 39 |

The check's cost, not the method's: verify's direct runs.

| arc | written points | centres | verify runs | wall s |
|---|--:|--:|--:|--:|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2:A->Y | 169 | 144 | 313 | 38.0 |

## Cells

1 listed in cells.list, 0 left out.

| cell | cells.list | worst |
|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | listed | worst unseen error 2.74% (1.15 ps) at A->Y cell_fall 1.24399 ns, 0.00208612 pF (centre) |

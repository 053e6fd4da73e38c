# Run cost against brute force, plain view, tt_025C_1v80

Run: 2026-12-21 14:51 UTC, commit 59f00f1, `obra bench --kit sky130A --corner tt --cells build/bench/cells.txt --budget 10 -j 2 --work build/bench`, 2 ngspice workers of one thread each. Both runs start from an empty cache. 6 cell(s), 10 arc(s).

| | OBRA (plan, run, fit, write) | brute force (the kit's grid) |
|---|--:|--:|
| delay points | 100 | 490 |
| their transients (two a point) | 200 | 980 |
| pin capacitances (two transients each), constraint runs | 10, 6 | 10, 6 |
| transients in all, at most (the constraints' bisection trials at most 750) | 970 | 1750 |
| DC and capacitance sweeps | 63 | 0 |
| wall time | 283.2 s | 160.8 s |

OBRA's steps: plan 0.6 s, run 152.8 s, fit 85.0 s, write 44.8 s. Brute force runs the same pin capacitance and constraint decks as OBRA, and the delay points through the same decks and pool, with the plan and model file that OBRA's plan wrote; it writes no library.

Wall time of OBRA over brute force: **1.76**.

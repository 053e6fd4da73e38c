# Fit study: the surrogate and the closed-form baseline

Run: 2026-12-20 15:47 UTC, commit e758847, `./build/study/study --work build/obra --report reports/fit_study.md tests/study/lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv tests/study/lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv`

The fixtures (tests/study/, `make fixtures`) are verify's dense direct runs of the arcs whose unseen points verify reports: nothing here is held out. Each model is refitted on the plan's 10 fit points per arc, its tables written on the fixture's grid as Liberty holds them (7 significant digits), and every other row judged as verify judges it: the written value at a point, the bilinear value STA reads at a cell centre; failing is beyond 5% or 2 ps, whichever is larger. Worst: the check nearest its limit.

Surrogate: the current-source form with its Gaussian-process residual (architecture section 5), relative, length scale 0.3. Baseline: a0 + a1*C + a2*T + a3*T^2/(T + a4*C + a5) per table, a4 and a5 >= 0, fitted by the same LM on the same points and floor.

## Per arc

| fixture | arc | model | fit points | unseen | failing | worst % | worst ps | where | median % |
|---|---|---|--:|--:|--:|--:|--:|---|--:|
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | 10 | 684 | 0 | 4.99 | 1.69 | fall_transition 0.0230506 ns, 0.0217982 pF (point) | 0.50 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | 10 | 684 | 185 | 15.91 | 20.62 | rise_transition 1.5 ns, 0.0767194 pF (point) | 3.54 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | 10 | 1212 | 0 | 3.69 | 1.55 | cell_fall 1.24399 ns, 0.00208612 pF (centre) | 0.37 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | 10 | 1212 | 287 | 11.08 | 88.35 | rise_transition 0.01 ns, 0.226804 pF (point) | 2.56 |

## Per table

| fixture | arc | model | table | unseen | failing | worst % | worst ps | where | median % |
|---|---|---|---|--:|--:|--:|--:|---|--:|
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | cell_rise | 171 | 0 | 1.56 | 1.27 | 0.01 ns, 0.0116193 pF (point) | 0.24 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | cell_fall | 171 | 0 | 1.44 | 1.48 | 0.0531329 ns, 0.0005 pF (point) | 0.37 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | rise_transition | 171 | 0 | 2.01 | 0.81 | 0.01 ns, 0.0217982 pF (point) | 0.57 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | fall_transition | 171 | 0 | 4.99 | 1.69 | 0.0230506 ns, 0.0217982 pF (point) | 1.16 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | cell_rise | 171 | 48 | 12.25 | 39.18 | 1.5 ns, 0.0408943 pF (point) | 3.48 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | cell_fall | 171 | 57 | 12.81 | 16.31 | 0.01 ns, 0.0408943 pF (point) | 3.79 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | rise_transition | 171 | 34 | 15.91 | 20.62 | 1.5 ns, 0.0767194 pF (point) | 3.06 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | fall_transition | 171 | 46 | 13.82 | 20.66 | 1.5 ns, 0.143929 pF (point) | 3.94 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | cell_rise | 303 | 0 | 1.54 | 9.93 | 1.24399 ns, 0.0586727 pF (centre) | 0.11 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | cell_fall | 303 | 0 | 3.69 | 1.55 | 1.24399 ns, 0.00208612 pF (centre) | 0.53 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | rise_transition | 303 | 0 | 3.26 | 0.71 | 0.0669007 ns, 0.00208612 pF (centre) | 0.55 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | fall_transition | 303 | 0 | 11.29 | 1.05 | 0.0349964 ns, 0.0005 pF (point) | 0.41 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | cell_rise | 303 | 0 | 4.07 | 2.18 | 0.0669007 ns, 0.00634411 pF (centre) | 0.97 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | cell_fall | 303 | 47 | 9.59 | 4.04 | 1.24399 ns, 0.00208612 pF (centre) | 2.43 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | rise_transition | 303 | 122 | 11.08 | 88.35 | 0.01 ns, 0.226804 pF (point) | 4.98 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | fall_transition | 303 | 118 | 10.09 | 77.79 | 0.01 ns, 0.226804 pF (point) | 4.49 |

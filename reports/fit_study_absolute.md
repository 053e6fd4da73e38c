# Fit study: the surrogate and the closed-form baseline

Run: 2026-12-20 15:47 UTC, commit e758847, `./build/study/study --work build/obra --residual absolute --report reports/fit_study_absolute.md tests/study/lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv tests/study/lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv`

The fixtures (tests/study/, `make fixtures`) are verify's dense direct runs of the arcs whose unseen points verify reports: nothing here is held out. Each model is refitted on the plan's 10 fit points per arc, its tables written on the fixture's grid as Liberty holds them (7 significant digits), and every other row judged as verify judges it: the written value at a point, the bilinear value STA reads at a cell centre; failing is beyond 5% or 2 ps, whichever is larger. Worst: the check nearest its limit.

Surrogate: the current-source form with its Gaussian-process residual (architecture section 5), absolute, length scale 0.3. Baseline: a0 + a1*C + a2*T + a3*T^2/(T + a4*C + a5) per table, a4 and a5 >= 0, fitted by the same LM on the same points and floor.

## Per arc

| fixture | arc | model | fit points | unseen | failing | worst % | worst ps | where | median % |
|---|---|---|--:|--:|--:|--:|--:|---|--:|
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | 10 | 684 | 1 | 5.93 | 2.01 | fall_transition 0.0230506 ns, 0.0217982 pF (point) | 0.43 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | 10 | 684 | 185 | 15.91 | 20.62 | rise_transition 1.5 ns, 0.0767194 pF (point) | 3.54 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | 10 | 1212 | 0 | 2.74 | 1.15 | cell_fall 1.24399 ns, 0.00208612 pF (centre) | 0.24 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | 10 | 1212 | 287 | 11.08 | 88.35 | rise_transition 0.01 ns, 0.226804 pF (point) | 2.56 |

## Per table

| fixture | arc | model | table | unseen | failing | worst % | worst ps | where | median % |
|---|---|---|---|--:|--:|--:|--:|---|--:|
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | cell_rise | 171 | 0 | 1.83 | 1.48 | 0.01 ns, 0.0116193 pF (point) | 0.19 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | cell_fall | 171 | 0 | 2.32 | 2.45 | 0.0531329 ns, 0.00175976 pF (point) | 0.55 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | rise_transition | 171 | 0 | 4.06 | 0.62 | 0.0878035 ns, 0.00112988 pF (centre) | 0.30 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | fall_transition | 171 | 1 | 5.93 | 2.01 | 0.0230506 ns, 0.0217982 pF (point) | 1.16 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | cell_rise | 171 | 48 | 12.25 | 39.18 | 1.5 ns, 0.0408943 pF (point) | 3.48 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | cell_fall | 171 | 57 | 12.81 | 16.31 | 0.01 ns, 0.0408943 pF (point) | 3.79 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | rise_transition | 171 | 34 | 15.91 | 20.62 | 1.5 ns, 0.0767194 pF (point) | 3.06 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | fall_transition | 171 | 46 | 13.82 | 20.66 | 1.5 ns, 0.143929 pF (point) | 3.94 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | cell_rise | 303 | 0 | 1.71 | 0.62 | 0.0440646 ns, 0.00363793 pF (centre) | 0.19 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | cell_fall | 303 | 0 | 2.74 | 1.15 | 1.24399 ns, 0.00208612 pF (centre) | 0.39 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | rise_transition | 303 | 0 | 4.11 | 0.89 | 0.0669007 ns, 0.00208612 pF (centre) | 0.19 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | fall_transition | 303 | 0 | 2.70 | 0.70 | 0.101571 ns, 0.00208612 pF (centre) | 0.27 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | cell_rise | 303 | 0 | 4.07 | 2.18 | 0.0669007 ns, 0.00634411 pF (centre) | 0.97 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | cell_fall | 303 | 47 | 9.59 | 4.04 | 1.24399 ns, 0.00208612 pF (centre) | 2.43 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | rise_transition | 303 | 122 | 11.08 | 88.35 | 0.01 ns, 0.226804 pF (point) | 4.98 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | fall_transition | 303 | 118 | 10.09 | 77.79 | 0.01 ns, 0.226804 pF (point) | 4.49 |

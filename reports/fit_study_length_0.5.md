# Fit study: the surrogate and the closed-form baseline

Run: 2026-12-21 05:12 UTC, commit 50ed609, `./build/study/study --work build/obra --length-scale 0.5 --budget 10 8 --report reports/fit_study_length_0.5.md tests/study/lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv tests/study/lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv tests/study/lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv tests/study/lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv tests/study/lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv tests/study/lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv`

The fixtures (tests/study/, `make fixtures`) are verify's dense direct runs of the arcs whose unseen points verify reports: nothing here is held out. The plan's point design and residual were chosen on these same arcs, so no arc here is one they were not tuned on. Each model is refitted on the 10 fit points per arc of the point design `spread` (obra plan --explain), its tables written on the fixture's grid as Liberty holds them (7 significant digits), and every other row judged as verify judges it: the written value at a point, the bilinear value STA reads at a cell centre; failing is beyond 5% or 2 ps, whichever is larger. Worst: the check nearest its limit.

Surrogate: the current-source form with its Gaussian-process residual (architecture section 5), relative, length scale 0.5. Baseline: a0 + a1*C + a2*T + a3*T^2/(T + a4*C + a5) per table, a4 and a5 >= 0, fitted by the same LM on the same points and floor.

## Per arc

| fixture | arc | model | fit points | unseen | failing | worst % | worst ps | where | median % |
|---|---|---|--:|--:|--:|--:|--:|---|--:|
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | 10 | 684 | 0 | 4.20 | 4.41 | fall_transition 1.5 ns, 0.0767194 pF (point) | 0.41 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | 10 | 684 | 182 | 16.01 | 20.75 | rise_transition 1.5 ns, 0.0767194 pF (point) | 3.24 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | 10 | 1212 | 0 | 3.56 | 1.50 | cell_fall 1.24399 ns, 0.00208612 pF (centre) | 0.41 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | 10 | 1212 | 345 | 22.24 | 10.47 | cell_fall 1.5 ns, 0.00265167 pF (point) | 2.87 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | surrogate | 10 | 676 | 0 | 3.96 | 1.93 | fall_transition 1.24399 ns, 0.00235698 pF (centre) | 0.47 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | baseline | 10 | 676 | 72 | 9.65 | 12.50 | cell_fall 0.01 ns, 0.00889933 pF (point) | 1.63 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | surrogate | 10 | 760 | 0 | 3.05 | 1.54 | fall_transition 1.24399 ns, 0.00235698 pF (centre) | 0.28 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | baseline | 10 | 760 | 104 | 11.75 | 20.94 | fall_transition 1.5 ns, 0.0375449 pF (point) | 1.82 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | 10 | 760 | 0 | 2.66 | 1.53 | fall_transition 1.24399 ns, 0.00172229 pF (centre) | 0.31 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | 10 | 760 | 137 | 20.88 | 5.30 | fall_transition 0.282311 ns, 0.0005 pF (point) | 1.77 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | surrogate | 10 | 844 | 0 | 2.84 | 1.93 | rise_transition 0.428616 ns, 0.00559934 pF (point) | 0.35 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | baseline | 10 | 844 | 131 | 12.14 | 27.72 | cell_fall 0.01 ns, 0.0147165 pF (point) | 1.54 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | surrogate | 10 | 760 | 0 | 2.15 | 1.46 | fall_transition 0.01 ns, 0.00556026 pF (point) | 0.19 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | baseline | 10 | 760 | 217 | 15.31 | 8.94 | fall_transition 0.01 ns, 0.00343455 pF (point) | 2.59 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | surrogate | 10 | 684 | 0 | 2.19 | 1.48 | fall_transition 0.01 ns, 0.00556026 pF (point) | 0.20 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | baseline | 10 | 684 | 214 | 15.40 | 8.98 | fall_transition 0.01 ns, 0.00343455 pF (point) | 2.53 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | 10 | 684 | 0 | 4.20 | 3.19 | fall_transition 0.987985 ns, 0.0318771 pF (point) | 0.37 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | 10 | 684 | 87 | 10.68 | 15.05 | cell_fall 0.01 ns, 0.0318771 pF (point) | 1.63 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | surrogate | 10 | 1112 | 14 | 8.24 | 3.22 | rise_transition 0.185946 ns, 0.0005 pF (point) | 0.83 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | baseline | 10 | 1112 | 137 | 13.36 | 40.06 | fall_transition 0.428616 ns, 0.254527 pF (point) | 1.86 |

## Per table

| fixture | arc | model | table | unseen | failing | worst % | worst ps | where | median % |
|---|---|---|---|--:|--:|--:|--:|---|--:|
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | cell_rise | 171 | 0 | 1.11 | 3.26 | 1.24399 ns, 0.0313463 pF (centre) | 0.19 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | cell_fall | 171 | 0 | 1.39 | 2.28 | 0.185946 ns, 0.0005 pF (point) | 0.28 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | rise_transition | 171 | 0 | 2.15 | 3.52 | 1.24399 ns, 0.110324 pF (centre) | 0.60 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | fall_transition | 171 | 0 | 4.20 | 4.41 | 1.5 ns, 0.0767194 pF (point) | 1.11 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | cell_rise | 171 | 52 | 11.01 | 36.01 | 1.24399 ns, 0.0588069 pF (centre) | 3.27 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | cell_fall | 171 | 54 | 11.42 | 14.54 | 0.01 ns, 0.0408943 pF (point) | 3.44 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | rise_transition | 171 | 39 | 16.01 | 20.75 | 1.5 ns, 0.0767194 pF (point) | 2.98 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | fall_transition | 171 | 37 | 13.06 | 19.53 | 1.5 ns, 0.143929 pF (point) | 3.18 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | cell_rise | 303 | 0 | 1.29 | 3.35 | 0.819364 ns, 0.0110634 pF (centre) | 0.16 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | cell_fall | 303 | 0 | 3.56 | 1.50 | 1.24399 ns, 0.00208612 pF (centre) | 0.67 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | rise_transition | 303 | 0 | 3.17 | 1.26 | 0.282311 ns, 0.0005 pF (point) | 0.51 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | fall_transition | 303 | 0 | 3.02 | 0.94 | 0.0349964 ns, 0.00806403 pF (point) | 0.54 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | cell_rise | 303 | 8 | 7.20 | 3.64 | 0.185946 ns, 0.0005 pF (point) | 1.20 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | cell_fall | 303 | 42 | 22.24 | 10.47 | 1.5 ns, 0.00265167 pF (point) | 1.61 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | rise_transition | 303 | 160 | 10.97 | 4.38 | 0.282311 ns, 0.0005 pF (point) | 6.27 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | fall_transition | 303 | 135 | 12.02 | 39.91 | 1.24399 ns, 0.0336449 pF (centre) | 5.64 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | surrogate | cell_rise | 169 | 0 | 1.59 | 2.35 | 0.819364 ns, 0.000902735 pF (centre) | 0.22 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | surrogate | cell_fall | 169 | 0 | 2.30 | 3.87 | 0.185946 ns, 0.0005 pF (point) | 0.34 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | surrogate | rise_transition | 169 | 0 | 2.55 | 1.69 | 1.5 ns, 0.00340849 pF (point) | 0.65 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | surrogate | fall_transition | 169 | 0 | 3.96 | 1.93 | 1.24399 ns, 0.00235698 pF (centre) | 1.28 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | baseline | cell_rise | 169 | 16 | 8.43 | 16.83 | 1.5 ns, 0.00550756 pF (point) | 1.28 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | baseline | cell_fall | 169 | 20 | 9.65 | 12.50 | 0.01 ns, 0.00889933 pF (point) | 2.57 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | baseline | rise_transition | 169 | 1 | 5.06 | 2.07 | 0.987985 ns, 0.00130547 pF (point) | 1.00 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | baseline | fall_transition | 169 | 35 | 8.60 | 15.17 | 1.5 ns, 0.0375449 pF (point) | 2.72 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | surrogate | cell_rise | 190 | 0 | 2.05 | 3.36 | 1.24399 ns, 0.00235698 pF (centre) | 0.23 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | surrogate | cell_fall | 190 | 0 | 1.31 | 2.01 | 0.185946 ns, 0.0005 pF (point) | 0.21 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | surrogate | rise_transition | 190 | 0 | 3.69 | 0.79 | 0.282311 ns, 0.0005 pF (point) | 0.29 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | surrogate | fall_transition | 190 | 0 | 3.05 | 1.54 | 1.24399 ns, 0.00235698 pF (centre) | 0.64 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | baseline | cell_rise | 190 | 16 | 8.92 | 17.10 | 1.5 ns, 0.00550756 pF (point) | 1.31 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | baseline | cell_fall | 190 | 36 | 10.50 | 12.24 | 0.01 ns, 0.00889933 pF (point) | 2.97 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | baseline | rise_transition | 190 | 4 | 6.63 | 2.43 | 0.819364 ns, 0.000902735 pF (centre) | 1.06 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | baseline | fall_transition | 190 | 48 | 11.75 | 20.94 | 1.5 ns, 0.0375449 pF (point) | 3.21 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | cell_rise | 190 | 0 | 2.08 | 2.26 | 1.24399 ns, 0.000907065 pF (centre) | 0.22 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | cell_fall | 190 | 0 | 1.31 | 3.23 | 0.282311 ns, 0.0005 pF (point) | 0.19 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | rise_transition | 190 | 0 | 2.73 | 0.52 | 0.282311 ns, 0.0005 pF (point) | 0.30 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | fall_transition | 190 | 0 | 2.66 | 1.53 | 1.24399 ns, 0.00172229 pF (centre) | 0.79 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | cell_rise | 190 | 15 | 10.56 | 16.05 | 1.5 ns, 0.00559934 pF (point) | 1.36 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | cell_fall | 190 | 61 | 12.62 | 24.31 | 0.01 ns, 0.00907758 pF (point) | 3.66 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | rise_transition | 190 | 5 | 7.15 | 2.41 | 0.819364 ns, 0.000907065 pF (centre) | 0.80 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | fall_transition | 190 | 56 | 20.88 | 5.30 | 0.282311 ns, 0.0005 pF (point) | 3.36 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | surrogate | cell_rise | 211 | 0 | 1.80 | 1.49 | 0.01 ns, 0.00559934 pF (point) | 0.38 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | surrogate | cell_fall | 211 | 0 | 0.66 | 1.69 | 0.282311 ns, 0.00131413 pF (point) | 0.17 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | surrogate | rise_transition | 211 | 0 | 2.84 | 1.93 | 0.428616 ns, 0.00559934 pF (point) | 0.61 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | surrogate | fall_transition | 211 | 0 | 2.59 | 1.07 | 0.0230506 ns, 0.00345385 pF (point) | 0.44 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | baseline | cell_rise | 211 | 7 | 7.64 | 13.39 | 1.5 ns, 0.00559934 pF (point) | 1.03 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | baseline | cell_fall | 211 | 71 | 12.14 | 27.72 | 0.01 ns, 0.0147165 pF (point) | 3.75 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | baseline | rise_transition | 211 | 1 | 6.58 | 2.09 | 0.819364 ns, 0.000907065 pF (centre) | 0.76 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | baseline | fall_transition | 211 | 52 | 9.71 | 4.93 | 0.01 ns, 0.00559934 pF (point) | 3.00 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | surrogate | cell_rise | 190 | 0 | 1.12 | 2.79 | 1.24399 ns, 0.000905225 pF (centre) | 0.10 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | surrogate | cell_fall | 190 | 0 | 0.45 | 2.74 | 1.24399 ns, 0.00449741 pF (centre) | 0.14 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | surrogate | rise_transition | 190 | 0 | 1.02 | 0.46 | 1.24399 ns, 0.000905225 pF (centre) | 0.14 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | surrogate | fall_transition | 190 | 0 | 2.15 | 1.46 | 0.01 ns, 0.00556026 pF (point) | 0.48 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | baseline | cell_rise | 190 | 29 | 7.91 | 10.96 | 0.01 ns, 0.00556026 pF (point) | 2.07 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | baseline | cell_fall | 190 | 90 | 13.65 | 43.39 | 0.01 ns, 0.0145729 pF (point) | 4.78 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | baseline | rise_transition | 190 | 8 | 7.34 | 4.60 | 1.5 ns, 0.00212151 pF (point) | 1.40 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | baseline | fall_transition | 190 | 90 | 15.31 | 8.94 | 0.01 ns, 0.00343455 pF (point) | 4.77 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | surrogate | cell_rise | 171 | 0 | 0.80 | 1.70 | 1.24399 ns, 0.000905225 pF (centre) | 0.08 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | surrogate | cell_fall | 171 | 0 | 0.84 | 3.74 | 0.0878035 ns, 0.0427127 pF (centre) | 0.13 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | surrogate | rise_transition | 171 | 0 | 1.93 | 0.50 | 0.15421 ns, 0.000905225 pF (centre) | 0.19 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | surrogate | fall_transition | 171 | 0 | 2.19 | 1.48 | 0.01 ns, 0.00556026 pF (point) | 0.45 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | baseline | cell_rise | 171 | 26 | 6.62 | 15.51 | 0.15421 ns, 0.00728094 pF (centre) | 2.56 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | baseline | cell_fall | 171 | 97 | 12.02 | 42.59 | 0.0878035 ns, 0.0190826 pF (centre) | 5.73 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | baseline | rise_transition | 171 | 0 | 2.28 | 3.06 | 0.819364 ns, 0.0117872 pF (centre) | 1.30 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | baseline | fall_transition | 171 | 91 | 15.40 | 8.98 | 0.01 ns, 0.00343455 pF (point) | 5.90 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | cell_rise | 171 | 0 | 1.47 | 3.26 | 1.24399 ns, 0.00270258 pF (centre) | 0.25 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | cell_fall | 171 | 0 | 1.03 | 2.09 | 0.0878035 ns, 0.0609762 pF (centre) | 0.31 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | rise_transition | 171 | 0 | 2.68 | 2.21 | 0.01 ns, 0.0112811 pF (point) | 0.46 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | fall_transition | 171 | 0 | 4.20 | 3.19 | 0.987985 ns, 0.0318771 pF (point) | 0.69 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | cell_rise | 171 | 23 | 6.37 | 8.01 | 0.15421 ns, 0.00270258 pF (centre) | 1.81 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | cell_fall | 171 | 35 | 10.68 | 15.05 | 0.01 ns, 0.0318771 pF (point) | 2.93 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | rise_transition | 171 | 0 | 3.63 | 4.83 | 1.5 ns, 0.0189634 pF (point) | 0.42 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | fall_transition | 171 | 29 | 9.16 | 5.29 | 0.987985 ns, 0.0112811 pF (point) | 2.12 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | surrogate | cell_rise | 278 | 0 | 2.15 | 2.40 | 0.234128 ns, 0.000670245 pF (centre) | 0.56 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | surrogate | cell_fall | 278 | 9 | 8.03 | 2.97 | 0.650743 ns, 0.0005 pF (point) | 1.57 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | surrogate | rise_transition | 278 | 5 | 8.24 | 3.22 | 0.185946 ns, 0.0005 pF (point) | 0.69 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | surrogate | fall_transition | 278 | 0 | 3.22 | 1.27 | 0.282311 ns, 0.0005 pF (point) | 0.88 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | baseline | cell_rise | 278 | 0 | 3.22 | 2.84 | 0.01 ns, 0.0112811 pF (point) | 0.93 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | baseline | cell_fall | 278 | 56 | 11.12 | 28.29 | 1.5 ns, 0.0535849 pF (point) | 3.19 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | baseline | rise_transition | 278 | 30 | 9.29 | 21.68 | 1.24399 ns, 0.0151222 pF (centre) | 1.96 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | baseline | fall_transition | 278 | 51 | 13.36 | 40.06 | 0.428616 ns, 0.254527 pF (point) | 2.68 |

## Designs and budgets

Unseen checks failing per arc (of the unseen checks), worst error, for every design and budget of this run.

| design | budget | fixture | arc | unseen | surrogate failing | surrogate worst % | baseline failing | baseline worst % |
|---|--:|---|---|--:|--:|--:|--:|--:|
| spread | 10 | lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | 684 | 0 | 4.20 | 182 | 16.01 |
| spread | 10 | lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | 1212 | 0 | 3.56 | 345 | 22.24 |
| spread | 10 | lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | 676 | 0 | 3.96 | 72 | 9.65 |
| spread | 10 | lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | 760 | 0 | 3.05 | 104 | 11.75 |
| spread | 10 | lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | 760 | 0 | 2.66 | 137 | 20.88 |
| spread | 10 | lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | 844 | 0 | 2.84 | 131 | 12.14 |
| spread | 10 | lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | 760 | 0 | 2.15 | 217 | 15.31 |
| spread | 10 | lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | 684 | 0 | 2.19 | 214 | 15.40 |
| spread | 10 | lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | 684 | 0 | 4.20 | 87 | 10.68 |
| spread | 10 | lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | 1112 | 14 | 8.24 | 137 | 13.36 |
| spread | 8 | lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | 692 | 0 | 3.83 | 198 | 17.37 |
| spread | 8 | lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | 1220 | 0 | 4.28 | 488 | 44.00 |
| spread | 8 | lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | 684 | 0 | 4.12 | 108 | 13.18 |
| spread | 8 | lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | 768 | 0 | 3.21 | 169 | 14.61 |
| spread | 8 | lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | 768 | 0 | 3.10 | 235 | 16.02 |
| spread | 8 | lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | 852 | 3 | 5.45 | 225 | 15.15 |
| spread | 8 | lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | 768 | 0 | 2.73 | 252 | 18.24 |
| spread | 8 | lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | 692 | 0 | 2.81 | 222 | 18.72 |
| spread | 8 | lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | 692 | 0 | 4.29 | 100 | 13.12 |
| spread | 8 | lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | 1120 | 121 | 13.60 | 389 | 189.57 |

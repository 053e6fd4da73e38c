# Fit study: the surrogate and the closed-form baseline

Run: 2026-12-21 15:06 UTC, commit b0cc7ee, `./build/study/study --work build/obra --design spread --budget 10 --report reports/fit_study.md tests/study/lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv tests/study/lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv tests/study/lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv tests/study/lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv tests/study/lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv tests/study/lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv`

The fixtures (tests/study/, `make fixtures`) are verify's dense direct runs of the arcs whose unseen points verify reports: nothing here is held out. The plan's point design and residual were chosen on these same arcs, so no arc here is one they were not tuned on. Each model is refitted on the 10 fit points per arc of the point design `spread` (obra plan --explain), its tables written on the fixture's grid as Liberty holds them (7 significant digits), and every other row judged as verify judges it: the written value at a point, the bilinear value STA reads at a cell centre; failing is beyond 5% or 2 ps, whichever is larger. Worst: the check nearest its limit.

Surrogate: the current-source form with its Gaussian-process residual (architecture section 5), relative, length scale 0.4. Baseline: a0 + a1*C + a2*T + a3*T^2/(T + a4*C + a5) per table, a4 and a5 >= 0, fitted by the same LM on the same points and floor.

## Per arc

| fixture | arc | model | fit points | unseen | failing | worst % | worst ps | where | median % |
|---|---|---|--:|--:|--:|--:|--:|---|--:|
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | 10 | 684 | 0 | 4.35 | 4.56 | fall_transition 1.5 ns, 0.0767194 pF (point) | 0.39 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | 10 | 684 | 182 | 16.01 | 20.75 | rise_transition 1.5 ns, 0.0767194 pF (point) | 3.24 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | 10 | 1212 | 0 | 3.47 | 1.46 | cell_fall 1.24399 ns, 0.00208612 pF (centre) | 0.43 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | 10 | 1212 | 345 | 22.24 | 10.47 | cell_fall 1.5 ns, 0.00265167 pF (point) | 2.87 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | surrogate | 10 | 592 | 0 | 1.77 | 3.00 | cell_rise 1.24399 ns, 0.00235698 pF (centre) | 0.12 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | baseline | 10 | 592 | 67 | 9.65 | 12.50 | cell_fall 0.01 ns, 0.00889933 pF (point) | 1.75 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | surrogate | 10 | 760 | 0 | 3.07 | 1.55 | fall_transition 1.24399 ns, 0.00235698 pF (centre) | 0.27 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | baseline | 10 | 760 | 104 | 11.75 | 20.94 | fall_transition 1.5 ns, 0.0375449 pF (point) | 1.82 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | 10 | 760 | 0 | 2.63 | 1.67 | fall_transition 1.24399 ns, 0.00279215 pF (centre) | 0.32 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | 10 | 760 | 137 | 20.88 | 5.30 | fall_transition 0.282311 ns, 0.0005 pF (point) | 1.77 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | surrogate | 10 | 676 | 0 | 1.65 | 2.17 | cell_rise 1.24399 ns, 0.000907065 pF (centre) | 0.12 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | baseline | 10 | 676 | 97 | 11.73 | 23.93 | cell_fall 0.01 ns, 0.00907758 pF (point) | 1.55 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | surrogate | 10 | 684 | 0 | 1.10 | 2.74 | cell_rise 1.24399 ns, 0.000905225 pF (centre) | 0.17 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | baseline | 10 | 684 | 197 | 15.31 | 8.94 | fall_transition 0.01 ns, 0.00343455 pF (point) | 2.70 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | surrogate | 10 | 684 | 0 | 2.23 | 1.51 | fall_transition 0.01 ns, 0.00556026 pF (point) | 0.19 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | baseline | 10 | 684 | 214 | 15.40 | 8.98 | fall_transition 0.01 ns, 0.00343455 pF (point) | 2.53 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | 10 | 684 | 0 | 4.41 | 2.90 | fall_transition 0.650743 ns, 0.0318771 pF (point) | 0.36 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | 10 | 684 | 87 | 10.68 | 15.05 | cell_fall 0.01 ns, 0.0318771 pF (point) | 1.63 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | surrogate | 10 | 928 | 0 | 5.05 | 1.35 | cell_fall 1.24399 ns, 0.00270258 pF (centre) | 0.27 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | baseline | 10 | 928 | 131 | 13.36 | 40.06 | fall_transition 0.428616 ns, 0.254527 pF (point) | 1.88 |

## Per table

| fixture | arc | model | table | unseen | failing | worst % | worst ps | where | median % |
|---|---|---|---|--:|--:|--:|--:|---|--:|
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | cell_rise | 171 | 0 | 1.09 | 3.21 | 1.24399 ns, 0.0313463 pF (centre) | 0.17 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | cell_fall | 171 | 0 | 0.96 | 1.61 | 0.185946 ns, 0.00175976 pF (point) | 0.26 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | rise_transition | 171 | 0 | 2.15 | 3.50 | 1.24399 ns, 0.110324 pF (centre) | 0.60 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | surrogate | fall_transition | 171 | 0 | 4.35 | 4.56 | 1.5 ns, 0.0767194 pF (point) | 1.13 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | cell_rise | 171 | 52 | 11.01 | 36.01 | 1.24399 ns, 0.0588069 pF (centre) | 3.27 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | cell_fall | 171 | 54 | 11.42 | 14.54 | 0.01 ns, 0.0408943 pF (point) | 3.44 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | rise_transition | 171 | 39 | 16.01 | 20.75 | 1.5 ns, 0.0767194 pF (point) | 2.98 |
| lpflow_clkbufkapwr_8.tt_025C_1v80.plain.tsv | A->X | baseline | fall_transition | 171 | 37 | 13.06 | 19.53 | 1.5 ns, 0.143929 pF (point) | 3.18 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | cell_rise | 303 | 0 | 1.27 | 5.19 | 1.24399 ns, 0.0192932 pF (centre) | 0.14 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | cell_fall | 303 | 0 | 3.47 | 1.46 | 1.24399 ns, 0.00208612 pF (centre) | 0.60 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | rise_transition | 303 | 0 | 2.91 | 1.16 | 0.282311 ns, 0.0005 pF (point) | 0.45 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | surrogate | fall_transition | 303 | 0 | 3.43 | 1.07 | 0.0349964 ns, 0.00806403 pF (point) | 0.57 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | cell_rise | 303 | 8 | 7.20 | 3.64 | 0.185946 ns, 0.0005 pF (point) | 1.20 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | cell_fall | 303 | 42 | 22.24 | 10.47 | 1.5 ns, 0.00265167 pF (point) | 1.61 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | rise_transition | 303 | 160 | 10.97 | 4.38 | 0.282311 ns, 0.0005 pF (point) | 6.27 |
| lpflow_clkinvkapwr_2.tt_025C_1v80.plain.tsv | A->Y | baseline | fall_transition | 303 | 135 | 12.02 | 39.91 | 1.24399 ns, 0.0336449 pF (centre) | 5.64 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | surrogate | cell_rise | 148 | 0 | 1.77 | 3.00 | 1.24399 ns, 0.00235698 pF (centre) | 0.09 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | surrogate | cell_fall | 148 | 0 | 0.79 | 4.47 | 1.24399 ns, 0.0160675 pF (centre) | 0.03 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | surrogate | rise_transition | 148 | 0 | 1.29 | 0.53 | 1.24399 ns, 0.000902735 pF (centre) | 0.15 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | surrogate | fall_transition | 148 | 0 | 1.47 | 0.72 | 1.24399 ns, 0.00235698 pF (centre) | 0.23 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | baseline | cell_rise | 148 | 16 | 8.43 | 16.83 | 1.5 ns, 0.00550756 pF (point) | 1.37 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | baseline | cell_fall | 148 | 20 | 9.65 | 12.50 | 0.01 ns, 0.00889933 pF (point) | 2.57 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | baseline | rise_transition | 148 | 1 | 5.06 | 2.07 | 0.987985 ns, 0.00130547 pF (point) | 1.08 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | SLEEP_B->X:A | baseline | fall_transition | 148 | 30 | 8.49 | 10.47 | 1.5 ns, 0.0232356 pF (point) | 2.79 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | surrogate | cell_rise | 190 | 0 | 2.07 | 3.39 | 1.24399 ns, 0.00235698 pF (centre) | 0.21 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | surrogate | cell_fall | 190 | 0 | 1.14 | 1.75 | 0.185946 ns, 0.0005 pF (point) | 0.21 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | surrogate | rise_transition | 190 | 0 | 3.43 | 0.73 | 0.282311 ns, 0.0005 pF (point) | 0.27 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | surrogate | fall_transition | 190 | 0 | 3.07 | 1.55 | 1.24399 ns, 0.00235698 pF (centre) | 0.60 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | baseline | cell_rise | 190 | 16 | 8.92 | 17.10 | 1.5 ns, 0.00550756 pF (point) | 1.31 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | baseline | cell_fall | 190 | 36 | 10.50 | 12.24 | 0.01 ns, 0.00889933 pF (point) | 2.97 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | baseline | rise_transition | 190 | 4 | 6.63 | 2.43 | 0.819364 ns, 0.000902735 pF (centre) | 1.06 |
| lpflow_inputiso0n_1.tt_025C_1v80.plain.tsv | A->X:SLEEP_B | baseline | fall_transition | 190 | 48 | 11.75 | 20.94 | 1.5 ns, 0.0375449 pF (point) | 3.21 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | cell_rise | 190 | 0 | 2.08 | 2.25 | 1.24399 ns, 0.000907065 pF (centre) | 0.23 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | cell_fall | 190 | 0 | 1.27 | 3.11 | 0.282311 ns, 0.0005 pF (point) | 0.21 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | rise_transition | 190 | 0 | 1.31 | 0.62 | 0.428616 ns, 0.00345385 pF (point) | 0.28 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | fall_transition | 190 | 0 | 2.63 | 1.67 | 1.24399 ns, 0.00279215 pF (centre) | 0.75 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | cell_rise | 190 | 15 | 10.56 | 16.05 | 1.5 ns, 0.00559934 pF (point) | 1.36 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | cell_fall | 190 | 61 | 12.62 | 24.31 | 0.01 ns, 0.00907758 pF (point) | 3.66 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | rise_transition | 190 | 5 | 7.15 | 2.41 | 0.819364 ns, 0.000907065 pF (centre) | 0.80 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | fall_transition | 190 | 56 | 20.88 | 5.30 | 0.282311 ns, 0.0005 pF (point) | 3.36 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | surrogate | cell_rise | 169 | 0 | 1.65 | 2.17 | 1.24399 ns, 0.000907065 pF (centre) | 0.09 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | surrogate | cell_fall | 169 | 0 | 0.74 | 4.41 | 1.24399 ns, 0.0164678 pF (centre) | 0.10 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | surrogate | rise_transition | 169 | 0 | 3.09 | 0.43 | 0.0531329 ns, 0.0005 pF (point) | 0.15 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | surrogate | fall_transition | 169 | 0 | 1.54 | 0.46 | 0.355464 ns, 0.000907065 pF (centre) | 0.17 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | baseline | cell_rise | 169 | 6 | 7.64 | 13.39 | 1.5 ns, 0.00559934 pF (point) | 1.15 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | baseline | cell_fall | 169 | 48 | 11.73 | 23.93 | 0.01 ns, 0.00907758 pF (point) | 3.46 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | baseline | rise_transition | 169 | 1 | 6.58 | 2.09 | 0.819364 ns, 0.000907065 pF (centre) | 0.79 |
| lpflow_inputiso1p_1.tt_025C_1v80.plain.tsv | SLEEP->X:!A | baseline | fall_transition | 169 | 42 | 9.71 | 4.93 | 0.01 ns, 0.00559934 pF (point) | 3.04 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | surrogate | cell_rise | 171 | 0 | 1.10 | 2.74 | 1.24399 ns, 0.000905225 pF (centre) | 0.09 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | surrogate | cell_fall | 171 | 0 | 0.68 | 2.97 | 0.0380918 ns, 0.0427127 pF (centre) | 0.13 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | surrogate | rise_transition | 171 | 0 | 1.03 | 0.46 | 1.24399 ns, 0.000905225 pF (centre) | 0.16 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | surrogate | fall_transition | 171 | 0 | 0.91 | 0.48 | 1.24399 ns, 0.000905225 pF (centre) | 0.27 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | baseline | cell_rise | 171 | 29 | 7.91 | 10.96 | 0.01 ns, 0.00556026 pF (point) | 2.30 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | baseline | cell_fall | 171 | 77 | 13.65 | 43.39 | 0.01 ns, 0.0145729 pF (point) | 4.59 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | baseline | rise_transition | 171 | 8 | 7.34 | 4.60 | 1.5 ns, 0.00212151 pF (point) | 1.46 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | D->Q:SLEEP_B | baseline | fall_transition | 171 | 83 | 15.31 | 8.94 | 0.01 ns, 0.00343455 pF (point) | 4.89 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | surrogate | cell_rise | 171 | 0 | 0.82 | 1.72 | 1.24399 ns, 0.000905225 pF (centre) | 0.10 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | surrogate | cell_fall | 171 | 0 | 0.85 | 3.75 | 0.0878035 ns, 0.0427127 pF (centre) | 0.10 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | surrogate | rise_transition | 171 | 0 | 2.08 | 0.54 | 0.15421 ns, 0.000905225 pF (centre) | 0.19 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | surrogate | fall_transition | 171 | 0 | 2.23 | 1.51 | 0.01 ns, 0.00556026 pF (point) | 0.45 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | baseline | cell_rise | 171 | 26 | 6.62 | 15.51 | 0.15421 ns, 0.00728094 pF (centre) | 2.56 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | baseline | cell_fall | 171 | 97 | 12.02 | 42.59 | 0.0878035 ns, 0.0190826 pF (centre) | 5.73 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | baseline | rise_transition | 171 | 0 | 2.28 | 3.06 | 0.819364 ns, 0.0117872 pF (centre) | 1.30 |
| lpflow_inputisolatch_1.tt_025C_1v80.plain.tsv | SLEEP_B->Q | baseline | fall_transition | 171 | 91 | 15.40 | 8.98 | 0.01 ns, 0.00343455 pF (point) | 5.90 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | cell_rise | 171 | 0 | 1.51 | 3.35 | 1.24399 ns, 0.00270258 pF (centre) | 0.22 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | cell_fall | 171 | 0 | 1.07 | 2.17 | 0.0878035 ns, 0.0609762 pF (centre) | 0.31 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | rise_transition | 171 | 0 | 2.35 | 1.37 | 0.01 ns, 0.00671101 pF (point) | 0.44 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | surrogate | fall_transition | 171 | 0 | 4.41 | 2.90 | 0.650743 ns, 0.0318771 pF (point) | 0.74 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | cell_rise | 171 | 23 | 6.37 | 8.01 | 0.15421 ns, 0.00270258 pF (centre) | 1.81 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | cell_fall | 171 | 35 | 10.68 | 15.05 | 0.01 ns, 0.0318771 pF (point) | 2.93 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | rise_transition | 171 | 0 | 3.63 | 4.83 | 1.5 ns, 0.0189634 pF (point) | 0.42 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | A->X:!SLEEP | baseline | fall_transition | 171 | 29 | 9.16 | 5.29 | 0.987985 ns, 0.0112811 pF (point) | 2.12 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | surrogate | cell_rise | 232 | 0 | 1.13 | 1.12 | 0.185946 ns, 0.0005 pF (point) | 0.17 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | surrogate | cell_fall | 232 | 0 | 5.05 | 1.35 | 1.24399 ns, 0.00270258 pF (centre) | 0.08 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | surrogate | rise_transition | 232 | 0 | 1.04 | 0.41 | 0.185946 ns, 0.0005 pF (point) | 0.24 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | surrogate | fall_transition | 232 | 0 | 1.77 | 4.28 | 0.355464 ns, 0.202971 pF (centre) | 0.54 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | baseline | cell_rise | 232 | 0 | 3.22 | 2.84 | 0.01 ns, 0.0112811 pF (point) | 0.91 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | baseline | cell_fall | 232 | 51 | 11.12 | 28.29 | 1.5 ns, 0.0535849 pF (point) | 3.27 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | baseline | rise_transition | 232 | 29 | 9.29 | 21.68 | 1.24399 ns, 0.0151222 pF (centre) | 2.00 |
| lpflow_isobufsrc_4.tt_025C_1v80.plain.tsv | SLEEP->X:A | baseline | fall_transition | 232 | 51 | 13.36 | 40.06 | 0.428616 ns, 0.254527 pF (point) | 2.61 |

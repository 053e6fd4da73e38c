# verify: plain, tt_025C_1v80

Run: 2026-12-21 14:53 UTC, commit cd7e434, `obra verify --dense -j 4 --pending signoff/pending --work build/obra`

## Unseen points

Every written point but the fit's own, and every written cell's centre (the bilinear value STA reads), against its direct ngspice run; a miss is beyond 5% or 2 ps, whichever is larger. Worst: the point nearest its limit.

| cell | arc | table | unseen | misses | worst % | worst ps | where | median % |
|---|---|---|--:|--:|--:|--:|---|--:|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A->Y | cell_rise | 303 | 0 | 1.27 | 5.19 | 1.24399 ns, 0.0192932 pF (centre) | 0.14 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A->Y | cell_fall | 303 | 0 | 3.47 | 1.46 | 1.24399 ns, 0.00208612 pF (centre) | 0.60 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A->Y | rise_transition | 303 | 0 | 2.91 | 1.16 | 0.282311 ns, 0.0005 pF (point) | 0.45 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A->Y | fall_transition | 303 | 0 | 3.43 | 1.07 | 0.0349964 ns, 0.00806403 pF (point) | 0.57 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A->X | cell_rise | 171 | 0 | 1.09 | 3.21 | 1.24399 ns, 0.0313463 pF (centre) | 0.17 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A->X | cell_fall | 171 | 0 | 0.96 | 1.61 | 0.185946 ns, 0.00175976 pF (point) | 0.26 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A->X | rise_transition | 171 | 0 | 2.15 | 3.50 | 1.24399 ns, 0.110324 pF (centre) | 0.60 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A->X | fall_transition | 171 | 0 | 4.35 | 4.56 | 1.5 ns, 0.0767194 pF (point) | 1.13 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A->X:!SLEEP | cell_rise | 190 | 0 | 2.08 | 2.25 | 1.24399 ns, 0.000907065 pF (centre) | 0.23 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A->X:!SLEEP | cell_fall | 190 | 0 | 1.27 | 3.11 | 0.282311 ns, 0.0005 pF (point) | 0.21 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A->X:!SLEEP | rise_transition | 190 | 0 | 1.31 | 0.62 | 0.428616 ns, 0.00345385 pF (point) | 0.28 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A->X:!SLEEP | fall_transition | 190 | 0 | 2.63 | 1.67 | 1.24399 ns, 0.00279215 pF (centre) | 0.75 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP->X:!A | cell_rise | 169 | 0 | 1.65 | 2.17 | 1.24399 ns, 0.000907065 pF (centre) | 0.09 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP->X:!A | cell_fall | 169 | 0 | 0.74 | 4.41 | 1.24399 ns, 0.0164678 pF (centre) | 0.10 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP->X:!A | rise_transition | 169 | 0 | 3.09 | 0.43 | 0.0531329 ns, 0.0005 pF (point) | 0.15 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP->X:!A | fall_transition | 169 | 0 | 1.54 | 0.46 | 0.355464 ns, 0.000907065 pF (centre) | 0.17 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X:!SLEEP | cell_rise | 171 | 0 | 1.51 | 3.35 | 1.24399 ns, 0.00270258 pF (centre) | 0.22 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X:!SLEEP | cell_fall | 171 | 0 | 1.07 | 2.17 | 0.0878035 ns, 0.0609762 pF (centre) | 0.31 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X:!SLEEP | rise_transition | 171 | 0 | 2.35 | 1.37 | 0.01 ns, 0.00671101 pF (point) | 0.44 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | A->X:!SLEEP | fall_transition | 171 | 0 | 4.41 | 2.90 | 0.650743 ns, 0.0318771 pF (point) | 0.74 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X:A | cell_rise | 232 | 0 | 1.13 | 1.12 | 0.185946 ns, 0.0005 pF (point) | 0.17 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X:A | cell_fall | 232 | 0 | 5.05 | 1.35 | 1.24399 ns, 0.00270258 pF (centre) | 0.08 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X:A | rise_transition | 232 | 0 | 1.04 | 0.41 | 0.185946 ns, 0.0005 pF (point) | 0.24 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | SLEEP->X:A | fall_transition | 232 | 0 | 1.77 | 4.28 | 0.355464 ns, 0.202971 pF (centre) | 0.54 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | SLEEP_B->X:A | cell_rise | 148 | 0 | 1.77 | 3.00 | 1.24399 ns, 0.00235698 pF (centre) | 0.09 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | SLEEP_B->X:A | cell_fall | 148 | 0 | 0.79 | 4.47 | 1.24399 ns, 0.0160675 pF (centre) | 0.03 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | SLEEP_B->X:A | rise_transition | 148 | 0 | 1.29 | 0.53 | 1.24399 ns, 0.000902735 pF (centre) | 0.15 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | SLEEP_B->X:A | fall_transition | 148 | 0 | 1.47 | 0.72 | 1.24399 ns, 0.00235698 pF (centre) | 0.23 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | A->X:SLEEP_B | cell_rise | 190 | 0 | 2.07 | 3.39 | 1.24399 ns, 0.00235698 pF (centre) | 0.21 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | A->X:SLEEP_B | cell_fall | 190 | 0 | 1.14 | 1.75 | 0.185946 ns, 0.0005 pF (point) | 0.21 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | A->X:SLEEP_B | rise_transition | 190 | 0 | 3.43 | 0.73 | 0.282311 ns, 0.0005 pF (point) | 0.27 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | A->X:SLEEP_B | fall_transition | 190 | 0 | 3.07 | 1.55 | 1.24399 ns, 0.00235698 pF (centre) | 0.60 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q:SLEEP_B | cell_rise | 171 | 0 | 1.10 | 2.74 | 1.24399 ns, 0.000905225 pF (centre) | 0.09 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q:SLEEP_B | cell_fall | 171 | 0 | 0.68 | 2.97 | 0.0380918 ns, 0.0427127 pF (centre) | 0.13 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q:SLEEP_B | rise_transition | 171 | 0 | 1.03 | 0.46 | 1.24399 ns, 0.000905225 pF (centre) | 0.16 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q:SLEEP_B | fall_transition | 171 | 0 | 0.91 | 0.48 | 1.24399 ns, 0.000905225 pF (centre) | 0.27 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | cell_rise | 171 | 0 | 0.82 | 1.72 | 1.24399 ns, 0.000905225 pF (centre) | 0.10 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | cell_fall | 171 | 0 | 0.85 | 3.75 | 0.0878035 ns, 0.0427127 pF (centre) | 0.10 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | rise_transition | 171 | 0 | 2.08 | 0.54 | 0.15421 ns, 0.000905225 pF (centre) | 0.19 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q | fall_transition | 171 | 0 | 2.23 | 1.51 | 0.01 ns, 0.00556026 pF (point) | 0.45 |

## Against the kit

Relative error `|ours - kit| / |kit|` at each kit grid point of the same corner, median over the arc's four tables. The median's gate is signoff's reference check.

| arc | median % |
|---|--:|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2:A->Y | 8.57 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8:A->X | 17.35 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1:A->X:!SLEEP | 13.93 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1:SLEEP->X:!A | 14.51 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4:A->X:!SLEEP | 10.81 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4:SLEEP->X:A | 13.24 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1:SLEEP_B->X:A | 13.70 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1:A->X:SLEEP_B | 13.06 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1:D->Q:SLEEP_B | 14.00 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1:SLEEP_B->Q | 19.18 |

Library median: 13.96% over 1960 entries.

Entries per bin of the relative error, by arc class:

| arc class | tables | < 5% | 5-10% | 10-15% | 15-25% | 25-50% | >= 50% |
|---|---|--:|--:|--:|--:|--:|--:|
| combinational negative_unate | delay | 39 | 52 | 29 | 48 | 23 | 5 |
| combinational negative_unate | transition | 33 | 60 | 42 | 39 | 22 | 0 |
| combinational positive_unate | delay | 86 | 149 | 156 | 228 | 67 | 0 |
| combinational positive_unate | transition | 30 | 140 | 181 | 198 | 137 | 0 |
| rising_edge non_unate | delay | 7 | 5 | 6 | 39 | 41 | 0 |
| rising_edge non_unate | transition | 9 | 19 | 26 | 23 | 21 | 0 |

## Simulation count per arc

The method's cost, information only: saved = kit-grid brute force - fit points.

| arc | fit points | DC sweeps | kit grid | saved |
|---|--:|--:|--:|--:|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2:A->Y | 10 | 1 | 49 | 39 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8:A->X | 10 | 2 | 49 | 39 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1:A->X:!SLEEP | 10 | 2 | 49 | 39 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1:SLEEP->X:!A | 10 | 8 | 49 | 39 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4:A->X:!SLEEP | 10 | 2 | 49 | 39 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4:SLEEP->X:A | 10 | 6 | 49 | 39 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1:SLEEP_B->X:A | 10 | 8 | 49 | 39 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1:A->X:SLEEP_B | 10 | 2 | 49 | 39 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1:D->Q:SLEEP_B | 10 | 14 | 49 | 39 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1:SLEEP_B->Q | 10 | 18 | 49 | 39 |

The check's cost, not the method's: verify's direct runs.

| arc | written points | centres | verify runs |
|---|--:|--:|--:|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2:A->Y | 169 | 144 | 313 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8:A->X | 100 | 81 | 181 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1:A->X:!SLEEP | 110 | 90 | 200 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1:SLEEP->X:!A | 99 | 80 | 179 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4:A->X:!SLEEP | 100 | 81 | 181 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4:SLEEP->X:A | 132 | 110 | 242 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1:SLEEP_B->X:A | 88 | 70 | 158 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1:A->X:SLEEP_B | 110 | 90 | 200 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1:D->Q:SLEEP_B | 100 | 81 | 181 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1:SLEEP_B->Q | 100 | 81 | 181 |

Wall time of verify's direct runs, all arcs in one pool, cache hits included: 0.9 s.

## Cells

6 listed in cells.list, 0 left out.

| cell | cells.list | worst |
|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | listed | worst unseen error 3.47% (1.46 ps) at A->Y cell_fall 1.24399 ns, 0.00208612 pF (centre) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | listed | worst unseen error 4.35% (4.56 ps) at A->X fall_transition 1.5 ns, 0.0767194 pF (point) |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | listed | worst unseen error 2.63% (1.67 ps) at A->X:!SLEEP fall_transition 1.24399 ns, 0.00279215 pF (centre) |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | listed | worst unseen error 4.41% (2.90 ps) at A->X:!SLEEP fall_transition 0.650743 ns, 0.0318771 pF (point) |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | listed | worst unseen error 3.07% (1.55 ps) at A->X:SLEEP_B fall_transition 1.24399 ns, 0.00235698 pF (centre) |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | listed | worst unseen error 2.23% (1.51 ps) at SLEEP_B->Q fall_transition 0.01 ns, 0.00556026 pF (point) |

## Constraints

Setup, hold and pulse width are bisection results (templates/constraint.sp) and are not bisected again. Every written value gets one fresh trial on each side, moved by max(5%, 2 ps): inside must pass and outside must fail (a pulse width, written as the larger of its two data levels' widths: inside for both, outside for at least one).

| cell | constraint | table | data | values | inside pass | outside fail | first that does not hold (a pulse width level passing outside where the other fails counts as holding) |
|---|---|---|---|--:|--:|--:|---|
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D:setup_falling | rise_constraint | rise | 9 | 9 | 9 | - |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D:setup_falling | fall_constraint | fall | 9 | 9 | 9 | - |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D:hold_falling | rise_constraint | rise | 9 | 9 | 9 | - |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D:hold_falling | fall_constraint | fall | 9 | 9 | 9 | - |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B:min_pulse_width | rise_constraint | rise | 3 | 3 | 2 | - |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B:min_pulse_width | rise_constraint | fall | 3 | 3 | 3 | - |

Against the kit's table of the same corner at its grid points (absolute difference; the values lie near zero, where a relative error says little).

| cell | constraint | table | entries | median ps | worst ps |
|---|---|---|--:|--:|--:|
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D:setup_falling | fall_constraint | 9 | 132.97 | 176.57 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D:setup_falling | rise_constraint | 9 | 17.25 | 44.26 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D:hold_falling | fall_constraint | 9 | 59.31 | 74.17 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D:hold_falling | rise_constraint | 9 | 23.42 | 65.87 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B:min_pulse_width | rise_constraint | 3 | 0.78 | 145.91 |

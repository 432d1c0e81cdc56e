# Corner benches

Written by `benches/corners.py` (`make corners`) from the netlists that `signoff extract` writes.
Do not edit: run `make corners` again.
Listed misses are the `switchslice:miss:corners_` rows of `signoff/pending`.

| Corner | Kit section | Minimum nfet (uA) | Minimum pfet (uA) |
|---|---|---|---|
| snfp_n40C_1v60 | fs | 126.2 | 65.2 |
| fnsp_n40C_1v60 | sf | 184.9 | 32.3 |
| ff_n40C_1v95 | ff | 295.0 | 109.7 |

| Corner | Node | Swing margin (mV) | Restored after the edge (ns) | Slack in the step (ns) |
|---|---|---|---|---|
| snfp_n40C_1v60 | mux2p_1__M | 845.5 | 3.07 | 2.93 |
| snfp_n40C_1v60 | booth_sel_1__M | 884.0 | 2.12 | 3.88 |
| fnsp_n40C_1v60 | mux2p_1__M | 1020.3 | 0.33 | 5.67 |
| fnsp_n40C_1v60 | booth_sel_1__M | 1067.0 | 0.28 | 5.72 |

| Corner | Node | Contention margin (mV) | Node after the pull (V) |
|---|---|---|---|
| snfp_n40C_1v60 | mux2p_1__M | 663.8 | 0.0000 |
| snfp_n40C_1v60 | booth_sel_1__M | 619.4 | 0.0000 |
| fnsp_n40C_1v60 | mux2p_1__M | 514.2 | 0.0000 |
| fnsp_n40C_1v60 | booth_sel_1__M | 461.2 | 0.0000 |
| ff_n40C_1v95 | mux2p_1__M | 648.0 | 0.0000 |
| ff_n40C_1v95 | booth_sel_1__M | 551.8 | 0.0000 |

Listed misses: none

Failures: none

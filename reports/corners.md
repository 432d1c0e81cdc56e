# Corner benches

Written by `benches/corners.py` (`make corners`) from the netlists that `signoff extract` writes.
Do not edit: run `make corners` again.

| Corner | Kit section | Minimum nfet (uA) | Minimum pfet (uA) |
|---|---|---|---|
| snfp_n40C_1v60 | fs | 126.2 | 65.2 |
| fnsp_n40C_1v60 | sf | 184.9 | 32.3 |
| ff_n40C_1v95 | ff | 295.0 | 109.7 |

| Corner | Node | Swing margin (mV) | Restored after the edge (ns) | Slack in the step (ns) |
|---|---|---|---|---|
| snfp_n40C_1v60 | mux2p_1__M | 8.3 | 9.50 | -3.50 |
| fnsp_n40C_1v60 | mux2p_1__M | 1020.3 | 0.63 | 5.37 |

| Corner | Node | Contention margin (mV) | Node after the pull (V) |
|---|---|---|---|
| snfp_n40C_1v60 | mux2p_1__M | 652.9 | 0.0000 |
| fnsp_n40C_1v60 | mux2p_1__M | 510.7 | 0.0000 |
| ff_n40C_1v95 | mux2p_1__M | 637.5 | 0.0000 |

Listed misses: snfp_n40C_1v60: mux2p_1__M is restored 3.50 ns after its step (listed miss: a slow nfet passes M only to about 0.76 V, where the restoring nfet barely conducts; lvt pass nfets need lvtn in the template)

Failures: none
